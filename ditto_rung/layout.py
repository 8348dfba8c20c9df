# Layout step

import os
import shutil
import subprocess
from pathlib import Path

from .sizing import ReportError, load_report

TILER = Path(__file__).with_name("tiler.py")


class LayoutError(Exception):
    pass


def run(sizing_path, gds_path, timeout=600):
    """Draw the ladder from a sizing report into a GDS file with KLayout."""
    sizing = Path(sizing_path)
    gds = Path(gds_path)
    try:
        load_report(sizing)
    except ReportError as error:
        raise LayoutError(str(error)) from None
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    technology = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        raise LayoutError(f"{technology}: the kit's KLayout folder is missing")

    # Write beside the target, then rename, so a failed run leaves nothing
    gds.parent.mkdir(parents=True, exist_ok=True)
    partial = gds.with_name(gds.stem + ".partial" + gds.suffix)
    environment = dict(os.environ, KLAYOUT_PATH=str(technology), PYTHONPYCACHEPREFIX=str(gds.parent / "pycache"))
    command = [klayout, "-zz", "-r", str(TILER), "-rd", f"report={sizing}", "-rd", f"output={partial}"]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        partial.unlink(missing_ok=True)
        raise LayoutError(f"klayout did not finish in {timeout} s") from error
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        message = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        raise LayoutError(f"the tiler failed: {message}")
    partial.replace(gds)
    print(result.stdout.strip().replace(str(partial), str(gds)))
    return gds

# Layout step

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit
from .output import staged
from .report import ReportError, load_report

TILER = Path(__file__).with_name("tiler.py")

# File name endings that KLayout writes as a layout
SUFFIXES = (".gds", ".gds2", ".oas", ".gds.gz", ".gds2.gz", ".oas.gz")

# Exit status of the tiler when it refuses a report
REFUSED = 2


class LayoutError(Exception):
    """KLayout or the kit is missing, or KLayout failed."""


def layout_suffix(path):
    """Return the layout suffix that a file name ends in, or None."""
    name = Path(path).name
    for suffix in SUFFIXES:
        if name.endswith(suffix) and len(name) > len(suffix):
            return suffix
    return None


def _said(result):
    """Return KLayout's own account of a failure on one line."""
    lines = [line.strip() for line in (result.stderr + "\n" + result.stdout).splitlines() if line.strip()]

    # Prefer the ERROR lines over the backtrace below them
    errors = [line for line in lines if line.startswith("ERROR:")]
    if errors:
        return " ".join(errors)
    return lines[-1] if lines else "no output"


def run(sizing_path, gds_path, timeout=600, cell=None):
    """Draw a cell from a sizing report into a layout file with KLayout, the report's own cell by default."""
    sizing = Path(sizing_path)
    gds = Path(gds_path)

    # Check the report and the tools
    load_report(sizing)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH")
    technology = kit.klayout_folder()
    if not technology.is_dir():
        raise LayoutError(f"{technology}: the kit's KLayout folder is missing")

    # Keep KLayout's Python from writing bytecode into the kit, the package or the build
    environment = dict(os.environ, KLAYOUT_PATH=str(technology), PYTHONDONTWRITEBYTECODE="1")

    # Give each run its own temporary folder, since the kit's PCell library writes its
    # preprocessed modules under fixed names there and two runs at once would collide
    with tempfile.TemporaryDirectory(prefix="ditto-rung-klayout-") as scratch, \
            staged(gds, layout_suffix(gds) or gds.suffix) as partial:
        environment["TMPDIR"] = scratch
        command = [klayout, "-zz", "-r", str(TILER), "-rd", f"report={sizing}", "-rd", f"output={partial}"]
        if cell is not None:
            command += ["-rd", f"cell={cell}"]
        try:
            result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout did not finish in {timeout} s") from None

        # Tell a refused report from a tool fault
        refusals = [line.strip() for line in result.stderr.splitlines() if line.startswith("tiler: ")]
        if result.returncode == REFUSED and refusals:
            raise ReportError(f"{sizing}: {refusals[-1]}")
        if result.returncode != 0:
            raise LayoutError(f"klayout failed with status {result.returncode}: {_said(result)}")
        if os.path.getsize(partial) == 0:
            raise LayoutError(f"klayout wrote no layout: {_said(result)}")

    print(result.stdout.strip().replace(partial, str(gds)))
    return gds

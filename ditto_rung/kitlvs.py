"""Kit KLayout LVS."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit

__all__ = ["KitLvsError", "Verdict", "runner", "run", "verdict"]

# Summary line of the kit's runner on a clean comparison
PASSED = "Comparison mode: PASS"


class KitLvsError(Exception):
    """The kit's LVS could not run, or left no verdict that can be read."""


@dataclass(frozen=True)
class Verdict:
    """What the kit's LVS database says of the top cell."""

    cell: str
    clean: bool
    mismatches: tuple[str, ...]


def runner() -> Path:
    """The kit's LVS runner script."""
    path = kit.klayout_folder() / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise kit.KitError(f"{path}: the kit's KLayout LVS runner is missing")
    return path


def verdict(database: Path | str, cell: str) -> Verdict:
    """Read a kit LVS database and list every pair of the top cell that does not match."""
    import klayout.db as db

    path = Path(database)
    if not path.is_file():
        raise KitLvsError(f"{path}: the kit's LVS wrote no database")

    # Read the database, which KLayout refuses when it is garbled
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise KitLvsError(f"{path}: not an LVS database ({' '.join(str(e).split())})") from None
    xref = lvs.xref()
    if xref is None:
        raise KitLvsError(f"{path}: the database holds no comparison")

    # Find the top cell's pair
    matched = db.NetlistCrossReference.Match
    pairs = [pair for pair in xref.each_circuit_pair()
             if any(c is not None and c.name.lower() == cell.lower() for c in (pair.first(), pair.second()))]
    if not pairs:
        raise KitLvsError(f"{path}: the comparison holds no circuit {cell}")
    pair = pairs[0]
    if pair.first() is None or pair.second() is None:
        side = "layout" if pair.first() is None else "schematic"
        return Verdict(cell, False, (f"the {side} has no circuit {cell}",))

    # List what does not match, by kind
    def name(item):
        return "-" if item is None else item.expanded_name()

    found = []
    for kind, items in (("net", xref.each_net_pair(pair)), ("device", xref.each_device_pair(pair)),
                        ("pin", xref.each_pin_pair(pair)), ("subcircuit", xref.each_subcircuit_pair(pair))):
        for item in items:
            if item.status() != matched:
                found.append(f"{kind} {name(item.first())} / {name(item.second())}: {item.status()}")
    if pair.status() != matched and not found:
        found.append(f"circuit {cell}: {pair.status()}")
    return Verdict(cell, pair.status() == matched and not found, tuple(found))


def run(gds: Path | str, schematic: Path | str, cell: str, folder: Path | str, timeout: int = 600) -> Verdict:
    """Run the kit's LVS runner on one cell in an emptied folder and read its verdict."""
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    for path in (gds, schematic):
        if not path.is_file():
            raise KitLvsError(f"{path}: no such file")
    if shutil.which("klayout") is None:
        raise KitLvsError("klayout is not on PATH, and the kit's runner calls it")

    # Empty the run folder so that no earlier database is read
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, str(runner()), f"--layout={gds.resolve()}", f"--netlist={schematic.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=_environment())
    except subprocess.TimeoutExpired:
        raise KitLvsError(f"the kit's LVS did not finish in {timeout} s") from None
    (folder / "runner.log").write_text(result.stdout + result.stderr)

    # Take the verdict from the database, and refuse a summary that disagrees with it
    if result.returncode != 0:
        raise KitLvsError(f"the kit's LVS runner failed with status {result.returncode}; see {folder / 'runner.log'}")
    # Take the one database of the emptied folder, which the runner names after the layout file
    databases = sorted(folder.glob("*.lvsdb"))
    if len(databases) != 1:
        raise KitLvsError(f"{folder}: the kit's LVS wrote {len(databases)} databases, not 1; "
                          f"see {folder / 'runner.log'}")
    found = verdict(databases[0], cell)
    said_pass = PASSED in result.stdout + result.stderr
    if found.clean != said_pass:
        raise KitLvsError(f"the kit's runner says {'PASS' if said_pass else 'no PASS'} but its database says "
                          f"{'match' if found.clean else 'mismatch'}; see {folder / 'runner.log'}")
    return found


def _environment() -> dict:
    """The environment of the runner, with the kit's KLayout folder on KLAYOUT_PATH."""
    return dict(os.environ, KLAYOUT_PATH=str(kit.klayout_folder()), PYTHONDONTWRITEBYTECODE="1")

"""Kit KLayout LVS."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, runs
from .design import DesignError, read_text

__all__ = ["KitLvsError", "InputError", "Verdict", "runner", "check_layout", "view_ports", "port_mismatches", "run",
           "verdict"]

# Summary lines of the kit's runner on a clean and on a failed comparison
PASSED = "Comparison mode: PASS"
FAILED = "Comparison mode: FAIL"


class KitLvsError(Exception):
    """The kit's LVS could not run, or left no verdict that can be read."""


class InputError(DesignError):
    """A layout or kit LVS view that the kit's LVS cannot compare."""


@dataclass(frozen=True)
class Verdict:
    """What the kit's LVS database says of the top cell."""

    cell: str
    clean: bool
    mismatches: tuple[str, ...]
    pins: tuple[str, ...] = ()


def runner() -> Path:
    """The kit's LVS runner script."""
    path = kit.klayout_folder() / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise kit.KitError(f"{path}: the kit's KLayout LVS runner is missing")
    return path


def check_layout(gds: Path | str, cell: str) -> None:
    """Refuse a layout that the kit's runner cannot read or that lacks the cell."""
    path = Path(gds)
    files.note(path)
    if not path.is_file():
        raise InputError(files.unreadable(path, "layout"))

    # Match the runner, which refuses a layout whose name holds neither .gds nor .oas
    if ".gds" not in path.name and ".oas" not in path.name:
        raise InputError(f"{path}: the kit's LVS runner reads only a layout whose name holds .gds or .oas")

    # Read it and find the cell
    try:
        import klayout.db as db
    except ImportError as e:
        raise KitLvsError(f"cannot load klayout.db to read the layout ({e})") from None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise InputError(f"{path}: not a layout that KLayout reads ({' '.join(str(e).split())})") from None
    if layout.cell(cell) is None:
        raise InputError(f"{path}: the layout holds no cell {cell}")


def view_ports(schematic: Path | str, cell: str) -> tuple[str, ...]:
    """The ports on the .subckt line of a cell in a kit LVS view."""
    path = Path(schematic)
    text = read_text(path, "kit LVS view", InputError)

    # Join continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the cell's one subcircuit
    subcircuits = [line.split() for line in lines if re.match(r"\.subckt\s+\S", line, re.I)]
    if not subcircuits:
        raise InputError(f"{path}: the kit LVS view holds no subcircuit")
    found = [fields for fields in subcircuits if fields[1].lower() == cell.lower()]
    if not found:
        names = ", ".join(fields[1] for fields in subcircuits)
        raise InputError(f"{path}: the kit LVS view has no subcircuit {cell}, only {names}")
    if len(found) > 1:
        raise InputError(f"{path}: the kit LVS view holds {len(found)} subcircuits named {cell}, not 1")

    # Take the nets before any parameters
    ports = []
    for field in found[0][2:]:
        if "=" in field or field.lower() == "params:":
            break
        ports.append(field)
    return tuple(ports)


def port_mismatches(ports: tuple[str, ...], pins: tuple[str, ...]) -> list[str]:
    """Each port of the view on no labelled pin of the layout, and each labelled pin that the view lacks."""
    view = {port.lower(): port for port in ports}
    layout = {pin.lower(): pin for pin in pins}
    found = [f"port {view[name]}: a port of the kit LVS view, but no labelled pin of the layout"
             for name in view if name not in layout]
    found += [f"port {layout[name]}: a labelled pin of the layout, but no port of the kit LVS view"
              for name in layout if name not in view]
    return found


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
    pins = tuple(pin.name() for pin in pair.first().each_pin())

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
    return Verdict(cell, pair.status() == matched and not found, tuple(found), pins)


def run(gds: Path | str, schematic: Path | str, cell: str, parent: Path | str, timeout: int = 600) -> Verdict:
    """Run the kit's LVS runner on one cell in a run folder of its own under parent, and read its verdict."""
    gds, schematic = Path(gds), Path(schematic)

    # Check the inputs first, since the runner names few of their faults
    check_layout(gds, cell)
    ports = view_ports(schematic, cell)

    # Find the tools
    if shutil.which("klayout") is None:
        raise KitLvsError("klayout is not on PATH, and the kit's runner calls it")
    script = runner()
    files.note(script)

    # Run in a fresh folder, so that no earlier database is read
    folder = runs.prepare(parent, cell, "kit-lvs")
    log = folder / "runner.log"
    command = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={schematic.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=_environment())
    except subprocess.TimeoutExpired:
        raise KitLvsError(f"the kit's LVS did not finish in {timeout} s") from None
    said = result.stdout + result.stderr
    log.write_text(said)
    if result.returncode != 0:
        raise KitLvsError(f"the kit's LVS runner failed with status {result.returncode}; see {log}")

    # Take the one database, which the runner names after the layout file
    databases = sorted(folder.glob("*.lvsdb"))
    if len(databases) != 1:
        raise KitLvsError(f"{folder}: the kit's LVS wrote {len(databases)} databases, not 1; see {log}")
    found = verdict(databases[0], cell)

    # Hold the database to the runner's summary line
    said_pass, said_fail = PASSED in said, FAILED in said
    if said_pass == said_fail:
        raise KitLvsError(f"the kit's runner gave {'both' if said_pass else 'neither'} a PASS "
                          f"{'and' if said_pass else 'nor'} a FAIL line; see {log}")
    if said_pass and not found.clean:
        raise KitLvsError(f"the kit's runner says PASS but its database holds mismatches; see {log}")
    mismatches = list(found.mismatches)
    if said_fail and found.clean:
        mismatches.append(f"the kit's runner says the netlists do not match, though its database pairs "
                          f"every item; see {log}")

    # Compare the ports, since the kit's LVS passes a port that one side lacks
    mismatches += port_mismatches(ports, found.pins)
    return Verdict(cell, not mismatches, tuple(mismatches), found.pins)


def _environment() -> dict:
    """The environment of the runner, with the kit's KLayout folder on KLAYOUT_PATH."""
    return dict(os.environ, KLAYOUT_PATH=str(kit.klayout_folder()), PYTHONDONTWRITEBYTECODE="1")

"""ngspice runs."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from collections.abc import Callable, Sequence
from pathlib import Path

from . import kit
from .design import read_text

__all__ = ["LOG", "TIMEOUT", "PARALLEL", "RunError", "find", "spiceinit", "start", "fault", "finish", "run_folders",
           "read_wrdata"]

# Name the log of every run folder
LOG = "ngspice.log"

# Stop a hung ngspice as a safety net only, since every deck of the flow runs in seconds
TIMEOUT = 600

# Run no more decks at once than the smallest machine has cores
PARALLEL = 2

# Keep a quoted fault line short
FAULT_CHARACTERS = 300

INTERRUPTED = "simulation interrupted due to error"


class RunError(Exception):
    """ngspice failed, ran past its limit, or wrote output that cannot be read."""


def find() -> str:
    """The ngspice program on PATH."""
    program = shutil.which("ngspice")
    if program is None:
        raise kit.KitError("ngspice is not on PATH")
    return program


def spiceinit() -> str:
    """The .spiceinit of a run folder: one thread, and the kit's compiled device models."""
    return "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in kit.osdi_models())


def start(program: str, folder: Path, deck: str) -> subprocess.Popen:
    """Start ngspice on a deck in its folder, its output into the folder's log."""
    with open(folder / LOG, "w") as log:
        return subprocess.Popen([program, "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def fault(folder: Path, returncode: int) -> str | None:
    """ngspice's own account of a failed run, or None when it ran clean."""
    lines = [line.strip() for line in (folder / LOG).read_text(errors="replace").splitlines()]
    first = next((k for k, line in enumerate(lines) if re.match(r"error\b", line, re.I)), None)
    stop = next((k for k, line in enumerate(lines) if INTERRUPTED in line.lower()), None)

    # Quote the cause that ngspice printed before it gave up, where no error line precedes it.
    # A subcircuit call with the wrong node count says so on a line of its own, and the
    # first error line after it only says that the netlist is empty.
    if stop is not None and (first is None or stop < first):
        end = stop
        while end > 0 and not lines[end - 1]:
            end -= 1
        begin = end
        while begin > 0 and lines[begin - 1]:
            begin -= 1
        return _quoted(lines[begin:end]) if end > begin else lines[stop]

    # Quote the first error line with the lines that continue it
    if first is not None:
        end = first + 1
        while end < len(lines) and lines[end] and INTERRUPTED not in lines[end].lower() \
                and not re.match(r"error\b", lines[end], re.I):
            end += 1
        return _quoted(lines[first:end])
    if returncode != 0:
        return f"ngspice exited with status {returncode}"
    return None


def _quoted(lines: Sequence[str]) -> str:
    text = " ".join(" ".join(lines).split())
    return text if len(text) <= FAULT_CHARACTERS else text[:FAULT_CHARACTERS - 3] + "..."


def finish(name: str, folder: Path, process: subprocess.Popen) -> None:
    """Wait for one run and refuse a failed one."""
    try:
        returncode = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise RunError(f"{folder}: ngspice ran past the {TIMEOUT} s safety limit at corner {name}") from None
    found = fault(folder, returncode)
    if found:
        raise RunError(f"{folder / LOG}: {found}")


def run_folders(program: str, folders: dict[str, Path], deck: str, progress: Callable[[str], None]) -> None:
    """Run the deck of every folder, no more than PARALLEL at once, and refuse any failed run."""
    running: list[tuple[str, Path, subprocess.Popen]] = []
    try:
        for name, folder in folders.items():
            if len(running) == PARALLEL:
                finish(*running.pop(0))
            progress(f"{name}: running the deck in {folder}")
            running.append((name, folder, start(program, folder, deck)))
        while running:
            finish(*running.pop(0))
    finally:
        # Stop any run still going after a failure
        for _, _, process in running:
            if process.poll() is None:
                process.kill()
                process.wait()


def read_wrdata(path: Path, columns: tuple[str, ...], rows: int, error: type[Exception]) -> list[list[float]]:
    """The rows of a wrdata file whose header names columns, all of them numbers."""
    text = read_text(path, "deck output", error)
    lines = [(count, line.split()) for count, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise error(f"{path}: the deck output is empty")

    # Check the header
    header = [name.lower() for name in lines[0][1]]
    if header != list(columns):
        raise error(f"{path}: the header {' '.join(lines[0][1])} is not {' '.join(columns)}")
    if len(lines) == 1:
        raise error(f"{path}: the deck output has a header and no rows")

    # Read every row
    table = []
    for count, fields in lines[1:]:
        if len(fields) != len(columns):
            raise error(f"{path}: line {count} has {len(fields)} columns, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}: line {count} holds a garbled number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: line {count} holds a number that is not finite: {' '.join(fields)}")
        table.append(values)
    if len(table) != rows:
        raise error(f"{path}: {len(table)} rows where the sweep has {rows}")
    return table


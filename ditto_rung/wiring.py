"""Wiring attribution."""

from __future__ import annotations

import contextlib
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import runs, sweep
from .corners import Specification, SpecificationError
from .design import DesignError, read_text
from .linearity import SweepError
from .report import load_report

__all__ = [
    "WiringError",
    "Wire",
    "Wiring",
    "Case",
    "Attribution",
    "net_of",
    "read_wiring",
    "run",
    "table",
    "csv_text",
]

# Name the wire resistors that Magic writes
WIRE = re.compile(r"rw\d+", re.I)

# Set a wire outside the kept nets to 1 mOhm, not 0. ngspice raises a zero resistor to
# 1e-12 ohm, and a 1e12 S stamp beside the device conductances loses several digits of the
# node currents, while 1 mOhm drops only tens of nV at the ladder's currents.
SHORT_OHM = 1e-3

# Name the netlist copy of each run folder
COPY = "ladder.spice"


class WiringError(DesignError):
    """An extracted netlist's wire resistors are missing or unreadable."""


@dataclass(frozen=True)
class Wire:
    """One wire resistor, its line number from 1, and its net."""

    name: str
    nodes: tuple[str, str]
    ohms: float
    line: int
    net: str


@dataclass(frozen=True)
class Wiring:
    """The lines of an extracted netlist and the wire resistors among them."""

    path: Path
    lines: tuple[str, ...]
    wires: tuple[Wire, ...]

    @property
    def nets(self) -> list[str]:
        """The nets that have wire resistors, in natural order."""
        return sorted({wire.net for wire in self.wires}, key=_natural)

    def copy(self, keep: set[str] | frozenset[str]) -> str:
        """The netlist with every wire outside the kept nets set to SHORT_OHM."""
        lines = list(self.lines)
        for wire in self.wires:
            if wire.net in keep:
                continue
            ending = "\r" if lines[wire.line - 1].endswith("\r") else ""
            lines[wire.line - 1] = f"{wire.name} {wire.nodes[0]} {wire.nodes[1]} {SHORT_OHM:g}{ending}"
        return "\n".join(lines)


@dataclass(frozen=True)
class Case:
    """The linearity of one run, with the shift of its major-carry DNL from no wiring, in LSB."""

    label: str
    kind: str
    net: str | None
    dnl_carry: float
    dnl_worst: float
    dnl_code: int
    inl_worst: float
    inl_code: int
    shift: float


@dataclass(frozen=True)
class Attribution:
    """Every run of one corner, in the order they ran."""

    corner: str
    carry: int
    cases: tuple[Case, ...]

    def _kind(self, kind: str) -> Case:
        [case] = [case for case in self.cases if case.kind == kind]
        return case

    @property
    def all_wiring(self) -> Case:
        return self._kind("all")

    @property
    def no_wiring(self) -> Case:
        return self._kind("none")

    @property
    def single(self) -> list[Case]:
        """The runs that keep one net's wiring."""
        return [case for case in self.cases if case.kind == "net"]

    @property
    def shift_sum(self) -> float:
        """The sum of the single-net shifts."""
        return sum(case.shift for case in self.single)


def _natural(name: str) -> list:
    """A sort key that puts a2 before a10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def net_of(node: str) -> str:
    """The net of an extracted node, the part before the first double underscore."""
    return node.split("__", 1)[0]


def read_wiring(path: str | Path, cell: str) -> Wiring:
    """Read the wire resistors of a cell's subcircuit in an extracted netlist."""
    path = Path(path)
    text = read_text(path, "extracted netlist", WiringError)
    lines = text.split("\n")

    # Find the cell's subcircuit
    start = next((number for number, line in enumerate(lines, start=1)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise WiringError(f"{path}: no subcircuit {cell}")
    end = next((number for number in range(start + 1, len(lines) + 1)
                if re.match(r"\s*\.ends\b", lines[number - 1], re.I)), None)
    if end is None:
        raise WiringError(f"{path}: line {start}: subcircuit {cell} has no .ends")

    # Read every resistor line, and keep the wires
    wires, seen = [], {}
    for number in range(start + 1, end):
        line = lines[number - 1].strip()
        if line[:1] not in ("R", "r"):
            continue
        where = f"{path}: line {number}"
        fields = line.split()
        name = fields[0]
        if lines[number].lstrip().startswith("+"):
            raise WiringError(f"{where}: {name} goes on over the next line")
        if len(fields) != 4:
            raise WiringError(f"{where}: {name} is not a name, two nodes and a resistance: {line!r}")
        try:
            ohms = float(fields[3])
        except ValueError:
            ohms = math.nan
        if not (math.isfinite(ohms) and ohms > 0):
            raise WiringError(f"{where}: {name} has no positive finite resistance: {fields[3]!r}")
        if not WIRE.fullmatch(name):
            continue

        # Refuse a wire that joins two nets or repeats a name
        nodes = (fields[1], fields[2])
        nets = [net_of(node) for node in nodes]
        if not all(nets):
            raise WiringError(f"{where}: {name} has a node without a net name: {line!r}")
        if nets[0] != nets[1]:
            raise WiringError(f"{where}: wire {name} joins two nets, {nets[0]} and {nets[1]}")
        if name.lower() in seen:
            raise WiringError(f"{where}: wire {name} was already given on line {seen[name.lower()]}")
        seen[name.lower()] = number
        wires.append(Wire(name, nodes, ohms, number, nets[0]))

    if not wires:
        raise WiringError(f"{path}: subcircuit {cell} has no wire resistors (Rw...)")
    return Wiring(path, tuple(lines), tuple(wires))


def _folder_names(nets: list[str]) -> dict[str, str]:
    """A run folder name for each net, kept apart when two nets clean up alike."""
    names, taken = {}, {"all", "none"}
    for net in nets:
        name = "net_" + re.sub(r"[^A-Za-z0-9_.-]", "_", net)
        base, count = name, 1
        while name in taken:
            count += 1
            name = f"{base}_{count}"
        taken.add(name)
        names[net] = name
    return names


def run(report_path: str | Path, netlist: str | Path, specification: Specification,
        runs_folder: str | Path, corner: str) -> Attribution:
    """Sweep one corner with all wiring, with none, and with each net's wiring alone."""
    report = load_report(report_path)
    carry = 1 << (report["bits"] - 1)
    wiring = read_wiring(netlist, report["cell"])
    known = {entry.name: entry for entry in specification.corners}
    if corner not in known:
        raise SpecificationError(f"corner {corner} is not in the specification (known: {', '.join(known)})")

    # Write one deck first, so that a corner the report lacks makes no folder
    sweep.deck(report, netlist, known[corner])

    # List the runs and make their folders
    nets = wiring.nets
    folders = _folder_names(nets)
    plan = [("all wiring", "all", None, set(nets), "all"), ("no wiring", "none", None, set(), "none")]
    plan += [(f"net {net} alone", "net", net, {net}, folders[net]) for net in nets]
    places = runs.prepare_all(runs_folder, [name for *_, name in plan], "wiring")

    # Sweep each in its own folder, one ngspice at a time
    measured = []
    for index, (label, kind, net, keep, name) in enumerate(plan, start=1):
        folder = places[name]
        copy = folder / COPY
        copy.write_text(wiring.copy(keep))
        print(f"wiring: {corner}: {label}, run {index} of {len(plan)} in {folder}", flush=True)

        # Keep the sweep's own line off the console, since the line above names the run
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                [result] = sweep.run(report_path, copy, specification, folder, [corner])
        except SweepError as e:
            raise SweepError(f"{label}: {e}") from None

        measured.append((label, kind, net, result.linearity))

    # Measure each against no wiring
    reference = next(linearity.dnl[carry - 1] for _, kind, _, linearity in measured if kind == "none")
    cases = tuple(Case(label, kind, net, linearity.dnl[carry - 1], linearity.dnl_worst, linearity.dnl_code,
                       linearity.inl_worst, linearity.inl_code, linearity.dnl[carry - 1] - reference)
                  for label, kind, net, linearity in measured)
    return Attribution(corner, carry, cases)


def _ranked(attribution: Attribution) -> list[Case]:
    """The cases by the magnitude of their shift, largest first; a tie keeps the run order."""
    return sorted(attribution.cases, key=lambda case: abs(case.shift), reverse=True)


def table(attribution: Attribution) -> list[str]:
    """The lines of the printed table, ranked by shift, and the sum of the single-net shifts."""
    width = max(len("case"), *(len(case.label) for case in attribution.cases))
    lines = [f"{'case':<{width}}  {f'DNL@{attribution.carry}':>8}  {'shift':>7}  "
             f"{'worst DNL':>9}  {'code':>4}  {'worst INL':>9}  {'code':>4}"]
    for case in _ranked(attribution):
        lines.append(f"{case.label:<{width}}  {case.dnl_carry:+8.3f}  {case.shift:+7.3f}  "
                     f"{case.dnl_worst:+9.3f}  {case.dnl_code:>4}  {case.inl_worst:+9.3f}  {case.inl_code:>4}")
    lines.append(f"sum of the {len(attribution.single)} single-net shifts {attribution.shift_sum:+.3f} LSB, "
                 f"all wiring {attribution.all_wiring.shift:+.3f} LSB")
    return lines


def csv_text(attribution: Attribution) -> str:
    """The cases as CSV, ranked as in the table."""
    rows = ["corner,case,net,dnl_carry_lsb,shift_lsb,dnl_worst_lsb,dnl_code,inl_worst_lsb,inl_code"]
    for case in _ranked(attribution):
        rows.append(f"{attribution.corner},{case.label},{case.net or ''},{case.dnl_carry:.6f},{case.shift:.6f},"
                    f"{case.dnl_worst:.6f},{case.dnl_code},{case.inl_worst:.6f},{case.inl_code}")
    return "\n".join(rows) + "\n"

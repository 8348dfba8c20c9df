"""Extracted netlist figures."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from .design import DesignError, read_text
from .wiring import net_of

__all__ = ["ParasiticsError", "Device", "Parasitics", "spice_number", "read", "switch_resistance",
           "effective_resistance", "net_capacitance"]

# SPICE scale suffixes, longest first so that meg is not read as m
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class ParasiticsError(DesignError):
    """An extracted netlist is missing, garbled or lacks what a figure needs."""


@dataclass(frozen=True)
class Device:
    """One device line: its name, nodes in order and model."""

    name: str
    nodes: tuple[str, ...]
    model: str


@dataclass(frozen=True)
class Parasitics:
    """The devices, resistors in ohm and capacitors in fF of one flat extracted subcircuit."""

    path: Path
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    resistors: tuple[tuple[str, str, float], ...]
    capacitors: tuple[tuple[str, str, float], ...]


def spice_number(text: str) -> float:
    """A SPICE value such as 36.2f or 6.0e-14, or NaN when it is garbled."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return math.nan
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name, scale in SCALES:
        if suffix.startswith(name):
            return value * scale
    return value if suffix == "" else math.nan


def read(path: str | Path, cell: str) -> Parasitics:
    """Read one flat subcircuit of an extracted netlist, from Magic or from ditto-rung extract."""
    path = Path(path)
    text = read_text(path, "extracted netlist", ParasiticsError)

    # Join continuation lines, keeping the first line's number
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    # Find the subcircuit
    starts = [k for k, (_, line) in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise ParasiticsError(f"{path}: {len(starts)} subcircuits named {cell}, not 1")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k][1], re.I)]
    if not ends:
        raise ParasiticsError(f"{path}: line {lines[start][0]}: subcircuit {cell} has no .ends")
    ports = tuple(lines[start][1].split()[2:])

    # Read each element by its first letter
    devices, resistors, capacitors = [], [], []
    for number, line in lines[start + 1:ends[0]]:
        fields = line.split()
        where = f"{path}: line {number}"
        kind = fields[0][0].upper()
        if kind == "X":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise ParasiticsError(f"{where}: {fields[0]} has no nodes and model: {line!r}")
            devices.append(Device(fields[0], tuple(positional[:-1]), positional[-1]))
        elif kind in ("R", "C"):
            if len(fields) != 4:
                raise ParasiticsError(f"{where}: {fields[0]} is not a name, two nodes and a value: {line!r}")
            value = spice_number(fields[3])
            if not (math.isfinite(value) and value > 0):
                raise ParasiticsError(f"{where}: {fields[0]} has no positive finite value: {fields[3]!r}")
            if kind == "R":
                resistors.append((fields[1], fields[2], value))
            else:
                capacitors.append((fields[1], fields[2], value * 1e15))
        else:
            raise ParasiticsError(f"{where}: an element that an extracted ladder does not hold: {line!r}")
    return Parasitics(path, ports, tuple(devices), tuple(resistors), tuple(capacitors))


def switch_resistance(parasitics: Parasitics, gate: str, output: str) -> float:
    """Resistance from the output-side terminals of the fingers gated by one net, tied, to the output pin."""
    # Find the fingers whose gate node lies on the gate net, and their nodes on the output net
    ends = set()
    for device in parasitics.devices:
        if len(device.nodes) < 3 or net_of(device.nodes[1]) != gate:
            continue
        ends |= {node for node in (device.nodes[0], device.nodes[2]) if net_of(node) == output}
    if not ends:
        raise ParasiticsError(f"{parasitics.path}: no finger gated by {gate} reaches {output}")

    # Build the output net's conductance matrix, with the finger nodes as one node
    wires = [(a, b, ohm) for a, b, ohm in parasitics.resistors if net_of(a) == output or net_of(b) == output]
    if any(net_of(a) != net_of(b) for a, b, _ in wires):
        raise ParasiticsError(f"{parasitics.path}: a resistor joins {output} to another net")
    if not any(output in (a, b) for a, b, _ in wires):
        raise ParasiticsError(f"{parasitics.path}: no resistor reaches the pin node {output}")

    return effective_resistance(wires, ends, output, f"{parasitics.path}: the fingers gated by {gate}")


def effective_resistance(wires, ends, pin, what: str) -> float:
    """Resistance from a set of nodes tied together to one pin node, through (node, node, ohm) wires.

    `what` names the tied nodes in the message when no chain of wires joins them to the pin.
    """
    # A tied node on the pin itself leaves no resistance
    ends = set(ends)
    if pin in ends:
        return 0.0

    def merged(node):
        return "ends" if node in ends else node

    # Refuse tied nodes that no chain of resistors joins to the pin
    neighbours = {}
    for a, b, _ in wires:
        neighbours.setdefault(merged(a), set()).add(merged(b))
        neighbours.setdefault(merged(b), set()).add(merged(a))
    reached, frontier = {"ends"}, ["ends"]
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if pin not in reached:
        raise ParasiticsError(f"{what} are not joined to {pin} by resistors")

    # Build the conductance matrix of the joined part
    index = {}
    for a, b, _ in wires:
        for node in (merged(a), merged(b)):
            if node in reached:
                index.setdefault(node, len(index))
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, ohm in wires:
        if merged(a) not in reached:
            continue
        if not ohm > 0:
            raise ParasiticsError(f"{what}: a wire between {a} and {b} has no positive resistance: {ohm}")
        i, j = index[merged(a)], index[merged(b)]
        if i == j:
            continue
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm

    # Ground the pin and drive 1 A into the tied nodes
    keep = [k for k in range(len(index)) if k != index[pin]]
    current = numpy.zeros(len(index))
    current[index["ends"]] = 1.0
    voltage = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
    return float(voltage[keep.index(index["ends"])])


def net_capacitance(parasitics: Parasitics, net: str) -> float:
    """Total capacitance in fF between the nodes of a net and every other net."""
    if not any(net_of(node) == net for device in parasitics.devices for node in device.nodes) and \
            not any(net_of(node) == net for a, b, _ in parasitics.resistors for node in (a, b)):
        raise ParasiticsError(f"{parasitics.path}: no node of net {net}")
    return sum(value for a, b, value in parasitics.capacitors
               if (net_of(a) == net) != (net_of(b) == net))

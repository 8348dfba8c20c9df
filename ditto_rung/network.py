"""Ladder network model."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .linearity import Linearity, measure

__all__ = ["NetworkError", "Ladder", "Solution", "uniform", "solve"]


# Bound the memory of one batch of codes
BATCH = 1024


class NetworkError(ValueError):
    """A ladder's parameters are missing, not numbers or out of range."""


@dataclass(frozen=True)
class Ladder:
    """Resistances in ohms, currents in amperes and potentials in volts, every list MSB first.

    series[i] joins node i + 1 to node i + 2, and the last one joins node n to the termination
    unit, which leads to ioutb. legs[i] is the leg unit of cell i + 1, and switch_d[i] and
    switch_db[i] are the on-resistances of its iout and ioutb switches. gate[i] is the gate
    current of each conducting unit of cell i + 1, the termination unit taking cell n's.
    taps[i] is where cell i + 1's switches meet both buses and termination_tap where the
    termination meets ioutb, as fractions of the bus length from the exit end. bus_iout and
    bus_ioutb are each bus's resistance over its whole length, and exit_iout and exit_ioutb the
    resistance from the bus's exit end to its pin.
    """

    ir: float
    series: tuple[float, ...]
    legs: tuple[float, ...]
    switch_d: tuple[float, ...]
    switch_db: tuple[float, ...]
    termination: float
    gate: tuple[float, ...] = ()
    taps: tuple[float, ...] = ()
    termination_tap: float = 1.0
    bus_iout: float = 0.0
    bus_ioutb: float = 0.0
    exit_iout: float = 0.0
    exit_ioutb: float = 0.0
    v_iout: float = 0.0
    v_ioutb: float = 0.0

    @property
    def bits(self) -> int:
        return len(self.series)


@dataclass(frozen=True)
class Solution:
    """Output currents of every code, and the INL and DNL of iout."""

    ladder: Ladder
    iout: np.ndarray
    ioutb: np.ndarray
    linearity: Linearity = field(repr=False)


def uniform(bits: int, unit: float, ir: float, **changes) -> Ladder:
    """A matched ladder of unit resistors: legs of one unit, switches of one unit each.

    Any field of Ladder may be given to change it, for example a longer MSB leg.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 16:
        raise NetworkError(f"bits {bits!r} is not a whole number from 2 to 16")
    ladder = Ladder(
        ir=ir,
        series=(unit,) * bits,
        legs=(unit,) * bits,
        switch_d=(unit,) * bits,
        switch_db=(unit,) * bits,
        termination=unit,
        gate=(0.0,) * bits,
        taps=tuple(i / bits for i in range(bits)),
    )
    try:
        return replace(ladder, **changes)
    except TypeError as e:
        raise NetworkError(str(e)) from None


def _value(name: str, value, minimum: float | None = 0.0, above: bool = False) -> float:
    """A finite float at or above a minimum, or a clear refusal."""
    if value is None:
        raise NetworkError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise NetworkError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise NetworkError(f"{name} is not finite ({value})")
    if minimum is not None and (value <= minimum if above else value < minimum):
        relation = "above" if above else "at least"
        raise NetworkError(f"{name} is {value:g}, not {relation} {minimum:g}")
    return value


def _values(name: str, values, bits: int, minimum: float | None = 0.0) -> list[float]:
    """One value a bit cell."""
    if values is None:
        raise NetworkError(f"{name} is missing")
    try:
        values = list(values)
    except TypeError:
        raise NetworkError(f"{name} is not a list ({values!r})") from None
    if len(values) != bits:
        raise NetworkError(f"{name} holds {len(values)} values for {bits} bits")
    return [_value(f"{name}[{i}]", value, minimum) for i, value in enumerate(values)]


def _or_default(values, default):
    """The values, or the default where none are given."""
    if values is not None and not isinstance(values, (str, bytes)) and hasattr(values, "__len__") \
            and len(values) == 0:
        return default
    return values


def _checked(ladder: Ladder) -> dict:
    """Every parameter of a ladder as plain floats, or a NetworkError."""
    bits = ladder.bits
    if not 2 <= bits <= 16:
        raise NetworkError(f"a ladder of {bits} series resistances is not 2 to 16 bits")
    values = {
        "ir": _value("ir", ladder.ir, 0.0, above=True),
        "series": _values("series", ladder.series, bits),
        "legs": _values("legs", ladder.legs, bits),
        "switch_d": _values("switch_d", ladder.switch_d, bits),
        "switch_db": _values("switch_db", ladder.switch_db, bits),
        "termination": _value("termination", ladder.termination),
        "gate": _values("gate", _or_default(ladder.gate, (0.0,) * bits), bits, None),
        "taps": _values("taps", _or_default(ladder.taps, tuple(i / bits for i in range(bits))), bits),
        "termination_tap": _value("termination_tap", ladder.termination_tap),
    }
    for name in ("bus_iout", "bus_ioutb", "exit_iout", "exit_ioutb"):
        values[name] = _value(name, getattr(ladder, name))
    for name in ("v_iout", "v_ioutb"):
        values[name] = _value(name, getattr(ladder, name), None)

    # Refuse paths that would short a node to a pin
    for i in range(bits):
        for side in ("switch_d", "switch_db"):
            if values["legs"][i] + values[side][i] <= 0:
                raise NetworkError(f"the leg of cell {i + 1} through {side} has no resistance")
    if values["series"][-1] + values["termination"] <= 0:
        raise NetworkError("the termination has no resistance")
    if any(tap > 1 for tap in values["taps"] + [values["termination_tap"]]):
        raise NetworkError("a tap lies past the end of its bus (position above 1)")
    return values


class _Nodes:
    """Node numbers with zero-ohm joins merged."""

    def __init__(self):
        self.parent: list[int] = []

    def add(self) -> int:
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node: int) -> int:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: int, second: int) -> None:
        self.parent[self.find(first)] = self.find(second)


def _bus(nodes: _Nodes, positions: list[float], resistance: float, exit_resistance: float, pin: int,
         fixed: list) -> dict[float, int]:
    """Nodes along one bus from its exit end, with its segments and exit added to fixed."""
    points = sorted({0.0, *positions})
    where = {point: nodes.add() for point in points}
    for before, after in zip(points, points[1:]):
        fixed.append((where[before], where[after], resistance * (after - before)))
    fixed.append((where[0.0], pin, exit_resistance))
    return where


def solve(ladder: Ladder) -> Solution:
    """Both output currents of every code, by nodal analysis of the codes in batches.

    Ir enters node 1, and the pins sit at v_iout and v_ioutb. A conducting unit's gate current
    enters its channel and is taken as half at each terminal, which is exact for a uniform
    channel. Off switches carry neither current nor gate current. A zero resistance merges
    its two nodes.
    """
    values = _checked(ladder)
    bits = ladder.bits
    nodes, fixed = _Nodes(), []

    # Number the ladder nodes and pins
    ladder_nodes = [nodes.add() for _ in range(bits)]
    pin_iout, pin_ioutb = nodes.add(), nodes.add()

    # Lay out both buses
    taps = values["taps"]
    on_iout = _bus(nodes, taps, values["bus_iout"], values["exit_iout"], pin_iout, fixed)
    on_ioutb = _bus(nodes, taps + [values["termination_tap"]], values["bus_ioutb"],
                    values["exit_ioutb"], pin_ioutb, fixed)

    # Add the series units
    for i in range(bits - 1):
        fixed.append((ladder_nodes[i], ladder_nodes[i + 1], values["series"][i]))

    # Merge zero-ohm joins, then index what is left
    for first, second, resistance in fixed:
        if resistance == 0:
            nodes.join(first, second)
    roots = sorted({nodes.find(node) for node in range(len(nodes.parent))})
    index = {root: k for k, root in enumerate(roots)}

    def at(node: int) -> int:
        return index[nodes.find(node)]

    size = len(roots)
    base = np.zeros((size, size))
    inject = np.zeros(size)

    def stamp(matrix, first, second, conductance):
        a, b = at(first), at(second)
        if a == b:
            return
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    # Stamp the fixed resistances
    for first, second, resistance in fixed:
        if resistance > 0:
            stamp(base, first, second, 1.0 / resistance)

    # Inject Ir and the series units' gate current
    gate = values["gate"]
    inject[at(ladder_nodes[0])] += values["ir"]
    for i in range(bits - 1):
        inject[at(ladder_nodes[i])] += gate[i] / 2
        inject[at(ladder_nodes[i + 1])] += gate[i] / 2

    # Stamp the termination, its middle node folded into its ends
    last, extra = values["series"][-1], values["termination"]
    stamp(base, ladder_nodes[-1], on_ioutb[values["termination_tap"]], 1.0 / (last + extra))
    inject[at(ladder_nodes[-1])] += gate[-1] / 2 + gate[-1] * extra / (last + extra)
    inject[at(on_ioutb[values["termination_tap"]])] += gate[-1] / 2 + gate[-1] * last / (last + extra)

    # Stamp each leg both ways, its leg node folded into its ends
    steer = np.zeros((2, bits, size, size))
    steer_inject = np.zeros((2, bits, size))
    for side, (switches, bus) in enumerate(((values["switch_d"], on_iout), (values["switch_db"], on_ioutb))):
        for i in range(bits):
            leg, switch = values["legs"][i], switches[i]
            total = leg + switch
            tap = bus[taps[i]]
            stamp(steer[side, i], ladder_nodes[i], tap, 1.0 / total)
            steer_inject[side, i, at(ladder_nodes[i])] += gate[i] / 2 + gate[i] * switch / total
            steer_inject[side, i, at(tap)] += gate[i] / 2 + gate[i] * leg / total

    # Solve the codes in batches with the pins held
    pins = [at(pin_iout), at(pin_ioutb)]
    held = np.array([values["v_iout"], values["v_ioutb"]])
    free = [k for k in range(size) if k not in pins]
    iout, ioutb = np.empty(1 << bits), np.empty(1 << bits)
    for start in range(0, 1 << bits, BATCH):
        codes = np.arange(start, min(start + BATCH, 1 << bits))
        d = ((codes[:, None] >> (bits - 1 - np.arange(bits))) & 1).astype(float)
        clear = 1.0 - d
        matrix = base + np.einsum("ci,ijk->cjk", d, steer[0]) + np.einsum("ci,ijk->cjk", clear, steer[1])
        current = inject + d @ steer_inject[0] + clear @ steer_inject[1]
        right = current[:, free] - matrix[:, free][:, :, pins] @ held
        potential = np.empty((len(codes), size))
        potential[:, pins] = held
        try:
            potential[:, free] = np.linalg.solve(matrix[:, free][:, :, free], right[..., None])[..., 0]
        except np.linalg.LinAlgError as e:
            raise NetworkError(f"the ladder network is singular ({e})") from None

        # Take what leaves through each pin
        leaving = current - np.einsum("cjk,ck->cj", matrix, potential)
        iout[codes], ioutb[codes] = leaving[:, pins[0]], leaving[:, pins[1]]
    return Solution(ladder, iout, ioutb, measure(list(iout)))

"""Sizing predictions."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from statistics import NormalDist

import numpy as np

from . import equations, network
from .design import Design, DesignError
from .fit import DeviceFit, FitError, ProcessFit, mismatch, resistance_spread
from .corners import Corner, Specification

__all__ = [
    "PredictionError",
    "Candidate",
    "CornerFigures",
    "Spread",
    "Check",
    "Prediction",
    "candidate_of",
    "gate_line",
    "corner_figures",
    "spread",
    "sensitivities",
    "worst_of_samples",
    "predict",
    "pick",
]

# Steps of the channel integral from the output end to a ladder node
STEPS = 400

# Sample counts of the Monte Carlo spreads that the report gives
SAMPLES = (30, 300)


class PredictionError(DesignError):
    """A candidate cannot be predicted: its bias leaves the fit or the linear region."""


@dataclass(frozen=True)
class Candidate:
    """One choice of unit, gate line, Ir and v_hold."""

    polarity: str
    unit_w_um: float
    unit_l_um: float
    fingers: int
    ir_ua: float
    v_hold: float
    gate_line: str
    overdrive_v: float

    @property
    def label(self) -> str:
        line = f"ov {self.overdrive_v:g} V" if self.gate_line == "tracking" else f"{self.gate_line} gates"
        return (f"{self.polarity} {self.unit_w_um:g}x{self.unit_l_um:g} um, {line}, "
                f"Ir {self.ir_ua:g} uA, hold {self.v_hold:g} V")


@dataclass(frozen=True)
class CornerFigures:
    """What the sizing predicts at one corner, potentials absolute and currents in A."""

    corner: str
    gate_line_v: float
    threshold_v: float
    overdrive_v: float
    r_unit: float
    node1_v: float
    linear_ratio: float  # Ir over the most that the ladder carries before node 1 pinches off
    gate_current: tuple[float, ...]  # one conducting unit of each cell, MSB first
    dnl: float
    dnl_code: int
    inl: float
    inl_code: int
    sigma_r: float
    sigma_dnl: float
    sigma_inl: float
    wiring_inl: float
    hold_v: float


@dataclass(frozen=True)
class Spread:
    """The mismatch spread of the DNL at one corner."""

    sigma_r: float
    sigma_dnl: float
    sigma_inl: float
    worst: dict[int, float]  # median of the largest |DNL| over n samples, by n


@dataclass(frozen=True)
class Check:
    """One budget: a figure against its limit, at most or at least."""

    name: str
    figure: float
    limit: float
    at_most: bool = True

    @property
    def margin(self) -> float:
        """Room left as a share of the limit, negative when the budget is missed."""
        room = self.limit - self.figure if self.at_most else self.figure - self.limit
        return room / abs(self.limit)

    @property
    def met(self) -> bool:
        return self.margin >= 0


@dataclass(frozen=True)
class Prediction:
    candidate: Candidate
    corners: tuple[CornerFigures, ...]
    spread: Spread  # at the first corner, the typical one
    checks: tuple[Check, ...]

    @property
    def margin(self) -> float:
        return min(check.margin for check in self.checks)

    @property
    def met(self) -> bool:
        return all(check.met for check in self.checks)

    @property
    def worst(self) -> Check:
        """The budget with the least margin, the first listed among equals."""
        return min(self.checks, key=lambda check: check.margin)


def candidate_of(design: Design) -> Candidate:
    ladder = design.ladder
    return Candidate(ladder.polarity, ladder.unit_w_um, ladder.unit_l_um, ladder.fingers,
                     ladder.ir_ua, ladder.v_hold, ladder.gate_line, ladder.overdrive_v)


def _frame(candidate: Candidate, corner: Corner, device: DeviceFit) -> tuple[float, float]:
    """The gate and output potentials above the bulk, in the units' conducting sense.

    A PMOS ladder is mirrored about vdd, so that both polarities solve as NMOS.
    """
    if candidate.polarity == "nmos":
        output = candidate.v_hold
        gate = gate_line(candidate, corner, device)
    else:
        output = corner.vdd - candidate.v_hold
        gate = corner.vdd - gate_line(candidate, corner, device)
    return gate, output


def gate_line(candidate: Candidate, corner: Corner, device: DeviceFit) -> float:
    """The gate line's potential at a corner: the on rail, or v_hold + VT + the overdrive."""
    if candidate.gate_line == "rail":
        return corner.vdd if candidate.polarity == "nmos" else 0.0
    if candidate.polarity != "nmos":
        raise PredictionError(f"{candidate.label}: only NMOS units take a tracking gate line")

    # Track VT of a replica unit whose source sits at v_hold
    return candidate.v_hold + device.threshold(candidate.v_hold) + candidate.overdrive_v


class _Channel:
    """Current against channel potential for one unit, from the fit's conductance per square."""

    def __init__(self, device: DeviceFit, gate: float, output: float, squares: float, label: str):
        self.device, self.gate, self.output, self.label = device, gate, output, label
        self.per_square = 1.0 / squares

        # Integrate the conductance from the output end up to where the channel pinches off
        threshold = device.threshold(output)
        top = gate - threshold
        if top <= output:
            raise PredictionError(f"{label}: the gate line at {gate:.3f} V leaves the units off "
                                  f"(VT {threshold:.3f} V above the output end at {output:.3f} V)")
        self.potentials = np.linspace(output, top, STEPS + 1)
        conductance = []
        for potential in self.potentials:
            try:
                conductance.append(1.0 / device.resistance_per_square(gate - potential, potential))
            except FitError:
                conductance.append(math.nan)
        conductance = np.array(conductance)

        # Stop where the fit ends, which is near pinch-off
        valid = np.isfinite(conductance)
        if not valid[0]:
            raise PredictionError(f"{label}: the fit holds no on-resistance at the output end "
                                  f"(|VGS| {gate - output:.3f} V, VSB {output:.3f} V)")
        last = int(np.argmin(valid)) if not valid.all() else len(valid)
        self.potentials, conductance = self.potentials[:last], conductance[:last]
        steps = np.diff(self.potentials) * (conductance[1:] + conductance[:-1]) / 2
        self.charge = np.concatenate(([0.0], np.cumsum(steps)))
        self.most = self.charge[-1] / squares
        self.resistance = squares / conductance[0]

    def potential(self, current: float) -> float:
        """The potential of a node that passes this current through the ladder to the outputs."""
        if current > self.most:
            raise PredictionError(f"{self.label}: {current * 1e6:.3f} uA is more than the ladder carries "
                                  f"before node 1 pinches off ({self.most * 1e6:.3f} uA)")
        return float(np.interp(current / self.per_square, self.charge, self.potentials))


@lru_cache(maxsize=8)
def sensitivities(bits: int) -> tuple[np.ndarray, np.ndarray]:
    """DNL and INL of every code per relative change of each unit, from the network model.

    Rows are the units (series, legs, d switches, d-bar switches, termination), columns the codes.
    """
    base = network.uniform(bits, 1.0, 1.0)
    start = network.solve(base).linearity
    step = 1e-5
    dnl, inl = [], []
    for field in ("series", "legs", "switch_d", "switch_db", "termination"):
        count = 1 if field == "termination" else bits
        for i in range(count):
            if field == "termination":
                changed = replace(base, termination=1.0 + step)
            else:
                values = list(getattr(base, field))
                values[i] *= 1.0 + step
                changed = replace(base, **{field: tuple(values)})
            found = network.solve(changed).linearity
            dnl.append((np.array(found.dnl) - np.array(start.dnl)) / step)
            inl.append((np.array(found.inl) - np.array(start.inl)) / step)
    return np.array(dnl), np.array(inl)


def worst_of_samples(count: int) -> float:
    """The median of the largest |x| of count draws of a unit normal x."""
    return NormalDist().inv_cdf((1 + 0.5 ** (1 / count)) / 2)


def spread(sigma_r: float, bits: int) -> Spread:
    """DNL and INL spread of a ladder whose units each vary by sigma_r, relative."""
    dnl, inl = sensitivities(bits)
    sigma_dnl = sigma_r * float(np.sqrt((dnl ** 2).sum(axis=0)).max())
    sigma_inl = sigma_r * float(np.sqrt((inl ** 2).sum(axis=0)).max())
    return Spread(sigma_r, sigma_dnl, sigma_inl,
                  {count: sigma_dnl * worst_of_samples(count) for count in SAMPLES})


def corner_figures(candidate: Candidate, corner: Corner, device: DeviceFit, design: Design) -> CornerFigures:
    """Gate-current linearity, spread, hold tolerance and bias of a candidate at one corner."""
    bits = design.bits
    ir = candidate.ir_ua * 1e-6
    squares = candidate.unit_l_um / candidate.unit_w_um
    label = f"{candidate.label} at {corner.name}"

    # Keep the outputs between the rails
    if not 0.0 <= candidate.v_hold <= corner.vdd:
        raise PredictionError(f"{label}: the hold potential {candidate.v_hold:g} V is outside the rails "
                              f"(0 to {corner.vdd:g} V)")

    # Find the units' bias at the output end
    gate, output = _frame(candidate, corner, device)
    threshold = device.threshold(output)
    overdrive = gate - output - threshold
    channel = _Channel(device, gate, output, squares, label)
    r_unit = channel.resistance

    # Place every node, since a ladder of matched units divides like one unit
    nodes = [channel.potential(ir / 2 ** i) for i in range(bits)]
    legs = [channel.potential(ir / 2 ** (i + 1)) for i in range(bits)]
    termination = channel.potential(ir / 2 ** bits)

    # Take each cell's gate current at the middle of its series, leg and switch units
    area = candidate.unit_w_um * candidate.unit_l_um
    below = nodes[1:] + [termination]
    currents = []
    for i in range(bits):
        middles = ((nodes[i] + below[i]) / 2, (nodes[i] + legs[i]) / 2, (legs[i] + output) / 2)
        currents.append(sum(device.gate_density(gate - v) for v in middles) / 3 * area)

    # Solve the matched ladder with its gate current
    ladder = network.uniform(bits, r_unit, ir, gate=tuple(currents))
    found = network.solve(ladder).linearity

    # Spread the units by the kit's mismatch at this overdrive
    sigma_r = resistance_spread(mismatch(candidate.polarity), candidate.unit_w_um, candidate.unit_l_um,
                                overdrive)
    spreads = spread(sigma_r, bits)

    # Find the hold difference that costs the allowed INL or DNL, from a 1 mV trial
    trial = 1e-3
    apart = network.solve(network.uniform(bits, r_unit, ir, v_iout=trial)).linearity
    cost = max(abs(apart.inl_worst), abs(apart.dnl_worst)) / trial
    hold = design.budget.hold_cost_lsb / cost

    node1 = nodes[0] if candidate.polarity == "nmos" else corner.vdd - nodes[0]
    line = gate if candidate.polarity == "nmos" else corner.vdd - gate
    return CornerFigures(
        corner=corner.name,
        gate_line_v=line,
        threshold_v=threshold,
        overdrive_v=overdrive,
        r_unit=r_unit,
        node1_v=node1,
        linear_ratio=ir / channel.most,
        gate_current=tuple(currents),
        dnl=found.dnl_worst,
        dnl_code=found.dnl_code,
        inl=found.inl_worst,
        inl_code=found.inl_code,
        sigma_r=sigma_r,
        sigma_dnl=spreads.sigma_dnl,
        sigma_inl=spreads.sigma_inl,
        wiring_inl=equations.wire_inl(design.budget.output_wiring_ohm, r_unit, bits),
        hold_v=hold,
    )


def _checks(candidate: Candidate, figures: list[CornerFigures], corners: tuple[Corner, ...],
            design: Design, specification: Specification) -> list[Check]:
    """Every budget of a candidate."""
    budget = design.budget
    checks = [Check("active current, uA", candidate.ir_ua + budget.reference_ua, budget.active_ua)]
    for found, corner in zip(figures, corners):
        name = corner.name

        # Add the linearity budgets, with the typical corner's mismatch spread at every corner
        typical = figures[0]
        checks.append(Check(f"dnl at {name}, LSB", abs(found.dnl) + budget.sigma * typical.sigma_dnl,
                            specification.dnl_max))
        checks.append(Check(f"inl at {name}, LSB",
                            abs(found.inl) + budget.sigma * typical.sigma_inl + found.wiring_inl,
                            specification.inl_max))

        # Keep node 1 out of pinch-off and clear of the mirror's rail
        checks.append(Check(f"ir over the pinch-off current at {name}", found.linear_ratio, 1.0))
        if candidate.polarity == "nmos":
            checks.append(Check(f"room above node 1 at {name}, V", corner.vdd - found.node1_v,
                                budget.headroom_v, at_most=False))
            checks.append(Check(f"gate line at {name}, V", found.gate_line_v, corner.vdd))
        else:
            checks.append(Check(f"room below node 1 at {name}, V", found.node1_v, budget.headroom_v,
                                at_most=False))
    return checks


def predict(candidate: Candidate, design: Design, fit: ProcessFit, specification: Specification) -> Prediction:
    """Every corner's figures and every budget of a candidate."""
    figures = []
    for corner in specification.corners:
        device = fit.device(candidate.polarity, corner.name)
        figures.append(corner_figures(candidate, corner, device, design))
    typical = figures[0]
    spreads = spread(typical.sigma_r, design.bits)
    checks = _checks(candidate, figures, specification.corners, design, specification)
    return Prediction(candidate, tuple(figures), spreads, tuple(checks))


def pick(predictions: list[Prediction]) -> Prediction | None:
    """The candidate with the largest margin among those that meet every budget, or None.

    Equal margins go to the first label in sort order, so that the input order never decides.
    """
    met = [prediction for prediction in predictions if prediction.met]
    if not met:
        return None
    return min(met, key=lambda prediction: (-prediction.margin, prediction.candidate.label))

"""Gate-line driver."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from . import fit, kit, predict
from .design import Design, DesignError, Gate
from .reference import HandPoint, aspect, device_entry, scaled, source_for
from .reference_fit import CornerFit, Ekv

__all__ = [
    "CELL",
    "PORTS",
    "ROLES",
    "SIZED_BY",
    "GateError",
    "GatePoint",
    "devices",
    "hand_point",
    "level_equation",
    "size",
]

CELL = "rung_gate"
PORTS = ("vg", "ioutb", "nbias", "pd", "vdd", "vss")
ROLES = ("bias", "source", "replica", "amplifier", "output", "powerdown", "dummy", "resistor")

# Name the device that carries each size of the design
SIZED_BY = {"source": "source_diode", "input": "input_line", "pass": "pass", "switch": "invert_n", "clamp": "clamp"}

# Settle the loops of the hand model in a fixed count of passes
PASSES = 40

# Halve the level-shift resistance a fixed count of times between these bounds, in ohm
RESISTANCE_LOW = 1e3
RESISTANCE_HIGH = 1e6
HALVINGS = 100

# Step the gate line by this much to find the ladder's sensitivity to it
SENSITIVITY_STEP_V = 0.005

# Let the line move the ladder's predicted DNL and INL by at most this much
TOLERANCE_LSB = 0.01


class GateError(DesignError):
    """The driver cannot be sized: it cannot reach its level at a corner, or the ladder pinches off there."""


@dataclass(frozen=True)
class GatePoint:
    """The driver's hand model at one corner, currents in A and potentials in V."""

    corner: str
    vdd: float
    resistance: float
    sink: float  # one sink device, the mirror diode's current
    replica: float  # the replica's current, into ioutb
    tail: float
    bleed: float
    replica_gate_v: float
    level_v: float
    tail_v: float
    mirror_v: float
    drive_v: float
    rooms: dict[str, float]

    @property
    def quiescent(self) -> float:
        """The current that the driver draws from vdd, the replica's included."""
        return self.sink + self.replica + self.tail + self.bleed

    @property
    def worst_room(self) -> tuple[str, float]:
        name = min(self.rooms, key=lambda key: self.rooms[key])
        return name, self.rooms[name]


def shift_nodes(segments: int) -> list[str]:
    """The nodes of the level-shift resistor, from the level down to the replica."""
    return ["level", *(f"shift{k}" for k in range(1, segments)), "replica"]


def _stack(name: str, size, drain: str, count: int) -> list[dict]:
    """A sink of count pair devices in series from drain down to vss, gates on nbias."""
    nodes = [drain, *(f"{name}_{j}" for j in range(1, count)), "vss"]
    return [device_entry(f"{name}_{j}", "bias", kit.model("nmos"), size, nodes[j - 1], "nbias", nodes[j], "vss")
            for j in range(1, count + 1)]


def devices(gate: Gate, unit, pair, resistor_w_um: float, segment_l_um: float) -> list[dict]:
    """Every device of rung_gate, in netlist order.

    unit holds the ladder unit's model, w_um, l_um and fingers, and pair the reference pair's size.
    """
    sizes = gate.sizes
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    found = []

    # Add the sinks, each a stack of the reference pair's devices so that it copies the core over corners
    found += _stack("sink_replica", pair, "pbias", gate.sink_stack)
    for k in range(1, gate.tail_sinks + 1):
        found += _stack(f"sink_tail{k}", pair, "tail", gate.sink_stack)
    found += _stack("sink_bleed", pair, "vg", gate.sink_stack)

    # Add the replica's current sources
    found.append(device_entry("source_diode", "source", pmos, sizes["source"], "pbias", "pbias", "vdd", "vdd"))
    for k in range(1, gate.source_ratio + 1):
        found.append(device_entry(f"source{k}", "source", pmos, sizes["source"], "level", "pbias", "vdd", "vdd"))

    # Add the replica unit, a diode with its source on ioutb, and its dummies
    size = type(pair)(unit["w_um"], unit["l_um"], unit["fingers"])
    found.append(device_entry("replica", "replica", unit["model"], size, "replica", "replica", "ioutb", "vss"))
    for k in range(1, 2 * gate.dummies + 1):
        found.append(device_entry(f"replicadummy{k}", "dummy", unit["model"], size, "vss", "vss", "vss", "vss"))

    # Add the amplifier, whose output drives the pass device
    found.append(device_entry("input_line", "amplifier", nmos, sizes["input"], "mirror", "vg", "tail", "vss"))
    found.append(device_entry("input_level", "amplifier", nmos, sizes["input"], "drive", "level", "tail", "vss"))
    found.append(device_entry("load_diode", "amplifier", pmos, sizes["source"], "mirror", "mirror", "vdd", "vdd"))
    found.append(device_entry("load_out", "amplifier", pmos, sizes["source"], "drive", "mirror", "vdd", "vdd"))
    found.append(device_entry("pass", "output", pmos, sizes["pass"], "vg", "drive", "vdd", "vdd"))

    # Add the power-down devices: an inverter, the pass and mirror switches and the line clamp
    found.append(device_entry("invert_p", "powerdown", pmos, sizes["switch"], "pdb", "pd", "vdd", "vdd"))
    found.append(device_entry("invert_n", "powerdown", nmos, sizes["switch"], "pdb", "pd", "vss", "vss"))
    found.append(device_entry("drive_off", "powerdown", pmos, sizes["switch"], "drive", "pdb", "vdd", "vdd"))
    found.append(device_entry("bias_off", "powerdown", pmos, sizes["switch"], "pbias", "pdb", "vdd", "vdd"))
    found.append(device_entry("clamp", "powerdown", nmos, sizes["clamp"], "vg", "pd", "vss", "vss"))

    # Add the level-shift resistor in equal segments, bodies on the substrate
    nodes = shift_nodes(gate.resistor_segments)
    for k in range(1, gate.resistor_segments + 1):
        found.append({"name": f"shift{k}", "role": "resistor", "model": "rppd", "w_um": resistor_w_um,
                      "l_um": segment_l_um, "p": nodes[k - 1], "n": nodes[k], "b": "vss"})
    return found


def level_equation(unit: Ekv, current: float, v_hold: float, resistance: float) -> float:
    """The replica branch's top: the unit's diode potential with its source at v_hold, plus the shift's drop."""
    return unit.diode(current, v_hold) + current * resistance


def hand_point(corner: str, fitted: CornerFit, reference: HandPoint, design: Design, resistance: float) -> GatePoint:
    """The driver at one corner from the single-device fits of that corner and the reference's hand model."""
    gate, sizes = design.gate, design.gate.sizes
    pair, mirror = design.reference.sizes["pair"], design.reference.sizes["mirror"]
    if fitted.unit is None:
        raise GateError(f"the reference fit holds no ladder unit at {corner}; run make reference-fit")
    vdd, core_gate, hold = reference.vdd, reference.core.gate_v, design.ladder.v_hold

    # Take a stack of pair devices as one device of its length, and scale the fitted devices to the others.
    # Hold the sinks' drains at the pair diode's potential, since the fit's drain term overstates
    # how far a saturated pair device follows its drain.
    sink = scaled(fitted.nmos, 1 / gate.sink_stack)
    source = scaled(fitted.pmos, aspect(sizes["source"]) / aspect(mirror))
    amplifier = scaled(fitted.nmos, aspect(sizes["input"]) / aspect(pair))
    output = scaled(fitted.pmos, aspect(sizes["pass"]) / aspect(mirror))

    # Copy the core into each sink, and the replica sink into the mirror's diode
    copy = sink.current(core_gate, 0.0, core_gate)
    vsg = source.diode(copy)
    tail, bleed = gate.tail_sinks * copy, copy

    # Settle the replica branch, whose sources follow the level through their drains
    level = hold + vdd / 2
    replica = 0.0
    for _ in range(PASSES):
        replica = gate.source_ratio * source.current(vsg, 0.0, vdd - level)
        level = level_equation(fitted.unit, replica, hold, resistance)

    # Settle the tail under inputs at the level, and put the pass device at the bleed's current
    mirror_v = vdd - source.diode(tail / 2)
    tail_v = level / 2
    for _ in range(PASSES):
        tail_v = source_for(amplifier, tail / 2, level, mirror_v - tail_v)
    drive_v = vdd - output.gate(bleed, 0.0, vdd - level)

    # Check every device of the current paths for room above saturation
    rooms = {
        "replica sink": vdd - vsg - sink.saturation(copy),
        "replica sources": vdd - level - source.saturation(replica / gate.source_ratio),
        "amplifier tail": tail_v - sink.saturation(tail / gate.tail_sinks),
        "amplifier inputs": min(mirror_v, drive_v) - tail_v - amplifier.saturation(tail / 2),
        "amplifier output load": vdd - drive_v - source.saturation(tail / 2),
        "bleed sink": level - sink.saturation(bleed),
    }
    return GatePoint(corner, vdd, resistance, copy, replica, tail, bleed, replica_gate_v=level - replica * resistance,
                     level_v=level, tail_v=tail_v, mirror_v=mirror_v, drive_v=drive_v, rooms=rooms)


def _room_text(point: GatePoint) -> str:
    name, room = point.worst_room
    return f"{room * 1000:+.0f} mV of room above saturation in the {name}"


def _ladder(design: Design, table: fit.ProcessFit, corner, ir_ua: float, overdrive: float):
    """The ladder's predicted figures at one corner with Ir and the overdrive given, or the reason it fails."""
    candidate = replace(predict.candidate_of(design), ir_ua=ir_ua, overdrive_v=overdrive)
    try:
        return predict.corner_figures(candidate, corner, table.device(design.ladder.polarity, corner.name), design)
    except (predict.PredictionError, fit.FitError) as error:
        return str(error)


def size(design: Design, table: fit.ProcessFit, reference_fit, reference_hand: dict[str, HandPoint],
         corners, target_v: float) -> dict:
    """The driver's shift resistor, its hand model at every corner, and the ladder at the line it makes.

    target_v is the gate line at the first corner, which the shift is sized to give.
    """
    gate = design.gate
    assert gate is not None and design.reference is not None
    typical = corners[0]
    width = design.reference.resistor_w_um
    sheet = kit.resistor_sheet()
    grid = kit.rule("grid")

    # Find the shift resistance that puts the line at its target at the typical corner
    fitted = reference_fit.corner(typical.name)

    def level(resistance: float) -> float:
        return hand_point(typical.name, fitted, reference_hand[typical.name], design, resistance).level_v

    low, high = RESISTANCE_LOW, RESISTANCE_HIGH
    if not level(low) < target_v < level(high):
        raise GateError(f"no shift resistance between {low:g} and {high:g} ohm puts the gate line at "
                        f"{target_v:.3f} V at {typical.name}")
    for _ in range(HALVINGS):
        middle = math.sqrt(low * high)
        if level(middle) < target_v:
            low = middle
        else:
            high = middle
    resistance = math.sqrt(low * high)

    # Draw the shift in equal segments on the grid, each at least the kit's minimum length
    segment = (resistance / gate.resistor_segments - fitted.resistor_end_ohm) / fitted.resistor_ohm_per_um
    segment = round(round(segment / grid) * grid, 6)
    if segment < sheet.length_min_um:
        raise GateError(f"the shift of {resistance:.0f} ohm in {gate.resistor_segments} segments needs "
                        f"{segment:.3f} um a segment, below the kit minimum of {sheet.length_min_um:g} um")

    # Model every corner and refuse a driver that cannot reach its level
    points, ladder = {}, {}
    for corner in corners:
        fitted_corner = reference_fit.corner(corner.name)
        point = hand_point(corner.name, fitted_corner, reference_hand[corner.name], design,
                           gate.resistor_segments * fitted_corner.resistance(segment))
        _, room = point.worst_room
        if room < 0:
            raise GateError(f"the gate-line driver cannot reach its level of {point.level_v:.3f} V at "
                            f"{corner.name} within {corner.vdd:g} V: {_room_text(point)}")
        points[corner.name] = point

        # Predict the ladder at the line it makes, with the reference's Ir, and beside it the fixed line
        device = table.device(design.ladder.polarity, corner.name)
        threshold = device.threshold(design.ladder.v_hold)
        overdrive = point.level_v - design.ladder.v_hold - threshold
        ir_ua = reference_hand[corner.name].ir * 1e6
        ladder[corner.name] = {
            "threshold_v": threshold,
            "overdrive_v": overdrive,
            "ir_ua": ir_ua,
            "driven": _ladder(design, table, corner, ir_ua, overdrive),
            "fixed": _ladder(design, table, corner, ir_ua, design.ladder.overdrive_v),
            "above": _ladder(design, table, corner, ir_ua, overdrive + SENSITIVITY_STEP_V),
            "below": _ladder(design, table, corner, ir_ua, overdrive - SENSITIVITY_STEP_V),
        }
        if isinstance(ladder[corner.name]["driven"], str):
            raise GateError(f"the ladder fails at the driver's line of {point.level_v:.3f} V at {corner.name} "
                            f"with the reference's Ir of {ir_ua:.1f} uA: {ladder[corner.name]['driven']}")
    return {"resistance": resistance, "segment_um": segment, "points": points, "ladder": ladder}


def sensitivity(ladder: dict) -> float | None:
    """The larger of the ladder's worst DNL and INL change per volt of gate line, from two steps at one corner.

    The worst INL may change sign between the steps as its code moves, so the magnitudes are compared.
    """
    above, below = ladder["above"], ladder["below"]
    if isinstance(above, str) or isinstance(below, str):
        return None
    step = 2 * SENSITIVITY_STEP_V
    return max(abs(abs(above.dnl) - abs(below.dnl)), abs(abs(above.inl) - abs(below.inl))) / step


def tolerance(ladders: dict[str, dict]) -> tuple[float, str]:
    """The band of the line within which every corner's predicted DNL and INL move by TOLERANCE_LSB at most."""
    found = {}
    for name, ladder in ladders.items():
        slope = sensitivity(ladder)
        if slope is None:
            raise GateError(f"the ladder's sensitivity to its gate line cannot be found at {name}")
        found[name] = TOLERANCE_LSB / slope if slope > 0 else math.inf
    name = min(found, key=lambda key: found[key])
    return found[name], name

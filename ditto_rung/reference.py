"""Reference sizing and hand model."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from . import kit
from .design import Design, DesignError, Reference
from .reference_fit import CornerFit, Ekv, Geometry, ReferenceFitError, geometry_matches
from .reference_fit import load as load_fit

__all__ = [
    "CELL",
    "PORTS",
    "ROLES",
    "SIZED_BY",
    "RESISTOR",
    "BENCH_IREF_V",
    "ReferenceError",
    "HandPoint",
    "Core",
    "geometry_of",
    "aspect",
    "source_for",
    "device_entry",
    "design_geometry",
    "scaled",
    "resistor_ohm",
    "resistor_length",
    "weak_inversion_current",
    "strong_inversion_current",
    "core_current",
    "hand_point",
    "devices",
    "size",
]

CELL = "rung_bias"
PORTS = ("iref", "nbias", "vg", "pd", "vdd", "vss")
ROLES = ("pair", "mirror", "output", "cascode", "bias", "startup", "powerdown", "dummy", "resistor")

# Name the device that carries each size of the design, and the source resistor
SIZED_BY = {"pair": "pair1", "mirror": "mirror1", "cascode": "cascode1", "bias_nmos": "biasn", "bias_pmos": "biasp",
            "load": "load1", "inject": "inject", "header": "header", "clamp": "clamp", "gate_off": "gateoff"}
RESISTOR = "rsource"

# Hold iref here in the benches, inside the ladder's node 1 range at every corner
BENCH_IREF_V = 0.3

# Solve currents by bisection on a log scale between these bounds, a fixed count of halvings
CURRENT_LOW = 1e-9
CURRENT_HIGH = 1e-3
HALVINGS = 200

# Settle the inner loops of the mirror and cascode in a fixed count of passes
PASSES = 40


class ReferenceError(DesignError):
    """The reference cannot be sized: no current solves it, or a device leaves saturation."""


def geometry_of(reference: Reference, unit: tuple[float, float, int] | None = None) -> Geometry:
    """The fit's devices: the reference's pair and mirror, and the ladder's unit where a driver replicates it."""
    pair, mirror = reference.sizes["pair"], reference.sizes["mirror"]
    return Geometry(pair.w_um, pair.l_um, pair.fingers, mirror.w_um, mirror.l_um, mirror.fingers,
                    reference.resistor_w_um, unit)


def design_geometry(design: Design) -> Geometry:
    """The fit geometry that a design needs, with the unit once it has a gate-line driver."""
    assert design.reference is not None
    if design.gate is None:
        return geometry_of(design.reference)
    ladder = design.ladder
    return geometry_of(design.reference, (ladder.unit_w_um, ladder.unit_l_um, ladder.fingers))


def scaled(model: Ekv, aspect: float) -> Ekv:
    """The fitted device's law for a device of another W/L, the specific current scaled with it."""
    return replace(model, specific_a=model.specific_a * aspect)


def aspect(size) -> float:
    return size.w_um / size.l_um


def resistor_ohm(length_um: float, width_um: float, sheet: kit.ResistorSheet | None = None) -> float:
    """The rppd resistance from the kit's sheet and end figures."""
    sheet = sheet or kit.resistor_sheet()
    return sheet.sheet_ohm * length_um / (width_um + sheet.width_delta_um) + 2 * sheet.end_ohm_um / width_um


def resistor_length(ohm: float, width_um: float, sheet: kit.ResistorSheet | None = None) -> float:
    """The rppd body length on the drawing grid that comes nearest to a resistance."""
    sheet = sheet or kit.resistor_sheet()
    body = ohm - 2 * sheet.end_ohm_um / width_um
    length = body * (width_um + sheet.width_delta_um) / sheet.sheet_ohm
    grid = kit.rule("grid")
    length = round(length / grid) * grid
    if length < sheet.length_min_um:
        raise ReferenceError(f"the source resistor of {ohm:.1f} ohm needs a body of {length:.3f} um at "
                             f"{width_um:g} um wide, below the kit minimum of {sheet.length_min_um:g} um")
    return round(length, 6)


def weak_inversion_current(resistance: float, ratio: int, ut: float) -> float:
    """The beta multiplier's current with both devices in weak inversion and the bulk at vss."""
    return ut * math.log(ratio) / resistance


def strong_inversion_current(resistance: float, ratio: int, specific: float, ut: float) -> float:
    """The beta multiplier's current in strong inversion, 2 (1 - 1/sqrt K)^2 / (n beta R^2)."""
    return 4 * ut ** 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (specific * resistance ** 2)


def _bisect(function, what: str) -> float:
    """The current at which function turns from positive to negative, by halving on a log scale."""
    low, high = math.log(CURRENT_LOW), math.log(CURRENT_HIGH)
    if not function(math.exp(low)) > 0 or not function(math.exp(high)) < 0:
        raise ReferenceError(f"no current between {CURRENT_LOW:g} and {CURRENT_HIGH:g} A solves {what}")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if function(math.exp(middle)) > 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


@dataclass(frozen=True)
class Core:
    """The beta multiplier's operating point, currents in A and potentials in V."""

    branch1: float  # the diode pair device and the mirror's copy
    branch2: float  # the K devices, the mirror's diode and the resistor
    gate_v: float  # the pair's gate above vss
    mirror_vsg: float
    resistor_v: float


def core_current(resistance: float, ratio: int, nmos: Ekv, pmos: Ekv, vdd: float) -> Core:
    """Solve the beta multiplier with the drain's pull on VT and the mirror's unequal drains.

    Branch 2 sets the mirror's VSG through its diode. Branch 1 carries what the mirror's
    copy passes at that VSG with its drain at the pair's gate, and the pair's gates must
    meet: VG(branch 1, diode) = VG(branch 2 / K, source at I R, drain at vdd - VSG - I R).
    """
    def branch1(current2: float, vsg: float) -> tuple[float, float]:
        current1, gate = current2, nmos.diode(current2)
        for _ in range(PASSES):
            current1 = pmos.current(vsg, 0.0, vdd - gate)
            gate = nmos.diode(current1)
        return current1, gate

    def mismatch(current2: float) -> float:
        vsg = pmos.diode(current2)
        _, gate1 = branch1(current2, vsg)
        drop = current2 * resistance
        gate2 = nmos.gate(current2 / ratio, drop, vdd - vsg - drop)
        return gate1 - gate2

    # Count a current that overflows the law as too high
    def sign(current2: float) -> float:
        try:
            return mismatch(current2)
        except (OverflowError, ValueError):
            return -1.0

    if ratio < 2:
        raise ReferenceError(f"the pair ratio K = {ratio} leaves the beta multiplier with no current")
    current2 = _bisect(sign, f"the beta multiplier with K = {ratio} and R = {resistance:.1f} ohm")
    vsg = pmos.diode(current2)
    current1, gate = branch1(current2, vsg)
    return Core(current1, current2, gate, vsg, current2 * resistance)


@dataclass(frozen=True)
class HandPoint:
    """The hand model's reference at one corner, currents in A and potentials in V."""

    corner: str
    vdd: float
    resistance: float
    core: Core
    bias: float  # the cascode bias branch
    cascode_gate_v: float
    output_drain_v: float  # between the output mirror and its cascode
    ir: float
    iref_v: float
    rooms: dict[str, float]  # drain-source room over saturation of each device, V

    @property
    def worst_room(self) -> tuple[str, float]:
        """The device with the least room, the first listed among equals."""
        name = min(self.rooms, key=lambda key: self.rooms[key])
        return name, self.rooms[name]


def hand_point(corner: str, vdd: float, fitted: CornerFit, reference: Reference, length_um: float,
               iref_v: float) -> HandPoint:
    """The reference at one corner from the single-device fits of that corner alone."""
    sizes = reference.sizes
    nmos, pmos = fitted.nmos, fitted.pmos
    resistance = fitted.resistance(length_um)
    core = core_current(resistance, reference.pair_ratio, nmos, pmos, vdd)

    # Find the cascode bias: an nmos copy of the pair's gate feeding a narrow pmos diode
    bias_n = scaled(nmos, aspect(sizes["bias_nmos"]) / aspect(sizes["pair"]))
    bias_p = scaled(pmos, aspect(sizes["bias_pmos"]) / aspect(sizes["mirror"]))
    gate_pc = vdd / 2
    bias = 0.0
    for _ in range(PASSES):
        bias = bias_n.current(core.gate_v, 0.0, gate_pc)
        gate_pc = vdd - bias_p.diode(bias)

    # Settle the output mirror and its cascode, measured down from vdd in the pmos sense
    cascode = scaled(pmos, aspect(sizes["cascode"]) / aspect(sizes["mirror"]))
    unit = core.branch2
    drain5 = vdd - core.mirror_vsg
    for _ in range(PASSES):
        unit = pmos.current(core.mirror_vsg, 0.0, vdd - drain5)
        # Solve the cascode's source for its current, its gate at pc and bulk at vdd
        cascode_vds = drain5 - iref_v
        source_down = source_for(cascode, unit, vdd - gate_pc, cascode_vds)
        drain5 = vdd - source_down
    ir = reference.mirror_ratio * unit

    # Check every device of the current path for room above saturation
    rooms = {
        "mirror copy (branch 1)": vdd - core.gate_v - pmos.saturation(core.branch1),
        "pair K devices (branch 2)": vdd - core.mirror_vsg - core.resistor_v
        - nmos.saturation(core.branch2 / reference.pair_ratio),
        "output mirror": vdd - drain5 - pmos.saturation(unit),
        "output cascode": drain5 - iref_v - cascode.saturation(unit),
        "bias nmos": gate_pc - bias_n.saturation(bias),
    }
    return HandPoint(corner, vdd, resistance, core, bias, gate_pc, drain5, ir, iref_v, rooms)


def source_for(model: Ekv, current: float, gate: float, drain_source: float) -> float:
    """The source potential at which a device with its gate at `gate` carries a current.

    Both potentials are taken from the bulk in the device's conducting sense, down from vdd for a pmos.
    """
    # Invert VG = VT0 - sigma VDS + n (VS + UT q) for VS
    pinch = model.gate(current, 0.0, drain_source)
    return (gate - pinch) / model.slope


def device_entry(name, role, model, size, d, g, s, b) -> dict:
    return {"name": name, "role": role, "model": model, "w_um": size.w_um, "l_um": size.l_um,
            "fingers": size.fingers, "d": d, "g": g, "s": s, "b": b}


def devices(reference: Reference, length_um: float) -> list[dict]:
    """Every device of rung_bias, in netlist order."""
    sizes = reference.sizes
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    found = []

    # Add the pair, one diode and K devices over the source resistor, with dummies
    found.append(device_entry("pair1", "pair", nmos, sizes["pair"], "nbias", "nbias", "vss", "vss"))
    for k in range(1, reference.pair_ratio + 1):
        found.append(device_entry(f"pair2_{k}", "pair", nmos, sizes["pair"], "p", "nbias", "nr", "vss"))
    for k in range(1, 2 * reference.dummies + 1):
        found.append(device_entry(f"pairdummy{k}", "dummy", nmos, sizes["pair"], "vss", "vss", "vss", "vss"))

    # Add the core mirror and the start-up sense device, all on the mirror unit
    found.append(device_entry("mirror1", "mirror", pmos, sizes["mirror"], "nbias", "p", "vint", "vdd"))
    found.append(device_entry("mirror2", "mirror", pmos, sizes["mirror"], "p", "p", "vint", "vdd"))
    found.append(device_entry("sense", "startup", pmos, sizes["mirror"], "x", "p", "vint", "vdd"))
    for k in range(1, reference.mirror_ratio + 1):
        found.append(device_entry(f"out{k}", "output", pmos, sizes["mirror"], "c", "p", "vint", "vdd"))
    for k in range(1, 2 * reference.dummies + 1):
        found.append(device_entry(f"mirrordummy{k}", "dummy", pmos, sizes["mirror"], "vdd", "vdd", "vdd", "vdd"))

    # Add the cascodes into iref
    for k in range(1, reference.mirror_ratio + 1):
        found.append(device_entry(f"cascode{k}", "cascode", pmos, sizes["cascode"], "iref", "pc", "c", "vdd"))
    for k in range(1, 2 * reference.dummies + 1):
        found.append(device_entry(f"cascodedummy{k}", "dummy", pmos, sizes["cascode"], "vdd", "vdd", "vdd", "vdd"))

    # Add the cascode bias branch
    found.append(device_entry("biasn", "bias", nmos, sizes["bias_nmos"], "pc", "nbias", "vss", "vss"))
    found.append(device_entry("biasp", "bias", pmos, sizes["bias_pmos"], "pc", "pc", "vint", "vdd"))

    # Add the start-up load stack and the injector into nbias. Gate the load from vint, not vdd,
    # since with pd asserted a gate on vdd leaks about 11 nA a device at ff_hot.
    nodes = ["x", *(f"l{k}" for k in range(1, reference.load_stack)), "vss"]
    for k in range(1, reference.load_stack + 1):
        found.append(device_entry(f"load{k}", "startup", nmos, sizes["load"], nodes[k - 1], "vint", nodes[k], "vss"))
    found.append(device_entry("inject", "startup", pmos, sizes["inject"], "nbias", "x", "vint", "vdd"))

    # Add the power-down devices: the supply header, the core clamp and the gate line pull-down
    found.append(device_entry("header", "powerdown", pmos, sizes["header"], "vint", "pd", "vdd", "vdd"))
    found.append(device_entry("clamp", "powerdown", nmos, sizes["clamp"], "nbias", "pd", "vss", "vss"))
    found.append(device_entry("gateoff", "powerdown", nmos, sizes["gate_off"], "vg", "pd", "vss", "vss"))

    # Add the source resistor, its body on the substrate
    found.append({"name": RESISTOR, "role": "resistor", "model": "rppd", "w_um": reference.resistor_w_um,
                  "l_um": length_um, "p": "nr", "n": "vss", "b": "vss"})
    return found


def _room_text(point: HandPoint) -> str:
    name, room = point.worst_room
    return f"the {name} has {room * 1000:+.0f} mV of room above saturation"


def size(design: Design, node1: dict[str, float], corners) -> dict:
    """The reference section of the sizing report, refusing a reference that cannot run.

    node1 holds the ladder's node 1 potential at the design's Ir for each corner, and the
    iref potential at each corner follows it in proportion to that corner's Ir.
    """
    reference = design.reference
    assert reference is not None
    table = load_fit(reference.device_fit)
    geometry = design_geometry(design)
    if not geometry_matches(table, geometry):
        raise ReferenceError(f"{table.path}: the fit is of {table.geometry}, not of the design's "
                             f"{geometry.line()}; run make reference-fit")
    typical = corners[0]
    target = design.ladder.ir_ua * 1e-6

    # Find the resistance that gives Ir at the typical corner with iref at node 1
    fitted = table.corner(typical.name)
    sheet = kit.resistor_sheet()
    length_min = sheet.length_min_um

    def excess(resistance: float) -> float:
        length = max((resistance - fitted.resistor_end_ohm) / fitted.resistor_ohm_per_um, length_min)
        try:
            point = hand_point(typical.name, typical.vdd, fitted, reference, length, node1[typical.name])
        except (ReferenceError, ReferenceFitError, OverflowError, ValueError):
            # Count a core that finds no current within 1 mA as running too high
            return math.inf
        return point.ir - target

    # Bracket the resistance a decade either side of the weak-inversion estimate
    estimate = weak_inversion_current(1.0, reference.pair_ratio, fitted.nmos.ut_v) * reference.mirror_ratio / target
    low, high = estimate / 10, estimate * 10
    if not excess(low) > 0 or not excess(high) < 0:
        raise ReferenceError(f"no source resistor between {low:.0f} and {high:.0f} ohm gives Ir of "
                             f"{target * 1e6:g} uA at {typical.name} with K = {reference.pair_ratio} and a "
                             f"mirror ratio of {reference.mirror_ratio}")
    for _ in range(HALVINGS):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    # Draw the length from the kit's sheet figures, scaled by how far the model's rppd at the
    # typical corner departs from them, since the two differ by about 0.6 %
    ohm = math.sqrt(low * high)
    first = resistor_length(ohm, reference.resistor_w_um, sheet)
    departure = fitted.resistance(first) / resistor_ohm(first, reference.resistor_w_um, sheet)
    length = resistor_length(ohm / departure, reference.resistor_w_um, sheet)

    # Predict every corner, moving iref with that corner's Ir, and refuse a device out of saturation
    hold = design.ladder.v_hold
    hand = {}
    for corner in corners:
        fitted_corner = table.corner(corner.name)
        iref_v = node1[corner.name]
        for _ in range(2):
            point = hand_point(corner.name, corner.vdd, fitted_corner, reference, length, iref_v)
            iref_v = hold + (node1[corner.name] - hold) * point.ir / target
        _, room = point.worst_room
        if room < 0:
            raise ReferenceError(f"at {corner.name} {_room_text(point)}: the mirror is out of compliance with "
                                 f"the core at {point.core.branch2 * 1e6:.2f} uA a branch and Ir "
                                 f"{point.ir * 1e6:.2f} uA within {corner.vdd:g} V")
        hand[corner.name] = point
    return {"length_um": length, "ohm": fitted.resistance(length),
            "kit_ohm": resistor_ohm(length, reference.resistor_w_um, sheet), "hand": hand,
            "table": table}


def bench_points(reference: Reference, length_um: float, table) -> dict[str, HandPoint]:
    """The hand model at every corner of the fit, at its own supply, with iref where the benches hold it."""
    return {name: hand_point(name, fitted.vdd, fitted, reference, length_um, BENCH_IREF_V)
            for name, fitted in table.corners.items()}

# Ladder floorplan

import functools
import math

from ditto_rung import kit
from ditto_rung.reach import farthest_point, nearby

# Tie the drivers again in the outb slot once a slot is this tall, since tall
# units spread one bit cell's drivers past the latch-up reach of a single tie
DRIVER_TIE_SLOT = 4.0

# Column pitch over the tallest device
PITCH_MARGIN = 1.3

# Body ties right of the units, and between groups of fingers
BODY_TAP_GAP = 0.6

# Keep every Metal2 plate this tall at least, so that its stack holds two rows of cuts
STRAP_MIN = 1.0

# Keep plates of neighbouring slots this far apart, the wide-line space of the upper metals
SLOT_SPACE = kit.rule("Mn_f")

# Match the database unit of the tiler's layout, which rounds every drawn edge to it
DBU = 0.001

# Compare to within float noise only
NOISE = 1e-9


def slots(report):
    """Unit names from the top of the column down, MSB first."""
    ends = report["layout"]["dummies_per_end"]
    dummies = [d["name"] for d in report["devices"] if d["role"] == "dummy"]
    order = dummies[:ends]
    for i in range(1, report["bits"] + 1):
        order += [f"series{i}", f"leg{i}", f"out{i}", f"outb{i}"]
    return order + ["term"] + dummies[ends:]


def unit_height(report):
    """The drawn height of one unit slot, the finger width of the units."""
    unit = next(d for d in report["devices"] if d["name"] == slots(report)[0])
    return unit["w_um"] / unit["fingers"]


def driver_tie_slots(report, bit):
    """The slots of one bit cell whose left end holds an ntap and a ptap for the drivers."""
    tall = unit_height(report) >= DRIVER_TIE_SLOT
    return [f"series{bit}"] + ([f"outb{bit}"] if tall else [])


def body_tie_slots(report):
    """The slots that hold a body tie of the units, every other one from the top."""
    return slots(report)[::2]


def body_tie_kind(report):
    """The tap cell that ties the units' body: ntap1 on vdd, ptap1 otherwise."""
    body = next(d for d in report["devices"] if d["name"] == slots(report)[0])["b"]
    return "ntap1" if body == "vdd" else "ptap1"


def tie_counts(report):
    """How many ntap1 and ptap1 cells the ladder holds."""
    counts = {"ntap1": 0, "ptap1": 0}
    for bit in range(1, report["bits"] + 1):
        for _ in driver_tie_slots(report, bit):
            counts["ntap1"] += 1
            counts["ptap1"] += 1
    counts[body_tie_kind(report)] += len(body_tie_slots(report)) + len(inner_tie_places(report))
    return counts


def _nanometres(value):
    return round(value / DBU)


def _grid_steps(value):
    """A size in steps of the kit's grid, rounded down as the SG13_dev PCells round it."""
    return math.floor(value / kit.rule("grid") + kit.rule("epsilon1"))


def _check_model(model):
    if model not in kit.PCELLS:
        raise kit.KitError(f"{model} is not a device of {kit.NAME} (known: {', '.join(kit.PCELLS)})")


def finger_width(model, w_um, fingers):
    """The height of the Activ that the kit's PCell draws for one finger, in um."""
    _check_model(model)
    return _grid_steps(w_um / fingers) * _nanometres(kit.rule("grid")) * DBU


def activ_length(model, w_um, l_um, fingers):
    """The length of the Activ that the kit's PCell draws for a device, in um.

    The PCell draws a contact column at each end and between the gates, and moves the gates
    off the contacts by Cnt_c plus Gat_d instead of Cnt_f once a finger is too narrow for a
    contact with its Activ enclosure on both sides.
    """
    _check_model(model)
    grid = _nanometres(kit.rule("grid"))
    contact = _nanometres(kit.rule("Cnt_a"))
    enclosure = _nanometres(kit.rule("Cnt_c"))

    # Move the gates off the contacts
    narrowest = 2 * enclosure + contact
    width = _grid_steps(w_um / fingers) * grid
    if width < narrowest - _nanometres(kit.rule("epsilon1")):
        gate_space = enclosure + _nanometres(kit.rule("Gat_d"))
    else:
        gate_space = _nanometres(kit.rule("Cnt_f"))

    # Add a gate and a contact column for each finger
    gate = _grid_steps(l_um) * grid
    return (2 * enclosure + contact + fingers * (gate + 2 * gate_space + contact)) * DBU


def _device(report, name):
    found = [d for d in report["devices"] if d["name"] == name]
    if len(found) != 1:
        raise ValueError(f"the report holds {len(found)} devices named {name}, not one")
    return found[0]


def _width(device):
    return finger_width(device["model"], device["w_um"], device["fingers"])


def group_size(device, groups):
    """The width and finger count of each group of a unit drawn in that many groups."""
    return device["w_um"] / groups, device["fingers"] // groups


def group_length(device, groups):
    """The Activ length of one group of fingers."""
    w_um, fingers = group_size(device, groups)
    return activ_length(device["model"], w_um, device["l_um"], fingers)


def tie_pitch(report):
    """The room that a tie between two groups takes, from one group's Activ to the next."""
    return 2 * BODY_TAP_GAP + tie_activ(report)[2]


def group_origins(report, name, groups=None):
    """The left end of each group of fingers of one unit, the first at zero."""
    groups = groups or finger_groups(report)
    step = group_length(_device(report, name), groups) + tie_pitch(report)
    return [k * step for k in range(groups)]


def _unit_length(report, name, groups):
    return group_origins(report, name, groups)[-1] + group_length(_device(report, name), groups)


def unit_lengths(report, groups=None):
    """The drawn length of each unit from its first Activ to its last, ties between groups included, by slot."""
    groups = groups or finger_groups(report)
    return {name: _unit_length(report, name, groups) for name in slots(report)}


def strap_plates(report):
    """The source and drain plates of every unit, as (bottom, top) above the unit's origin.

    Each plate covers half of the unit, and reaches past the unit's edge where half a finger is
    lower than the least plate.
    """
    width = unit_height(report)
    gap = kit.rule("Mn_e")
    if (width - gap) / 2 > kit.rule("Mn_f_w"):
        gap = kit.rule("Mn_f")
    half = _grid_steps((width - gap) / 2) * kit.rule("grid")
    extension = max(0.0, STRAP_MIN - half)
    return {"s": (-extension, half), "d": (width - half, width + extension)}


def unit_pitch(report):
    """The distance between unit slots, the tallest unit or driver finger plus a margin, or the plates."""
    grid = kit.rule("grid")
    tallest = _width(_device(report, slots(report)[0]))
    for kind in ("nmos", "pmos"):
        drivers = [d for d in report["devices"] if d["role"] == "driver" and d["model"] == kit.model(kind)]
        if not drivers:
            raise ValueError(f"the report holds no {kind} driver")
        tallest = max(tallest, _width(drivers[0]))
    plates = strap_plates(report)
    stacked = plates["d"][1] - plates["s"][0] + SLOT_SPACE
    return max(round((tallest + PITCH_MARGIN) / grid), math.ceil(stacked / grid - NOISE)) * grid


def unit_origins(report):
    """The bottom of each unit slot, the top slot at zero."""
    pitch = unit_pitch(report)
    return {name: -k * pitch for k, name in enumerate(slots(report))}


def tie_activ(report):
    """The Activ of the body tie cell, as its PCell draws it with its default size, about its origin."""
    kind = body_tie_kind(report)
    return 0.0, 0.0, kit.rule(f"{kind}_defW"), kit.rule(f"{kind}_defL")


def body_tie_places(report, groups=None):
    """The origin of each body tie, just right of the unit in its slot."""
    origins = unit_origins(report)
    lengths = unit_lengths(report, groups)
    return {name: (lengths[name] + BODY_TAP_GAP, origins[name]) for name in body_tie_slots(report)}


def inner_tie_places(report, groups=None):
    """The origin of each tie between groups of fingers, halfway up its unit."""
    groups = groups or finger_groups(report)
    if groups == 1:
        return []
    origins = unit_origins(report)
    tie = tie_activ(report)
    middle = (unit_height(report) - tie[3]) / 2
    places = []
    for name in slots(report):
        for x in group_origins(report, name, groups)[1:]:
            places.append((x - BODY_TAP_GAP - tie[2], origins[name] + middle))
    return places


def finger_groups(report):
    """The fewest equal groups of fingers that keep every unit within the latch-up reach of its ties.

    Every unit is drawn in the same groups, with a body tie between neighbouring groups. Where no
    division reaches, the whole fingers are taken one by one, and the refusal names the unit.
    """
    fingers = _device(report, slots(report)[0])["fingers"]
    reach = kit.rule(latch_up_rule(report))
    for groups in range(1, fingers + 1):
        if fingers % groups == 0 and latch_up_reach(report, groups)[0] <= reach + DBU / 2:
            return groups
    return fingers


def latch_up_rule(report):
    """The kit's latch-up rule for the units: LU.a for PMOS units in their well, LU.b for NMOS units."""
    return "LU_a" if report["polarity"] == "pmos" else "LU_b"


def unit_areas(report, groups):
    """The Activ of each group of fingers of each unit, by slot, as (left, bottom, right, top)."""
    origins = unit_origins(report)
    height = unit_height(report)
    areas = {}
    for name in slots(report):
        length = group_length(_device(report, name), groups)
        areas[name] = [(x, origins[name], x + length, origins[name] + height)
                       for x in group_origins(report, name, groups)]
    return areas


def latch_up_reach(report, groups=1):
    """The farthest that any part of a unit lies from its nearest body tie, and the first unit that reaches it."""
    left, bottom, right, top = tie_activ(report)
    ties = [(x + left, y + bottom, x + right, y + top)
            for x, y in list(body_tie_places(report, groups).values()) + inner_tie_places(report, groups)]
    return _reach(tuple(ties), tuple((name, tuple(areas)) for name, areas in unit_areas(report, groups).items()))


@functools.lru_cache(maxsize=64)
def _reach(ties, units):
    farthest, unit = 0.0, None
    for name, areas in units:
        reach = max(_area_reach(area, ties) for area in areas)
        if reach > farthest + NOISE:
            farthest, unit = reach, name
    return farthest, unit


def _area_reach(area, ties):
    """The farthest reach of one Activ, from the ties that can be nearest to it, moved to its own origin.

    Repeated units see the same ties from the same places, so the moved case is solved once.
    """
    left, bottom, right, top = area
    offset = (left, bottom, left, bottom)
    moved = tuple(sorted(tuple(round(v - o, 6) for v, o in zip(tie, offset)) for tie in nearby(area, ties)))
    return _moved_reach((0.0, 0.0, round(right - left, 6), round(top - bottom, 6)), moved)


@functools.lru_cache(maxsize=4096)
def _moved_reach(area, ties):
    return farthest_point([area], list(ties))[0]


def reach_fault(report, groups):
    """The refusal of units drawn in that many groups of fingers for the latch-up reach, or None."""
    rule = latch_up_rule(report)
    reach = kit.rule(rule)
    farthest, unit = latch_up_reach(report, groups)
    if farthest > reach + DBU / 2:
        return (f"unit {unit} reaches {farthest:.3f} um from the nearest body tie, past the {reach:g} um "
                f"of rule {rule.replace('_', '.')}; use fewer fingers or a shorter unit")
    return None


def unit_fault(report):
    """The tiler's refusal of the report's ladder units, or None when it draws them."""
    return reach_fault(report, finger_groups(report))

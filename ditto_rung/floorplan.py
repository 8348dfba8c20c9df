# Ladder floorplan

import math

from ditto_rung import kit

# Tie the drivers again in the outb slot once a slot is this tall, since tall
# units spread one bit cell's drivers past the latch-up reach of a single tie
DRIVER_TIE_SLOT = 4.0

# Column pitch over the tallest device
PITCH_MARGIN = 1.3

# Body ties right of the units
BODY_TAP_GAP = 0.6

# Metal3 node tracks and Metal4 output buses over the units
TRACKS = (0.75, 1.70, 2.65)
TRACK = 0.70
TRACK_CLEARANCE = 0.5
BUS = 3.0
BUS_MIN = 0.8
BUS_GAP = 0.8
UNIT_END = 0.2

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
    counts[body_tie_kind(report)] += len(body_tie_slots(report))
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


def _length(device):
    return activ_length(device["model"], device["w_um"], device["l_um"], device["fingers"])


def _width(device):
    return finger_width(device["model"], device["w_um"], device["fingers"])


def unit_lengths(report):
    """The drawn Activ length of each unit, by slot."""
    return {name: _length(_device(report, name)) for name in slots(report)}


def unit_pitch(report):
    """The distance between unit slots, the tallest unit or driver finger plus a margin."""
    grid = kit.rule("grid")
    tallest = _width(_device(report, slots(report)[0]))
    for kind in ("nmos", "pmos"):
        drivers = [d for d in report["devices"] if d["role"] == "driver" and d["model"] == kit.model(kind)]
        if not drivers:
            raise ValueError(f"the report holds no {kind} driver")
        tallest = max(tallest, _width(drivers[0]))
    return round((tallest + PITCH_MARGIN) / grid) * grid


def unit_origins(report):
    """The bottom of each unit slot, the top slot at zero."""
    pitch = unit_pitch(report)
    return {name: -k * pitch for k, name in enumerate(slots(report))}


def tie_activ(report):
    """The Activ of the body tie cell, as its PCell draws it with its default size, about its origin."""
    kind = body_tie_kind(report)
    return 0.0, 0.0, kit.rule(f"{kind}_defW"), kit.rule(f"{kind}_defL")


def body_tie_places(report):
    """The origin of each body tie, just right of the unit in its slot."""
    origins = unit_origins(report)
    lengths = unit_lengths(report)
    return {name: (lengths[name] + BODY_TAP_GAP, origins[name]) for name in body_tie_slots(report)}


def bus_width(shortest):
    """The width of each output bus over units whose shortest drawn Activ is this long."""
    start = TRACKS[-1] + TRACK / 2 + TRACK_CLEARANCE
    return min(BUS, (shortest - UNIT_END - start - BUS_GAP) / 2)


def _nearest(y, ties):
    """The distance from a point of a unit's far edge, at height y, to the nearest tie."""
    return min(math.hypot(max(left, 0.0), max(low - y, y - high, 0.0)) for left, low, high in ties)


def latch_up_reach(report):
    """The farthest that any part of a unit lies from its nearest body tie, and the first unit that reaches it."""
    origins = unit_origins(report)
    left, bottom, right, top = tie_activ(report)
    ties = [(x + left, y + bottom, y + top) for x, y in body_tie_places(report).values()]

    # Try the ends of each unit's far edge, since every tie lies to its right, and each height
    # where a tie below and a tie above stand equally far, since the farthest point lies there
    farthest, unit = 0.0, None
    for name in slots(report):
        low = origins[name]
        high = low + _width(_device(report, name))
        heights = [low, high]
        for left_below, _, top_below in ties:
            for left_above, bottom_above, _ in ties:
                if top_below < bottom_above:
                    y = ((left_above ** 2 - left_below ** 2 + bottom_above ** 2 - top_below ** 2)
                         / (2 * (bottom_above - top_below)))
                    if low < y < high:
                        heights.append(y)
        reach = max(_nearest(y, ties) for y in heights)
        if reach > farthest + NOISE:
            farthest, unit = reach, name
    return farthest, unit


def unit_fault(report):
    """The tiler's refusal of the report's ladder units, or None when it draws them."""
    # Refuse a unit too short for the tracks and the buses
    shortest = min(unit_lengths(report).values())
    if bus_width(shortest) < BUS_MIN - NOISE:
        return f"the unit is {shortest:.2f} um long, too short for the tracks and the output buses"

    # Refuse a unit past the latch-up reach of the body ties
    rule = "LU_a" if report["polarity"] == "pmos" else "LU_b"
    reach = kit.rule(rule)
    farthest, unit = latch_up_reach(report)
    if farthest > reach + DBU / 2:
        return (f"unit {unit} reaches {farthest:.3f} um from the nearest body tie, past the {reach:g} um "
                f"of rule {rule.replace('_', '.')}; use fewer fingers or a shorter unit")
    return None

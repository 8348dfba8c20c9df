# Ladder floorplan

# Tie the drivers again in the outb slot once a slot is this tall, since tall
# units spread one bit cell's drivers past the latch-up reach of a single tie
DRIVER_TIE_SLOT = 4.0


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

"""Gate-line driver layout tests."""

import json
from collections import defaultdict

import klayout.db as db
import pytest

from ditto_rung.cli import main
from messages import one_line
from test_tiler import extract, metal_labels

CELL = "rung_gate"
TIES = ("ptap1", "ntap1")


@pytest.fixture(scope="module")
def drawn(report_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_layout")
    gds = folder / f"{CELL}.gds"
    assert main(["layout", str(report_path), "--cell", CELL, "-o", str(gds)]) == 0
    print(f"gate layout: drew {CELL} from the committed design")
    return json.loads(report_path.read_text()), gds


def device(section, name):
    return next(d for d in section["devices"] if d["name"] == name)


def fingers_of(gds, length):
    """Each extracted finger of one length: its position and the names of its nets."""
    _, _, netlist, _ = extract(gds)
    found = []
    for circuit in netlist.each_circuit():
        for finger in circuit.each_device():
            if round(finger.parameter("L"), 3) != length:
                continue
            nets = set()
            for terminal in ("S", "G", "D"):
                net = finger.net_for_terminal(terminal)
                nets.add(net.expanded_name() if net else "")
            found.append({"x": finger.trans.disp.x, "y": round(finger.trans.disp.y, 3),
                          "w": round(finger.parameter("W"), 3), "nets": nets,
                          "kind": finger.device_class().name})
    return found


def test_every_port_labelled_on_metal(drawn):
    report, gds = drawn
    name, labels = metal_labels(gds)
    ports = report["gate"]["ports"]
    print(f"gate layout: top cell {name}, labels {sorted(labels)}")
    assert name == CELL
    assert set(ports) <= labels


def test_replica_sits_between_its_dummies(drawn):
    # Find the fingers of the unit's length, the replica's by its source on ioutb
    report, gds = drawn
    section = report["gate"]
    unit = report["unit"]
    fingers = fingers_of(gds, unit["l_um"])
    replica = [f for f in fingers if "ioutb" in f["nets"]]
    dummies = [f for f in fingers if f["nets"] == {"vss"}]
    print(f"gate layout: {len(replica)} replica fingers and {len(dummies)} dummy fingers of L {unit['l_um']} um")

    # Hold each to the ladder's unit, and the three in one row with the replica in the middle
    count = len([d for d in section["devices"] if d["role"] in ("replica", "dummy")])
    assert len(replica) == unit["fingers"]
    assert len(dummies) == (count - 1) * unit["fingers"]
    assert {f["w"] for f in fingers} == {round(unit["w_um"] / unit["fingers"], 3)}
    assert {f["kind"] for f in fingers} == {"NMOS"}
    assert len({f["y"] for f in fingers}) == 1
    left = [f for f in dummies if f["x"] < min(r["x"] for r in replica)]
    right = [f for f in dummies if f["x"] > max(r["x"] for r in replica)]
    print(f"gate layout: {len(left)} dummy fingers left of the replica and {len(right)} right of it")
    assert len(left) == len(right) == len(dummies) // 2


def test_no_tie_beside_a_tie(drawn):
    # Sort the instances of each row by x, a row being the instances at one y
    _, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    rows = defaultdict(list)
    for instance in layout.top_cell().each_inst():
        box = instance.dbbox()
        rows[round(instance.dcplx_trans.disp.y, 3)].append((box.left, instance.cell.name))

    # Find two ties with no device between them
    doubled = []
    for y, row in sorted(rows.items()):
        names = [name for _, name in sorted(row)]
        doubled += [(y, k) for k in range(len(names) - 1) if names[k] in TIES and names[k + 1] in TIES]
    ties = sum(name in TIES for row in rows.values() for _, name in row)
    print(f"gate layout: {ties} ties in {len(rows)} rows, {len(doubled)} beside another tie")
    assert not doubled, f"ties side by side at (y, place): {doubled}"


def test_sizes_reach_the_netlist_and_the_layout(report_path, tmp_path, capsys):
    # Widen the pass device and shorten every shift segment in a copy of the report
    report = json.loads(report_path.read_text())
    section = report["gate"]
    old_width = device(section, "pass")["w_um"]
    new_width = old_width + 1.0
    old_length = section["resistor"]["segment_l_um"]
    new_length = round(old_length - 2.5, 3)
    device(section, "pass")["w_um"] = new_width
    for entry in section["devices"]:
        if entry["role"] == "resistor":
            entry["l_um"] = new_length
    section["resistor"]["segment_l_um"] = new_length
    changed = tmp_path / "changed.json"
    changed.write_text(json.dumps(report))

    # Find both in the netlist
    spice = tmp_path / f"{CELL}.spice"
    assert main(["netlist", str(changed), "--cell", CELL, "-o", str(spice)]) == 0, capsys.readouterr().err
    lines = {line.split()[0]: line for line in spice.read_text().splitlines() if line.startswith("X")}
    print(f"gate layout: netlist {lines['Xpass']} and {lines['Xshift1']}")
    assert f"w={new_width:g}u" in lines["Xpass"].split()
    shifts = [line for name, line in lines.items() if name.startswith("Xshift")]
    assert len(shifts) == section["resistor"]["segments"]
    assert all(f"l={new_length:g}u" in line.split() for line in shifts)

    # Find both in the drawn layout: the pass device by its length, the segments by their bodies
    gds = tmp_path / f"{CELL}.gds"
    assert main(["layout", str(changed), "--cell", CELL, "-o", str(gds)]) == 0
    passes = fingers_of(gds, device(section, "pass")["l_um"])
    print(f"gate layout: pass device W {old_width} -> {new_width} um drawn as {[f['w'] for f in passes]}")
    assert [(f["kind"], f["w"]) for f in passes] == [("PMOS", new_width)]
    assert main(["resistors", str(gds), "--report", str(changed), "--cell", CELL]) == 0
    assert main(["resistors", str(gds), "--report", str(report_path), "--cell", CELL]) == 2
    print(f"gate layout: shift segments {old_length} -> {new_length} um drawn, and refused against the old report")


def without(name):
    def edit(section):
        section["devices"] = [d for d in section["devices"] if d["name"] != name]
    return edit


def set_value(name, key, value):
    def edit(section):
        device(section, name)[key] = value
    return edit


def drop_key(name, key):
    def edit(section):
        del device(section, name)[key]
    return edit


def replace_with(name, value):
    def edit(section):
        section["devices"] = [value if d["name"] == name else d for d in section["devices"]]
    return edit


# Broken gate sections: id, edit, a fragment of the refusal
BROKEN = [
    ("clamp missing", without("clamp"), "clamp is missing"),
    ("stack member missing", without("sink_tail2_4"), "sink_tail2_4 is missing"),
    ("shift segment missing", without("shift3"), "shift3 is missing"),
    ("width not a number", set_value("pass", "w_um", "wide"), "(pass)"),
    ("length negative", set_value("source1", "l_um", -1.0), "(source1)"),
    ("fingers fractional", set_value("replica", "fingers", 2.5), "(replica)"),
    ("drain missing", drop_key("load_out", "d"), "(load_out)"),
    ("resistor end missing", drop_key("shift2", "n"), "(shift2)"),
    ("device not a table", replace_with("bias_off", "bias_off"), "gate.devices["),
]


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("edit,fragment", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_gate_section_refused(report_path, tmp_path, capsys, command, edit, fragment):
    report = json.loads(report_path.read_text())
    edit(report["gate"])
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(report))
    output = tmp_path / (f"{CELL}.spice" if command == "netlist" else f"{CELL}.gds")
    capsys.readouterr()
    status = main([command, str(broken), "--cell", CELL, "-o", str(output)])
    line = one_line(capsys)
    print(f"gate layout: {command} exits {status}: {line}")
    assert status == 2
    assert line.startswith(f"ditto-rung {command}: {broken}")
    assert fragment in line
    assert not output.exists()

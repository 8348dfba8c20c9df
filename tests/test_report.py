"""Edited sizing report tests."""

import json
from pathlib import Path

import pytest

from ditto_rung import report as report_module
from ditto_rung.cli import main

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "rung_ladder8.toml"


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    path = folder / "rung_ladder8.json"
    assert main(["size", str(DESIGN), "-o", str(path)]) == 0
    return json.loads(path.read_text())


def set_device(report, name, **values):
    for device in report["devices"]:
        if device["name"] == name:
            device.update(values)
            return
    raise KeyError(name)


def series_width(report):
    set_device(report, "series3", w_um=8.0)


def wrong_polarity(report):
    set_device(report, "series3", model="sg13_lv_pmos")


def narrow_driver(report):
    report["driver"]["nmos"]["w_um"] = 0.01
    for device in report["devices"]:
        if device["name"].endswith("_n"):
            device["w_um"] = 0.01


def fewer_bits(report):
    report["bits"] = 7


def missing_leg(report):
    report["devices"] = [d for d in report["devices"] if d["name"] != "leg8"]


def vanishing_width(report):
    set_device(report, "first1_n", w_um=1e-7)


def too_many_fingers(report):
    fingers(report, 33)


def fingers(report, count, l_um=None):
    size = {"w_um": float(count), "fingers": count, **({"l_um": l_um} if l_um else {})}
    report["unit"].update(size)
    for device in report["devices"]:
        if device["role"] != "driver":
            device.update(size)

    # Resize the driver's replica and its dummies, which copy the unit
    for device in report.get("gate", {}).get("devices", []):
        if device["role"] in ("replica", "dummy"):
            device.update(size)


def too_many_dummies(report):
    dummies(report, 5)


def dummies(report, per_end):
    report["layout"]["dummies_per_end"] = per_end
    template = next(d for d in report["devices"] if d["role"] == "dummy")
    kept = [d for d in report["devices"] if d["role"] != "dummy"]
    added = [dict(template, name=f"dummy{k}") for k in range(1, 2 * per_end + 1)]
    report["devices"] = kept + added


def long_unit(report):
    set_device(report, "leg1", l_um=10.005)


def off_grid_unit(report):
    set_device(report, "leg1", l_um=4.002)


def wrong_role(report):
    set_device(report, "leg2", role="series")


def step_refusal(committed, folder, capsys, command, edit, fragment):
    """Run a step on an edited copy of the report, expect one line and exit 2 and nothing written, and return the reason."""
    report = json.loads(json.dumps(committed))
    edit(report)
    source = folder / "edited.json"
    source.write_text(json.dumps(report))
    before = source.read_bytes()

    # Run the step and expect one line and exit 2
    output = folder / "out" / ("cell.spice" if command[0] == "netlist" else "cell.gds")
    status = main([command[0], str(source), *command[1:], "-o", str(output)])
    stderr = capsys.readouterr().err
    assert status == 2, stderr
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    assert fragment in lines[0], lines[0]

    # Check that nothing was written
    assert source.read_bytes() == before
    assert sorted(p.name for p in folder.iterdir()) == ["edited.json"]
    return lines[0].split(": ", 2)[-1]


# Edits that both netlist and layout must refuse: id, edit, fragment of the message
REFUSED = [
    ("series width", series_width, "(series3): w_um 8.0 in 4 fingers differs from the unit entry's 36.0"),
    ("wrong polarity", wrong_polarity, '(series3): model "sg13_lv_pmos": expected "sg13_lv_nmos"'),
    ("narrow driver", narrow_driver, "driver.nmos: w_um: finger width 0.01 um is below the kit minimum of 0.15 um"),
    ("fewer bits", fewer_bits, "ports: expected iref iout ioutb vg d0 d1 d2 d3 d4 d5 d6 vdd vss for 7 bits"),
    ("missing leg", missing_leg, "devices: 1 devices of a 8-bit ladder are missing, first leg8"),
    ("vanishing width", vanishing_width, "(first1_n): w_um: finger width 0 um is below the kit minimum"),
    ("fingers past bound", too_many_fingers, "unit: fingers: 33 is out of range (1 to 32)"),
    ("dummies past bound", too_many_dummies, "layout: dummies_per_end: must be 0 to 4, got 5"),
    ("unit too long", long_unit, "(leg1): l_um: 10.005 um is out of the kit range (0.13 to 10 um)"),
    ("unit off grid", off_grid_unit, "(leg1): l_um: 4.002 um is not on the 0.005 um grid"),
    ("wrong role", wrong_role, '(leg2): role: expected "leg", got "series"'),
    ("device of a longer ladder", lambda report: next(d for d in report["devices"] if d["name"] == "leg8").update(
        name="leg9"),
     "(leg9): no device of that name belongs to a 8-bit ladder with 2 dummies at each end"),
]


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("edit,fragment", [r[1:] for r in REFUSED], ids=[r[0] for r in REFUSED])
def test_edited_report_refused(committed, tmp_path, capsys, command, edit, fragment):
    line = step_refusal(committed, tmp_path, capsys, [command], edit, fragment)
    print(f"report: {command} refuses it: {line}")


# Edits at a bound, which both steps accept
ACCEPTED = [
    # Shorten the units of 32 fingers to 0.2 um, since at 3.7 um they reach past LU.b
    ("fingers at bound", lambda report: fingers(report, 32, l_um=0.2)),
    ("dummies at bound", lambda report: dummies(report, 4)),
    ("unit at longest", lambda report: set_device(report, "leg1", l_um=10.0)),
]


@pytest.mark.parametrize("edit", [a[1] for a in ACCEPTED], ids=[a[0] for a in ACCEPTED])
def test_report_at_bound_accepted(committed, tmp_path, capsys, edit):
    report = json.loads(json.dumps(committed))
    edit(report)
    source = tmp_path / "edited.json"
    source.write_text(json.dumps(report))
    output = tmp_path / "ladder.spice"
    assert main(["netlist", str(source), "-o", str(output)]) == 0, capsys.readouterr().err
    assert output.is_file()
    print("report: the netlister accepts the report at its bound")


def reader_refusal(committed, folder, edit, fragment):
    """Write an edited copy of the report, expect the reader to refuse it by name, and return the reason."""
    report = json.loads(json.dumps(committed))
    edit(report)
    source = folder / "edited.json"
    source.write_text(json.dumps(report))
    with pytest.raises(report_module.ReportError) as caught:
        report_module.load_report(source)
    message = str(caught.value)
    assert message.startswith(f"{source}: "), message
    assert fragment in message, message
    return message.split(": ", 1)[-1]


def gate_line_of(report, **values):
    """Replace the gate line's entries, dropping those given as None."""
    line = dict(report["gate_line"], **values)
    report["gate_line"] = {key: value for key, value in line.items() if value is not None}


def volts_of(report, **volts):
    gate_line_of(report, volts=dict(report["gate_line"]["volts"], **volts))


# Gate lines that the report reader must refuse: id, edit, fragment of the message
GATE_LINE_REFUSED = [
    ("missing", lambda report: report.pop("gate_line"), ": gate_line is missing"),
    ("not a table", lambda report: report.update(gate_line="tracking"),
     'gate_line: expected an object, got "tracking"'),
    ("kind missing", lambda report: gate_line_of(report, kind=None), "gate_line: kind is missing"),
    ("unknown kind", lambda report: gate_line_of(report, kind="wire"),
     'gate_line: kind "wire" is not supported (known: rail, tracking)'),
    ("overdrive zero", lambda report: gate_line_of(report, overdrive_v=0.0),
     "gate_line: overdrive_v: must be positive, got 0.0"),
    ("volts missing", lambda report: gate_line_of(report, volts=None), "gate_line: volts is missing"),
    ("volts a list", lambda report: gate_line_of(report, volts=[0.7]),
     "gate_line: volts: expected an object, got an array"),
    ("volts empty", lambda report: gate_line_of(report, volts={}), "gate_line: volts: no corner is given"),
    ("volts text", lambda report: volts_of(report, ss_cold="0.8"),
     'gate_line.volts: ss_cold: expected a number, got "0.8"'),
    ("volts boolean", lambda report: volts_of(report, tt=True),
     "gate_line.volts: tt: expected a number, got true"),
    ("volts null", lambda report: volts_of(report, tt=None), "gate_line.volts: tt: expected a number, got None"),
    ("volts below vss", lambda report: volts_of(report, ff_hot=-0.001),
     "gate_line.volts: ff_hot: -0.001 V is out of range (0 to 1.32 V)"),
    ("volts above the supply", lambda report: volts_of(report, tt=1.321),
     "gate_line.volts: tt: 1.321 V is out of range (0 to 1.32 V)"),
]


@pytest.mark.parametrize("edit,fragment", [r[1:] for r in GATE_LINE_REFUSED], ids=[r[0] for r in GATE_LINE_REFUSED])
def test_gate_line_refused(committed, tmp_path, edit, fragment):
    message = reader_refusal(committed, tmp_path, edit, fragment)
    print(f"report: the reader refuses the gate line: {message}")


# Gate lines at the bounds, which the reader accepts
GATE_LINE_ACCEPTED = [
    ("committed", lambda report: None),
    ("rail kind", lambda report: gate_line_of(report, kind="rail")),
    ("volts at vss", lambda report: volts_of(report, ff_hot=0.0)),
    ("volts at the supply's top", lambda report: volts_of(report, tt=1.32)),
    ("volts of one corner", lambda report: gate_line_of(report, volts={"tt": 0.7})),
]


@pytest.mark.parametrize("edit", [a[1] for a in GATE_LINE_ACCEPTED], ids=[a[0] for a in GATE_LINE_ACCEPTED])
def test_gate_line_accepted(committed, tmp_path, edit):
    report = json.loads(json.dumps(committed))
    edit(report)
    source = tmp_path / "edited.json"
    source.write_text(json.dumps(report))
    assert report_module.load_report(source)["gate_line"] == report["gate_line"]
    print(f"report: the reader accepts the gate line {report['gate_line']}")


def set_reference_device(report, name, **values):
    for device in report["reference"]["devices"]:
        if device["name"] == name:
            device.update(values)
            return
    raise KeyError(name)


def drop_reference_device(report, name):
    devices = report["reference"]["devices"]
    assert any(device["name"] == name for device in devices), name
    report["reference"]["devices"] = [device for device in devices if device["name"] != name]


def add_key(section, key="colour"):
    def edit(report):
        target = report
        for part in section:
            target = target[part]
        target[key] = "blue"
    return edit


# Edits of the reference that both netlist and layout of rung_bias must refuse: id, edit, fragment
REFERENCE_REFUSED = [
    ("without pair1", lambda report: drop_reference_device(report, "pair1"), "pair1"),
    ("without rsource", lambda report: drop_reference_device(report, "rsource"), "rsource"),
    ("gate nowhere", lambda report: set_reference_device(report, "pair2_2", g="nowhere"),
     '(pair2_2): g is "nowhere"'),
    ("drain nowhere", lambda report: set_reference_device(report, "out3", d="nowhere"), '(out3): d is "nowhere"'),
    ("matched row unequal", lambda report: set_reference_device(report, "out3", w_um=9.0),
     "(out3): w_um is 9.0"),
    ("pair unequal", lambda report: set_reference_device(report, "pair2_4", l_um=2.5), "(pair2_4): l_um is 2.5"),
    ("role changed", lambda report: set_reference_device(report, "clamp", role="startup"),
     '(clamp): role is "startup"'),
    ("extra device", lambda report: report["reference"]["devices"].append(
        dict(report["reference"]["devices"][0], name="pair9")), "pair9"),
    ("resistor entry edited", lambda report: report["reference"]["resistor"].update(l_um=50.0),
     "reference.resistor: l_um 50.0 differs from the rsource device's"),
    ("resistor device edited", lambda report: set_reference_device(report, "rsource", l_um=50.0),
     "reference.resistor: l_um"),
    ("unknown reference key", add_key(("reference",)), "reference: unknown key colour"),
    ("unknown device key", add_key(("reference", "devices", 0)), "unknown key colour"),
    ("unknown resistor key", add_key(("reference", "resistor")), "reference.resistor: unknown key colour"),
    ("unknown bench key", add_key(("reference", "bench", "tt")), "reference.bench.tt: unknown key colour"),
]


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("edit,fragment", [r[1:] for r in REFERENCE_REFUSED], ids=[r[0] for r in REFERENCE_REFUSED])
def test_edited_reference_refused(committed, tmp_path, capsys, command, edit, fragment):
    line = step_refusal(committed, tmp_path, capsys, [command, "--cell", "rung_bias"], edit, fragment)
    print(f"report: {command} of rung_bias refuses it: {line}")


def test_resistor_edited_in_both_places_reaches_the_netlist(committed, tmp_path, capsys):
    report = json.loads(json.dumps(committed))
    report["reference"]["resistor"]["l_um"] = 50.0
    set_reference_device(report, "rsource", l_um=50.0)
    source = tmp_path / "edited.json"
    source.write_text(json.dumps(report))
    output = tmp_path / "bias.spice"
    assert main(["netlist", str(source), "--cell", "rung_bias", "-o", str(output)]) == 0, capsys.readouterr().err
    line = next(line for line in output.read_text().splitlines() if line.startswith("Xrsource"))
    assert "l=50u" in line, line
    print(f"report: a resistor edited in the entry and the device reaches the netlist: {line}")


# Edits of the ladder that the reader refuses: id, edit, fragment
LADDER_REFUSED = [
    ("switch gate nowhere", lambda report: set_device(report, "out3", g="nowhere"), '(out3): g is "nowhere"'),
    ("series gate on a leg node", lambda report: set_device(report, "series2", g="a2"), '(series2): g is "a2"'),
    ("unknown top key", add_key(()), ": unknown key colour"),
    ("unknown unit key", add_key(("unit",)), "unit: unknown key colour"),
    ("unknown driver key", add_key(("driver", "pmos")), "driver.pmos: unknown key colour"),
    ("unknown device key", add_key(("devices", 3)), "unknown key colour"),
    ("unknown gate line key", add_key(("gate_line",)), "gate_line: unknown key colour"),
    ("unknown prediction key", add_key(("prediction",)), "prediction: unknown key colour"),
    ("unknown corner figure", add_key(("prediction", "corners", "tt")), "prediction.corners.tt: unknown key colour"),
]


@pytest.mark.parametrize("edit,fragment", [r[1:] for r in LADDER_REFUSED], ids=[r[0] for r in LADDER_REFUSED])
def test_edited_ladder_refused_by_the_reader(committed, tmp_path, edit, fragment):
    message = reader_refusal(committed, tmp_path, edit, fragment)
    print(f"report: the reader refuses it: {message}")

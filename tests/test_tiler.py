"""Ladder tiler tests."""

import json
import os
import re

import klayout.db as db
import pytest

from ditto_rung import floorplan, kit
from designs import POLARITY, variant
from ditto_rung.cli import main
from patched import patched_package
from patched import run as patched_run

# Kit layers read back from the layout
ACTIV, GATPOLY, CONT, PSD = (kit.layer(name) for name in ("Activ", "GatPoly", "Cont", "pSD"))
METAL_NAMES = [f"Metal{k}" for k in range(1, 6)] + ["TopMetal1", "TopMetal2"]
METALS = [kit.layer(name) for name in METAL_NAMES]
VIAS = [kit.layer(name) for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")]
LABELS = [kit.layer(name, "text") for name in METAL_NAMES]
PINS = [kit.layer(name, "pin") for name in METAL_NAMES]


def metal_labels(gds) -> tuple[str, set[str]]:
    """The top cell's name and the texts on its metal label layers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels = set()
    for spec in LABELS:
        index = layout.find_layer(*spec)
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, labels


def extract(gds):
    """Extract MOS devices and labelled nets from a GDS with KLayout's netlist extractor."""
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(source, top, []))

    def layer(spec):
        return l2n.make_layer(source.layer(*spec), f"{spec[0]}_{spec[1]}")

    activ, poly, cont, psd = layer(ACTIV), layer(GATPOLY), layer(CONT), layer(PSD)
    metals = [layer(spec) for spec in METALS]
    vias = [layer(spec) for spec in VIAS]
    labels = [l2n.make_text_layer(source.layer(*spec), f"text_{spec[0]}") for spec in LABELS]

    # Split diffusion by implant
    n_active = activ - psd
    p_active = activ & psd
    n_gate, p_gate = n_active & poly, p_active & poly
    n_diffusion, p_diffusion = n_active - poly, p_active - poly
    l2n.register(n_gate, "n_gate")
    l2n.register(p_gate, "p_gate")
    l2n.register(n_diffusion, "n_diffusion")
    l2n.register(p_diffusion, "p_diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_diffusion, "G": n_gate, "tG": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_diffusion, "G": p_gate, "tG": poly})

    # Connect the stack
    for conductor in [poly, n_diffusion, p_diffusion, cont] + metals + vias:
        l2n.connect(conductor)
    for lower in (poly, n_diffusion, p_diffusion):
        l2n.connect(lower, cont)
    l2n.connect(cont, metals[0])
    for k, via in enumerate(vias):
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    return source, top, netlist, l2n


def devices_of(netlist):
    """Group the extracted fingers into devices, one per placed transistor."""
    circuit = next(netlist.each_circuit_top_down())
    groups = {}
    for finger in circuit.each_device():
        nets = set()
        for terminal in ("S", "G", "D"):
            net = finger.net_for_terminal(terminal)
            nets.add(net.expanded_name() if net else "")
        gate = finger.net_for_terminal("G")

        # Join fingers that share a row, a length and a gate net
        length = round(finger.parameter("L"), 3)
        key = (finger.device_class().name, length, round(finger.trans.disp.y, 2), gate.expanded_name() if gate else "")
        if length != 0.13:
            key = key[:3]
        else:
            key = key + (round(finger.trans.disp.x, 2),)
        group = groups.setdefault(key, {"kind": key[0], "w": 0.0, "l": length, "nets": set(), "gates": set(), "y": key[2]})
        group["w"] = round(group["w"] + finger.parameter("W"), 3)
        group["nets"] |= nets
        group["gates"].add(gate.expanded_name() if gate else "")
    return circuit, list(groups.values())


@pytest.fixture(scope="module", params=["nmos", "pmos", "resized", "study"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"tiler_{request.param}")

    # Turn the committed design to the asked variant
    # Feed the narrow resized unit a lower Ir, so that node 1 stays clear of pinch-off
    edits = {"resized": {"unit_w_um": 8.0, "unit_l_um": 3.0, "fingers": 2, "ir_ua": 20.0},
             "study": {"unit_w_um": 48.0, "unit_l_um": 5.0, "fingers": 8}}.get(request.param, {})
    design = variant(folder, "rung_ladder8.toml", **POLARITY.get(request.param, {}), **edits)

    report = folder / "rung_ladder8.json"
    gds = folder / "rung_ladder8.gds"
    assert main(["size", str(design), "-o", str(report)]) == 0
    data = json.loads(report.read_text())
    assert data["polarity"] == ("pmos" if request.param == "pmos" else "nmos")
    if request.param in ("resized", "study"):
        expected = {"resized": (8.0, 3.0, 2), "study": (48.0, 5.0, 8)}[request.param]
        assert (data["unit"]["w_um"], data["unit"]["l_um"], data["unit"]["fingers"]) == expected
    assert main(["layout", str(report), "-o", str(gds)]) == 0
    unit = data["unit"]
    print(f"tiler: built {gds.name}, {data['polarity']} units of {unit['w_um']} um by {unit['l_um']} um in {unit['fingers']} fingers")
    return data, gds


@pytest.fixture(scope="module")
def extracted(built):
    _, gds = built
    source, top, netlist, l2n = extract(gds)
    print(f"tiler: extracted {gds.name} with KLayout")
    return source, top, netlist, l2n


@pytest.fixture(scope="module")
def placed(built, extracted):
    """Split the extracted devices into units, top first, and drivers."""
    report, _ = built
    _, devices = devices_of(extracted[2])
    unit = report["unit"]
    units = [d for d in devices if d["l"] == unit["l_um"] and d["w"] == unit["w_um"]]
    drivers = [d for d in devices if d not in units]
    return sorted(units, key=lambda d: -d["y"]), drivers


def test_unit_and_dummy_counts(built, placed):
    report, _ = built
    units, drivers = placed
    dummies = [d for d in units if len(d["nets"]) == 1]
    active = [d for d in units if d not in dummies]
    kind = report["polarity"].upper()
    assert all(d["kind"] == kind for d in units)
    assert len(active) == 4 * report["bits"] + 1
    assert len(dummies) == 2 * report["layout"]["dummies_per_end"] * report["layout"]["rows"]
    assert all(d["nets"] == {report["off_rail"]} for d in dummies)
    print(f"tiler: {len(active)} active units and {len(dummies)} dummies in the layout")

    # Count drivers by their size
    driver = report["driver"]
    assert sorted((d["kind"], d["w"], d["l"]) for d in drivers) == sorted(
        [("NMOS", driver["nmos"]["w_um"], driver["nmos"]["l_um"])] * (2 * report["bits"])
        + [("PMOS", driver["pmos"]["w_um"], driver["pmos"]["l_um"])] * (2 * report["bits"]))
    print(f"tiler: {len(drivers)} driver devices of the report's sizes")


def test_dummies_close_both_ends(built, placed):
    report, _ = built
    units, _ = placed
    ends = report["layout"]["dummies_per_end"]
    is_dummy = [len(d["nets"]) == 1 for d in units]
    assert is_dummy[:ends] == [True] * ends
    assert is_dummy[-ends:] == [True] * ends
    assert not any(is_dummy[ends:-ends])
    print(f"tiler: {ends} dummies at each end of the row, none between")


def test_gates_follow_the_report(built, placed):
    report, _ = built
    units, _ = placed
    on_line = [d for d in units if d["gates"] == {"vg"}]
    roles = [d for d in report["devices"] if d["role"] in ("series", "leg", "term")]
    assert len(on_line) == len(roles)
    print(f"tiler: {len(on_line)} series, leg and termination gates on vg")


def test_every_port_labelled_on_metal(built, extracted):
    report, _ = built
    source, top, netlist, _ = extracted
    circuit = next(netlist.each_circuit_top_down())
    named = {net.name for net in circuit.each_net() if net.name}
    for port in report["ports"]:
        assert port in named, f"port {port} has no labelled net"

    # Check that each label sits on its layer's pin shape
    for text_spec, pin_spec in zip(LABELS, PINS):
        pins = db.Region(top.begin_shapes_rec(source.layer(*pin_spec)))
        for shape in top.shapes(source.layer(*text_spec)).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & pins).is_empty(), f"label {shape.text.string} is off its pin"
    print(f"tiler: all {len(report['ports'])} ports labelled on metal pins in the top cell")


def refused(tmp_path, capsys, report, message):
    """Run the layout step on a report that it must refuse, and check that it writes nothing."""
    path = tmp_path / "changed.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    status = main(["layout", str(path), "-o", str(tmp_path / "changed.gds")])
    stderr = capsys.readouterr().err
    assert status == 2, stderr
    assert re.search(message, stderr), stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["changed.json"]
    return stderr.strip()


def test_garbled_report_writes_nothing(tmp_path, capsys):
    refused(tmp_path, capsys, '{"cell": "rung_ladder8", "devices": [', "not valid JSON")
    print("tiler: a garbled report fails and writes no GDS")


def test_unsupported_arrangement_fails(built, tmp_path, capsys):
    report, _ = built
    line = refused(tmp_path, capsys, dict(report, layout=dict(report["layout"], rows=2)), "1 row")
    print(f"tiler: a report that asks for two rows fails: {line}")


def with_unit_width(report, w_um):
    """Copy a report with every unit widened or narrowed to w_um."""
    devices = [dict(d, w_um=w_um) if d["role"] != "driver" else d for d in report["devices"]]
    widened = dict(report, unit=dict(report["unit"], w_um=w_um), devices=devices)

    # Resize the driver's replica and its dummies, which copy the unit
    if "gate" in report:
        copies = [dict(d, w_um=w_um) if d["role"] in ("replica", "dummy") else d for d in report["gate"]["devices"]]
        widened["gate"] = dict(report["gate"], devices=copies)
    return widened


def test_finger_width_limit(built, tmp_path, capsys):
    report, _ = built
    fingers = report["unit"]["fingers"]

    # Refuse a finger just under 0.9 um
    refused(tmp_path, capsys, with_unit_width(report, round(0.89 * fingers, 3)),
            "finger width 0.89 um is below the tiler minimum")

    # Draw a finger of exactly 0.9 um
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(with_unit_width(report, round(0.90 * fingers, 3))))
    assert main(["layout", str(path), "-o", str(tmp_path / "wide.gds")]) == 0
    assert (tmp_path / "wide.gds").is_file()
    print("tiler: a unit finger of 0.89 um fails with a message and one of 0.90 um is drawn")


def sized(folder, **edits):
    """Size a copy of the committed design with `key = value` lines replaced."""
    design = variant(folder, **edits)
    report = folder / "ladder.json"
    assert main(["size", str(design), "-o", str(report)]) == 0
    return report


def test_long_msb_unit_reaches_netlist_and_layout(tmp_path):
    report_path = sized(tmp_path)
    report = json.loads(report_path.read_text())
    unit_l = report["unit"]["l_um"]
    long_l = round(unit_l * 1.1, 3)

    # Lengthen the MSB leg by 10 % in the sizing alone
    for device in report["devices"]:
        if device["name"] == "leg1":
            device["l_um"] = long_l
    report_path.write_text(json.dumps(report))
    print(f"tiler: leg1 lengthened from {unit_l} um to {long_l} um in the sizing report")

    # Check the netlist
    spice = tmp_path / "ladder.spice"
    assert main(["netlist", str(report_path), "-o", str(spice)]) == 0
    long_lines = [line for line in spice.read_text().splitlines() if f" l={long_l:g}u " in line]
    assert [line.split()[0] for line in long_lines] == ["Xleg1"]
    print(f"tiler: the netlist carries l={long_l:g}u on Xleg1 alone")

    # Check the layout, where leg1 is the second unit below the top dummies
    gds = tmp_path / "ladder.gds"
    assert main(["layout", str(report_path), "-o", str(gds)]) == 0
    extracted = extract(gds)
    _, devices = devices_of(extracted[2])
    units = sorted((d for d in devices if d["l"] != report["driver"]["nmos"]["l_um"]), key=lambda d: -d["y"])
    lengths = [d["l"] for d in units]
    slot = report["layout"]["dummies_per_end"] + 1
    assert lengths[slot] == long_l
    assert lengths[:slot] + lengths[slot + 1:] == [unit_l] * (len(units) - 1)
    assert len(units) == 4 * report["bits"] + 1 + 2 * report["layout"]["dummies_per_end"]
    print(f"tiler: the layout draws L = {long_l} um on the leg1 slot alone, {unit_l} um on the "
          f"other {len(units) - 1} units")


def test_bound_counts_are_drawn(tmp_path):
    report_path = sized(tmp_path, unit_w_um="32.0", unit_l_um="0.14", fingers=32, dummies_per_end=4)
    report = json.loads(report_path.read_text())
    gds = tmp_path / "ladder.gds"
    assert main(["layout", str(report_path), "-o", str(gds)]) == 0

    # Count whole units of the bound size
    extracted = extract(gds)
    _, devices = devices_of(extracted[2])
    units = [d for d in devices if d["l"] == 0.14]
    assert all(d["w"] == 32.0 for d in units)
    dummies = [d for d in units if d["nets"] == {report["off_rail"]}]
    assert len(units) == 4 * report["bits"] + 1 + 8
    assert len(dummies) == 8
    print(f"tiler: 32 fingers a unit and 4 dummies at each end are drawn, {len(units)} units in all")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_latch_up_reach(tmp_path, polarity):
    # Stretch every unit until a corner is just within 20 um of the side ties, and just past
    rule = "LU.b" if polarity == "nmos" else "LU.a"
    inside = sized(tmp_path, **POLARITY[polarity], unit_l_um="3.735")
    outside = tmp_path / "outside"
    outside.mkdir()
    report = sized(outside, **POLARITY[polarity], unit_l_um="3.74")

    # Draw both with ties between groups where the side ties do not reach
    for path, groups in ((inside, 1), (report, 2)):
        assert floorplan.finger_groups(json.loads(path.read_text())) == groups
        assert main(["layout", str(path), "-o", str(path.with_suffix(".gds"))]) == 0
    print(f"tiler: {polarity} units of L = 3.735 um are drawn whole, and of 3.74 um in two groups")

    # Refuse the longer one in a copy of the package without ties between groups
    root = patched_package(tmp_path / "copy", "no_inner_ties.patch")
    result = patched_run(root, ["layout", str(report), "-o", str(outside / "refused.gds")], tmp_path)
    assert result.returncode == 2, result.stderr
    assert f"reaches 20.007 um from the nearest body tie, past the 20 um of rule {rule}" in result.stderr
    assert result.stderr.strip().endswith(f": {floorplan.reach_fault(json.loads(report.read_text()), 1)}")
    assert not (outside / "refused.gds").exists()
    print(f"tiler: without ties between groups, {polarity} units of 3.74 um are refused by {rule}")


def with_lengths(report, lengths):
    """Copy a report with the named units lengthened or shortened."""
    devices = [dict(d, l_um=lengths[d["name"]]) if d["name"] in lengths else d for d in report["devices"]]
    return dict(report, devices=devices)


def test_farthest_unit_is_refused_in_either_order(tmp_path):
    # Lengthen two tapped units unequally, in both orders, in a copy without ties between groups
    report = json.loads(sized(tmp_path).read_text())
    root = patched_package(tmp_path / "copy", "no_inner_ties.patch")
    orders = ((3.8, 3.85), (3.85, 3.8))
    messages = []
    for k, order in enumerate(orders):
        changed = with_lengths(report, dict(zip(("series1", "out4"), order)))
        path = tmp_path / f"order{k}.json"
        path.write_text(json.dumps(changed))
        result = patched_run(root, ["layout", str(path), "-o", str(tmp_path / f"order{k}.gds")], tmp_path)
        assert result.returncode == 2, result.stderr
        messages.append(result.stderr.strip().splitlines()[-1])

        # Check that the layout step refuses as the floorplan does
        assert messages[-1].endswith(f": {floorplan.reach_fault(changed, 1)}")
        assert floorplan.unit_fault(changed) is None
    for order, message in zip(orders, messages):
        print(f"tiler: series1 and out4 at {order[0]} and {order[1]} um give {message}")

    # Check that both orders report the farther reach
    found = [float(re.search(r"reaches ([0-9.]+) um", message).group(1)) for message in messages]
    assert found[0] == found[1]
    print(f"tiler: both orders report the farthest reach, {found[0]} um")


def test_each_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    # Record the temporary folder that KLayout gets on each run
    import subprocess
    import tempfile

    from ditto_rung import layout

    seen = []
    original = subprocess.run

    def recording(command, **options):
        folder = options["env"]["TMPDIR"]
        seen.append((folder, os.path.isdir(folder)))
        return original(command, **options)

    monkeypatch.setattr(layout.subprocess, "run", recording)

    # Draw the committed design twice
    report = sized(tmp_path)
    for name in ("first.gds", "second.gds"):
        layout.run(report, tmp_path / name)
        assert (tmp_path / name).stat().st_size > 0

    # Check that the folders differ, existed during the run and are gone after it
    (first, first_existed), (second, second_existed) = seen
    assert first != second and first_existed and second_existed
    assert tempfile.gettempdir() not in (first, second)
    assert not os.path.exists(first) and not os.path.exists(second)
    print(f"tiler: KLayout ran in {first} and then {second}, both removed after the run")


def test_kit_lvs_is_clean(built, tmp_path):
    # Compare each drawn variant with its kit LVS view in the kit's own KLayout LVS
    report, gds = built
    report_path = tmp_path / "report.json"
    report_path.write_text(json.dumps(report))
    view = tmp_path / "ladder.cdl"
    assert main(["netlist", str(report_path), "--view", "kit-lvs", "-o", str(view)]) == 0
    status = main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", report["cell"],
                   "--runs", str(tmp_path / "kitlvs")])
    assert status == 0
    print(f"tiler: the kit's KLayout LVS finds the {report['polarity']} ladder of "
          f"{report['unit']['fingers']} fingers clean")

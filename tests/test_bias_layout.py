"""Reference layout tests."""

import json
from collections import Counter

import pytest

from ditto_rung import kit
from ditto_rung.cli import main
from test_tiler import extract, metal_labels

DESIGN = "designs/rung_ladder8.toml"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    report = folder / "report.json"
    assert main(["size", DESIGN, "-o", str(report)]) == 0
    return folder, report


def draw(report, gds):
    status = main(["layout", str(report), "--cell", "rung_bias", "-o", str(gds)])
    assert status == 0
    return gds


def devices_of(gds):
    """Each drawn MOS kind and length with its total width, fingers joined."""
    _, _, netlist, _ = extract(gds)
    found = Counter()
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            kind = device.device_class().name.lower()
            length = round(device.parameter("L"), 3)
            found[(kind, length)] = round(found[(kind, length)] + device.parameter("W"), 3)
    return found


def reported(section):
    found = Counter()
    for device in section["devices"]:
        if device["role"] == "resistor":
            continue
        kind = "nmos" if device["model"] == kit.model("nmos") else "pmos"
        found[(kind, round(device["l_um"], 3))] += device["w_um"]
    return found


def test_drawn_devices_follow_the_report(sized):
    # Draw the committed reference and set each length's total width beside the report's
    folder, report = sized
    gds = draw(report, folder / "rung_bias.gds")
    section = json.loads(report.read_text())["reference"]
    drawn, wanted = devices_of(gds), reported(section)
    for key in sorted(wanted):
        print(f"bias layout: {key[0]} L {key[1]} um, drawn W {drawn[key]:.3f} um, report {wanted[key]:.3f} um")
    assert set(drawn) == set(wanted)
    for key in wanted:
        assert drawn[key] == pytest.approx(wanted[key], abs=1e-3)


def test_every_port_labelled_on_metal(sized):
    folder, report = sized
    gds = folder / "rung_bias.gds"
    if not gds.exists():
        draw(report, gds)
    _, labels = metal_labels(gds)
    ports = json.loads(report.read_text())["reference"]["ports"]
    print(f"bias layout: labels {sorted(labels)}")
    assert set(ports) <= labels


def test_changed_sizes_reach_the_layout(sized, tmp_path):
    # Lengthen the header and the source resistor in a copy of the report
    _, report = sized
    data = json.loads(report.read_text())
    section = data["reference"]
    header = next(d for d in section["devices"] if d["name"] == "header")
    resistor = next(d for d in section["devices"] if d["role"] == "resistor")
    old_length = header["l_um"]
    header["l_um"] = round(old_length + 0.05, 3)
    resistor["l_um"] = round(resistor["l_um"] + 1.0, 3)
    section["resistor"]["l_um"] = resistor["l_um"]
    changed = tmp_path / "changed.json"
    changed.write_text(json.dumps(data))

    # Draw it and find both changes in the GDS
    gds = draw(changed, tmp_path / "changed.gds")
    drawn = devices_of(gds)
    print(f"bias layout: header L {old_length} -> {header['l_um']} um drawn as {sorted(k for k in drawn if k[0] == 'pmos')}")
    assert ("pmos", header["l_um"]) in drawn and ("pmos", old_length) not in drawn
    assert main(["resistors", str(gds), "--report", str(changed), "--cell", "rung_bias"]) == 0
    assert main(["resistors", str(gds), "--report", str(report), "--cell", "rung_bias"]) == 2


def test_device_outside_the_design_is_refused(sized, tmp_path, capsys):
    # Add a device that the reference's design does not hold
    _, report = sized
    data = json.loads(report.read_text())
    extra = dict(next(d for d in data["reference"]["devices"] if d["name"] == "clamp"), name="spare")
    data["reference"]["devices"].append(extra)
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    out = tmp_path / "bad.gds"
    assert main(["layout", str(bad), "--cell", "rung_bias", "-o", str(out)]) == 2
    message = capsys.readouterr().err
    print(f"bias layout: {message.strip()}")
    assert "reference: devices: spare is not a device of rung_bias" in message
    assert not out.exists()

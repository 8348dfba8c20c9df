"""Ladder floorplan tests."""

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from designs import POLARITY, variant
from ditto_rung import design, floorplan, kit, sizing
from ditto_rung.cli import main
from ditto_rung.report import load_report
from patched import patched_package, run

PACKAGE = Path(floorplan.__file__).resolve().parents[1]

# Draw each asked PCell and read its Activ back as the tiler reads it
DRAW = """
import json
import sys

import pya

sys.path.insert(0, package)
from ditto_rung import kit
from ditto_rung.canvas import LAYERS, Device

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
drawn = {"devices": [], "ties": {}}
with open(cases) as handle:
    for model, w_um, l_um, fingers in json.load(handle):
        device = Device(layout, model, w_um, l_um, fingers)
        drawn["devices"].append([device.length, device.width])
for kind in ("ptap1", "ntap1"):
    box = layout.create_cell(kind, kit.PCELL_LIBRARY, {}).dbbox(layout.layer(*LAYERS["activ"]))
    drawn["ties"][kind] = [box.left, box.bottom, box.right, box.top]
with open(output, "w") as handle:
    json.dump(drawn, handle)
"""

# Spread the sizes over the PCell limits, with finger widths on both sides of the
# narrowest that takes a contact, where the PCell moves its gates
LENGTHS = (0.13, 0.135, 0.5, 1.07, 3.7, 4.37, 10.0)
FINGER_WIDTHS = (0.15, 0.295, 0.3, 0.9, 1.0, 9.0, 10.0)
FINGER_COUNTS = (1, 2, 4, 32)


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    """The sizing report of the committed design and of its PMOS variant, as the report reader returns them."""
    folder = tmp_path_factory.mktemp("floorplan")
    found = {}
    for polarity in ("nmos", "pmos"):
        path = folder / f"{polarity}.json"
        source = variant(folder, f"{polarity}.toml", **POLARITY[polarity])
        path.write_text(sizing.to_json(sizing.size(design.load(source)), path))
        found[polarity] = load_report(path)
    return found


def resized(report, w_um=None, l_um=None):
    """Copy a report with every unit given a new width or length."""
    sizes = {key: value for key, value in (("w_um", w_um), ("l_um", l_um)) if value is not None}
    devices = [dict(d, **sizes) if d["role"] != "driver" else d for d in report["devices"]]
    resized_report = dict(report, unit=dict(report["unit"], **sizes), devices=devices)

    # Resize the driver's replica and its dummies, which copy the unit
    if "gate" in report:
        copies = [dict(d, **sizes) if d["role"] in ("replica", "dummy") else d for d in report["gate"]["devices"]]
        resized_report["gate"] = dict(report["gate"], devices=copies)
    return resized_report


def lengthened(report, lengths):
    """Copy a report with the named units given their own lengths."""
    devices = [dict(d, l_um=lengths[d["name"]]) if d["name"] in lengths else d for d in report["devices"]]
    return dict(report, devices=devices)


def reach_of(message):
    return float(re.search(r"reaches ([0-9.]+) um", message).group(1))


def matches(reach, hand):
    """Whether a reach agrees with the closed form to within the message's rounding."""
    return abs(reach - hand) < 0.0005


def test_predicted_activ_matches_the_pcell(tmp_path, reports):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"

    # List every size in both polarities
    cases = [(kit.model(polarity), round(width * fingers, 3), length, fingers)
             for polarity in ("nmos", "pmos") for length in LENGTHS
             for width in FINGER_WIDTHS for fingers in FINGER_COUNTS]
    (tmp_path / "cases.json").write_text(json.dumps(cases))

    # Draw them all in one KLayout run, set up as the layout step sets it up
    output = tmp_path / "drawn.json"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_folder()), PYTHONDONTWRITEBYTECODE="1")
    (tmp_path / "draw.py").write_text(DRAW)
    with tempfile.TemporaryDirectory(prefix="ditto-rung-klayout-") as scratch:
        environment["TMPDIR"] = scratch
        result = subprocess.run([klayout, "-zz", "-r", str(tmp_path / "draw.py"), "-rd", f"package={PACKAGE}",
                                 "-rd", f"cases={tmp_path / 'cases.json'}", "-rd", f"output={output}"],
                                env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and output.is_file(), result.stderr + result.stdout
    drawn = json.loads(output.read_text())
    assert len(drawn["devices"]) == len(cases)
    print(f"floorplan: KLayout drew {len(cases)} PCells")

    # Compare each Activ with its prediction
    for (model, w_um, l_um, fingers), (length, width) in zip(cases, drawn["devices"]):
        where = f"{model} w={w_um} l={l_um} ng={fingers}"
        assert floorplan.activ_length(model, w_um, l_um, fingers) == pytest.approx(length, abs=1e-9), where
        assert floorplan.finger_width(model, w_um, fingers) == pytest.approx(width, abs=1e-9), where
    print(f"floorplan: the predicted Activ of all {len(cases)} matches the drawn one, "
          f"{min(d[0] for d in drawn['devices']):.2f} um to {max(d[0] for d in drawn['devices']):.2f} um long")

    # Compare the body ties
    for polarity, report in reports.items():
        kind = floorplan.body_tie_kind(report)
        assert floorplan.tie_activ(report) == pytest.approx(tuple(drawn["ties"][kind]), abs=1e-9)
        print(f"floorplan: the {kind} Activ of {polarity} units is {drawn['ties'][kind]} as predicted")


def test_unknown_model_fails():
    with pytest.raises(kit.KitError, match="sg13_hv_nmos is not a device"):
        floorplan.activ_length("sg13_hv_nmos", 1.0, 0.45, 1)
    print("floorplan: a model without a PCell fails")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("w_um, inside, outside", [(4.0, 4.355, 4.36), (36.0, 3.735, 3.74)])
def test_latch_up_limit(reports, polarity, w_um, inside, outside):
    report = resized(reports[polarity], w_um=w_um)
    rule = "LU.b" if polarity == "nmos" else "LU.a"

    # Reach the unit at the limit with the ties beside it alone
    assert floorplan.reach_fault(resized(report, l_um=inside), 1) is None
    assert floorplan.finger_groups(resized(report, l_um=inside)) == 1

    # Refuse it one grid step longer with those ties alone
    message = floorplan.reach_fault(resized(report, l_um=outside), 1)
    assert re.fullmatch(rf"unit \w+ reaches 20\.0\d\d um from the nearest body tie, past the 20 um of rule "
                        rf"{re.escape(rule)}; use fewer fingers or a shorter unit", message), message

    # Draw it in two groups with a tie between them
    assert floorplan.finger_groups(resized(report, l_um=outside)) == 2
    assert floorplan.unit_fault(resized(report, l_um=outside)) is None

    # Check the reach against the midpoint between two ties, which lies on an untapped unit's far edge
    pitch = floorplan.unit_pitch(report)
    tie_height = floorplan.tie_activ(report)[3]
    for length in (inside, outside):
        across = floorplan.activ_length(kit.model(polarity), w_um, length, 4) + floorplan.BODY_TAP_GAP
        hand = math.hypot(across, pitch - tie_height / 2)
        farthest, _ = floorplan.latch_up_reach(resized(report, l_um=length), 1)
        assert matches(farthest, hand)
    print(f"floorplan: {polarity} units of {w_um / 4:g} um fingers reach at L = {inside} um and not at "
          f"{outside} um with side ties alone ({message}), and are drawn in two groups there")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_short_unit_is_drawn(reports, polarity):
    report = reports[polarity]

    # Draw the shortest gate, whose plates reach past the unit to carry the columns and the buses
    shortest = floorplan.activ_length(kit.model(polarity), report["unit"]["w_um"], 0.13, 4)
    assert floorplan.unit_fault(resized(report, l_um=0.13)) is None
    print(f"floorplan: {polarity} units of L = 0.13 um, {shortest:.2f} um of Activ, are not refused")


def test_groups_of_the_study_unit(reports):
    # Split 48 um by 5 um in 8 fingers until every part lies within 20 um of a tie
    report = resized(reports["nmos"], w_um=48.0, l_um=5.0)
    report = dict(report, devices=[dict(d, fingers=8) if d["role"] != "driver" else d for d in report["devices"]])
    alone = floorplan.reach_fault(report, 1)
    groups = floorplan.finger_groups(report)
    reach, _ = floorplan.latch_up_reach(report, groups)
    assert alone is not None and reach_of(alone) > 40
    assert floorplan.reach_fault(report, 2) is not None
    assert groups == 4 and reach <= 20.0
    assert floorplan.unit_fault(report) is None
    print(f"floorplan: 48 um by 5 um in 8 fingers: {alone} with side ties alone; "
          f"{groups} groups reach {reach:.3f} um")

    # Count the ties between groups in the kit LVS view
    slots = len(floorplan.slots(report))
    counts = floorplan.tie_counts(report)
    side = len(floorplan.body_tie_slots(report))
    drivers = sum(len(floorplan.driver_tie_slots(report, bit)) for bit in range(1, report["bits"] + 1))
    assert counts["ptap1"] == drivers + side + 3 * slots
    print(f"floorplan: the view counts {counts['ptap1']} ptap1 cells, {3 * slots} of them between groups")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_long_unit_on_tapped_and_untapped_slot(reports, polarity):
    report = reports[polarity]
    long_l = round(report["unit"]["l_um"] * 1.1, 3)
    tapped = floorplan.body_tie_slots(report)
    assert "leg1" not in tapped and "series1" in tapped

    # Reach the MSB leg 10 % long with the side ties, since its far edge stays where the others' are
    assert floorplan.reach_fault(lengthened(report, {"leg1": long_l}), 1) is None

    # Miss the series unit above it, whose tie moves away from the leg below
    message = floorplan.reach_fault(lengthened(report, {"series1": long_l}), 1)
    assert message.startswith("unit leg1 reaches "), message
    assert floorplan.unit_fault(lengthened(report, {"series1": long_l})) is None

    # Find by hand where leg1 is as far from the moved tie above as from the tie below
    model, w_um, fingers = kit.model(polarity), report["unit"]["w_um"], report["unit"]["fingers"]
    near = floorplan.activ_length(model, w_um, report["unit"]["l_um"], fingers) + floorplan.BODY_TAP_GAP
    far = floorplan.activ_length(model, w_um, long_l, fingers) + floorplan.BODY_TAP_GAP
    gap = 2 * floorplan.unit_pitch(report) - floorplan.tie_activ(report)[3]
    above = (gap - (far ** 2 - near ** 2) / gap) / 2
    assert matches(reach_of(message), math.hypot(far, above))
    print(f"floorplan: with side ties alone, leg1 of L = {long_l} um reaches and series1 of L = {long_l} um "
          f"does not: {message}")


def test_farthest_unit_in_either_order(reports):
    report = reports["nmos"]

    # Lengthen two tapped units unequally, in both orders
    first = floorplan.reach_fault(lengthened(report, {"series1": 3.8, "out4": 3.85}), 1)
    second = floorplan.reach_fault(lengthened(report, {"series1": 3.85, "out4": 3.8}), 1)
    print(f"floorplan: series1 and out4 at 3.8 and 3.85 um give {first}")
    print(f"floorplan: series1 and out4 at 3.85 and 3.8 um give {second}")

    # Check that both name the reach beside the longer unit
    assert first.startswith("unit outb4 ") and second.startswith("unit leg1 ")
    alone = floorplan.reach_fault(lengthened(report, {"out4": 3.85}), 1)
    assert reach_of(first) == reach_of(second) == reach_of(alone)
    assert reach_of(floorplan.reach_fault(lengthened(report, {"out4": 3.8}), 1)) < reach_of(alone)
    print(f"floorplan: both orders report the farthest reach, {reach_of(alone)} um")


def test_missing_unit_fails(reports):
    report = reports["nmos"]
    devices = [d for d in report["devices"] if d["name"] != "leg1"]
    with pytest.raises(ValueError, match="0 devices named leg1"):
        floorplan.unit_fault(dict(report, devices=devices))
    print("floorplan: a report without leg1 fails")


def test_missing_kit_fails(reports, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(kit.KitError, match="not installed under PDK_ROOT"):
        floorplan.unit_fault(reports["nmos"])
    print("floorplan: the check fails without the kit")


def test_netlister_refuses_what_the_tiler_refuses(reports, tmp_path):
    # Take the ties between groups away in a copy of the package, which then refuses the unit
    report = resized(reports["nmos"], l_um=3.74)
    path = tmp_path / "long.json"
    path.write_text(json.dumps(report))
    root = patched_package(tmp_path / "copy", "no_inner_ties.patch")
    output = tmp_path / "long.spice"
    result = run(root, ["netlist", str(path), "-o", str(output)], tmp_path)
    assert result.returncode == 2, result.stderr
    assert floorplan.reach_fault(report, 1) in result.stderr
    assert not output.exists()
    print(f"floorplan: without ties between groups the netlister refuses units of L = 3.74 um: "
          f"{result.stderr.splitlines()[-1]}")

    # Write the same report with the package as it is
    assert main(["netlist", str(path), "-o", str(output)]) == 0
    print("floorplan: the package as it is writes their netlist")

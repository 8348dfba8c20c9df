"""Drawn rppd body tests."""

import json
import os
import shutil
import subprocess
import tempfile

import pytest

from ditto_rung import kit, resistors
from ditto_rung.cli import main

# Size of the fake report's resistor, as the reference of rung_ladder8 draws it
LENGTH = 41.885
WIDTH = 1.0
STEP = 0.005

# Resistors of each drawn layout: length, width, bends, origin and a quarter turn
CASES = {
    "exact": [(LENGTH, WIDTH, 0, (3.0, 7.0), False)],
    "short": [(LENGTH - STEP, WIDTH, 0, (0.0, 0.0), False)],
    "long": [(LENGTH + STEP, WIDTH, 0, (0.0, 0.0), False)],
    "narrow": [(LENGTH, WIDTH - STEP, 0, (0.0, 0.0), False)],
    "turned": [(LENGTH, WIDTH, 0, (50.0, -4.0), True)],
    "bent": [(2.0, WIDTH, 1, (0.0, 0.0), False)],
    "none": [],
}

# Draw each case in a rung_bias cell of its own layout with the kit's rppd PCell
DRAW = """
import json

import pya

cases = json.loads(open(cases_path).read())
for name, placed in cases.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rung_bias")
    for length, width, bends, (x, y), turned in placed:
        parameters = {"l": f"{length:.3f}u", "w": f"{width:.3f}u", "b": str(bends)}
        device = layout.create_cell("rppd", "SG13_dev", parameters)
        if device is None:
            raise RuntimeError("the SG13_dev PCell library is not loaded")
        rotation = 1 if turned else 0
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, False, x, y)))
    layout.write(f"{folder}/{name}.gds")
"""


def entry(name, length=LENGTH, width=WIDTH):
    return {"name": name, "role": "resistor", "model": "rppd", "w_um": width, "l_um": length,
            "p": "nr", "n": "vss", "b": "vss"}


def write_report(path, devices):
    """A sizing report cut down to the parts that the check reads."""
    report = {"cell": "rung_ladder8", "devices": [],
              "reference": {"cell": "rung_bias", "devices": devices}}
    path.write_text(json.dumps(report, indent=2))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The layout of each case, drawn in one KLayout run."""
    klayout = shutil.which("klayout")
    assert klayout is not None, "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("resistors")
    script = folder / "draw.py"
    script.write_text(DRAW)
    cases = folder / "cases.json"
    cases.write_text(json.dumps(CASES))

    # Give KLayout its own temporary folder, where the kit's PCell library writes fixed names
    with tempfile.TemporaryDirectory(prefix="ditto-rung-klayout-") as scratch:
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_folder()), TMPDIR=scratch,
                           PYTHONDONTWRITEBYTECODE="1")
        command = [klayout, "-zz", "-r", str(script), "-rd", f"cases_path={cases}", "-rd", f"folder={folder}"]
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr + result.stdout
    print(f"resistors: drew {len(CASES)} rung_bias layouts with the kit's rppd PCell")
    return {name: folder / f"{name}.gds" for name in CASES}


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return write_report(tmp_path_factory.mktemp("report") / "report.json", [entry("rsource")])


def run(gds, report_path, cell="rung_bias"):
    return main(["resistors", str(gds), "--report", str(report_path), "--cell", cell])


def test_body_is_the_polyres_shape(drawn):
    bodies = resistors.measure(drawn["exact"], "rung_bias")
    assert bodies == [resistors.Body(LENGTH, WIDTH, (3.0, 7.0, 4.0, 7.0 + LENGTH))]
    print(f"resistors: the body is the PolyRes box in {bodies[0].where()}, {bodies[0].size()} um")


def test_drawn_length_passes(drawn, report, capsys):
    assert run(drawn["exact"], report) == 0
    out = capsys.readouterr().out
    assert out == "resistors: rsource drawn 41.885 x 1 um, report 41.885 x 1 um\n"
    print(f"{out.strip()}, passed")


def test_turned_body_measures_along_the_current(drawn, report, capsys):
    bodies = resistors.measure(drawn["turned"], "rung_bias")
    assert [(body.length_um, body.width_um) for body in bodies] == [(LENGTH, WIDTH)]
    left, bottom, right, top = bodies[0].box
    assert (round(right - left, 6), round(top - bottom, 6)) == (LENGTH, WIDTH)
    assert run(drawn["turned"], report) == 0
    assert "rsource drawn 41.885 x 1 um" in capsys.readouterr().out
    print(f"resistors: a body turned a quarter measures {bodies[0].size()} um and passes")


@pytest.mark.parametrize("case, figures", [
    ("short", "drawn 41.88 x 1 um"),
    ("long", "drawn 41.89 x 1 um"),
    ("narrow", "drawn 41.885 x 0.995 um"),
])
def test_one_grid_step_off_fails(drawn, report, capsys, case, figures):
    assert run(drawn[case], report) == 2
    error = capsys.readouterr().err
    assert f"rsource {figures}" in error
    assert "report 41.885 x 1 um" in error
    assert "\n" == error[-1] and error.count("\n") == 1
    print(f"resistors: the {case} body exits 2: {error.split(': ', 2)[-1].strip()}")


def test_missing_resistor_fails(drawn, report, capsys):
    assert run(drawn["none"], report) == 2
    error = capsys.readouterr().err
    assert "0 rppd bodies drawn and 1 resistor in the report" in error
    assert "rsource not drawn, report 41.885 x 1 um" in error
    print("resistors: a layout without the resistor exits 2")


def test_two_resistors_against_one_fail(drawn, tmp_path, capsys):
    two = write_report(tmp_path / "two.json", [entry("rsource"), entry("rtrim", 20.0, 0.5)])
    assert run(drawn["exact"], two) == 2
    error = capsys.readouterr().err
    assert "1 rppd body drawn and 2 resistors in the report" in error
    assert "rtrim not drawn, report 20 x 0.5 um" in error
    assert "rsource" not in error
    print("resistors: a report of two resistors against a layout of one exits 2")


def test_missing_layout_fails(tmp_path, report, capsys):
    assert run(tmp_path / "absent.gds", report) == 2
    assert "absent.gds: cannot read the layout: no such file" in capsys.readouterr().err
    print("resistors: a missing layout exits 2")


def test_wrong_cell_fails(drawn, report, capsys):
    assert run(drawn["exact"], report, "rung_ladder8") == 2
    assert "has no cell named rung_ladder8 (its top cells: rung_bias)" in capsys.readouterr().err
    with pytest.raises(resistors.ResistorError, match="no cell rung_bas in the report"):
        resistors.resistor_entries(report, "rung_bas")
    print("resistors: a cell missing from the layout or the report is refused")


def test_bent_body_is_refused(drawn, report, capsys):
    assert run(drawn["bent"], report) == 2
    assert "is not a rectangle" in capsys.readouterr().err
    print("resistors: a bent body (b = 1) is refused as not a rectangle")

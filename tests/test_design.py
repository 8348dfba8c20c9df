"""Design file tests."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ditto_rung import design
from ditto_rung import report as report_module
from ditto_rung.cli import main

import designs

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"


def variant(tmp_path: Path, name: str = "variant.toml", **edits) -> Path:
    """A copy of the design file with `key = value` lines replaced, or dropped for None."""
    return designs.variant(tmp_path, name, **edits)


def snapshot(folder: Path) -> dict[str, bytes]:
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir()) if p.is_file()}


def run_failing(capsys, argv: list[str], out: Path, *fragments: str) -> str:
    """Run the CLI and expect exit 2, one line with the fragments, and no output written."""
    # Leave a previous output in place
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("previous output\n")
    before = snapshot(out.parent)

    # Run and check the message
    status = main(argv)
    stderr = capsys.readouterr().err
    assert status == 2, stderr
    lines = stderr.strip().splitlines()
    assert len(lines) == 1, stderr
    for fragment in fragments:
        assert fragment in lines[0], (fragment, lines[0])

    # Check that nothing was written
    assert snapshot(out.parent) == before, "output folder changed"
    assert out.read_text() == "previous output\n"
    return lines[0]


def test_committed_design_loads_as_written():
    raw = tomllib.loads(DESIGN.read_text())
    loaded = design.load(DESIGN)

    # Compare every value with the file
    assert loaded.cell == raw["design"]["cell"]
    assert loaded.kit == raw["design"]["kit"]
    assert loaded.bits == raw["design"]["bits"]
    for table, section in (("ladder", loaded.ladder), ("driver", loaded.driver),
                           ("layout", loaded.layout), ("budget", loaded.budget)):
        for key, value in raw[table].items():
            assert getattr(section, key) == value, (table, key)

    print(f"design: {DESIGN.name} loads, {loaded.bits} bits, {loaded.ladder.polarity} units "
          f"{loaded.ladder.unit_w_um}/{loaded.ladder.unit_l_um} um x{loaded.ladder.fingers}")


def test_report_takes_every_value_from_the_design(tmp_path):
    # Size a design with every value changed
    source = variant(tmp_path, cell='"other_ladder"', bits=5, polarity='"pmos"', ir_ua=4.5,
                     v_hold=0.85, unit_w_um=6.3, unit_l_um=5.5, fingers=3, nmos_w_um=0.7,
                     pmos_w_um=1.4, l_um=0.18, dummies_per_end=3, gate_line='"rail"',
                     overdrive_v=0.25, active_ua=90.0, reference_ua=15.0)
    out = tmp_path / "build" / "report.json"
    assert main(["size", str(source), "-o", str(out)]) == 0
    report = json.loads(out.read_text())

    # Check the header values
    assert report["generator"] == "ditto-rung size"
    assert report["design"] == os.path.relpath(source, out.parent)
    assert (report["cell"], report["kit"], report["bits"], report["polarity"]) == (
        "other_ladder", "ihp-sg13g2", 5, "pmos")
    assert (report["ir_ua"], report["v_hold"], report["off_rail"]) == (4.5, 0.85, "vdd")
    assert isinstance(report["ir_ua"], float)
    assert report["unit"] == {"model": "sg13_lv_pmos", "w_um": 6.3, "l_um": 5.5, "fingers": 3}
    assert report["driver"] == {
        "nmos": {"model": "sg13_lv_nmos", "w_um": 0.7, "l_um": 0.18, "fingers": 1},
        "pmos": {"model": "sg13_lv_pmos", "w_um": 1.4, "l_um": 0.18, "fingers": 1},
    }
    assert report["layout"] == {"rows": 1, "dummies_per_end": 3}
    assert report["gate_line"] == {"kind": "rail", "overdrive_v": 0.25,
                                   "volts": {"tt": 0.0, "ss_cold": 0.0, "ff_hot": 0.0}}
    assert report["fit"] == os.path.relpath((ROOT / "designs" / "process_fit.csv").resolve(), out.parent)
    assert report["limits"] == os.path.relpath((ROOT / "signoff" / "rung_dac8.limits.toml").resolve(), out.parent)

    # Check that the budgets reach the prediction
    checks = {check["name"]: check for check in report["prediction"]["checks"]}
    assert checks["active current, uA"]["figure"] == 4.5 + 15.0
    assert checks["active current, uA"]["limit"] == 90.0
    assert "room below node 1 at ff_hot, V" in checks
    assert sorted(report["prediction"]["corners"]) == ["ff_hot", "ss_cold", "tt"]
    assert len(report["prediction"]["corners"]["tt"]["gate_na"]) == 5
    assert report["ports"] == ["iref", "iout", "ioutb", "vg", "d0", "d1", "d2", "d3", "d4",
                               "vdd", "vss"]

    # Check the device counts and sizes
    roles = [device["role"] for device in report["devices"]]
    assert roles.count("dummy") == 6
    assert len(report["devices"]) == 4 * 5 + 1 + 6 + 4 * 5
    for device in report["devices"]:
        if device["role"] == "driver":
            assert device["fingers"] == 1 and device["l_um"] == 0.18
            assert device["w_um"] == (1.4 if device["model"] == "sg13_lv_pmos" else 0.7)
        else:
            assert (device["model"], device["w_um"], device["l_um"], device["fingers"]) == (
                "sg13_lv_pmos", 6.3, 5.5, 3)

    # Read the report back through the netlister's checks
    report_module.load_report(out)

    # Check that the netlist carries the sizes
    spice = tmp_path / "build" / "other.spice"
    assert main(["netlist", str(out), "-o", str(spice)]) == 0
    text = spice.read_text()
    assert ".subckt other_ladder iref iout ioutb vg d0 d1 d2 d3 d4 vdd vss" in text
    assert "Xseries1 iref vg n2 vdd sg13_lv_pmos w=6.3u l=5.5u ng=3" in text
    assert "Xfirst1_p g1 d4 vdd vdd sg13_lv_pmos w=1.4u l=0.18u ng=1" in text

    print("design: every report and netlist value follows a changed design file (5 bits, pmos)")


def test_device_order_in_report(tmp_path):
    out = tmp_path / "r.json"
    assert main(["size", str(DESIGN), "-o", str(out)]) == 0
    report = json.loads(out.read_text())
    n = report["bits"]

    # Build the expected order
    units = [f"{k}{i}" for i in range(1, n + 1) for k in ("series", "leg", "out", "outb")]
    dummy_count = 2 * report["layout"]["dummies_per_end"] * report["layout"]["rows"]
    dummies = [f"dummy{k}" for k in range(1, dummy_count + 1)]
    drivers = [f"{stage}{i}_{p}" for i in range(1, n + 1) for stage in ("first", "second")
               for p in ("p", "n")]

    # Compare it with the report
    names = [device["name"] for device in report["devices"]]
    assert names == units + ["term"] + dummies + drivers

    print(f"design: report lists {len(names)} devices in order units, term, dummies, drivers")


def test_cli_subprocess_exit_status(tmp_path):
    # Run a bad kit name through the module entry point
    bad = variant(tmp_path, kit='"nokit"')
    out = tmp_path / "out" / "r.json"
    result = subprocess.run([sys.executable, "-m", "ditto_rung.cli", "size", str(bad), "-o",
                             str(out)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert f'{bad}: [design] kit "nokit" is not supported (known: ihp-sg13g2)' in result.stderr
    assert not out.parent.exists()

    # Run the committed design the same way
    ok = subprocess.run([sys.executable, "-m", "ditto_rung.cli", "size", str(DESIGN), "-o",
                         str(out)], capture_output=True, text=True, cwd=tmp_path)
    assert ok.returncode == 0, ok.stderr
    assert out.is_file() and [p.name for p in out.parent.iterdir()] == ["r.json"]

    print(f"design: python -m ditto_rung.cli exits 2 on a bad kit: {result.stderr.strip()}")


# Design file faults: id, edits, fragments of the message
FAULTS = [
    ("missing key", {"unit_l_um": None}, ["[ladder] unit_l_um is missing"]),
    ("garbled fingers", {"fingers": '"four"'},
     ['[ladder] fingers: expected a whole number, got "four"']),
    ("unknown kit", {"kit": '"nokit"'},
     ['[design] kit "nokit" is not supported (known: ihp-sg13g2)']),
    ("fingers float", {"fingers": "4.0"}, ["[ladder] fingers: expected a whole number, got 4.0"]),
    ("bits bool", {"bits": "true"}, ["[design] bits: expected a whole number, got true"]),
    ("ir text", {"ir_ua": '"60"'}, ['[ladder] ir_ua: expected a number, got "60"']),
    ("ir inf", {"ir_ua": "inf"}, ["[ladder] ir_ua: expected a finite number, got inf"]),
    ("ir nan", {"ir_ua": "nan"}, ["[ladder] ir_ua: expected a finite number"]),
    ("cell number", {"cell": "8"}, ["[design] cell: expected a text string, got 8"]),
    ("cell name", {"cell": '"8 bad"'}, ['[design] cell "8 bad" is not a valid cell name']),
    ("polarity", {"polarity": '"cmos"'},
     ['[ladder] polarity "cmos" is not supported (known: nmos, pmos)']),
    ("unknown key", {"rows": "1\nspare = 3"}, ["[layout] unknown key spare"]),
    ("driver key missing", {"l_um": None}, ["[driver] l_um is missing"]),
    ("gate line", {"gate_line": '"wire"'}, ['[ladder] gate_line "wire" is not supported (known: rail, tracking)']),
    ("pmos tracking", {"polarity": '"pmos"', "v_hold": 0.9},
     ['[ladder] gate_line: pmos units take their gates from the vss rail, so only "rail" is supported']),
    ("overdrive zero", {"overdrive_v": 0.0}, ["[ladder] overdrive_v: 0.0 V is out of range (above 0 to 1.32 V)"]),
    ("overdrive high", {"overdrive_v": 1.33}, ["[ladder] overdrive_v: 1.33 V is out of range"]),
    ("overdrive missing", {"overdrive_v": None}, ["[ladder] overdrive_v is missing"]),
    ("active zero", {"active_ua": 0.0}, ["[budget] active_ua: must be positive, got 0.0"]),
    ("sigma zero", {"sigma": 0.0}, ["[budget] sigma: must be positive, got 0.0"]),
    ("hold cost zero", {"hold_cost_lsb": 0.0}, ["[budget] hold_cost_lsb: must be positive, got 0.0"]),
    ("reference negative", {"reference_ua": -0.5}, ["[budget] reference_ua: must not be negative, got -0.5"]),
    ("headroom negative", {"headroom_v": -0.01}, ["[budget] headroom_v: must not be negative, got -0.01"]),
    ("reference over active", {"reference_ua": 105.0},
     ["[budget] reference_ua: 105.0 leaves no current for the ladder within active_ua 105.0"]),
    ("budget key missing", {"sigma": None}, ["[budget] sigma is missing"]),
    ("fit text", {"fit": "3"}, ["[design] fit: expected a text string, got 3"]),
    ("fit missing", {"fit": None}, ["[design] fit is missing"]),
]


@pytest.mark.parametrize("edits,fragments", [f[1:] for f in FAULTS], ids=[f[0] for f in FAULTS])
def test_design_fault_through_cli(tmp_path, capsys, edits, fragments):
    source = variant(tmp_path, **edits)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), *fragments)
    print(f"design fault: {line}")


def test_toml_syntax_error(tmp_path, capsys):
    source = tmp_path / "broken.toml"
    source.write_text(DESIGN.read_text().replace("fingers = 4", "fingers = = 4"))
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out,
                       f"{source}: not valid TOML:", "line ")
    print(f"design fault: {line}")


def test_missing_design_file(tmp_path, capsys):
    source = tmp_path / "absent.toml"
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out,
                       f"{source}: cannot read the design file: no such file")
    print(f"design fault: {line}")


def _drop_layout(text: str) -> str:
    return text[: text.index("[layout]")]


@pytest.mark.parametrize("change,fragment", [
    (_drop_layout, "table [layout] is missing"),
    (lambda t: t + "\n[extra]\nx = 1\n", "unknown table [extra] (known: [design], [ladder], "
                                          "[driver], [layout], [budget], [reference], [gate])"),
    (lambda t: t.replace("[ladder]", "[[ladder]]"), "[ladder] must be a table, got an array"),
], ids=["missing table", "unknown table", "array table"])
def test_table_faults(tmp_path, capsys, change, fragment):
    source = tmp_path / "t.toml"
    source.write_text(change(DESIGN.read_text()))
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), fragment)
    print(f"design fault: {line}")


# Range limits: id, rejected edits, accepted edits, fragment of the rejection
# The driver cannot reach its level with 1 uA of Ir or with v_hold at 0 V, so those accepted
# edits leave it out. The driver's own refusals are in tests/test_gate.py.
LIMITS = [
    ("bits low", {"bits": 1}, {"bits": 2}, "[design] bits: 1 is out of range (2 to 12)"),
    ("bits high", {"bits": 13}, {"bits": 12}, "[design] bits: 13 is out of range (2 to 12)"),
    ("w per finger", {"unit_w_um": 3.56, "fingers": 4}, {"unit_w_um": 3.6, "fingers": 4, "ir_ua": 10.0},
     "[ladder] unit_w_um: finger width 0.89 um is below the tiler minimum of 0.9 um"),
    ("w per finger, 3", {"unit_w_um": 2.69, "fingers": 3},
     {"unit_w_um": 2.7, "fingers": 3, "ir_ua": 5.0},
     "[ladder] unit_w_um: finger width 0.896667 um is below the tiler minimum"),
    ("w per finger high", {"unit_w_um": 40.02, "fingers": 4}, {"unit_w_um": 40.0, "fingers": 4},
     "[ladder] unit_w_um: finger width 10.005 um is above the kit maximum of 10 um"),
    ("w per finger grid", {"unit_w_um": 4.004}, {"unit_w_um": 4.02, "ir_ua": 10.0},
     "[ladder] unit_w_um: finger width 1.001 um is not on the 0.005 um grid"),
    ("fingers zero", {"fingers": 0}, {"fingers": 1, "unit_w_um": 10.0, "ir_ua": 20.0},
     "[ladder] fingers: 0 is out of range (1 to 32)"),
    ("fingers high", {"unit_w_um": 33.0, "fingers": 33}, {"unit_w_um": 32.0, "fingers": 32},
     "[ladder] fingers: 33 is out of range (1 to 32)"),
    ("unit l", {"unit_l_um": 0.12}, {"unit_l_um": 0.13},
     "[ladder] unit_l_um: 0.12 um is out of the kit range (0.13 to 10 um)"),
    ("unit l high", {"unit_l_um": 10.005}, {"unit_l_um": 10.0, "ir_ua": 20.0},
     "[ladder] unit_l_um: 10.005 um is out of the kit range (0.13 to 10 um)"),
    ("unit l grid", {"unit_l_um": 4.002}, {"unit_l_um": 4.005},
     "[ladder] unit_l_um: 4.002 um is not on the 0.005 um grid"),
    ("unit w", {"unit_w_um": 0}, {"unit_w_um": 3.6, "ir_ua": 10.0}, "[ladder] unit_w_um: must be positive"),
    ("ir zero", {"ir_ua": 0.0}, {"ir_ua": 0.001, "no_reference": True}, "[ladder] ir_ua: must be positive, got 0.0"),
    ("ir negative", {"ir_ua": -60}, {"ir_ua": 1, "no_gate": True}, "[ladder] ir_ua: must be positive, got -60"),
    ("v_hold low", {"v_hold": -0.01}, {"v_hold": 0.0, "no_gate": True},
     "[ladder] v_hold: -0.01 V is out of range (0 to 1.32 V)"),
    ("driver nmos w", {"nmos_w_um": 0.145}, {"nmos_w_um": 0.15},
     "[driver] nmos_w_um: finger width 0.145 um is below the kit minimum of 0.15 um"),
    ("driver pmos w", {"pmos_w_um": 0.145}, {"pmos_w_um": 0.15},
     "[driver] pmos_w_um: finger width 0.145 um is below the kit minimum of 0.15 um"),
    ("driver pmos w high", {"pmos_w_um": 10.005}, {"pmos_w_um": 10.0},
     "[driver] pmos_w_um: finger width 10.005 um is above the kit maximum of 10 um"),
    ("driver pmos w zero", {"pmos_w_um": 0}, {"pmos_w_um": 0.15},
     "[driver] pmos_w_um: must be positive"),
    ("driver l", {"l_um": 0.125}, {"l_um": 0.13},
     "[driver] l_um: 0.125 um is out of the kit range (0.13 to 10 um)"),
    ("rows low", {"rows": 0}, {"rows": 1}, "[layout] rows: the tiler draws 1 row, got 0"),
    ("rows high", {"rows": 2}, {"rows": 1}, "[layout] rows: the tiler draws 1 row, got 2"),
    ("dummies", {"dummies_per_end": -1}, {"dummies_per_end": 0},
     "[layout] dummies_per_end: must be 0 to 4, got -1"),
    ("dummies high", {"dummies_per_end": 5}, {"dummies_per_end": 4},
     "[layout] dummies_per_end: must be 0 to 4, got 5"),
]


@pytest.mark.parametrize("bad,good,fragment", [x[1:] for x in LIMITS], ids=[x[0] for x in LIMITS])
def test_range_limit(tmp_path, capsys, bad, good, fragment):
    # Reject the value just past the limit
    source = variant(tmp_path, "bad.toml", **bad)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), fragment)
    with pytest.raises(design.DesignError):
        design.load(source)

    # Accept the limit itself
    ok = variant(tmp_path, "good.toml", **good)
    design.load(ok)
    out_ok = tmp_path / "good" / "report.json"
    assert main(["size", str(ok), "-o", str(out_ok)]) == 0
    assert capsys.readouterr().err == ""
    assert out_ok.is_file()

    # Check that no temporary file is left
    leftovers = [p.name for p in out_ok.parent.iterdir() if p.name != "report.json"]
    assert leftovers == [], "temporary file left behind"

    print(f"design limit: {good} accepted; {line}")


def test_hold_above_the_supply(tmp_path, capsys):
    # Reject the value just past the reader's range
    source = variant(tmp_path, "bad.toml", v_hold=1.33)
    out = tmp_path / "build" / "report.json"
    run_failing(capsys, ["size", str(source), "-o", str(out)], out,
                "[ladder] v_hold: 1.33 V is out of range (0 to 1.32 V)")

    # Read the range's top, then refuse it in sizing, since it lies above vdd at every corner
    top = variant(tmp_path, "top.toml", polarity='"pmos"', gate_line='"rail"', v_hold=1.32)
    design.load(top)
    line = run_failing(capsys, ["size", str(top), "-o", str(out)], out,
                       "the hold potential 1.32 V is outside the rails (0 to 1.2 V)")
    print(f"design limit: v_hold 1.32 V read; {line}")


@pytest.mark.parametrize("key,fragment", [("fit", "cannot read the process fit table: no such file"),
                                          ("limits", "cannot read the limits: no such file")])
def test_absent_fit_or_limits(tmp_path, capsys, key, fragment):
    # Point the design at a file that is not there
    source = variant(tmp_path, **{key: '"absent.file"'})
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(tmp_path / "absent.file"),
                       fragment)
    print(f"design fault: {line}")


@pytest.mark.parametrize("case,fragment", [
    ("missing", "cannot read the table: no such file"),
    ("folder", "cannot read the table: Is a directory"),
    ("garbled", "the table is not UTF-8 text (invalid start byte at byte 1)"),
], ids=["missing", "folder", "garbled"])
def test_read_text_faults(tmp_path, case, fragment):
    # Make the faulty input
    class TableError(design.DesignError):
        pass

    path = tmp_path / "table.txt"
    if case == "folder":
        path.mkdir()
    elif case == "garbled":
        path.write_bytes(b"a\xff")

    # Expect the chosen error class with the fault named
    with pytest.raises(TableError) as caught:
        design.read_text(path, "table", TableError)
    assert str(caught.value) == f"{path}: {fragment}"
    print(f"design: read_text refuses a {case} input: {caught.value}")


def test_read_text_reads_utf8(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("µCox\n", encoding="utf-8")
    assert design.read_text(path, "table") == "µCox\n"
    print("design: read_text reads UTF-8 text")


# Refusals of the size step, most of which arise past the design reader: edits and a fragment of each
SIZE_REFUSALS = [
    ("absent fit table", {"fit": '"absent.csv"'}, "cannot read the process fit table"),
    ("absent reference fit", {"device_fit": '"absent.csv"'}, "cannot read the reference fit table"),
    ("mirror out of compliance", {"cascode": "{w_um = 8.0, l_um = 2.6, fingers = 2}"}, "out of compliance"),
    ("pair not fitted", {"pair": "{w_um = 5.0, l_um = 2.0, fingers = 1}"}, "run make reference-fit"),
    ("pair ratio of one", {"pair_ratio": 1}, "pair_ratio: 1 is out of range"),
]


@pytest.mark.parametrize("edits,fragment", [case[1:] for case in SIZE_REFUSALS], ids=[case[0] for case in SIZE_REFUSALS])
def test_every_size_refusal_names_the_design_file(tmp_path, capsys, edits, fragment):
    source = variant(tmp_path, **edits)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, fragment)
    assert line.startswith(f"ditto-rung size: {source}: "), line
    print(f"design fault names the design file: {line}")


def test_report_names_its_files_relative_to_itself(tmp_path, capsys):
    # Copy the design file, its fit tables and the limits as they lie in the project
    first = tmp_path / "first"
    for name in ("designs/rung_ladder8.toml", "designs/process_fit.csv", "designs/reference_fit.csv",
                 "signoff/rung_dac8.limits.toml"):
        (first / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, first / name)

    # Size it, then move the whole tree
    out = first / "build" / "sizing" / "rung_ladder8.json"
    assert main(["size", str(first / "designs" / "rung_ladder8.toml"), "-o", str(out)]) == 0
    raw = json.loads(out.read_text())
    expected = {"design": "../../designs/rung_ladder8.toml", "fit": "../../designs/process_fit.csv",
                "limits": "../../signoff/rung_dac8.limits.toml"}
    assert {key: raw[key] for key in expected} == expected
    assert raw["reference"]["device_fit"] == "../../designs/reference_fit.csv"
    moved = tmp_path / "moved"
    first.rename(moved)

    # Read the moved report, whose files are found in their new place
    loaded = report_module.load_report(moved / "build" / "sizing" / "rung_ladder8.json")
    for key, name in expected.items():
        assert loaded[key] == str((moved / "build" / "sizing" / name).resolve())
        assert Path(loaded[key]).is_file(), key
    assert Path(loaded["reference"]["device_fit"]).is_file()
    assert main(["netlist", str(moved / "build" / "sizing" / "rung_ladder8.json"), "-o",
                 str(moved / "build" / "netlist" / "rung_ladder8.spice")]) == 0
    capsys.readouterr()
    print(f"design: the report names its files relative to itself and reads them after a move: {expected}")

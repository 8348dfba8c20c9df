"""Study layout check tests."""

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ditto_rung import predict, study, study_layouts
from ditto_rung.cli import main
from messages import one_line

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"
SMALL = ROOT / "tests" / "cases" / "study" / "small_study.toml"

# One NMOS unit at two Ir, the committed unit
ONE_UNIT = f"""[study]
design = "{DESIGN}"

[[grid]]
polarity = "nmos"
gate_line = "tracking"
units = [[36.0, 3.7, 4]]
overdrive_v = [0.3]
v_hold = [0.2]
ir_ua = [80.0, 85.0]
"""

# A signoff first on PATH that writes a report with the drc status that FAKE_DRC names, or none at all
FAKE_SIGNOFF = """#!{python}
import json, os, pathlib, sys, tomllib
arguments = sys.argv[1:]
pathlib.Path(os.environ["FAKE_CALLS"]).open("a").write(json.dumps(arguments) + "\\n")
config = tomllib.loads(pathlib.Path(arguments[1]).read_text())
out = pathlib.Path(arguments[arguments.index("--out") + 1])
out.mkdir(parents=True)
drc = os.environ["FAKE_DRC"]
if drc != "none":
    items = [{{"name": cell["name"], "status": drc, "text": "M1.b 3 places" if drc != "pass" else "no violation"}}
             for cell in config["cell"]]
    checks = {{check: {{"status": "pass", "items": [dict(item, status="pass", text="fine") for item in items]}}
              for check in ("lvs", "pex")}}
    checks["drc"] = {{"status": drc, "items": items}}
    (out / "report.json").write_text(json.dumps({{"name": config["name"], "verdict": "FAIL", "checks": checks}}))
print("SIGNOFF FAIL" if drc != "pass" else "SIGNOFF PARTIAL")
sys.exit(0 if drc == "pass" else 1)
"""


def candidate(w_um=36.0, l_um=3.7, fingers=4, ir_ua=85.0, polarity="nmos"):
    return predict.Candidate(polarity, w_um, l_um, fingers, ir_ua, 0.2 if polarity == "nmos" else 0.9,
                             "tracking" if polarity == "nmos" else "rail", 0.3)


def stand_in(found, margin):
    """A prediction with only what the choice of representatives reads."""
    return SimpleNamespace(candidate=found, margin=margin)


def grid(candidates):
    return study.Study(str(SMALL), study.read_study(SMALL).design, tuple(candidates))


@pytest.mark.parametrize("order", ["lower Ir first", "lower Ir second"])
def test_representative_has_the_largest_margin(order):
    first, second, other = candidate(ir_ua=80.0), candidate(ir_ua=85.0), candidate(w_um=48.0, l_um=5.0, fingers=8)
    margins = {first: -0.05, second: -0.02, other: 0.01}
    candidates = [first, second, other] if order == "lower Ir first" else [second, first, other]
    units = study_layouts.representatives(grid(candidates), [stand_in(c, margins[c]) for c in candidates])

    # Expect one unit a layout in grid order, each standing for its best candidate
    assert [unit.label for unit in units] == ["nmos_36x3.7x4", "nmos_48x5x8"]
    assert units[0].candidate == second and units[0].number == candidates.index(second) + 1
    assert units[1].candidate == other and units[1].number == 3
    print(f"study layouts: with {order}, {units[0].text} stands for candidate {units[0].number}")


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_equal_margins_go_to_the_first_label(order):
    candidates = [candidate(ir_ua=80.0), candidate(ir_ua=85.0)]
    if order == "backward":
        candidates.reverse()
    [unit] = study_layouts.representatives(grid(candidates), [stand_in(c, -0.03) for c in candidates])
    assert unit.candidate.ir_ua == 80.0
    print(f"study layouts: equal margins in {order} order give {unit.candidate.label}")


def test_unit_without_a_prediction_has_no_candidate():
    pinched, drawn = candidate(w_um=8.0, l_um=3.0, fingers=2), candidate()
    units = study_layouts.representatives(grid([pinched, drawn]), [None, stand_in(drawn, -0.1)])
    assert [(unit.label, unit.candidate) for unit in units] == [("nmos_8x3x2", None), ("nmos_36x3.7x4", drawn)]
    outcome = study_layouts.Outcome(units[0])
    assert "no candidate of this unit could be predicted" in study_layouts.line(outcome)
    print(f"study layouts: {units[0].text} has no candidate to draw")


def test_units_of_the_committed_study_have_names_of_their_own():
    found = study.read_study(ROOT / "designs" / "sizing_study.toml")
    units = study_layouts.representatives(found, [stand_in(c, 0.0) for c in found.candidates])
    labels = [unit.label for unit in units]
    assert len(units) == 8 and len(set(labels)) == len(labels)
    assert all(unit.candidate is not None for unit in units)
    print(f"study layouts: the committed grid holds {len(units)} distinct units: {', '.join(labels)}")


def written_report(folder, name="study_nmos_36x3.7x4", **statuses):
    checks = {check: {"status": statuses.get(check, "pass"), "items": []} for check in study_layouts.CHECKS}
    path = folder / "report.json"
    path.write_text(json.dumps({"name": name, "checks": checks}))
    return path


def test_verdicts_of_a_clean_report(tmp_path):
    found = study_layouts.verdicts(written_report(tmp_path), "study_nmos_36x3.7x4")
    assert found == {"drc": "pass", "lvs": "pass", "pex": "pass"}
    print(f"study layouts: a clean report gives {found}")


# Reports that the reader refuses: id, text or None for no file, fragment of the message
REFUSED = [
    ("missing", None, "signoff wrote no report"),
    ("garbled", '{"name": "study_nmos_36x3.7x4", "checks": {', "cannot read the signoff report"),
    ("not an object", "[1, 2]", "holds no checks"),
    ("no checks", '{"name": "study_nmos_36x3.7x4"}', "holds no checks"),
    ("another run", json.dumps({"name": "rung_dac8", "checks": {}}), "is of 'rung_dac8'"),
    ("pex missing", json.dumps({"name": "study_nmos_36x3.7x4",
                                "checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}),
     "no status of pex"),
    ("status not text", json.dumps({"name": "study_nmos_36x3.7x4", "checks": {
        "drc": {"status": 0}, "lvs": {"status": "pass"}, "pex": {"status": "pass"}}}), "no status of drc"),
]


@pytest.mark.parametrize("text,fragment", [r[1:] for r in REFUSED], ids=[r[0] for r in REFUSED])
def test_bad_report_refused(tmp_path, text, fragment):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study_layouts.SignoffError) as caught:
        study_layouts.verdicts(path, "study_nmos_36x3.7x4")
    assert fragment in str(caught.value) and str(path) in str(caught.value), str(caught.value)
    print(f"study layouts: the reader refuses it: {caught.value}")


def outcome(drc="pass", fault=False, problems=()):
    unit = study_layouts.Unit("nmos", 36.0, 3.7, 4, 24, candidate())
    return study_layouts.Outcome(unit, cells=["rung_ladder8", "rung_bias"], groups=1, reach_um=19.868, rule="LU_b",
                                 limit_um=20.0, size_um=(27.46, 382.68),
                                 verdicts={"drc": drc, "lvs": "pass", "pex": "pass"}, problems=list(problems),
                                 fault=fault)


def test_clean_units_pass():
    outcomes = [outcome(), outcome()]
    assert study_layouts.status(outcomes) == 0
    text = study_layouts.markdown(outcomes, "clean")
    assert text.splitlines()[-1] == "Every drawn unit passes drc, lvs and pex."
    assert ("| nmos 36x3.7 um in 4 fingers | 24: nmos 36x3.7 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | rung_ladder8, "
            "rung_bias | 1 group of 4 fingers | 19.868 of 20 (LU.b) | 27.46 x 382.68 | pass | pass | pass |") in text
    print(f"study layouts: {study_layouts.line(outcomes[0])}")


@pytest.mark.parametrize("position", ["first", "second"])
def test_unit_failing_drc_fails_the_run(position):
    failing = outcome(drc="fail", problems=["drc rung_ladder8: M1.b 3 places"])
    outcomes = [failing, outcome()] if position == "first" else [outcome(), failing]
    assert not failing.passed
    assert study_layouts.status(outcomes) == study_layouts.NOT_CLEAN
    assert "drc fail" in study_layouts.line(failing)
    text = study_layouts.markdown(outcomes, "failing")
    assert "These units failed:\n\n- nmos 36x3.7 um in 4 fingers: drc rung_ladder8: M1.b 3 places" in text
    assert "Every drawn unit passes" not in text
    print(f"study layouts: a drc failure {position} exits {study_layouts.status(outcomes)}")


def test_unit_that_cannot_run_is_a_fault():
    broken = outcome(fault=True, problems=["signoff wrote no report"])
    broken.verdicts = {}
    outcomes = [outcome(drc="fail", problems=["drc"]), broken]
    assert study_layouts.status(outcomes) == 1
    assert "drc not run, lvs not run, pex not run" in study_layouts.line(broken)
    assert study_layouts.status([study_layouts.Outcome(study_layouts.Unit("nmos", 8.0, 3.0, 2))]) == 1
    print("study layouts: a unit whose checks could not run, or no unit at all, exits 1")


def test_configuration_is_valid_for_signoff(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff is not None, "signoff is not on PATH"
    folder = tmp_path / "nmos_36x3.7x4"
    cells = [{"name": "rung_ladder8", "layout": folder / "rung_ladder8.gds", "schematic": folder / "rung_ladder8.spice",
              "extracted": folder / "rung_ladder8.rc.spice"},
             {"name": "rung_bias", "layout": folder / "rung_bias.gds", "schematic": folder / "rung_bias.spice"}]
    text = study_layouts.configuration("study_nmos_36x3.7x4", ROOT / "signoff" / "rung_dac8.limits.toml", cells, ROOT)
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/rung_dac8.limits.toml" and parsed["name"] == "study_nmos_36x3.7x4"
    assert [cell["name"] for cell in parsed["cell"]] == ["rung_ladder8", "rung_bias"]
    assert parsed["cell"][0]["extracted"] == str(folder / "rung_ladder8.rc.spice")
    assert "extracted" not in parsed["cell"][1]

    # Let signoff read it, which runs no check
    path = tmp_path / "study_nmos_36x3.7x4.toml"
    path.write_text(text)
    result = subprocess.run([signoff, "validate", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"study layouts: signoff validate reads the configuration: {result.stdout.strip()}")


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "fakebin"
    folder.mkdir()
    program = folder / "signoff"
    program.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    program.chmod(0o755)
    calls = tmp_path / "calls.jsonl"
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(calls))
    return calls


def test_command_reports_a_drc_failure(tmp_path, fake_signoff, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_DRC", "fail")
    path = tmp_path / "one.toml"
    path.write_text(ONE_UNIT)
    out = tmp_path / "out"
    status = main(["study-layouts", str(path), "-o", str(out)])
    said = capsys.readouterr().out
    assert status == study_layouts.NOT_CLEAN, said

    # Expect the unit's files in its run folder and one signoff run on them
    folder = out / "nmos_36x3.7x4"
    assert {"sizing.json", "rung_ladder8.gds", "rung_bias.gds", "rung_ladder8.spice", "rung_bias.spice",
            "rung_ladder8.rc.spice", "study_nmos_36x3.7x4.toml"} <= {p.name for p in folder.iterdir()}
    [call] = [json.loads(text) for text in fake_signoff.read_text().splitlines()]
    assert call[:4] == ["run", str(folder / "study_nmos_36x3.7x4.toml"), "--only", "drc,lvs,pex"]

    # Expect the failure on the unit's line, in the table and in the closing count
    [unit_line] = [text for text in said.splitlines() if text.startswith("study-layouts: nmos 36x3.7 um in 4 fingers")]
    assert unit_line.startswith("study-layouts: nmos 36x3.7 um in 4 fingers, candidate 2: 1 group of 4 fingers")
    assert "drc fail, lvs pass, pex pass" in unit_line
    table = (out / study_layouts.TABLE).read_text()
    assert table.startswith(f"Made by `ditto-rung study-layouts {path} -o {out}`.")
    assert "| fail | pass | pass |" in table
    assert "- nmos 36x3.7 um in 4 fingers: drc rung_ladder8: M1.b 3 places" in table
    assert "0 of 1 units pass" in said.splitlines()[-1]
    print(f"study layouts: a unit that fails drc exits {status}: {unit_line}")


def test_command_without_signoff_runs_nothing(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    monkeypatch.setenv("PATH", str(folder))
    path = tmp_path / "one.toml"
    path.write_text(ONE_UNIT)
    assert main(["study-layouts", str(path), "-o", str(tmp_path / "out")]) == 1
    line = one_line(capsys)
    assert line == "ditto-rung study-layouts: signoff is not on PATH", line
    assert not (tmp_path / "out").exists()
    print(f"study layouts: without signoff the command exits 1: {line}")


@pytest.mark.parametrize("case", ["missing study", "garbled study", "bad grid", "no workers", "output is a file"])
def test_command_refuses_bad_input(tmp_path, case, capsys):
    path = tmp_path / "one.toml"
    path.write_text(ONE_UNIT)
    out = tmp_path / "out"
    extra = []
    if case == "missing study":
        path = tmp_path / "absent.toml"
    elif case == "garbled study":
        path.write_text("[study\ndesign = 1\n")
    elif case == "bad grid":
        path.write_text(ONE_UNIT.replace("ir_ua = [80.0, 85.0]", "ir_ua = [-1.0]"))
    elif case == "no workers":
        extra = ["--jobs", "0"]
    else:
        out.write_text("kept\n")
    before = sorted(p.name for p in tmp_path.iterdir())

    # Expect exit 2, one line naming the fault, and nothing written
    assert main(["study-layouts", str(path), "-o", str(out), *extra]) == 2
    line = one_line(capsys)
    assert line.startswith("ditto-rung study-layouts: "), line
    assert sorted(p.name for p in tmp_path.iterdir()) == before
    print(f"study layouts: the command exits 2 on a {case}: {line}")

"""Sizing study tests."""

import csv
import io
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from ditto_rung import study
from ditto_rung.design import DesignError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"
SMALL = ROOT / "tests" / "cases" / "study" / "small_study.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# One grid of one candidate, the committed unit, as TOML values
GRID = {
    "polarity": '"nmos"',
    "gate_line": '"tracking"',
    "units": "[[36.0, 3.7, 4]]",
    "overdrive_v": "[0.3]",
    "v_hold": "[0.2]",
    "ir_ua": "[85.0]",
}

# Candidates of the small study, in grid order
SMALL_LABELS = [
    "nmos 36x3.7 um, ov 0.3 V, Ir 85 uA, hold 0.2 V",
    "nmos 48x5 um, ov 0.3 V, Ir 85 uA, hold 0.2 V",
    "nmos 8x3 um, ov 0.3 V, Ir 85 uA, hold 0.2 V",
    "pmos 36x3.7 um, rail gates, Ir 60 uA, hold 0.9 V",
]
PINCHED = 3


def grid_text(**edits) -> str:
    """One [[grid]] entry with `key = value` lines replaced, or dropped where the value is None."""
    entries = dict(GRID, **edits)
    return "[[grid]]\n" + "".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None)


def study_text(**edits) -> str:
    """A study of the committed design and one grid."""
    return f'[study]\ndesign = "{DESIGN}"\n\n' + grid_text(**edits)


def written(folder: Path, text: str) -> Path:
    path = folder / "study.toml"
    path.write_text(text)
    return path


# Study files that the reader must refuse: id, text, fragment of the message
REFUSED = [
    ("garbled", "[study\ndesign = 1\n", "not valid TOML"),
    ("no study table", grid_text(), "[study] design is missing"),
    ("design not text", "[study]\ndesign = 3\n\n" + grid_text(), "[study] design is missing"),
    ("design absent", '[study]\ndesign = "absent.toml"\n\n' + grid_text(),
     "cannot read the design file: no such file"),
    ("unknown table", study_text() + "\n[extra]\nx = 1\n", "unknown table [extra] (known: [study], [[grid]])"),
    ("no grid", f'[study]\ndesign = "{DESIGN}"\n', "no [[grid]] entries"),
    ("grid not a table", f'grid = [1]\n\n[study]\ndesign = "{DESIGN}"\n', "grid 1 is not a table"),
    *[(f"{key} missing", study_text(**{key: None}), f"grid 1: {key} is missing") for key in GRID],
    ("unknown key", study_text(rows="1"),
     "grid 1: unknown key rows (known: polarity, gate_line, units, overdrive_v, v_hold, ir_ua)"),
    *[(f"{key} empty", study_text(**{key: "[]"}), f"grid 1: {key} must be a non-empty array, got an array")
      for key in ("units", "overdrive_v", "v_hold", "ir_ua")],
    ("ir not a list", study_text(ir_ua="85.0"), "grid 1: ir_ua must be a non-empty array, got 85.0"),
    ("ir text", study_text(ir_ua='[85.0, "60"]'), 'grid 1: ir_ua: expected a number, got "60"'),
    ("overdrive boolean", study_text(overdrive_v="[true]"), "grid 1: overdrive_v: expected a number, got true"),
    ("hold not finite", study_text(v_hold="[nan]"), "grid 1: v_hold: expected a number, got nan"),
    ("hold negative", study_text(v_hold="[-0.001]"), "grid 1: v_hold: must be zero or more, got -0.001"),
    ("width text", study_text(units='[["36", 3.7, 4]]'), 'grid 1: units: expected a number, got "36"'),
    ("ir zero", study_text(ir_ua="[0.0]"), "grid 1: ir_ua: must be positive, got 0.0"),
    ("overdrive negative", study_text(overdrive_v="[-0.1]"), "grid 1: overdrive_v: must be positive, got -0.1"),
    ("width zero", study_text(units="[[0.0, 3.7, 4]]"), "grid 1: units: must be positive, got 0.0"),
    ("length negative", study_text(units="[[36.0, -3.7, 4]]"), "grid 1: units: must be positive, got -3.7"),
    ("unit of two", study_text(units="[[36.0, 3.7]]"),
     "grid 1: units: each unit is [w_um, l_um, fingers], got [36.0, 3.7]"),
    ("fingers a number", study_text(units="[[36.0, 3.7, 4.0]]"), "each unit is [w_um, l_um, fingers]"),
    ("fingers boolean", study_text(units="[[36.0, 3.7, true]]"), "each unit is [w_um, l_um, fingers]"),
    ("finger too narrow", study_text(units="[[3.56, 4.0, 4]]"),
     "w: finger width 0.89 um is below the tiler minimum of 0.9 um"),
    ("fingers zero", study_text(units="[[36.0, 3.7, 0]]"), "fingers: 0 is out of range (1 to 32)"),
    ("unit too long", study_text(units="[[36.0, 10.005, 4]]"), "l: 10.005 um is out of the kit range"),
    ("unknown polarity", study_text(polarity='"cmos"'), 'grid 1: polarity "cmos" is not one of nmos, pmos'),
    ("unknown gate line", study_text(gate_line='"wire"'), 'grid 1: gate_line "wire" is not one of rail, tracking'),
    ("same candidate twice", study_text(units="[[36.0, 3.7, 4], [36.0, 3.7, 4]]"),
     "two grid points give the same candidate"),
    ("fault in the second grid", study_text() + "\n" + grid_text(ir_ua="[-1.0]"),
     "grid 2: ir_ua: must be positive, got -1.0"),
]


@pytest.mark.parametrize("text,fragment", [r[1:] for r in REFUSED], ids=[r[0] for r in REFUSED])
def test_bad_study_refused(tmp_path, text, fragment):
    path = written(tmp_path, text)
    with pytest.raises(DesignError) as caught:
        study.read_study(path)
    message = str(caught.value)
    assert fragment in message, message
    if "design file" not in fragment:
        assert message.startswith(f"{path}: "), message
    print(f"study: the reader refuses it: {message.split(': ', 1)[-1]}")


def test_missing_study_refused(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(DesignError, match="absent.toml: cannot read the study file: no such file"):
        study.read_study(path)
    print("study: a missing study file fails")


def test_pmos_tracking_grid_refused(tmp_path):
    path = written(tmp_path, study_text(polarity='"pmos"', v_hold="[0.9]", ir_ua="[60.0]"))
    with pytest.raises(study.StudyError, match="grid 1: .*gate_line"):
        study.read_study(path)
    print("study: the reader refuses a PMOS grid with a tracking gate line")


def test_size_fault_names_the_unit(tmp_path):
    path = written(tmp_path, study_text(units="[[36.0, 3.7, 4], [3.56, 4.0, 4]]"))
    with pytest.raises(study.StudyError) as caught:
        study.read_study(path)
    assert "[3.56, 4.0, 4]" in str(caught.value), str(caught.value)
    print(f"study: the size fault names its unit: {caught.value}")


# Study files at the reader's bounds: id, text, candidate count
ACCEPTED = [
    ("finger at the tiler minimum", study_text(units="[[3.6, 4.0, 4]]"), 1),
    ("small positive values", study_text(ir_ua="[0.001]", overdrive_v="[0.001]", v_hold="[0.001]"), 1),
    ("outputs at ground", study_text(v_hold="[0.0]"), 1),
    ("scalar keys as given", study_text(polarity='"pmos"', gate_line='"rail"', v_hold="[0.9]"), 1),
    ("every grid point", study_text(units="[[36.0, 3.7, 4], [32.0, 4.0, 4]]", overdrive_v="[0.25, 0.3]",
                                    ir_ua="[60.0, 85.0]"), 8),
]


@pytest.mark.parametrize("text,count", [a[1:] for a in ACCEPTED], ids=[a[0] for a in ACCEPTED])
def test_study_at_bounds_read(tmp_path, text, count):
    found = study.read_study(written(tmp_path, text))
    assert len(found.candidates) == count
    assert found.design.path == str(DESIGN)
    print(f"study: the reader takes {count} candidates from it")


def test_small_study_read():
    found = study.read_study(SMALL)
    assert [candidate.label for candidate in found.candidates] == SMALL_LABELS
    assert Path(found.design.path).resolve() == DESIGN
    pmos = found.candidates[-1]
    assert (pmos.polarity, pmos.gate_line, pmos.unit_w_um, pmos.unit_l_um, pmos.fingers) == (
        "pmos", "rail", 36.0, 3.7, 4)
    print(f"study: the small study holds {len(found.candidates)} candidates in grid order")


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    found = study.read_study(SMALL)
    runs = study.run(found, tmp_path_factory.mktemp("study"), simulate=False)
    return found, runs


def rows_of(text: str) -> list[list[str]]:
    rows = list(csv.reader(io.StringIO(text)))
    assert rows[0] == list(study.COLUMNS)
    assert all(len(row) == len(study.COLUMNS) for row in rows)
    return rows[1:]


def test_predict_only_run(predicted):
    found, runs = predicted
    assert len(runs) == len(found.candidates)

    # Check that the pinched candidate carries its error and the rest their corners
    for number, (candidate, run) in enumerate(zip(found.candidates, runs), start=1):
        assert run.simulated == {} and run.refusal is None
        if number == PINCHED:
            assert run.prediction is None and not run.eligible
            assert "is more than the ladder carries before node 1 pinches off" in run.error
            assert run.error.startswith(candidate.label)
        else:
            assert run.error is None and run.eligible
            assert [figures.corner for figures in run.prediction.corners] == CORNERS
    print(f"study: candidate {PINCHED} is not predicted: {runs[PINCHED - 1].error}")


def test_table_rows(predicted):
    found, runs = predicted
    rows = rows_of(study.table(found, runs))

    # Group the rows by candidate
    numbers = [int(row[0]) for row in rows]
    assert numbers == sorted(numbers) and set(numbers) == {1, 2, 3, 4}
    for number, (candidate, run) in enumerate(zip(found.candidates, runs), start=1):
        own = [row for row in rows if int(row[0]) == number]
        assert all(row[1] == candidate.label for row in own)

        # Give the pinched candidate one row that carries its error in the note
        if run.prediction is None:
            assert len(own) == 1
            entry = dict(zip(study.COLUMNS, own[0]))
            assert entry.pop("note") == f"not predicted: {run.error}"
            assert set(entry.pop(key) for key in ("number", "candidate")) == {str(number), candidate.label}
            assert set(entry.values()) == {""}
            continue

        # Give every other one a row a corner, with nothing simulated
        assert [row[2] for row in own] == CORNERS
        for row, figures in zip(own, run.prediction.corners):
            entry = dict(zip(study.COLUMNS, row))
            assert float(entry["dnl_predicted"]) == pytest.approx(figures.dnl, abs=1e-4)
            assert float(entry["gate_line_v"]) == pytest.approx(figures.gate_line_v, abs=1e-4)
            assert float(entry["margin"]) == pytest.approx(run.prediction.margin, abs=1e-4)
            assert entry["meets_every_budget"] == str(run.prediction.met)
            assert entry["dnl_simulated"] == entry["inl_simulated"] == entry["simulated_over_predicted"] == ""
            assert entry["drawn"] == entry["note"] == ""
    print(f"study: the table holds {len(rows)} rows, a row a corner and one for the pinched candidate")


def markdown_rows(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("| ")]


def test_markdown_names_the_best_figure(predicted):
    found, runs = predicted
    text = study.markdown(found, runs, "ditto-rung study small_study.toml")
    assert text.startswith("Made by `ditto-rung study small_study.toml`.")

    # Check a row a candidate, each as wide as the head
    head, *rows = markdown_rows(text)
    assert len(rows) == len(found.candidates)
    assert all(row.count("|") == head.count("|") for row in rows)
    assert rows[PINCHED - 1].startswith(f"| {PINCHED} | {SMALL_LABELS[PINCHED - 1]} | not predicted: ")
    assert "pinches off" in rows[PINCHED - 1]

    # Find the largest margin apart from the study, and expect it named with its budget
    predictions = [run.prediction for run in runs if run.prediction is not None]
    assert not any(prediction.met for prediction in predictions)
    best = max(predictions, key=lambda prediction: prediction.margin)
    assert sorted(prediction.margin for prediction in predictions)[-2] < best.margin
    assert best.candidate.label == SMALL_LABELS[1]
    worst = best.worst
    assert worst.name == "dnl at ff_hot, LSB"
    assert (f"No candidate meets every budget. The largest margin is {best.margin:+.3f}, by {SMALL_LABELS[1]}, "
            f"limited by dnl at ff_hot, {worst.figure:.3f} LSB against at most 0.5 LSB.") in text
    assert "The tiler refused" not in text
    print(f"study: the Markdown names {best.candidate.label} with margin {best.margin:+.3f}")


def test_best_figure_in_both_orders(predicted, tmp_path):
    found, runs = predicted
    forward = study.markdown(found, runs, "forward").splitlines()[-1]

    # Run the candidates in reverse and expect the same closing line
    backward_study = replace(found, candidates=found.candidates[::-1])
    backward_runs = study.run(backward_study, tmp_path, simulate=False)
    backward = study.markdown(backward_study, backward_runs, "backward").splitlines()[-1]
    assert forward == backward
    assert SMALL_LABELS[1] in forward
    print(f"study: both orders close with: {forward}")


def loose_study(first_ir: float, second_ir: float) -> study.Study:
    """Two committed units with Ir apart, on a budget of 1.5 sigma that both meet."""
    base = study.read_study(SMALL).design
    base = replace(base, budget=replace(base.budget, sigma=1.5))
    unit = study.read_study(SMALL).candidates[0]
    return study.Study(str(SMALL), base, (replace(unit, ir_ua=first_ir), replace(unit, ir_ua=second_ir)))


@pytest.mark.parametrize("order", [(80.0, 85.0), (85.0, 80.0)], ids=["lower first", "lower second"])
def test_markdown_names_the_pick(tmp_path, order):
    chosen = loose_study(*order)
    runs = study.run(chosen, tmp_path, simulate=False)

    # Expect the lower Ir, whose active current leaves the wider margin
    margins = {run.prediction.candidate.ir_ua: run.prediction.margin for run in runs}
    assert all(run.prediction.met for run in runs)
    assert margins[80.0] > margins[85.0]
    text = study.markdown(chosen, runs, "pick")
    pick = f"Pick: {SMALL_LABELS[0].replace('Ir 85', 'Ir 80')}, margin {margins[80.0]:+.3f}."
    assert text.splitlines()[-1] == pick
    print(f"study: the Markdown closes with: {pick}")


def test_markdown_lists_refusals(tmp_path):
    chosen = loose_study(80.0, 85.0)
    runs = study.run(chosen, tmp_path, simulate=False)

    # Let the tiler refuse the wider margin, so that the pick falls to the other
    refusal = "unit dummy2 reaches 20.002 um from the nearest body tie, past the 20 um of rule LU.b"
    runs[0] = replace(runs[0], refusal=refusal)
    assert not runs[0].eligible
    text = study.markdown(chosen, runs, "refused")
    assert "The tiler refused to draw these candidates:\n\n- 1: " + refusal + "\n" in text
    rows = markdown_rows(text)
    assert rows[1].startswith(f"| 1 | {chosen.candidates[0].label} (not drawn) |")
    assert text.splitlines()[-1].startswith(f"Pick: {chosen.candidates[1].label}, margin ")
    assert (f"Candidate 1 meets every budget with a margin of {runs[0].prediction.margin:+.3f}, "
            "but the tiler cannot draw it.") in text

    # Refuse both, and expect no pick
    runs[1] = replace(runs[1], refusal=refusal)
    text = study.markdown(chosen, runs, "refused")
    assert "- 1: " in text and "- 2: " in text
    assert text.splitlines()[-1] == "No candidate could be both predicted and drawn."
    print("study: the Markdown lists each refusal and picks only drawn candidates")


def test_markdown_without_any_prediction(tmp_path):
    found = study.read_study(written(tmp_path, study_text(units="[[8.0, 3.0, 2]]")))
    runs = study.run(found, tmp_path, simulate=False)
    assert runs[0].prediction is None
    text = study.markdown(found, runs, "none")
    assert text.splitlines()[-1] == "No candidate could be both predicted and drawn."
    [row] = rows_of(study.table(found, runs))
    assert dict(zip(study.COLUMNS, row))["note"] == f"not predicted: {runs[0].error}"
    print("study: a study whose only candidate pinches off picks nothing")


def cli(*arguments) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ditto_rung.cli", "study", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_line_predict_only(predicted, tmp_path):
    found, runs = predicted
    out = tmp_path / "out"
    result = cli(SMALL, "-o", out, "--predict-only")
    assert result.returncode == 0, result.stderr

    # Check the two files, and that no candidate got a run folder
    assert sorted(path.name for path in out.iterdir()) == ["study.csv", "study.md"]
    assert (out / "study.csv").read_text() == study.table(found, runs)
    text = (out / "study.md").read_text()
    assert text.startswith(f"Made by `ditto-rung study {SMALL} -o {out} --predict-only`.")
    assert text.splitlines()[-1] == study.markdown(found, runs, "").splitlines()[-1]
    assert result.stdout.count("study: ") >= len(found.candidates)
    print(f"study: the command wrote study.csv and study.md, exit {result.returncode}")


@pytest.mark.parametrize("case", ["bad grid", "missing file", "output is a file"])
def test_command_line_refusal(tmp_path, case):
    study_path = written(tmp_path, study_text(ir_ua="[0.0]"))
    out = tmp_path / "out"
    if case == "missing file":
        study_path = tmp_path / "absent.toml"
    elif case == "output is a file":
        study_path = SMALL
        out.write_text("kept\n")
    names = sorted(path.name for path in tmp_path.iterdir())

    # Expect exit 2, one line, and nothing written
    result = cli(study_path, "-o", out, "--predict-only")
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ditto-rung study: ")
    assert sorted(path.name for path in tmp_path.iterdir()) == names
    print(f"study: the command exits 2 on a {case}: {lines[0]}")


def test_simulated_candidate(tmp_path):
    # Sweep and draw the committed unit alone
    found = study.read_study(written(tmp_path, study_text()))
    start = time.monotonic()
    [run] = study.run(found, tmp_path / "runs", simulate=True)
    print(f"study: one candidate simulated and drawn in {time.monotonic() - start:.1f} s")

    # Check the sweep at every corner and the drawing
    assert sorted(run.simulated) == sorted(CORNERS)
    assert run.refusal is None and run.eligible
    place = tmp_path / "runs" / "candidate01"
    assert {"sizing.json", "ladder.spice", "ladder.gds"} <= {path.name for path in place.iterdir()}

    # Check that the table carries the simulated figures and their ratio
    for row in rows_of(study.table(found, [run])):
        entry = dict(zip(study.COLUMNS, row))
        result = run.simulated[entry["corner"]]
        assert float(entry["dnl_simulated"]) == pytest.approx(result.linearity.dnl_worst, abs=1e-4)
        assert float(entry["simulated_over_predicted"]) == pytest.approx(
            result.linearity.dnl_worst / float(entry["dnl_predicted"]), rel=1e-2)
        assert (entry["drawn"], entry["note"]) == ("yes", "")

    # Expect the closing line to speak of drawn candidates, since none meets every budget
    assert not run.prediction.met
    closing = study.markdown(found, [run], "simulated").splitlines()[-1]
    assert closing.startswith(f"No drawn candidate meets every budget. The largest margin is "
                              f"{run.prediction.margin:+.3f}, by {SMALL_LABELS[0]}, limited by ")
    print(f"study: simulated DNL {', '.join(f'{name} {run.simulated[name].linearity.dnl_worst:+.3f}' for name in CORNERS)} LSB")


@pytest.mark.parametrize("number", range(len(SMALL_LABELS)), ids=SMALL_LABELS)
def test_candidate_design_keeps_the_reference_for_nmos_only(number):
    found = study.read_study(SMALL)
    candidate = found.candidates[number]
    made = study.design_of(found.design, candidate)
    assert found.design.reference is not None
    assert (made.reference is not None) == (candidate.polarity == "nmos")
    print(f"study: {candidate.label} {'keeps' if made.reference else 'drops'} the reference")

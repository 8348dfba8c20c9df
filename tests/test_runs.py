"""Run folder and input record tests."""

import os
from pathlib import Path

import pytest

from ditto_rung import files, runs


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


def test_new_run_folder_is_made_and_marked(tmp_path):
    folder = runs.prepare(tmp_path / "runs", "tt", "sweep")
    assert folder == tmp_path / "runs" / "tt"
    assert listing(tmp_path / "runs") == ["tt", f"tt/{runs.STAMP}"]
    print(f"runs: a new run folder is made and marked: {listing(tmp_path)}")


def test_earlier_run_folder_is_emptied(tmp_path):
    folder = runs.prepare(tmp_path, "tt", "sweep")
    (folder / "sweep.txt").write_text("old\n")
    (folder / "deeper").mkdir()
    (folder / "deeper" / "old.log").write_text("old\n")
    (tmp_path / "beside.txt").write_text("keep\n")

    # Empty the marked folder and nothing beside it
    again = runs.prepare(tmp_path, "tt", "sweep")
    assert listing(again) == [runs.STAMP]
    assert (tmp_path / "beside.txt").read_text() == "keep\n"
    print("runs: a folder of an earlier run is emptied, and its neighbours stay")


def test_empty_folder_is_taken(tmp_path):
    (tmp_path / "tt").mkdir()
    folder = runs.prepare(tmp_path, "tt", "sweep")
    assert listing(folder) == [runs.STAMP]
    print("runs: an empty folder that no run made is taken")


@pytest.mark.parametrize("foreign", ["notes.txt", ".hidden"])
def test_foreign_folder_is_refused(tmp_path, foreign):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / foreign).write_text("mine\n")
    with pytest.raises(files.ClobberError, match=f"holds {foreign}, which no run of ditto-rung wrote"):
        runs.prepare(tmp_path, "tt", "sweep")
    assert (tmp_path / "tt" / foreign).read_text() == "mine\n"
    print(f"runs: a folder that holds {foreign} is refused and kept")


def test_file_in_place_of_the_folder_is_refused(tmp_path):
    (tmp_path / "tt").write_text("mine\n")
    with pytest.raises(files.ClobberError, match="is a file, not a folder"):
        runs.prepare(tmp_path, "tt", "sweep")
    assert (tmp_path / "tt").read_text() == "mine\n"
    print("runs: a file where the run folder goes is refused and kept")


def test_folder_holding_an_input_is_refused(tmp_path):
    folder = runs.prepare(tmp_path, "tt", "sweep")
    netlist = folder / "ladder.spice"
    netlist.write_text("* ladder\n")

    # Refuse to empty a marked folder that holds a file the command read
    with files.recording():
        files.note(netlist)
        with pytest.raises(files.ClobberError, match="holds the input"):
            runs.prepare(tmp_path, "tt", "sweep")
    assert netlist.read_text() == "* ladder\n"
    print("runs: a run folder that holds an input is refused and kept")


@pytest.mark.parametrize("case", ["the input", "its folder", "a folder above it", "the project", "above the project"])
def test_refuse_folder(tmp_path, case):
    source = tmp_path / "build" / "gds" / "ladder.gds"
    source.parent.mkdir(parents=True)
    source.write_text("layout\n")
    root = files.project_root()
    assert root is not None
    folder = {"the input": source, "its folder": source.parent, "a folder above it": tmp_path,
              "the project": root, "above the project": root.parent}[case]
    with files.recording():
        files.note(source)
        with pytest.raises(files.ClobberError):
            files.refuse_folder(folder, "run folder")
        files.refuse_folder(tmp_path / "build" / "runs", "run folder")
    print(f"runs: a run folder that is {case} is refused, and one beside the input is taken")


@pytest.mark.parametrize("alias", ["same", "spelled", "symlink", "hardlink"])
def test_refuse_overwrite(tmp_path, alias):
    source = tmp_path / "fit.csv"
    source.write_text("table\n")
    output = {"same": source, "spelled": Path(f"{tmp_path}/./fit.csv"), "symlink": tmp_path / "link.csv",
              "hardlink": tmp_path / "hard.csv"}[alias]
    if alias == "symlink":
        output.symlink_to(source.name)
    elif alias == "hardlink":
        os.link(source, output)
    with files.recording():
        files.read_bytes(source)
        with pytest.raises(files.ClobberError, match="would overwrite the input"):
            files.refuse_overwrite(output)
        files.refuse_overwrite(tmp_path / "other.csv")
    print(f"runs: an output that is a read input ({alias}) is refused")


def test_nothing_is_noted_outside_a_command(tmp_path):
    source = tmp_path / "fit.csv"
    source.write_text("table\n")
    files.read_bytes(source)
    files.refuse_overwrite(source)
    assert files.noted() == []
    print("runs: outside a command nothing is noted, and library calls write freely")


ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "extracted" / "rung_ladder8.spice"
    path.parent.mkdir()
    path.write_text(".subckt rung_ladder8 iref vss\nR1 iref vss 1k\n.ends rung_ladder8\n")
    return path


@pytest.mark.parametrize("case", ["netlist folder", "above the netlist", "project", "foreign corner folder"])
def test_sweep_refuses_a_run_folder(case, report_path, netlist, tmp_path, capsys):
    from ditto_rung.cli import main

    # Pick the run folder, and leave a file of the user's in the corner folder
    runs_folder = {"netlist folder": netlist.parent, "above the netlist": tmp_path, "project": ROOT,
                   "foreign corner folder": tmp_path / "runs"}[case]
    if case == "foreign corner folder":
        (runs_folder / "tt").mkdir(parents=True)
        (runs_folder / "tt" / "notes.txt").write_text("mine\n")
    before = listing(tmp_path)

    # Refuse it before any ngspice run, and keep every file
    status = main(["sweep", str(report_path), "--netlist", str(netlist), "--limits", str(LIMITS),
                   "--runs", str(runs_folder), "--corner", "tt"])
    line = capsys.readouterr().err.strip()
    assert status == 2, line
    assert len(line.splitlines()) == 1 and "run folder" in line, line
    assert listing(tmp_path) == before
    print(f"runs: sweep refuses the {case} as its run folder: {line}")


def test_fit_refuses_the_project_as_its_run_folder(tmp_path, capsys):
    from ditto_rung.cli import main

    limits = tmp_path / "limits.toml"
    limits.write_bytes(LIMITS.read_bytes())
    before = listing(ROOT / "designs")
    status = main(["fit", "--limits", str(limits), "--runs", str(ROOT), "-o", str(tmp_path / "fit.csv")])
    line = capsys.readouterr().err.strip()
    assert status == 2 and f"holds the project {ROOT}" in line, line
    assert listing(ROOT / "designs") == before and not (tmp_path / "fit.csv").exists()
    print(f"runs: fit refuses the project as its run folder: {line}")


@pytest.mark.parametrize("case", ["study folder", "project"])
def test_study_refuses_a_folder_that_holds_its_input(case, tmp_path, capsys):
    from ditto_rung.cli import main

    study = tmp_path / "study" / "sizing_study.toml"
    study.parent.mkdir()
    study.write_bytes((ROOT / "designs" / "sizing_study.toml").read_bytes())
    folder = study.parent if case == "study folder" else ROOT
    before = listing(tmp_path)
    status = main(["study", str(study), "-o", str(folder), "--predict-only"])
    line = capsys.readouterr().err.strip()
    assert status == 2 and "run folder" in line, line
    assert listing(tmp_path) == before
    print(f"runs: study refuses the {case} as its folder: {line}")

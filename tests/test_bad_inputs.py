"""Bad input tests across the commands."""

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ditto_rung.cli import main
from designs import signoff_configuration
from messages import one_line

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"
DESIGN = ROOT / "designs" / "rung_ladder8.toml"
CASE = ROOT / "designs" / "paper_fig5.toml"


def listing(folder):
    """Each path under a folder with the bytes of each file."""
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() and not path.is_symlink() else None
            for path in Path(folder).rglob("*")}


@pytest.fixture
def loop(tmp_path):
    """A symbolic link that points at itself through a second one."""
    first, second = tmp_path / "loopa", tmp_path / "loopb"
    first.symlink_to(second.name)
    second.symlink_to(first.name)
    return first


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that fails at once, so that no real run starts."""
    folder = tmp_path / "fakebin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\necho 'Error: this ngspice fails on purpose'\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return program


def refused(capsys, argv, status=2):
    assert main(argv) == status
    return one_line(capsys)


@pytest.mark.parametrize("where", ["output", "input"])
def test_symbolic_link_loop_is_one_line(where, tmp_path, loop, report_path, capsys):
    before = listing(tmp_path)
    if where == "output":
        line = refused(capsys, ["netlist", str(report_path), "-o", str(loop)])
    else:
        line = refused(capsys, ["netlist", str(loop), "-o", str(tmp_path / "out.spice")])
    assert str(loop) in line, line
    assert listing(tmp_path) == before
    print(f"bad inputs: a symbolic link loop as the {where} gives one line: {line}")


def test_run_folder_loop_is_refused(tmp_path, loop, report_path, capsys):
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt rung_ladder8 iref vss\nR1 iref vss 1k\n.ends rung_ladder8\n")
    line = refused(capsys, ["sweep", str(report_path), "--netlist", str(netlist), "--limits", str(LIMITS),
                            "--runs", str(loop), "--corner", "tt"])
    assert str(loop) in line, line
    print(f"bad inputs: a run folder that is a symbolic link loop is refused: {line}")


def test_run_folder_that_links_to_a_marked_folder_is_refused(tmp_path, report_path, capsys):
    from ditto_rung import runs

    # Mark a folder as an earlier run's, and link the corner folder to it
    elsewhere = runs.prepare(tmp_path, "elsewhere", "sweep")
    (elsewhere / "mine.txt").write_text("mine\n")
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "tt").symlink_to(elsewhere)
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt rung_ladder8 iref vss\nR1 iref vss 1k\n.ends rung_ladder8\n")
    line = refused(capsys, ["sweep", str(report_path), "--netlist", str(netlist), "--limits", str(LIMITS),
                            "--runs", str(tmp_path / "runs"), "--corner", "tt"])
    assert "symbolic link" in line, line
    assert (elsewhere / "mine.txt").read_text() == "mine\n"
    print(f"bad inputs: a run folder that is a link is refused: {line}")


def test_limits_with_a_garbled_spec_table(tmp_path, report_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("spec = 3\n" + LIMITS.read_text().split("[[spec]]")[0])
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt rung_ladder8 iref vss\nR1 iref vss 1k\n.ends rung_ladder8\n")
    line = refused(capsys, ["sweep", str(report_path), "--netlist", str(netlist), "--limits", str(limits),
                            "--runs", str(tmp_path / "runs")])
    assert str(limits) in line and "spec" in line, line
    print(f"bad inputs: limits whose spec is not a list of tables are refused: {line}")


@pytest.mark.parametrize("case", ["layout as schematic", "byte in a comment"])
def test_schematic_that_is_not_utf8(case, tmp_path, ladder_views, capsys):
    _, gds, schematic = ladder_views
    bad = tmp_path / "bad.spice"
    if case == "layout as schematic":
        bad.write_bytes(gds.read_bytes())
    else:
        bad.write_bytes(b"* \xff\xfe\n" + schematic.read_bytes())
    line = refused(capsys, ["extract", str(gds), str(bad), "-o", str(tmp_path / "out.spice")])
    assert str(bad) in line and "UTF-8" in line, line
    assert not (tmp_path / "out.spice").exists()
    print(f"bad inputs: extract refuses a schematic that is not UTF-8 text ({case}): {line}")


@pytest.mark.parametrize("command", ["profiles", "study"])
def test_second_output_on_an_input_writes_no_first(command, tmp_path, capsys):
    folder = tmp_path / "out"
    folder.mkdir()
    if command == "profiles":
        case = folder / "fig5_profiles.png"
        case.write_bytes(CASE.read_bytes())
        argv = ["profiles", str(case), "-o", str(folder)]
    else:
        # Link the Markdown output to a copy of the design file that the study reads
        design = tmp_path / "rung_ladder8.toml"
        design.write_text(DESIGN.read_text().replace('"process_fit.csv"', f'"{ROOT / "designs" / "process_fit.csv"}"')
                          .replace('"../signoff/', f'"{ROOT / "signoff"}/')
                          .replace('"reference_fit.csv"', f'"{ROOT / "designs" / "reference_fit.csv"}"'))
        os.link(design, folder / "study.md")
        case = tmp_path / "sizing_study.toml"
        case.write_text((ROOT / "designs" / "sizing_study.toml").read_text())
        argv = ["study", str(case), "-o", str(folder), "--predict-only"]
    before = listing(tmp_path)
    line = refused(capsys, argv)
    assert "would overwrite the input" in line, line
    assert listing(tmp_path) == before
    print(f"bad inputs: {command} writes neither output when one would overwrite its input: {line}")


@pytest.mark.parametrize("command", ["fit", "reference-fit"])
def test_ngspice_failure_is_a_tool_fault(command, tmp_path, fake_ngspice, capsys):
    if command == "fit":
        argv = ["fit", "--limits", str(LIMITS), "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "fit.csv")]
    else:
        argv = ["reference-fit", str(DESIGN), "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "fit.csv")]
    line = refused(capsys, argv, status=1)
    assert "this ngspice fails on purpose" in line, line
    assert not (tmp_path / "fit.csv").exists()
    print(f"bad inputs: {command} exits 1 when ngspice fails: {line}")


@pytest.mark.parametrize("command", ["sweep", "fit"])
def test_refused_run_folder_makes_no_other(command, tmp_path, report_path, fake_ngspice, capsys):
    # Leave a file of the user's in the second corner's folder
    runs = tmp_path / "runs"
    (runs / "ss_cold").mkdir(parents=True)
    (runs / "ss_cold" / "mine.txt").write_text("mine\n")
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt rung_ladder8 iref vss\nR1 iref vss 1k\n.ends rung_ladder8\n")
    if command == "sweep":
        argv = ["sweep", str(report_path), "--netlist", str(netlist), "--limits", str(LIMITS), "--runs", str(runs)]
    else:
        argv = ["fit", "--limits", str(LIMITS), "--runs", str(runs), "-o", str(tmp_path / "fit.csv")]
    line = refused(capsys, argv)
    assert "mine.txt" in line, line
    assert sorted(path.name for path in runs.iterdir()) == ["ss_cold"]
    print(f"bad inputs: {command} refuses a run folder before it makes any: {line}")


def test_fit_without_the_kit_makes_no_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = refused(capsys, ["fit", "--limits", str(LIMITS), "--runs", str(tmp_path / "runs"), "-o",
                            str(tmp_path / "fit.csv")], status=1)
    assert "PDK_ROOT" in line, line
    assert not (tmp_path / "runs").exists()
    print(f"bad inputs: fit without the kit makes no run folder: {line}")


def test_wiring_at_a_corner_the_report_lacks_writes_nothing(tmp_path, report_path, capsys):
    # Give the limits a corner that the report has no gate line for
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "ff_hot"', 'name = "extra"'))
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt rung_ladder8 iref vss\nRw1 iref iref__1 1.0\nR1 iref__1 vss 1000\n.ends rung_ladder8\n")
    line = refused(capsys, ["wiring", str(report_path), "--netlist", str(netlist), "--limits", str(limits),
                            "--corner", "extra", "--runs", str(tmp_path / "runs")])
    assert "extra" in line, line
    assert not (tmp_path / "runs").exists()
    print(f"bad inputs: wiring at a corner without a gate line writes nothing: {line}")


@pytest.mark.parametrize("command", ["fit", "reference-fit", "study"])
def test_output_under_a_file_is_refused_before_the_runs(command, tmp_path, fake_ngspice, capsys):
    (tmp_path / "plain").write_text("a file\n")
    output = tmp_path / "plain" / "fit.csv"
    if command == "fit":
        argv = ["fit", "--limits", str(LIMITS), "--runs", str(tmp_path / "runs"), "-o", str(output)]
    elif command == "reference-fit":
        argv = ["reference-fit", str(DESIGN), "--runs", str(tmp_path / "runs"), "-o", str(output)]
    else:
        argv = ["study", str(ROOT / "designs" / "sizing_study.toml"), "-o", str(tmp_path / "plain" / "study"),
                "--predict-only"]
    assert main(argv) == 1
    said = capsys.readouterr()
    line = said.err.strip()
    assert said.out == "" and len(line.splitlines()) == 1, said
    assert str(tmp_path / "plain") in line and "ngspice" not in line, line
    assert not (tmp_path / "runs").exists()
    print(f"bad inputs: {command} refuses an output under a file before its runs: {line}")


def test_reference_fit_output_on_the_limits_of_its_design(tmp_path, capsys):
    for name in ("designs/rung_ladder8.toml", "designs/process_fit.csv", "designs/reference_fit.csv",
                 "signoff/rung_dac8.limits.toml"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    limits = tmp_path / "signoff" / "rung_dac8.limits.toml"
    before = listing(tmp_path)
    line = refused(capsys, ["reference-fit", str(tmp_path / "designs" / "rung_ladder8.toml"), "--runs",
                            str(tmp_path / "runs"), "-o", str(limits)])
    assert "would overwrite the input" in line, line
    assert listing(tmp_path) == before
    print(f"bad inputs: reference-fit refuses the limits that its design names as its output: {line}")


@pytest.mark.parametrize("command", ["extract", "resistors", "kit-lvs"])
def test_folder_in_place_of_a_layout_is_named_so(command, tmp_path, ladder_views, report_path, capsys):
    _, _, schematic = ladder_views
    folder = tmp_path / "ladder.gds"
    folder.mkdir()
    argv = {"extract": ["extract", str(folder), str(schematic), "-o", str(tmp_path / "out.spice")],
            "resistors": ["resistors", str(folder), "--report", str(report_path), "--cell", "rung_bias"],
            "kit-lvs": ["kit-lvs", str(folder), "--schematic", str(schematic), "--cell", "rung_ladder8", "--runs",
                        str(tmp_path / "runs")]}[command]
    line = refused(capsys, argv)
    assert "folder" in line and "no such file" not in line, line
    print(f"bad inputs: {command} says that its layout is a folder: {line}")


def test_interrupt_is_one_line_and_leaves_no_temporary_file(tmp_path, report_path):
    folder = tmp_path / "new"
    command = [sys.executable, "-m", "ditto_rung.cli", "layout", str(report_path), "-o", str(folder / "ladder.gds")]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # Stop it once its temporary file is there
    for _ in range(200):
        if folder.exists() and any(folder.iterdir()):
            break
        time.sleep(0.05)
    process.send_signal(signal.SIGTERM)
    _, stderr = process.communicate(timeout=60)
    assert process.returncode != 0
    assert len(stderr.strip().splitlines()) == 1 and "Traceback" not in stderr, stderr
    assert not folder.exists() or not any(folder.iterdir()), sorted(p.name for p in folder.iterdir())
    print(f"bad inputs: a stopped layout leaves one line and no temporary file: {stderr.strip()}")


@pytest.fixture
def agreement_inputs(ladder_views, tmp_path):
    """Copies of agreement's inputs, with a stand-in Magic netlist and configuration."""
    report, gds, schematic = ladder_views
    folder = tmp_path / "inputs"
    folder.mkdir()
    paths = {"--report": report, "--gds": gds, "--schematic": schematic}
    paths = {option: Path(shutil.copy(path, folder / path.name)) for option, path in paths.items()}
    for option, name, text in (("--own", "own.spice", "* own extraction\n"), ("--magic", "magic.spice", "* Magic\n")):
        paths[option] = folder / name
        paths[option].write_text(text)
    paths["--config"] = signoff_configuration(folder / "magic.toml")
    return paths


def only_validate(monkeypatch):
    """Let signoff validate run and fail the test if a timed run starts."""
    from ditto_rung import agreement

    real = subprocess.run

    def run(command, *args, **kwargs):
        if command[1:2] != ["validate"]:
            pytest.fail(f"a timed run started: {command}")
        return real(command, *args, **kwargs)
    monkeypatch.setattr(agreement.subprocess, "run", run)


@pytest.mark.parametrize("other", ["--report", "--magic", "--config", "--gds", "--schematic"])
def test_agreement_refuses_an_own_netlist_on_another_input(other, agreement_inputs, tmp_path, capsys, monkeypatch):
    from ditto_rung import agreement

    # Fail the test if a timed run starts
    monkeypatch.setattr(agreement.subprocess, "run", lambda *a, **k: pytest.fail(f"a timed run started: {a}"))
    paths = dict(agreement_inputs, **{"--own": agreement_inputs[other]})
    before = listing(tmp_path)
    argv = ["agreement"] + [str(item) for option, path in paths.items() for item in (option, path)]
    line = refused(capsys, argv)
    assert "own" in line, line
    assert listing(tmp_path) == before
    print(f"bad inputs: agreement refuses --own on {other}: {line}")


def test_agreement_refuses_a_bad_configuration_before_the_timing(agreement_inputs, tmp_path, capsys, monkeypatch):
    only_validate(monkeypatch)
    agreement_inputs["--config"].write_bytes(LIMITS.read_bytes().replace(b"[[corner]]", b"[[corner]\n"))
    argv = ["agreement"] + [str(item) for option, path in agreement_inputs.items() for item in (option, path)]
    line = refused(capsys, argv)
    assert str(agreement_inputs["--config"]) in line, line
    print(f"bad inputs: agreement refuses a configuration that signoff cannot read: {line}")


def test_agreement_refuses_a_garbled_magic_netlist_before_the_timing(agreement_inputs, tmp_path, capsys,
                                                                     monkeypatch):
    from ditto_rung import extract

    # Give a real own extraction, so that the Magic netlist is the one input at fault
    only_validate(monkeypatch)
    found = extract.extract(agreement_inputs["--gds"], agreement_inputs["--schematic"])
    agreement_inputs["--own"].write_text(extract.render(found, "ditto-rung extract"))
    agreement_inputs["--magic"].write_bytes(b"\xff\xfe garbled\n")
    argv = ["agreement"] + [str(item) for option, path in agreement_inputs.items() for item in (option, path)]
    line = refused(capsys, argv)
    assert str(agreement_inputs["--magic"]) in line, line
    print(f"bad inputs: agreement refuses a garbled Magic netlist before the timing: {line}")

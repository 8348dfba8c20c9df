"""Kit KLayout LVS tests."""

import contextlib
import io
import re
import shutil
from pathlib import Path

import pytest

from ditto_rung import kitlvs, runs
from ditto_rung.cli import main
from messages import one_line

ROOT = Path(__file__).resolve().parent.parent
CELL = "rung_ladder8"


@pytest.fixture(scope="module")
def drawn(report_path, tmp_path_factory):
    """The committed ladder's layout and its kit LVS view."""
    folder = tmp_path_factory.mktemp("kitlvs")
    gds, view = folder / "rung_ladder8.gds", folder / "rung_ladder8.cdl"
    assert main(["layout", str(report_path), "-o", str(gds)]) == 0
    assert main(["netlist", str(report_path), "--view", "kit-lvs", "-o", str(view)]) == 0
    print("kitlvs: drew the committed ladder and wrote its kit LVS view")
    return gds, view


@pytest.fixture(scope="module")
def clean_run(drawn, tmp_path_factory):
    """One kit LVS run of the committed ladder into a folder that also holds an unrelated file."""
    gds, view = drawn
    parent = tmp_path_factory.mktemp("kitlvs_runs")
    (parent / "notes.txt").write_text("kept\n")
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", CELL, "--runs", str(parent)])
    print(f"kitlvs: ran the committed ladder into {parent}, exit {status}")
    return status, out.getvalue(), parent


@pytest.fixture
def guarded(tmp_path, monkeypatch):
    """Fail any folder removal outside the test's own folder, so that a refusal under test cannot cost files."""
    original = shutil.rmtree

    def rmtree(path, *args, **options):
        if tmp_path.resolve() not in Path(path).resolve().parents:
            raise AssertionError(f"rmtree of {path}, outside {tmp_path}")
        return original(path, *args, **options)

    monkeypatch.setattr(shutil, "rmtree", rmtree)


def kit_lvs(gds, view, runs_folder, cell=CELL):
    return main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", cell, "--runs", str(runs_folder)])


def edited(view, folder, pattern, replacement, count=1):
    """A copy of the kit LVS view with the first count matches changed, or every match for a count of 0."""
    text = view.read_text()
    changed, found = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert found == count or (count == 0 and found), pattern
    path = folder / "edited.cdl"
    path.write_text(changed)
    return path


def listing(folder):
    """Each file under a folder with its bytes."""
    return {str(path.relative_to(folder)): path.read_bytes() for path in Path(folder).rglob("*") if path.is_file()}


def fake_runner(folder, database, said):
    """A runner script that copies a database into its run folder and prints a summary line."""
    script = folder / "fake_run_lvs.py"
    script.write_text(
        "import shutil, sys\n"
        "run_dir = next(a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir='))\n"
        f"shutil.copy({str(database)!r}, run_dir + '/{CELL}.lvsdb')\n"
        f"print({said!r})\n")
    return script


def test_view_holds_bodies_and_ties(drawn):
    _, view = drawn
    text = view.read_text()
    assert re.search(r"^Mseries1 iref vg n2 substrate sg13_lv_nmos w=36u l=3.7u ng=4$", text, re.M)
    assert re.search(r"^Mfirst1_p gb1 d7 vg nwell sg13_lv_pmos ", text, re.M)

    # Count the ties of tall units: two pairs a bit for the drivers, one body tie every other slot
    ptaps = re.findall(r"^Rptap1_\d+ vss substrate ptap1 A=0.6084p P=3.12u$", text, re.M)
    ntaps = re.findall(r"^Rntap1_\d+ vdd nwell ntap1 A=0.6084p P=3.12u$", text, re.M)
    assert (len(ptaps), len(ntaps)) == (2 * 8 + 19, 2 * 8)
    print(f"kitlvs: the view puts bodies on substrate and nwell, with {len(ptaps)} ptap1 and {len(ntaps)} ntap1")


def test_clean_ladder_passes(clean_run):
    status, out, _ = clean_run
    assert status == 0, out
    assert "rung_ladder8 matches its kit LVS view" in out
    print("kitlvs: the committed ladder is clean in the kit's KLayout LVS")


def test_run_keeps_a_foreign_file_and_works_in_a_folder_of_its_own(clean_run):
    status, out, parent = clean_run
    assert status == 0, out
    assert (parent / "notes.txt").read_text() == "kept\n"
    folder = parent / CELL
    assert (folder / runs.STAMP).is_file()
    assert (folder / f"{CELL}.lvsdb").is_file()
    assert sorted(path.name for path in parent.iterdir()) == ["notes.txt", CELL]
    print(f"kitlvs: the run kept notes.txt and wrote its database into {folder}")


@pytest.mark.parametrize("case,pattern,replacement", [
    ("swapped switch gate", r"^(Mout1 a1) g1 ", r"\1 gb1 "),
    ("missing ptap", r"^Rptap1_35 .*\n", ""),
    ("short unit", r"^(Mleg3 .* l=)3.7u", r"\g<1>3.6u"),
])
def test_mismatch_exits_3(drawn, tmp_path, capsys, case, pattern, replacement):
    gds, view = drawn
    schematic = edited(view, tmp_path, pattern, replacement)
    status = kit_lvs(gds, schematic, tmp_path / "runs")
    out = capsys.readouterr().out
    assert status == 3, out
    assert "does not match its kit LVS view" in out
    print(f"kitlvs: a {case} in the view exits 3 with {out.count(chr(10)) - 1} items listed")


@pytest.mark.parametrize("case,pattern,replacement,count,named", [
    ("view without iout", r"^(\.subckt rung_ladder8 iref) iout ", r"\1 ", 1, ["iout"]),
    ("view with an extra port", r"^(\.subckt rung_ladder8 .* vss)$", r"\1 spare", 1, ["spare"]),
    ("view with iout renamed", r"\biout\b", "iouta", 0, ["iout", "iouta"]),
])
def test_port_mismatch_exits_3(drawn, tmp_path, capsys, case, pattern, replacement, count, named):
    gds, view = drawn
    schematic = edited(view, tmp_path, pattern, replacement, count)
    status = kit_lvs(gds, schematic, tmp_path / "runs")
    out = capsys.readouterr().out
    assert status == 3, out
    ports = [line for line in out.splitlines() if line.strip().startswith("port ")]
    assert sorted(re.match(r"\s*port (\w+)", line).group(1) for line in ports) == named, out
    print(f"kitlvs: a {case} exits 3 and names {', '.join(named)}")


def test_runner_that_says_fail_on_a_matching_database_exits_3(drawn, clean_run, tmp_path, monkeypatch, capsys):
    gds, view = drawn
    database = clean_run[2] / CELL / f"{CELL}.lvsdb"
    script = fake_runner(tmp_path, database, "Comparison mode: FAIL (netlists do not match).")
    monkeypatch.setattr(kitlvs, "runner", lambda: script)
    status = kit_lvs(gds, view, tmp_path / "runs")
    out = capsys.readouterr().out
    assert status == 3, out
    assert "the kit's runner says the netlists do not match" in out
    print("kitlvs: a runner log that says FAIL over a matching database exits 3")


@pytest.mark.parametrize("case,said,code", [
    ("that prints no summary line", "done", None),
    ("that crashes", "Traceback (most recent call last):", 1),
])
def test_runner_without_a_verdict_exits_1(drawn, clean_run, tmp_path, monkeypatch, capsys, case, said, code):
    gds, view = drawn
    database = clean_run[2] / CELL / f"{CELL}.lvsdb"
    script = fake_runner(tmp_path, database, said)
    if code is not None:
        script.write_text(script.read_text() + f"sys.exit({code})\n")
    monkeypatch.setattr(kitlvs, "runner", lambda: script)
    assert kit_lvs(gds, view, tmp_path / "runs") == 1
    line = one_line(capsys)
    assert "runner.log" in line
    print(f"kitlvs: a runner {case} exits 1: {line}")


def test_missing_and_garbled_database_fail(tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="wrote no database"):
        kitlvs.verdict(tmp_path / "none.lvsdb", "rung_ladder8")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n  W(rung_ladder8\n")
    with pytest.raises(kitlvs.KitLvsError, match="not an LVS database"):
        kitlvs.verdict(garbled, "rung_ladder8")
    print("kitlvs: a missing and a garbled database each fail")


def test_database_without_the_cell_fails(clean_run):
    database = clean_run[2] / CELL / f"{CELL}.lvsdb"
    with pytest.raises(kitlvs.KitLvsError, match="holds no circuit rung_other"):
        kitlvs.verdict(database, "rung_other")
    print("kitlvs: a database that lacks the asked cell fails")


def test_missing_inputs_exit_2(drawn, tmp_path, capsys):
    gds, view = drawn
    assert kit_lvs(tmp_path / "none.gds", view, tmp_path / "runs") == 2
    line = one_line(capsys)
    assert "none.gds" in line and "no such file" in line
    assert kit_lvs(gds, tmp_path / "none.cdl", tmp_path / "runs") == 2
    line = one_line(capsys)
    assert "none.cdl" in line and "no such file" in line
    assert not (tmp_path / "runs").exists()
    print("kitlvs: a missing layout and a missing view each exit 2")


@pytest.mark.parametrize("case", ["text named .gds", "layout named .bin"])
def test_layout_that_the_runner_cannot_read_exits_2(drawn, tmp_path, capsys, case):
    gds, view = drawn
    if case == "text named .gds":
        layout = tmp_path / "ladder.gds"
        layout.write_text("not a layout\n")
    else:
        layout = tmp_path / "ladder.bin"
        layout.write_bytes(gds.read_bytes())
    assert kit_lvs(layout, view, tmp_path / "runs") == 2
    line = one_line(capsys)
    assert str(layout) in line
    assert not (tmp_path / "runs").exists()
    print(f"kitlvs: a {case} exits 2: {line}")


def test_unknown_cell_exits_2(drawn, tmp_path, capsys):
    gds, view = drawn
    assert kit_lvs(gds, view, tmp_path / "runs", cell="rung_other") == 2
    line = one_line(capsys)
    assert str(gds) in line and "rung_other" in line

    # Name the view's subcircuit otherwise, so that only the layout holds the cell
    renamed = tmp_path / "renamed.cdl"
    renamed.write_text(re.sub(r"\brung_ladder8\b", "rung_other", view.read_text()))
    assert kit_lvs(gds, renamed, tmp_path / "runs") == 2
    line = one_line(capsys)
    assert str(renamed) in line and "rung_ladder8" in line
    assert not (tmp_path / "runs").exists()
    print("kitlvs: a cell missing from the layout or from the view exits 2")


def test_empty_view_exits_2(drawn, tmp_path, capsys):
    gds, view = drawn
    empty = tmp_path / "empty.cdl"
    empty.write_text("".join(line + "\n" for line in view.read_text().splitlines()
                             if not line.lower().startswith((".subckt", ".ends"))))
    assert kit_lvs(gds, empty, tmp_path / "runs") == 2
    line = one_line(capsys)
    assert str(empty) in line and "no subcircuit" in line
    print(f"kitlvs: a view without a subcircuit exits 2: {line}")


def test_runs_folder_holding_the_inputs_is_refused(drawn, tmp_path, capsys, guarded):
    gds, view = drawn
    folder = tmp_path / "inputs"
    folder.mkdir()
    shutil.copy(gds, folder / gds.name)
    shutil.copy(view, folder / view.name)
    before = listing(folder)
    assert kit_lvs(folder / gds.name, folder / view.name, folder) == 2
    line = one_line(capsys)
    assert "holds the input" in line
    assert listing(folder) == before
    print(f"kitlvs: a run folder that holds the layout and the view is refused: {line}")


@pytest.mark.parametrize("case", ["project root", "layout file", "folder above the inputs"])
def test_runs_folder_on_the_project_or_an_input_is_refused(drawn, tmp_path, capsys, guarded, case):
    gds, view = drawn
    target = {"project root": ROOT, "layout file": gds, "folder above the inputs": gds.parent.parent}[case]
    before = listing(gds.parent)
    assert kit_lvs(gds, view, target) == 2
    line = one_line(capsys)
    assert listing(gds.parent) == before
    assert gds.is_file() and (ROOT / "pyproject.toml").is_file()
    print(f"kitlvs: a run folder on the {case} is refused: {line}")


def test_missing_tools_exit_1(drawn, tmp_path, monkeypatch, capsys):
    gds, view = drawn

    # Leave klayout off PATH
    monkeypatch.setenv("PATH", str(tmp_path))
    assert kit_lvs(gds, view, tmp_path / "runs") == 1
    assert "klayout is not on PATH" in one_line(capsys)
    monkeypatch.undo()

    # Point the kit at an empty folder so that its runner is missing
    empty = tmp_path / "kit"
    (empty / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert kit_lvs(gds, view, tmp_path / "runs") == 1
    assert "the kit's KLayout LVS runner is missing" in one_line(capsys)
    print("kitlvs: a missing klayout and a missing kit runner each exit 1")


def test_body_on_another_net_is_refused(report_path, tmp_path, capsys):
    text = report_path.read_text().replace('"b": "vss"', '"b": "iref"', 1)
    report = tmp_path / "report.json"
    report.write_text(text)
    status = main(["netlist", str(report), "--view", "kit-lvs", "-o", str(tmp_path / "view.cdl")])
    assert status == 2
    print("kitlvs: a body on a net other than vss or vdd is refused with exit 2")


def test_short_units_have_one_driver_tie_pair_a_bit(tmp_path):
    # Narrow the fingers below the tall-slot height, so that each bit keeps one pair of driver ties
    from designs import variant

    design = variant(tmp_path, "rung_ladder8.toml", unit_w_um=12.0, ir_ua=30.0)
    report, gds, view = tmp_path / "report.json", tmp_path / "ladder.gds", tmp_path / "ladder.cdl"
    assert main(["size", str(design), "-o", str(report)]) == 0
    assert main(["layout", str(report), "-o", str(gds)]) == 0
    assert main(["netlist", str(report), "--view", "kit-lvs", "-o", str(view)]) == 0
    text = view.read_text()
    assert len(re.findall(r"^Rntap1_", text, re.M)) == 8
    assert kit_lvs(gds, view, tmp_path / "runs") == 0
    print("kitlvs: a ladder of 3 um fingers, with one driver tie pair a bit, is clean in the kit's LVS")

"""Command line tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ditto_rung import layout, output
from ditto_rung.cli import main
from designs import variant
from messages import one_line

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "rung_ladder8.toml"

# Nest a value a thousand levels deep
DEEP = "[" * 1000 + "]" * 1000

OUTPUTS = {"size": "out.json", "netlist": "out.spice", "layout": "out.gds"}


def listing(folder):
    """Every path under a folder, relative to it."""
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


# Make a minimum-length NMOS unit, which the tiler refuses. Its Ir is lowered so that
# sizing passes it on, since 85 uA pinches node 1 off at ff_hot.


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "rung_ladder8.toml"
    path.write_text(DESIGN.read_text())
    return path


@pytest.fixture
def report(tmp_path, capsys):
    path = tmp_path / "rung_ladder8.json"
    assert main(["size", str(DESIGN), "-o", str(path)]) == 0
    capsys.readouterr()
    return path


@pytest.fixture
def two_rows(tmp_path, capsys):
    """A sizing report that asks for two rows, which the report reader refuses for the tiler."""
    design = variant(tmp_path, "rows.toml")
    path = tmp_path / "rows.json"
    assert main(["size", str(design), "-o", str(path)]) == 0
    capsys.readouterr()
    report = json.loads(path.read_text())
    report["layout"]["rows"] = 2
    path.write_text(json.dumps(report))
    return path


@pytest.fixture
def bytecode(tmp_path, monkeypatch):
    """Send any bytecode that KLayout's Python writes to a folder of its own, and return it."""
    cache = tmp_path.parent / f"{tmp_path.name}_bytecode"
    monkeypatch.delenv("PYTHONDONTWRITEBYTECODE", raising=False)
    monkeypatch.setenv("PYTHONPYCACHEPREFIX", str(cache))
    return cache


@pytest.fixture
def no_klayout_run(monkeypatch):
    """Fail the test if KLayout is started."""
    def refuse(*args, **kwargs):
        raise AssertionError(f"KLayout was started: {args[0] if args else kwargs}")
    monkeypatch.setattr(layout.subprocess, "run", refuse)


@pytest.mark.parametrize("alias", ["same", "spelled", "symlink", "hardlink"])
@pytest.mark.parametrize("command", ["size", "netlist", "layout"])
def test_output_equal_to_input_is_refused(command, alias, tmp_path, design, report, capsys, no_klayout_run):
    source = design if command == "size" else report

    # Name the input as the output
    output = tmp_path / f"alias{Path(OUTPUTS[command]).suffix}"
    if alias == "same":
        output = source
    elif alias == "spelled":
        output = f"{tmp_path}/./{source.name}"
    elif alias == "symlink":
        output.symlink_to(source.name)
    else:
        os.link(source, output)
    before = source.read_bytes()
    names = listing(tmp_path)

    # Refuse it and leave everything as it was
    assert main([command, str(source), "-o", str(output)]) == 2
    line = one_line(capsys)
    assert "would overwrite the input" in line
    assert source.read_bytes() == before
    assert listing(tmp_path) == names
    print(f"cli: {command} refuses an output that is its input ({alias}): {line}")


@pytest.mark.parametrize("name", ["ladder", "ladder.txt", "ladder.gz", "ladder.GDS", "ladder.gds.partial"])
def test_layout_target_without_layout_suffix_is_refused(name, tmp_path, report, capsys, no_klayout_run):
    names = listing(tmp_path)
    output = tmp_path / "build" / "x" / name
    assert main(["layout", str(report), "-o", str(output)]) == 2
    line = one_line(capsys)
    assert all(suffix in line for suffix in layout.SUFFIXES)
    assert listing(tmp_path) == names
    print(f"cli: layout refuses {name} before KLayout runs and leaves nothing: {line}")


@pytest.mark.parametrize("command", ["size", "netlist", "layout"])
def test_folder_target_is_refused(command, tmp_path, design, report, capsys, no_klayout_run):
    source = design if command == "size" else report
    target = tmp_path / "d.gds"
    target.mkdir()
    names = listing(tmp_path)

    # Refuse the folder and leave it empty
    assert main([command, str(source), "-o", str(target)]) == 2
    line = one_line(capsys)
    assert "names a folder" in line
    assert listing(tmp_path) == names
    print(f"cli: {command} refuses a folder as its output: {line}")


@pytest.mark.parametrize("name", ["rung_ladder8.gds", "rung_ladder8.oas.gz"])
def test_layout_writes_the_layout_alone(name, tmp_path, report, capsys, bytecode):
    output = tmp_path / "new" / name
    assert main(["layout", str(report), "-o", str(output)]) == 0
    assert capsys.readouterr().err == ""

    # Check that the folder holds the layout alone and that KLayout wrote no bytecode
    assert listing(tmp_path / "new") == [name]
    magic = b"\x1f\x8b" if name.endswith(".gz") else b"\x00\x06\x00\x02"
    assert output.read_bytes().startswith(magic)
    assert not bytecode.exists(), f"KLayout wrote bytecode: {listing(bytecode)[:5]}"
    print(f"cli: layout wrote {name} into a new folder, with no bytecode and nothing else")


def test_refused_report_leaves_no_folder(tmp_path, two_rows, capsys, bytecode):
    names = listing(tmp_path)
    output = tmp_path / "new" / "deeper" / "rows.gds"

    # Let the report reader refuse the report for the tiler, an input fault
    assert main(["layout", str(two_rows), "-o", str(output)]) == 2
    line = one_line(capsys)
    assert "the tiler draws 1 row, got 2" in line
    assert listing(tmp_path) == names
    assert not bytecode.exists()
    print(f"cli: a report that the tiler refuses exits 2 and leaves no folder: {line}")


def test_refused_report_exit_status(tmp_path, two_rows):
    names = listing(tmp_path)
    output = tmp_path / "new" / "rows.gds"
    result = subprocess.run([sys.executable, "-m", "ditto_rung.cli", "layout", str(two_rows), "-o", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert "the tiler draws 1 row, got 2" in result.stderr
    assert listing(tmp_path) == names
    print(f"cli: python3 -m ditto_rung.cli layout exits {result.returncode} on a refused report")


@pytest.mark.parametrize("fault", ["klayout", "PDK_ROOT"])
def test_missing_tool_exits_1(fault, tmp_path, report, capsys, monkeypatch):
    if fault == "klayout":
        monkeypatch.setattr(layout.shutil, "which", lambda name: None)
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    names = listing(tmp_path)
    assert main(["layout", str(report), "-o", str(tmp_path / "new" / "out.gds")]) == 1
    line = one_line(capsys)
    assert fault in line
    assert listing(tmp_path) == names
    print(f"cli: layout without {fault} exits 1: {line}")


def test_klayout_failure_shows_its_error(tmp_path, report):
    names = listing(tmp_path)

    # Call the step directly, since the command line refuses this name before KLayout runs
    with pytest.raises(layout.LayoutError) as caught:
        layout.run(report, tmp_path / "new" / "ladder")
    message = str(caught.value)
    assert "\n" not in message
    assert re.search(r"ERROR: .*format", message), message
    assert listing(tmp_path) == names
    print(f"cli: a KLayout failure reads {message!r} and leaves nothing")


def test_failed_write_removes_new_folders(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    target = tmp_path / "build" / "netlist" / "deeper" / "out.spice"

    # Fail the rename, the last step of the write
    def refuse(source, destination):
        raise PermissionError(13, "Permission denied", str(destination))
    monkeypatch.setattr(output.os, "replace", refuse)
    with pytest.raises(output.OutputError, match="Permission denied"):
        output.write_atomic(target, "* netlist\n")
    assert listing(tmp_path) == ["build"]
    print("cli: a failed write removes its temporary file and the folders it made, and keeps the rest")


@pytest.mark.parametrize("where", ["at top level", "in a table"])
def test_deep_design_file_exits_2(where, tmp_path, capsys):
    text = DESIGN.read_text()
    deep = f"a = {DEEP}\n"
    path = tmp_path / "deep.toml"
    path.write_text(deep + text if where == "at top level" else text + deep)
    names = listing(tmp_path)
    assert main(["size", str(path), "-o", str(tmp_path / "out.json")]) == 2
    line = one_line(capsys)
    assert listing(tmp_path) == names
    print(f"cli: a design file nested 1000 deep {where} exits 2: {line}")


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_deep_report_exits_2(command, tmp_path, capsys, no_klayout_run):
    path = tmp_path / "deep.json"
    path.write_text('{"generator": "ditto-rung size", "devices": ' + DEEP + "}\n")
    names = listing(tmp_path)
    assert main([command, str(path), "-o", str(tmp_path / OUTPUTS[command])]) == 2
    line = one_line(capsys)
    assert listing(tmp_path) == names
    print(f"cli: {command} of a report nested 1000 deep exits 2: {line}")


@pytest.fixture
def project_copy(tmp_path):
    """A copy of the design file, its fit tables and the limits, laid out as in the project."""
    for name in ("designs/rung_ladder8.toml", "designs/process_fit.csv", "designs/reference_fit.csv",
                 "signoff/rung_dac8.limits.toml"):
        target = tmp_path / name
        target.parent.mkdir(exist_ok=True)
        target.write_bytes((ROOT / name).read_bytes())
    return tmp_path


@pytest.mark.parametrize("name", ["designs/process_fit.csv", "designs/reference_fit.csv",
                                  "signoff/rung_dac8.limits.toml"])
def test_size_refuses_an_output_on_any_file_it_reads(name, project_copy, capsys):
    target = project_copy / name
    before = target.read_bytes()
    names = listing(project_copy)

    # Name a file that the size step reads, but not on its command line, as the output
    assert main(["size", str(project_copy / "designs" / "rung_ladder8.toml"), "-o", str(target)]) == 2
    line = one_line(capsys)
    assert "would overwrite the input" in line
    assert target.read_bytes() == before
    assert listing(project_copy) == names
    print(f"cli: size refuses {name} as its output: {line}")

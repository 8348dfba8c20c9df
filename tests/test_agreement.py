"""Extractor agreement command tests."""

import shutil
from pathlib import Path

import pytest

from ditto_rung import agreement
from ditto_rung.cli import main
from designs import signoff_configuration
from messages import one_line


@pytest.fixture(scope="module")
def inputs(ladder_views, tmp_path_factory):
    """The committed ladder's report, layout and schematic, and stand-ins for the two extractions and the configuration."""
    folder = tmp_path_factory.mktemp("agreement")
    report_path, gds, schematic = ladder_views
    own, magic, config = folder / "own.spice", folder / "magic.spice", folder / "magic.toml"
    own.write_text("* own extraction\n")
    magic.write_text("* Magic extraction\n")
    signoff_configuration(config)
    print("agreement: wrote stand-ins for both extractions and the configuration")
    return {"--report": report_path, "--gds": gds, "--schematic": schematic, "--own": own, "--magic": magic,
            "--config": config}


@pytest.fixture
def copies(inputs, tmp_path):
    """Copies of the inputs, so that a command that overwrites one spoils no other test."""
    folder = tmp_path / "inputs"
    folder.mkdir()
    return {option: Path(shutil.copy(path, folder / Path(path).name)) for option, path in inputs.items()}


@pytest.fixture
def timed(monkeypatch):
    """Record each call of the timed extractions instead of running them, and give no ladder figures."""
    calls = []

    def timing(*args, **options):
        calls.append(args)
        return 2.0, 1.0

    monkeypatch.setattr(agreement, "timing", timing)
    monkeypatch.setattr(agreement, "ladder_figures", lambda *args, **options: [])
    return calls


def command(paths, **changes):
    """The agreement command line over the inputs, with some options changed."""
    options = dict(paths, **{f"--{key}": value for key, value in changes.items()})
    line = ["agreement"]
    for option, path in options.items():
        line += [option, str(path)]
    return line


def test_stand_ins_give_the_tables(copies, timed, tmp_path, capsys):
    output = tmp_path / "agreement.md"
    assert main(command(copies, output=output)) == 0
    text = output.read_text()
    assert "| case | hand | own | difference |" in text and "a ratio of 2.00" in text
    assert len(timed) == 1
    capsys.readouterr()
    print("agreement: the stand-in timing gives both tables")


@pytest.mark.parametrize("option", ["--report", "--gds", "--schematic", "--own", "--magic", "--config"])
def test_output_on_an_input_is_refused_before_the_timing(copies, timed, capsys, option):
    target = copies[option]
    before = target.read_bytes()
    assert main(command(copies, output=target)) == 2
    line = one_line(capsys)
    assert "would overwrite the input" in line
    assert target.read_bytes() == before
    assert timed == []
    print(f"agreement: -o on {option} exits 2 before the timed runs: {line}")


def test_layout_that_is_not_a_gds_exits_2(copies, timed, tmp_path, capsys):
    garbled = tmp_path / "ladder.gds"
    garbled.write_text("not a layout\n")
    assert main(command(copies, gds=garbled)) == 2
    line = one_line(capsys)
    assert str(garbled) in line
    assert timed == []
    print(f"agreement: a --gds that is not a layout exits 2: {line}")


@pytest.mark.parametrize("option", ["report", "gds", "schematic", "magic", "config"])
def test_missing_input_exits_2_before_the_timing(copies, timed, tmp_path, capsys, option):
    missing = tmp_path / f"missing_{option}"
    assert main(command(copies, **{option: missing})) == 2
    line = one_line(capsys)
    assert str(missing) in line and "no such file" in line
    assert timed == []
    print(f"agreement: a missing --{option} exits 2 before the timed runs: {line}")

"""Shared test fixtures."""

from pathlib import Path

import pytest

from ditto_rung import design, sizing
from ditto_rung.cli import main

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def report_path(tmp_path_factory):
    """The sizing report of the committed design."""
    folder = tmp_path_factory.mktemp("report")
    path = folder / "rung_ladder8.json"
    path.write_text(sizing.to_json(sizing.size(design.load(ROOT / "designs" / "rung_ladder8.toml")), path))
    return path


@pytest.fixture(scope="session")
def ladder_views(tmp_path_factory):
    """The committed ladder's report, layout and schematic, made once for the whole test run; copy before you edit."""
    folder = tmp_path_factory.mktemp("ladder_views")
    report = folder / "rung_ladder8.json"
    report.write_text(sizing.to_json(sizing.size(design.load(ROOT / "designs" / "rung_ladder8.toml")), report))
    gds, schematic = folder / "rung_ladder8.gds", folder / "rung_ladder8.spice"
    assert main(["layout", str(report), "-o", str(gds)]) == 0
    assert main(["netlist", str(report), "-o", str(schematic)]) == 0
    print("conftest: drew and netlisted the committed ladder")
    return report, gds, schematic

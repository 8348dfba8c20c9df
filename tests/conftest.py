"""Shared test fixtures."""

from pathlib import Path

import pytest

from ditto_rung import design, sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def report_path(tmp_path_factory):
    """The sizing report of the committed design."""
    folder = tmp_path_factory.mktemp("report")
    path = folder / "rung_ladder8.json"
    path.write_text(sizing.to_json(sizing.size(design.load(ROOT / "designs" / "rung_ladder8.toml")), path))
    return path

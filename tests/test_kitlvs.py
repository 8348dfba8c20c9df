"""Kit KLayout LVS tests."""

import re

import pytest

from ditto_rung import kitlvs
from ditto_rung.cli import main


@pytest.fixture(scope="module")
def drawn(report_path, tmp_path_factory):
    """The committed ladder's layout and its kit LVS view."""
    folder = tmp_path_factory.mktemp("kitlvs")
    gds, view = folder / "rung_ladder8.gds", folder / "rung_ladder8.cdl"
    assert main(["layout", str(report_path), "-o", str(gds)]) == 0
    assert main(["netlist", str(report_path), "--view", "kit-lvs", "-o", str(view)]) == 0
    print("kitlvs: drew the committed ladder and wrote its kit LVS view")
    return gds, view


def edited(view, folder, pattern, replacement):
    """A copy of the kit LVS view with one line changed."""
    text = view.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, pattern
    path = folder / "edited.cdl"
    path.write_text(changed)
    return path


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


def test_clean_ladder_passes(drawn, tmp_path, capsys):
    gds, view = drawn
    assert main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", "rung_ladder8",
                 "--runs", str(tmp_path / "run")]) == 0
    assert "rung_ladder8 matches its kit LVS view" in capsys.readouterr().out
    print("kitlvs: the committed ladder is clean in the kit's KLayout LVS")


@pytest.mark.parametrize("case,pattern,replacement", [
    ("swapped switch gate", r"^(Mout1 a1) g1 ", r"\1 gb1 "),
    ("missing ptap", r"^Rptap1_35 .*\n", ""),
    ("short unit", r"^(Mleg3 .* l=)3.7u", r"\g<1>3.6u"),
])
def test_mismatch_exits_3(drawn, tmp_path, capsys, case, pattern, replacement):
    gds, view = drawn
    schematic = edited(view, tmp_path, pattern, replacement)
    status = main(["kit-lvs", str(gds), "--schematic", str(schematic), "--cell", "rung_ladder8",
                   "--runs", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert status == 3, out
    assert "does not match its kit LVS view" in out
    print(f"kitlvs: a {case} in the view exits 3 with {out.count(chr(10)) - 1} items listed")


def test_missing_and_garbled_database_fail(tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="wrote no database"):
        kitlvs.verdict(tmp_path / "none.lvsdb", "rung_ladder8")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n  W(rung_ladder8\n")
    with pytest.raises(kitlvs.KitLvsError, match="not an LVS database"):
        kitlvs.verdict(garbled, "rung_ladder8")
    print("kitlvs: a missing and a garbled database each fail")


def test_database_without_the_cell_fails(drawn, tmp_path):
    gds, view = drawn
    kitlvs.run(gds, view, "rung_ladder8", tmp_path / "run")
    with pytest.raises(kitlvs.KitLvsError, match="holds no circuit rung_other"):
        kitlvs.verdict(tmp_path / "run" / "rung_ladder8.lvsdb", "rung_other")
    print("kitlvs: a database that lacks the asked cell fails")


def test_missing_inputs_and_runner_fail(drawn, tmp_path, monkeypatch, capsys):
    gds, view = drawn
    assert main(["kit-lvs", str(tmp_path / "none.gds"), "--schematic", str(view), "--cell", "rung_ladder8",
                 "--runs", str(tmp_path / "run")]) == 1
    assert "none.gds: no such file" in capsys.readouterr().err

    # Point the kit at an empty folder so that its runner is missing
    empty = tmp_path / "kit"
    (empty / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", "rung_ladder8",
                 "--runs", str(tmp_path / "run")]) == 1
    assert "the kit's KLayout LVS runner is missing" in capsys.readouterr().err
    print("kitlvs: a missing layout and a missing kit runner each exit 1")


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
    assert main(["kit-lvs", str(gds), "--schematic", str(view), "--cell", "rung_ladder8",
                 "--runs", str(tmp_path / "run")]) == 0
    print("kitlvs: a ladder of 3 um fingers, with one driver tie pair a bit, is clean in the kit's LVS")

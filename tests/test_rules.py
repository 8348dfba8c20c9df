"""Rule measurement tests."""

import json
import math
import re

import klayout.db as db
import numpy as np
import pytest

from ditto_rung import kit, rules
from ditto_rung.cli import main
from messages import one_line

# Name the cell that each drawn layout holds
CELL = "probe"


def n_plus(left, bottom, right, top):
    """N+ Activ, Activ without pSD outside any well."""
    return [("Activ", "drawing", left, bottom, right, top)]


def tie(left, bottom, right, top):
    """A substrate tie, Activ under pSD."""
    return [("Activ", "drawing", left, bottom, right, top), ("pSD", "drawing", left, bottom, right, top)]


def metal(layer, left, bottom, right, top):
    return [(layer, "drawing", left, bottom, right, top)]


def draw(path, *groups, cell=CELL):
    """Write a layout of boxes, each a kit layer, its purpose and its corners in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for group in groups:
        for name, purpose, *corners in group:
            top.shapes(layout.layer(*kit.layer(name, purpose))).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def finding(measurement, rule):
    found = [entry for entry in measurement.findings if entry.rule == rule]
    assert len(found) == 1, f"{rule} is reported {len(found)} times"
    return found[0]


def grid_farthest(areas, ties, step):
    """The farthest distance from a tie over a grid on each area and its edges, a second calculation."""
    boxes = np.array(ties)
    farthest = 0.0
    for left, bottom, right, top in areas:
        xs = np.append(np.arange(left, right, step), right)
        ys = np.append(np.arange(bottom, top, step), top)
        x, y = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys))
        dx = np.maximum(np.maximum(boxes[:, 0] - x, 0.0), x - boxes[:, 2])
        dy = np.maximum(np.maximum(boxes[:, 1] - y, 0.0), y - boxes[:, 3])
        farthest = max(farthest, float(np.hypot(dx, dy).min(axis=1).max()))
    return farthest


# Latch-up reach

@pytest.mark.parametrize("scale, holds", [(3.999, True), (4.001, False)])
def test_far_corner_either_side_of_the_reach(tmp_path, scale, holds):
    # Set the far corner 3-4-5 from the tie's corner, 19.995 um and 20.005 um away
    width, height = 3 * scale, 4 * scale
    gds = draw(tmp_path / "corner.gds", tie(-1, -1, 0, 0), n_plus(1, 1, width, height))
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(5 * scale, abs=1e-9)
    assert found.margin == pytest.approx(20 - 5 * scale, abs=1e-9)
    assert found.place == pytest.approx((width, height))
    assert found.violated is not holds
    print(f"rules: far corner at {5 * scale:.3f} um: {found.line()}")


@pytest.mark.parametrize("scale, holds", [(3.999, True), (4.001, False)])
def test_tie_on_the_other_side(tmp_path, scale, holds):
    # Put the tie on the right, so that the far corner is the area's top left one
    width, height = 3 * scale, 4 * scale
    gds = draw(tmp_path / "other_side.gds", tie(0, -1, 1, 0), n_plus(-width, 0.5, -0.5, height))
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(5 * scale, abs=1e-9)
    assert found.place == pytest.approx((-width, height))
    assert found.violated is not holds
    print(f"rules: tie on the right, far corner at {5 * scale:.3f} um: {found.line()}")


@pytest.mark.parametrize("length, holds", [(39.99, True), (40.01, False)])
def test_two_ties_meet_on_an_edge(tmp_path, length, holds):
    # Butt a tie on each end of a bar, whose farthest points lie halfway along it
    gds = draw(tmp_path / "bar.gds", tie(-1, 0, 0, 1), n_plus(0, 0, length, 1), tie(length, 0, length + 1, 1))
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(length / 2, abs=1e-9)
    assert found.place[0] == pytest.approx(length / 2)
    assert found.violated is not holds
    print(f"rules: bar of {length} um between two ties: {found.line()}")


@pytest.mark.parametrize("side, holds", [(31.992, True), (32.008, False)])
def test_farthest_point_inside_the_area(tmp_path, side, holds):
    # Place ties off two corners and above the middle; the point 5/8 of the side from all
    # three lies inside the square, farther than any corner or edge point
    ties = [(-1, -1, 0, 0), (side, -1, side + 1, 0), (side / 2 - 1, side, side / 2 + 1, side + 1)]
    gds = draw(tmp_path / "inside.gds", n_plus(0, 0, side, side), *(tie(*box) for box in ties))
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(5 * side / 8, abs=1e-9)
    assert found.place == pytest.approx((side / 2, 3 * side / 8))
    assert found.violated is not holds
    print(f"rules: square of {side} um with three ties: {found.line()}")


@pytest.mark.parametrize("violating_first", [True, False])
def test_worst_of_two_areas_in_either_order(tmp_path, violating_first):
    # Draw an area 20.005 um from its tie and one 19 um from its own, in both orders and places
    near = [tie(-1, -1, 0, 0), n_plus(1, 1, 11.4, 15.2)]
    far = [tie(-1, -1, 0, 0), n_plus(1, 1, 12.003, 16.004)]
    first, second = (far, near) if violating_first else (near, far)
    shifted = [[(name, purpose, left + 100, bottom, right + 100, top) for name, purpose, left, bottom, right, top in group]
               for group in second]
    gds = draw(tmp_path / "two.gds", *first, *shifted)
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(20.005, abs=1e-9)
    assert found.place == pytest.approx((12.003 if violating_first else 112.003, 16.004))
    assert found.violated
    print(f"rules: the worse of two areas, it drawn {'first' if violating_first else 'second'}: {found.line()}")


def test_exact_figure_agrees_with_a_grid(tmp_path):
    # Scatter ties around two areas and compare with a grid of 10 nm
    areas = [(0.0, 0.0, 30.0, 7.0), (5.0, 12.0, 14.0, 40.0)]
    ties = [(-3.0, 20.0, -1.0, 22.0), (33.0, -4.0, 34.0, -2.0), (17.0, 9.0, 18.0, 10.0), (4.0, 45.0, 9.0, 46.0)]
    exact, place = rules.farthest_point(areas, ties)
    sampled = grid_farthest(areas, ties, 0.01)
    assert sampled <= exact + 1e-9
    assert exact - sampled <= 0.01 * math.sqrt(2)
    assert grid_farthest([(*place, *place)], ties, 1.0) == pytest.approx(exact)
    print(f"rules: exact farthest point {exact:.4f} um at {place}, grid of 10 nm {sampled:.4f} um")


def test_gate_channel_counts_and_wells_do_not(tmp_path):
    # Lay a gate over the far end of an area, and put a second, farther area in an n-well
    gate = [("GatPoly", "drawing", 11.5, -1, 12.003, 17)]
    well = [("NWell", "drawing", 40, -5, 80, 60)]
    gds = draw(tmp_path / "gate.gds", tie(-1, -1, 0, 0), n_plus(1, 1, 12.003, 16.004), gate,
               n_plus(45, 0, 75, 50), well)
    found = finding(rules.measure(gds), "LU.b")
    assert found.measured == pytest.approx(20.005, abs=1e-9)
    assert found.violated
    print(f"rules: the channel under GatPoly counts and N+ in an n-well does not: {found.line()}")


def test_no_n_plus_is_not_applicable(tmp_path, capsys):
    gds = draw(tmp_path / "metal.gds", tie(0, 0, 1, 1), metal("Metal1", 0, 0, 5, 0.2))
    assert main(["rules", gds]) == 0
    out = capsys.readouterr().out
    assert "rules: LU.b on Activ: not applicable: no N+ Activ outside an n-well" in out
    print("rules: a layout without N+ Activ says that LU.b has nothing to judge")


def test_no_tie_is_a_violation(tmp_path, capsys):
    gds = draw(tmp_path / "untied.gds", n_plus(0, 0, 2, 2))
    assert main(["rules", gds]) == 3
    out = capsys.readouterr().out
    assert "rules: LU.b on Activ: violated, no substrate tie in the cell" in out
    print("rules: N+ Activ without any substrate tie is a violation")


def test_slanted_area_is_refused(tmp_path, capsys):
    # Draw a triangle of N+ Activ, which the Manhattan measurement cannot judge
    path = tmp_path / "slanted.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(0, 4)]))
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.DBox(-2, -2, -1, -1))
    top.shapes(layout.layer(*kit.layer("pSD"))).insert(db.DBox(-2, -2, -1, -1))
    layout.write(str(path))
    assert main(["rules", str(path)]) == 2
    line = one_line(capsys)
    assert "neither horizontal nor vertical" in line
    print(f"rules: a slanted N+ edge exits 2: {line}")


# Spacing beside wide lines

def wide_pair(width=0.4, space=0.24, run=1.01, layer="Metal2"):
    """A wide line 5 um long and a 0.2 um line above it, over a run from the left end."""
    return [metal(layer, 0, 0, 5, width), metal(layer, 0, width + space, run, width + space + 0.2)]


@pytest.mark.parametrize("space, run, status", [
    (0.235, 1.01, "violated"),
    (0.24, 1.01, "holds"),
    (0.235, 0.99, "not applicable"),
    (0.235, 1.0, "not applicable"),
    (0.235, 1.005, "violated"),
])
def test_space_and_run_at_the_limits(tmp_path, space, run, status):
    gds = draw(tmp_path / "pair.gds", *wide_pair(space=space, run=run))
    found = finding(rules.measure(gds), "M2.e")
    assert found.status == status
    if status != "not applicable":
        assert found.margin == pytest.approx(space - 0.24, abs=1e-9)
    print(f"rules: Metal2 space {space} um over a run of {run} um: {found.line()}")


@pytest.mark.parametrize("width, status", [(0.39, "not applicable"), (0.395, "violated")])
def test_width_at_the_limit(tmp_path, width, status):
    gds = draw(tmp_path / "width.gds", *wide_pair(width=width, space=0.235))
    found = finding(rules.measure(gds), "M2.e")
    assert found.status == status
    if status == "not applicable":
        assert found.note == "no Metal2 line wider than 0.39 um"
    print(f"rules: a Metal2 line of {width} um: {found.line()}")


@pytest.mark.parametrize("space, status", [(0.595, "violated"), (0.6, "holds")])
def test_ten_micron_lines(tmp_path, space, status):
    # Set a line 10.01 um wide beside another over a run of 10.01 um
    gds = draw(tmp_path / "ten.gds", metal("Metal3", 0, 0, 20, 10.01),
               metal("Metal3", 0, 10.01 + space, 10.01, 10.01 + space + 0.5))
    measured = rules.measure(gds)
    found = finding(measured, "M3.f")
    assert found.status == status
    assert found.measured == pytest.approx(space)
    assert finding(measured, "M3.e").status == "holds"
    print(f"rules: Metal3 space {space} um beside a 10.01 um line: {found.line()}")


def test_ten_micron_line_on_metal1(tmp_path):
    gds = draw(tmp_path / "ten_m1.gds", metal("Metal1", 0, 0, 20, 10.01), metal("Metal1", 0, 10.6, 10.01, 10.8))
    found = finding(rules.measure(gds), "M1.f")
    assert found.violated and found.measured == pytest.approx(0.59)
    print(f"rules: Metal1 space 0.59 um beside a 10.01 um line: {found.line()}")


@pytest.mark.parametrize("width, space, status", [(0.3, 0.215, "not applicable"), (0.305, 0.215, "violated"),
                                                  (0.305, 0.22, "holds")])
def test_metal1_limits(tmp_path, width, space, status):
    gds = draw(tmp_path / "m1.gds", *wide_pair(width=width, space=space, layer="Metal1"))
    found = finding(rules.measure(gds), "M1.e")
    assert found.status == status
    print(f"rules: Metal1 line of {width} um at {space} um: {found.line()}")


@pytest.mark.parametrize("space, status", [(4.995, "violated"), (5.0, "holds")])
def test_top_metal2(tmp_path, space, status):
    # Set a TopMetal2 line 5.01 um wide beside a 2 um one over 50.01 um, with TopMetal1 drawn too
    gds = draw(tmp_path / "top.gds", metal("TopMetal2", 0, 0, 60, 5.01),
               metal("TopMetal2", 0, 5.01 + space, 50.01, 7.01 + space), metal("TopMetal1", 0, 0, 60, 10))
    found = finding(rules.measure(gds), "TM2.bR")
    assert found.status == status
    assert found.measured == pytest.approx(space)
    print(f"rules: TopMetal2 space {space} um beside a 5.01 um line: {found.line()}")


def test_inductor_is_no_wide_line(tmp_path):
    gds = draw(tmp_path / "inductor.gds", metal("TopMetal2", 0, 0, 60, 5.01), metal("TopMetal2", 0, 6, 50.01, 8),
               [("IND", "drawing", -1, -1, 61, 5.5)])
    found = finding(rules.measure(gds), "TM2.bR")
    assert found.status == "not applicable"
    print(f"rules: a TopMetal2 line under IND: {found.line()}")


def test_top_metals_absent(tmp_path):
    gds = draw(tmp_path / "low.gds", *wide_pair())
    found = finding(rules.measure(gds), "TM2.bR")
    assert found.line() == "TM2.bR on TopMetal2: not applicable: no TopMetal2 line wider than 5 um"
    print(f"rules: no top metal: {found.line()}")


def test_two_wide_lines(tmp_path):
    # Space two wide lines 0.22 um apart, which passes M2.b but not M2.e
    gds = draw(tmp_path / "wide_wide.gds", metal("Metal2", 0, 0, 5, 0.5), metal("Metal2", 0, 0.72, 5, 1.22))
    found = finding(rules.measure(gds), "M2.e")
    assert found.violated and found.measured == pytest.approx(0.22)
    print(f"rules: two wide Metal2 lines at 0.22 um: {found.line()}")


def test_notch_beside_a_wide_arm(tmp_path):
    # Join a wide arm and a narrow arm at one end, 0.2 um apart
    gds = draw(tmp_path / "notch.gds", metal("Metal2", 0, 0, 5, 0.5), metal("Metal2", 0, 0.7, 5, 0.9),
               metal("Metal2", 4.8, 0, 5, 0.9))
    found = finding(rules.measure(gds), "M2.e")
    assert found.violated and found.measured == pytest.approx(0.2)
    print(f"rules: a notch beside a wide arm: {found.line()}")


def test_no_neighbour_is_not_applicable(tmp_path):
    gds = draw(tmp_path / "alone.gds", metal("Metal2", 0, 0, 5, 0.5))
    found = finding(rules.measure(gds), "M2.e")
    assert found.status == "not applicable"
    assert "faces other metal" in found.note
    print(f"rules: a lone wide line: {found.line()}")


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_spaces_in_either_order(tmp_path, worse_first):
    # Space one pair 0.225 um and one 0.235 um apart, the worse one below or above
    low, high = (0.225, 0.235) if worse_first else (0.235, 0.225)
    first = wide_pair(space=low)
    second = [[(name, purpose, left, bottom + 20, right, top + 20) for name, purpose, left, bottom, right, top in group]
              for group in wide_pair(space=high)]
    gds = draw(tmp_path / "two_pairs.gds", *first, *second)
    found = finding(rules.measure(gds), "M2.e")
    assert found.measured == pytest.approx(0.225)
    assert found.place[1] == pytest.approx(0.4 + 0.225 / 2 + (0 if worse_first else 20))
    print(f"rules: the worse of two spaces, it drawn {'first' if worse_first else 'second'}: {found.line()}")


def test_known_gap(tmp_path):
    # Set a wide line 1.234 um from a neighbour over a run of 3 um
    gds = draw(tmp_path / "gap.gds", metal("Metal4", 0, 0, 5, 0.6), metal("Metal4", 1, 1.834, 4, 2.034))
    found = finding(rules.measure(gds), "M4.e")
    assert found.measured == pytest.approx(1.234, abs=1e-9)
    assert found.margin == pytest.approx(1.234 - 0.24, abs=1e-9)
    assert found.place == pytest.approx((2.5, 0.6 + 1.234 / 2))
    print(f"rules: a known gap of 1.234 um: {found.line()}")


# Kit values

def test_tech_file_agrees_with_the_deck():
    # Hold the values read from the PCell tech file to the ones the kit's deck loads
    names = ["LU_b"] + [f"{prefix}_{suffix}{part}" for prefix in ("M1", "Mn") for suffix in ("e", "f")
                        for part in ("", "_w", "_cr")]
    for name in names:
        assert kit.rule(name) == kit.deck_rule(name), name
    print(f"rules: {len(names)} values of the tech file agree with the DRC deck's")


# Command line

def test_clean_layout_exits_0_and_writes_the_report(tmp_path, capsys):
    gds = draw(tmp_path / "clean.gds", tie(-1, -1, 0, 0), n_plus(1, 1, 5, 5), *wide_pair(space=0.3))
    report = tmp_path / "out" / "rules.json"
    assert main(["rules", gds, "--cell", CELL, "-o", str(report)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"rules: {CELL} holds every rule"
    assert len([line for line in lines if re.match(r"rules: \S+ on \w+: ", line)]) == 1 + len(rules.spacing_rules())
    written = json.loads(report.read_text())
    assert written["violated"] == []
    entry = next(entry for entry in written["rules"] if entry["rule"] == "M2.e")
    assert entry["status"] == "holds" and entry["margin_um"] == pytest.approx(0.06)
    print(f"rules: a clean layout exits 0 and writes {report.name}")


def test_violation_exits_3_and_still_writes(tmp_path, capsys):
    gds = draw(tmp_path / "dirty.gds", tie(-1, -1, 0, 0), n_plus(1, 1, 5, 5), *wide_pair(space=0.235))
    report = tmp_path / "rules.json"
    assert main(["rules", gds, "-o", str(report)]) == 3
    out = capsys.readouterr().out
    assert "rules: M2.e on Metal2: violated, worst margin -0.005 um" in out
    assert out.splitlines()[-1] == f"rules: {CELL} violates 1 of the rules: M2.e on Metal2"
    assert json.loads(report.read_text())["violated"] == ["M2.e"]
    print("rules: a violation exits 3 and lists the rule")


def test_missing_layout(tmp_path, capsys):
    assert main(["rules", str(tmp_path / "none.gds"), "-o", str(tmp_path / "rules.json")]) == 2
    line = one_line(capsys)
    assert line.startswith("ditto-rung rules: ") and "none.gds" in line
    assert not (tmp_path / "rules.json").exists()
    print(f"rules: a missing layout exits 2: {line}")


def test_unreadable_layout(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03\x00\x1c\x01\x02garbled")
    assert main(["rules", str(path)]) == 2
    line = one_line(capsys)
    assert "garbled.gds: not a readable layout" in line
    print(f"rules: a garbled layout exits 2: {line}")


def test_no_such_cell(tmp_path, capsys):
    gds = draw(tmp_path / "cell.gds", *wide_pair())
    assert main(["rules", gds, "--cell", "rung_dac8"]) == 2
    line = one_line(capsys)
    assert "has no cell named rung_dac8" in line
    print(f"rules: a missing cell exits 2: {line}")


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = tmp_path / "tops.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    assert main(["rules", str(path)]) == 2
    line = one_line(capsys)
    assert "name one with --cell" in line
    print(f"rules: two top cells without --cell exit 2: {line}")


def test_output_on_the_layout_is_refused(tmp_path, capsys):
    gds = draw(tmp_path / "self.gds", *wide_pair())
    before = (tmp_path / "self.gds").read_bytes()
    assert main(["rules", gds, "-o", gds]) == 2
    assert (tmp_path / "self.gds").read_bytes() == before
    print(f"rules: -o on the layout exits 2: {one_line(capsys)}")


@pytest.mark.parametrize("name", ["pSD", "Metal3"])
def test_layer_missing_from_the_kit(tmp_path, capsys, monkeypatch, name):
    # Copy the kit's layer properties without the layer and point the kit at the copy
    text = kit.layer_file().read_text(encoding="utf-8")
    copy = tmp_path / "sg13g2.lyp"
    kept = [entry for entry in text.split("<properties>") if f"<name>{name}.drawing</name>" not in entry]
    assert len(kept) < len(text.split("<properties>")), f"{name}.drawing is not in the layer file"
    copy.write_text("<properties>".join(kept), encoding="utf-8")
    monkeypatch.setattr(kit, "layer_file", lambda: copy)
    gds = draw(tmp_path / "layers.gds", metal("Metal1", 0, 0, 1, 1))
    assert main(["rules", gds]) == 1
    line = one_line(capsys)
    assert f"no layer {name}.drawing" in line
    print(f"rules: a kit without {name} exits 1: {line}")


def test_rule_missing_from_the_deck(tmp_path, capsys, monkeypatch):
    rules_json = json.loads(kit.deck_rule_file().read_text(encoding="utf-8"))
    del rules_json["drc_rules"]["TM2_bR"]
    copy = tmp_path / "rules.json"
    copy.write_text(json.dumps(rules_json), encoding="utf-8")
    monkeypatch.setattr(kit, "deck_rule_file", lambda: copy)
    gds = draw(tmp_path / "deck.gds", *wide_pair())
    assert main(["rules", gds]) == 1
    line = one_line(capsys)
    assert "no rule named TM2_bR" in line
    print(f"rules: a deck without TM2_bR exits 1: {line}")


def test_garbled_deck_rules(tmp_path, capsys, monkeypatch):
    copy = tmp_path / "rules.json"
    copy.write_text('{"drc_rules": {"TM2_bR": 5.0,', encoding="utf-8")
    monkeypatch.setattr(kit, "deck_rule_file", lambda: copy)
    gds = draw(tmp_path / "deck.gds", *wide_pair())
    assert main(["rules", gds]) == 1
    line = one_line(capsys)
    assert "not a DRC rule file" in line
    print(f"rules: a garbled deck rule file exits 1: {line}")


def test_committed_ladder_holds(ladder_views, capsys):
    _, gds, _ = ladder_views
    status = main(["rules", str(gds), "--cell", "rung_ladder8"])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "rules: LU.b on Activ: worst margin" in out
    print("rules: the committed ladder holds every rule")


@pytest.mark.parametrize("cell, lines", [("rung_bias", ["LU.b on Activ"]),
                                         ("rung_gate", ["LU.b on Activ", "M3.e on Metal3"])])
def test_committed_blocks_hold(report_path, tmp_path, capsys, cell, lines):
    gds = tmp_path / f"{cell}.gds"
    assert main(["layout", str(report_path), "--cell", cell, "-o", str(gds)]) == 0
    status = main(["rules", str(gds), "--cell", cell])
    out = capsys.readouterr().out
    assert status == 0, out
    for line in lines:
        assert f"rules: {line}: worst margin" in out
    print(f"rules: the committed {cell} holds every rule")

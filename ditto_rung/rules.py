"""Own rule measurements."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import files, kit
from .reach import NOISE, corners, farthest_point
from .design import DesignError

__all__ = [
    "RulesError",
    "NOISE",
    "RUN_STEP",
    "Finding",
    "Measurement",
    "SpacingRule",
    "spacing_rules",
    "farthest_point",
    "latch_up",
    "wide_spacing",
    "measure",
    "to_json",
]


class RulesError(DesignError):
    """The layout is missing or unreadable, lacks the cell, or holds shapes that cannot be measured."""


# Count a parallel run from this far past the rule's run, as the kit's deck does
RUN_STEP = 0.001


@dataclass(frozen=True)
class Finding:
    """The worst case of one rule on one layer, lengths in um.

    measured is the farthest distance from a tie (LU.b) or the least space (the spacing rules),
    and margin is how far it stays inside the rule, negative where the rule is violated. Both
    are None where the rule has nothing to judge, or where no tie exists at all.
    """

    rule: str
    layer: str
    required: float
    measured: float | None
    margin: float | None
    place: tuple[float, float] | None
    violated: bool
    note: str

    @property
    def status(self) -> str:
        if self.violated:
            return "violated"
        return "holds" if self.margin is not None else "not applicable"

    def line(self) -> str:
        """The finding on one line, without the command's prefix."""
        head = f"{self.rule} on {self.layer}"
        if self.margin is None:
            return f"{head}: {'violated,' if self.violated else 'not applicable:'} {self.note}"
        x, y = self.place
        verdict = "violated, worst margin" if self.violated else "worst margin"
        return f"{head}: {verdict} {_number(self.margin)} um at ({_number(x)}, {_number(y)}), {self.note}"


@dataclass(frozen=True)
class Measurement:
    """Every finding of one cell."""

    gds: str
    cell: str
    findings: tuple[Finding, ...]

    @property
    def violated(self) -> list[Finding]:
        return [finding for finding in self.findings if finding.violated]


def _number(value: float) -> str:
    """A length in um to the nanometre, never as -0.000."""
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _klayout():
    try:
        import klayout.db as db
    except ImportError as e:
        raise kit.KitError(f"cannot import klayout.db: {e}") from None
    return db


def _read(gds: str, cell_name: str | None):
    """Read a layout and find the cell by name, or its one top cell."""
    _klayout()
    layout = files.read_layout(gds, RulesError)

    # Take the named cell, or the only top cell
    tops = sorted(top.name for top in layout.top_cells())
    if cell_name is None:
        if len(tops) != 1:
            raise RulesError(f"{gds}: has {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RulesError(f"{gds}: has no cell named {cell_name} (its top cells: {', '.join(tops) or 'none'})")
    return layout, cell


def _boxes(region, dbu: float, what: str, gds: str) -> list[tuple[float, float, float, float]]:
    """Cut merged Manhattan polygons into boxes (left, bottom, right, top) in um."""
    db = _klayout()
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            box = part.bbox()
            if not part.is_box():
                raise RulesError(f"{gds}: the {what} near ({_number(box.left * dbu)}, {_number(box.bottom * dbu)}) "
                                 f"has an edge that is neither horizontal nor vertical, and LU.b is measured "
                                 f"on Manhattan shapes only")
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return boxes


# Latch-up reach

def latch_up(layout, cell, gds: str) -> Finding:
    """LU.b: every point of N+ Activ outside an n-well within the rule's reach of a substrate tie.

    N+ Activ is Activ without pSD or nSD.block, outside NWell and PWell.block, gate channels
    included. A substrate tie is Activ under pSD outside NWell and PWell.block. Both follow the
    kit's deck (nact_fet and ptap).
    """
    reach = kit.rule("LU_b")
    dbu = layout.dbu
    activ = kit.region(layout, cell, "Activ")
    implant = kit.region(layout, cell, "pSD")
    outside = kit.region(layout, cell, "NWell") + kit.region(layout, cell, "PWell", "block")
    n_plus = (activ - implant - kit.region(layout, cell, "nSD", "block") - outside).merged()
    ties = ((activ & implant) - outside).merged()

    # Leave a cell without N+ Activ to the other rules
    if n_plus.is_empty():
        return Finding("LU.b", "Activ", reach, None, None, None, False, "no N+ Activ outside an n-well")
    areas = _boxes(n_plus, dbu, "N+ Activ", gds)
    if ties.is_empty():
        x, y = corners(areas[0])[0]
        return Finding("LU.b", "Activ", reach, None, None, (x, y), True,
                       f"no substrate tie in the cell, for the N+ Activ at ({_number(x)}, {_number(y)})")

    # Find the farthest point and hold it to the reach
    farthest, place = farthest_point(areas, _boxes(ties, dbu, "substrate tie", gds))
    margin = reach - farthest
    note = f"{_number(farthest)} um from the nearest substrate tie, {reach:g} um allowed"
    return Finding("LU.b", "Activ", reach, farthest, margin, place, margin < -NOISE, note)


# Spacing beside wide lines

@dataclass(frozen=True)
class SpacingRule:
    """Space beside a line wider than width over a parallel run above run, lengths in um."""

    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: str | None = None


def spacing_rules() -> list[SpacingRule]:
    """The wide-line spacing rules of Metal1 to Metal5 and TopMetal2, bottom up.

    Metal1 and Metal2 to Metal5 take M1_e, M1_f, Mn_e and Mn_f with their _w and _cr values from
    the PCell tech file. TopMetal2 takes TM2_bR from the DRC deck's rule values, since the tech
    file lacks it, and leaves inductors (IND) out of its wide lines as the deck does.
    """
    found = []
    for suffix in ("e", "f"):
        found.append(SpacingRule(f"M1.{suffix}", "Metal1", kit.rule(f"M1_{suffix}"),
                                 kit.rule(f"M1_{suffix}_w"), kit.rule(f"M1_{suffix}_cr")))
    for number in range(2, 6):
        for suffix in ("e", "f"):
            found.append(SpacingRule(f"M{number}.{suffix}", f"Metal{number}", kit.rule(f"Mn_{suffix}"),
                                     kit.rule(f"Mn_{suffix}_w"), kit.rule(f"Mn_{suffix}_cr")))
    found.append(SpacingRule("TM2.bR", "TopMetal2", kit.deck_rule("TM2_bR"), kit.deck_rule("TM2_bR_w"),
                             kit.deck_rule("TM2_bR_cr"), exclude="IND"))
    return found


def _gap_centre(pair, dbu: float) -> tuple[float, float]:
    """The middle of the gap between the two edges of a pair, in um."""
    first, second = pair.first, pair.second

    # Take the middle of the overlap of two parallel edges
    if first.dx == 0 and second.dx == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        if low <= high:
            return (first.x1 + second.x1) / 2 * dbu, (low + high) / 2 * dbu
    if first.dy == 0 and second.dy == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        if low <= high:
            return (low + high) / 2 * dbu, (first.y1 + second.y1) / 2 * dbu

    # Take the middle of the box around both edges otherwise
    box = pair.bbox()
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


def _spacing(layout, cell, rule: SpacingRule) -> Finding:
    """The least space beside the rule's wide lines over a long enough run."""
    db = _klayout()
    dbu = layout.dbu
    metal = kit.region(layout, cell, rule.layer)
    lines = metal - kit.region(layout, cell, rule.exclude) if rule.exclude else metal

    # Keep the parts of lines wider than the rule's width, as the deck does: shrinking each
    # side by half the width removes a line of that width or less, and growing it back
    # restores the rest
    half = round(rule.width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(rule.name, rule.layer, rule.space, None, None, None, False,
                       f"no {rule.layer} line wider than {rule.width:g} um")

    # Check the layer's edges against the wide lines' outline alone. KLayout's polygon check
    # of the layer against its own wide part, which the deck runs, lets a wide line's edge
    # shield itself and so passes two wide lines at any space; the cut where a wide part meets
    # a narrow one lies inside the metal and is no edge to space from.
    outline = wide.edges() & metal.edges()
    edges = metal.edges()
    required = round(rule.space / dbu)
    run = round((rule.run + RUN_STEP) / dbu)

    # Widen the search from just past the rule until a pair turns up or the cell is spanned,
    # since a pair nearer than the search distance turns up at every wider one
    box = cell.bbox()
    span = box.width() + box.height()
    search = required + 1
    while True:
        pairs = edges.separation_check(outline, search, True, db.Edges.Euclidian, None, run, None)
        if not pairs.is_empty() or search > span:
            break
        search *= 2
    if pairs.is_empty():
        return Finding(rule.name, rule.layer, rule.space, None, None, None, False,
                       f"no {rule.layer} line wider than {rule.width:g} um faces other metal "
                       f"over a run above {rule.run:g} um")

    # Take the nearest pair, the lowest and then leftmost of equals
    nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().bottom, pair.bbox().left))
    space = nearest.distance() * dbu
    violated = nearest.distance() < required
    note = (f"space {_number(space)} um, {rule.space:g} um required beside a line wider than "
            f"{rule.width:g} um over a run above {rule.run:g} um")
    return Finding(rule.name, rule.layer, rule.space, space, space - rule.space, _gap_centre(nearest, dbu),
                   violated, note)


def wide_spacing(layout, cell) -> list[Finding]:
    """The wide-line spacing findings of every metal, bottom up."""
    return [_spacing(layout, cell, rule) for rule in spacing_rules()]


def measure(gds: str | Path, cell_name: str | None = None) -> Measurement:
    """Measure LU.b and the wide-line spacing rules on one cell of a layout."""
    gds = str(gds)
    layout, cell = _read(gds, cell_name)
    findings = [latch_up(layout, cell, gds), *wide_spacing(layout, cell)]
    return Measurement(gds, cell.name, tuple(findings))


def to_json(measurement: Measurement, command: str) -> str:
    """The findings as a JSON report, lengths in um."""
    def rounded(value):
        return None if value is None else round(value, 6)

    entries = []
    for finding in measurement.findings:
        x, y = finding.place if finding.place else (None, None)
        entries.append({"rule": finding.rule, "layer": finding.layer, "status": finding.status,
                        "required_um": finding.required, "measured_um": rounded(finding.measured),
                        "margin_um": rounded(finding.margin), "x_um": rounded(x), "y_um": rounded(y),
                        "note": finding.note})
    report = {"command": command, "layout": measurement.gds, "cell": measurement.cell,
              "violated": [finding.rule for finding in measurement.violated], "rules": entries}
    return json.dumps(report, indent=2) + "\n"

"""Own rule measurements."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from . import files, kit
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


# Treat distances within a thousandth of a nanometre as equal
NOISE = 1e-6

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


def _region(layout, cell, name: str, purpose: str = "drawing"):
    """The merged shapes of one kit layer in the cell and every cell under it, in the cell's coordinates."""
    db = _klayout()
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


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

def _distance(x: float, y: float, box) -> float:
    """Distance from a point to a box, zero inside it."""
    left, bottom, right, top = box
    return math.hypot(max(left - x, 0.0, x - right), max(bottom - y, 0.0, y - top))


def _gap(first, second) -> float:
    """Least distance between two boxes, zero where they touch or overlap."""
    dx = max(second[0] - first[2], 0.0, first[0] - second[2])
    dy = max(second[1] - first[3], 0.0, first[1] - second[3])
    return math.hypot(dx, dy)


def _corners(box) -> list[tuple[float, float]]:
    left, bottom, right, top = box
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def _nearby(box, ties) -> list:
    """The ties that can be the nearest one to some point of the box.

    No point of the box lies farther from a tie than the box's farthest corner does, so a tie
    whose gap to the box exceeds that bound for some other tie is never the nearest.
    """
    bound = math.inf
    ordered = sorted(ties, key=lambda tie: _gap(box, tie))
    for tie in ordered:
        if _gap(box, tie) > bound:
            break
        bound = min(bound, max(_distance(x, y, tie) for x, y in _corners(box)))
    return [tie for tie in ordered if _gap(box, tie) <= bound + NOISE]


def _square_distance(part, tie):
    """A tie's squared distance over a part that no tie edge crosses, as coefficients of x^2, y^2, x, y and 1.

    Over such a part the distance runs to one corner of the tie, or to one side, or is zero inside
    it. None stands for the zero.
    """
    left, bottom, right, top = tie
    x = left if part[2] <= left else right if part[0] >= right else None
    y = bottom if part[3] <= bottom else top if part[1] >= top else None
    if x is None and y is None:
        return None
    coefficients = [0.0, 0.0, 0.0, 0.0, 0.0]
    if x is not None:
        coefficients[0], coefficients[2], coefficients[4] = 1.0, -2 * x, x * x
    if y is not None:
        coefficients[1], coefficients[3] = 1.0, -2 * y
        coefficients[4] += y * y
    return tuple(coefficients)


def _along(coefficients, origin, direction):
    """A quadratic in x and y taken along a line origin + t direction, as coefficients of t^2, t and 1."""
    a, b, c, d, e = coefficients
    x, y = origin
    u, v = direction
    return (a * u * u + b * v * v,
            2 * a * x * u + 2 * b * y * v + c * u + d * v,
            a * x * x + b * y * y + c * x + d * y + e)


def _roots(a: float, b: float, c: float) -> list[float]:
    """The real roots of a t^2 + b t + c."""
    scale = max(abs(a), abs(b), abs(c))
    if scale == 0:
        return []
    if abs(a) <= 1e-12 * scale:
        return [] if abs(b) <= 1e-12 * scale else [-c / b]
    discriminant = b * b - 4 * a * c

    # Take a double root where rounding pushes a touching pair just below zero
    if discriminant < 0:
        if discriminant < -1e-12 * (b * b + abs(4 * a * c)):
            return []
        discriminant = 0.0
    root = math.sqrt(discriminant)
    q = -0.5 * (b + math.copysign(root, b))
    found = [q / a]
    if q != 0:
        found.append(c / q)
    return found


def _difference(first, second):
    return tuple(p - q for p, q in zip(first, second))


def _lines(difference) -> list[tuple[tuple[float, float], tuple[float, float]]]:
    """The lines, as a point and a unit direction, where a difference of two squared distances is zero.

    The set is a line for two corners or two parallel sides, and two crossing lines for a
    vertical and a horizontal side. For a corner and a side it is a parabola, given as no lines.
    """
    a, b, c, d, e = difference
    if a == 0 and b == 0:
        norm = c * c + d * d
        if norm == 0:
            return []
        length = math.sqrt(norm)
        return [((-c * e / norm, -d * e / norm), (-d / length, c / length))]
    if a == -b:
        x, y = -c / (2 * a), d / (2 * a)
        half = math.sqrt(0.5)
        return [((x, y), (half, half)), ((x, y), (half, -half))]
    return []


def _candidates(part, pieces) -> list[tuple[float, float]]:
    """The points of a part where the distance to the nearest of the pieces can peak.

    A distance to one side or corner has no peak inside the part nor along its edges, so the
    farthest point is a corner of the part, a point of an edge where two pieces are equally far,
    or an inside point where three are.
    """
    left, bottom, right, top = part
    points = _corners(part)

    # Try each edge of the part where two pieces meet
    edges = [((left, bottom), (1.0, 0.0), right - left), ((left, top), (1.0, 0.0), right - left),
             ((left, bottom), (0.0, 1.0), top - bottom), ((right, bottom), (0.0, 1.0), top - bottom)]
    for first, second in combinations(pieces, 2):
        difference = _difference(first, second)
        for origin, direction, length in edges:
            for t in _roots(*_along(difference, origin, direction)):
                if -NOISE <= t <= length + NOISE:
                    t = min(max(t, 0.0), length)
                    points.append((origin[0] + t * direction[0], origin[1] + t * direction[1]))

    # Try each inside point where three pieces meet, along the lines where two of them meet
    for trio in combinations(pieces, 3):
        for i, j, k in ((0, 1, 2), (0, 2, 1), (1, 2, 0)):
            lines = _lines(_difference(trio[i], trio[j]))
            if lines:
                break
        else:
            continue
        difference = _difference(trio[i], trio[k])
        for origin, direction in lines:
            for t in _roots(*_along(difference, origin, direction)):
                x, y = origin[0] + t * direction[0], origin[1] + t * direction[1]
                if left - NOISE <= x <= right + NOISE and bottom - NOISE <= y <= top + NOISE:
                    points.append((min(max(x, left), right), min(max(y, bottom), top)))
    return points


def _split(box, ties) -> list[tuple[float, float, float, float]]:
    """Cut a box along every tie edge that crosses it."""
    left, bottom, right, top = box
    xs = sorted({left, right, *(x for tie in ties for x in (tie[0], tie[2]) if left < x < right)})
    ys = sorted({bottom, top, *(y for tie in ties for y in (tie[1], tie[3]) if bottom < y < top)})
    return [(x0, y0, x1, y1) for x0, x1 in zip(xs, xs[1:]) for y0, y1 in zip(ys, ys[1:])]


def farthest_point(areas, ties) -> tuple[float, tuple[float, float]] | None:
    """The largest distance from any point of the areas to its nearest tie, and that point.

    Areas and ties are boxes (left, bottom, right, top) in um. The result is exact up to
    rounding, and None where there is no area or no tie.
    """
    if not areas or not ties:
        return None
    farthest, place = -1.0, None
    for area in areas:
        near = _nearby(area, ties)

        # Cut the area where a tie's nearest corner or side changes, and bound each part again
        for part in _split(area, near):
            close = _nearby(part, near)
            pieces = [_square_distance(part, tie) for tie in close]
            if any(piece is None for piece in pieces):
                continue
            for x, y in _candidates(part, list(dict.fromkeys(pieces))):
                reach = min(_distance(x, y, tie) for tie in close)
                if reach > farthest + NOISE:
                    farthest, place = reach, (float(x), float(y))
    if place is None:
        return 0.0, _corners(areas[0])[0]
    return farthest, place


def latch_up(layout, cell, gds: str) -> Finding:
    """LU.b: every point of N+ Activ outside an n-well within the rule's reach of a substrate tie.

    N+ Activ is Activ without pSD or nSD.block, outside NWell and PWell.block, gate channels
    included. A substrate tie is Activ under pSD outside NWell and PWell.block. Both follow the
    kit's deck (nact_fet and ptap).
    """
    reach = kit.rule("LU_b")
    dbu = layout.dbu
    activ = _region(layout, cell, "Activ")
    implant = _region(layout, cell, "pSD")
    outside = _region(layout, cell, "NWell") + _region(layout, cell, "PWell", "block")
    n_plus = (activ - implant - _region(layout, cell, "nSD", "block") - outside).merged()
    ties = ((activ & implant) - outside).merged()

    # Leave a cell without N+ Activ to the other rules
    if n_plus.is_empty():
        return Finding("LU.b", "Activ", reach, None, None, None, False, "no N+ Activ outside an n-well")
    areas = _boxes(n_plus, dbu, "N+ Activ", gds)
    if ties.is_empty():
        x, y = _corners(areas[0])[0]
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
    metal = _region(layout, cell, rule.layer)
    lines = metal - _region(layout, cell, rule.exclude) if rule.exclude else metal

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

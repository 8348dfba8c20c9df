"""Latch-up reach."""

from __future__ import annotations

import math
from itertools import combinations

__all__ = ["NOISE", "corners", "nearby", "farthest_point"]

# Treat distances within a thousandth of a nanometre as equal
NOISE = 1e-6


def _distance(x: float, y: float, box) -> float:
    """Distance from a point to a box, zero inside it."""
    left, bottom, right, top = box
    return math.hypot(max(left - x, 0.0, x - right), max(bottom - y, 0.0, y - top))


def _gap(first, second) -> float:
    """Least distance between two boxes, zero where they touch or overlap."""
    dx = max(second[0] - first[2], 0.0, first[0] - second[2])
    dy = max(second[1] - first[3], 0.0, first[1] - second[3])
    return math.hypot(dx, dy)


def corners(box) -> list[tuple[float, float]]:
    left, bottom, right, top = box
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def nearby(box, ties) -> list:
    """The ties that can be the nearest one to some point of the box.

    No point of the box lies farther from a tie than the box's farthest corner does, so a tie
    whose gap to the box exceeds that bound for some other tie is never the nearest.
    """
    bound = math.inf
    ordered = sorted(ties, key=lambda tie: _gap(box, tie))
    for tie in ordered:
        if _gap(box, tie) > bound:
            break
        bound = min(bound, max(_distance(x, y, tie) for x, y in corners(box)))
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
    points = corners(part)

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
        near = nearby(area, ties)

        # Cut the area where a tie's nearest corner or side changes, and bound each part again
        for part in _split(area, near):
            close = nearby(part, near)
            pieces = [_square_distance(part, tie) for tie in close]
            if any(piece is None for piece in pieces):
                continue
            for x, y in _candidates(part, list(dict.fromkeys(pieces))):
                reach = min(_distance(x, y, tie) for tie in close)
                if reach > farthest + NOISE:
                    farthest, place = reach, (float(x), float(y))
    if place is None:
        return 0.0, corners(areas[0])[0]
    return farthest, place

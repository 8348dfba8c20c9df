"""Bench figures for post scripts."""

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError

__all__ = [
    "FigureError",
    "Shares",
    "read_figures",
    "read_run_figures",
    "read_trace",
    "cut_trace",
    "hand_prediction",
    "hand_supply",
    "hand_error_pct",
    "settle_time",
    "settled_shares",
    "GateTargets",
    "gate_targets",
    "line_settle_time",
]

# Name the log that signoff keeps of each deck run
RUN_LOG = "run.log"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
ASSIGNMENT = re.compile(r"\s*=\s*(\S+)\s*$")


class FigureError(DesignError):
    """A bench figure, trace or hand prediction is missing, garbled or out of range."""


@dataclass(frozen=True)
class Shares:
    """Settled currents as shares of the operating point current, in percent."""

    shares: dict[str, float]
    least_case: str
    least_pct: float


def finite(value, what: str) -> float:
    """A finite float, or a FigureError that names what it was meant to be."""
    if isinstance(value, bool):
        raise FigureError(f"{what} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise FigureError(f"{what} is {value!r}, not a finite number")
    return number


def read_figures(text: str, names, optional=()) -> dict[str, float]:
    """The "name = number" figures of a run's text, for every name in names and any found in optional.

    A line whose first word is one of these names must assign it one finite number, once.
    """
    required = tuple(names)
    known = set(required) | set(optional)
    found: dict[str, float] = {}

    # Parse each line that starts with a known name
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        head = NAME.match(stripped)
        if head is None or head.group(0) not in known:
            continue
        name = head.group(0)
        value = ASSIGNMENT.match(stripped[head.end():])
        if value is None:
            raise FigureError(f"line {number} names figure {name} but gives no single value: {stripped!r}")
        if name in found:
            raise FigureError(f"line {number} gives figure {name} a second time")
        found[name] = finite(value.group(1), f"figure {name} on line {number}")

    # Refuse a run that left out a required figure
    missing = [name for name in required if name not in found]
    if missing:
        raise FigureError(f"the run printed no {', '.join(missing)}")
    return found


def run_folder(folder) -> Path:
    """The run folder that signoff names, which must exist."""
    if folder is None or str(folder) == "":
        raise FigureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(folder)
    if not path.is_dir():
        raise FigureError(f"run folder {path} does not exist")
    return path


def read_run_figures(folder, names, optional=()) -> dict[str, float]:
    """The figures that a deck printed into the run log of its folder."""
    path = run_folder(folder) / RUN_LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        return read_figures(text, names, optional)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None


def check_trace(times, values) -> tuple[list[float], list[float]]:
    """Both columns of a trace as floats, refused unless finite, of equal length and in time order."""
    times = [finite(t, f"time {k}") for k, t in enumerate(times)]
    values = [finite(v, f"value {k}") for k, v in enumerate(values)]
    if not times:
        raise FigureError("the trace is empty")
    if len(times) != len(values):
        raise FigureError(f"the trace has {len(times)} times but {len(values)} values")
    for k in range(1, len(times)):
        if times[k] < times[k - 1]:
            raise FigureError(f"the trace goes back in time at point {k} ({times[k]:g} after {times[k - 1]:g})")
    return times, values


def read_trace(path, column: str) -> tuple[list[float], list[float]]:
    """Time and one named vector of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FigureError(f"cannot read trace {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise FigureError(f"trace {path} is not text") from None
    if not lines:
        raise FigureError(f"trace {path} is empty")

    # Find the column under its header
    header = lines[0]
    if column not in header:
        raise FigureError(f"trace {path} has no column {column} (header {' '.join(header)})")
    where = header.index(column)

    # Read every row whole
    times, values = [], []
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise FigureError(f"trace {path} line {number} has {len(row)} fields, not {len(header)}")
        times.append(finite(row[0], f"time on line {number} of {path}"))
        values.append(finite(row[where], f"{column} on line {number} of {path}"))
    try:
        return check_trace(times, values)
    except FigureError as error:
        raise FigureError(f"trace {path}: {error}") from None


def interpolate(times, values, at: float) -> float:
    """The trace's value at a time inside it, linear between points; the last of equal times wins."""
    low, high = 0, len(times) - 1
    if at >= times[high]:
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def cut_trace(times, values, end: float) -> tuple[list[float], list[float]]:
    """The part of a trace up to end, closed by a point interpolated at end."""
    times, values = check_trace(times, values)
    end = finite(end, "the end of the cut")
    if not times[0] <= end <= times[-1]:
        raise FigureError(f"the cut at {end:g} lies outside the trace, {times[0]:g} to {times[-1]:g}")
    kept = [k for k, t in enumerate(times) if t < end]
    return [times[k] for k in kept] + [end], [values[k] for k in kept] + [interpolate(times, values, end)]


def hand_error_pct(measured, predicted) -> float:
    """The magnitude of measured minus predicted, in percent of predicted."""
    measured = finite(measured, "the measured value")
    predicted = finite(predicted, "the predicted value")
    if predicted <= 0:
        raise FigureError(f"the predicted value {predicted:g} is not positive")
    if measured <= 0:
        raise FigureError(f"the measured value {measured:g} is not positive")
    return abs(measured - predicted) / predicted * 100


def settle_time(times, values, target, band_fraction, start) -> float:
    """The time after start from which the trace stays within target * (1 +- band_fraction) to its end.

    A trace outside the band at its end gives the whole window, end - start, so that it fails.
    A trace that leaves the band and enters it again counts from its last entry, found by linear
    interpolation between the points on either side of the band edge.
    """
    times, values = check_trace(times, values)
    target = finite(target, "the target")
    band_fraction = finite(band_fraction, "the band fraction")
    start = finite(start, "the start")
    if target == 0:
        raise FigureError("the target is zero, so the band has no width")
    if not 0 < band_fraction < 1:
        raise FigureError(f"the band fraction {band_fraction:g} is not between 0 and 1")
    if not times[0] <= start < times[-1]:
        raise FigureError(f"the start {start:g} lies outside the trace, {times[0]:g} to {times[-1]:g}")

    # Open the window with a point at start
    kept = [k for k, t in enumerate(times) if t > start]
    window_times = [start] + [times[k] for k in kept]
    window_values = [interpolate(times, values, start)] + [values[k] for k in kept]
    width = abs(target) * band_fraction
    lower, upper = target - width, target + width

    def inside(value: float) -> bool:
        return lower <= value <= upper

    # Give the whole window to a trace that ends outside
    length = window_times[-1] - start
    if not inside(window_values[-1]):
        return length

    # Find the last point outside the band
    last = len(window_values) - 1
    while last >= 0 and inside(window_values[last]):
        last -= 1
    if last < 0:
        return 0.0

    # Place the last entry on the band edge it crossed
    before, after = window_values[last], window_values[last + 1]
    edge = upper if before > upper else lower
    fraction = (edge - before) / (after - before)
    entry = window_times[last] + fraction * (window_times[last + 1] - window_times[last])
    return entry - start


def settled_shares(reference, settled: dict) -> Shares:
    """Each settled current in percent of the reference current, and the least of them.

    The first case in order wins a tie.
    """
    reference = finite(reference, "the reference current")
    if reference <= 0:
        raise FigureError(f"the reference current {reference:g} is not positive")
    if not settled:
        raise FigureError("there are no settled currents to share")
    shares = {case: finite(current, f"the settled current of {case}") / reference * 100
              for case, current in settled.items()}
    least_case = min(shares, key=shares.get)
    return Shares(shares, least_case, shares[least_case])


def _bench_point(report_path, corner: str) -> tuple[Path, dict, dict]:
    """The reference section and one corner's bench entry of a sizing report."""
    path, report = _read_report(report_path)

    # Walk to the corner's bench entry
    reference = report.get("reference")
    if not isinstance(reference, dict):
        raise FigureError(f"sizing report {path} has no reference section")
    bench = reference.get("bench")
    if not isinstance(bench, dict):
        raise FigureError(f"sizing report {path} has no reference.bench section")
    if not corner:
        raise FigureError("no corner is named (SIGNOFF_CORNER is not set)")
    if corner not in bench:
        raise FigureError(f"sizing report {path} has no hand model at corner {corner} "
                          f"(it has {', '.join(sorted(bench)) or 'none'})")
    point = bench[corner]
    if not isinstance(point, dict):
        raise FigureError(f"sizing report {path} gives no reference.bench.{corner} entry")
    return path, reference, point


def hand_supply(report_path, corner: str) -> float:
    """The supply in V that the hand model's bench entry at a corner was solved at."""
    path, _, point = _bench_point(report_path, corner)
    if "vdd" not in point:
        raise FigureError(f"sizing report {path} gives no reference.bench.{corner}.vdd")
    vdd = finite(point["vdd"], f"reference.bench.{corner}.vdd")
    if vdd <= 0:
        raise FigureError(f"reference.bench.{corner}.vdd is {vdd:g}, not positive")
    return vdd


def hand_prediction(report_path, corner: str) -> tuple[float, float]:
    """The hand model's bench Ir in uA at a corner, and the iref voltage it holds, from a sizing report."""
    path, reference, point = _bench_point(report_path, corner)
    if "ir_ua" not in point:
        raise FigureError(f"sizing report {path} gives no reference.bench.{corner}.ir_ua")
    if "bench_iref_v" not in reference:
        raise FigureError(f"sizing report {path} gives no reference.bench_iref_v")

    # Read both values as positive numbers
    ir_ua = finite(point["ir_ua"], f"reference.bench.{corner}.ir_ua")
    iref_v = finite(reference["bench_iref_v"], "reference.bench_iref_v")
    if ir_ua <= 0:
        raise FigureError(f"reference.bench.{corner}.ir_ua is {ir_ua:g}, not positive")
    return ir_ua, iref_v


@dataclass(frozen=True)
class GateTargets:
    """What the gate bench is judged against, from the sizing report."""

    v_hold: float
    tolerance_mv: float
    level_v: float | None  # the driver's hand model, at the specification's corners and the fit's
    line_v: float | None  # the ladder's fixed-overdrive gate line, likewise


def _read_report(report_path) -> tuple[Path, dict]:
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise FigureError(f"cannot read sizing report {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise FigureError(f"sizing report {path} is not text") from None
    except (ValueError, RecursionError) as error:
        raise FigureError(f"sizing report {path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise FigureError(f"sizing report {path} is not a JSON object")
    return path, report


def gate_targets(report_path, corner: str) -> GateTargets:
    """The hold potential, the line's tolerance and, where the report models the corner, its level."""
    path, report = _read_report(report_path)
    gate = report.get("gate")
    if not isinstance(gate, dict):
        raise FigureError(f"sizing report {path} has no gate section")
    if not corner:
        raise FigureError("no corner is named (SIGNOFF_CORNER is not set)")
    v_hold = finite(_value(path, report, "v_hold", "v_hold"), "v_hold")
    tolerance_mv = finite(_value(path, gate, "tolerance_mv", "gate.tolerance_mv"), "gate.tolerance_mv")
    if tolerance_mv <= 0:
        raise FigureError(f"gate.tolerance_mv is {tolerance_mv:g}, not positive")

    # Take the level from the hand model of this corner, or of the bench points at a crossing
    level_v = line_v = None
    for section in ("hand", "bench"):
        points = gate.get(section)
        if not isinstance(points, dict):
            raise FigureError(f"sizing report {path} has no gate.{section} section")
        if corner in points:
            where = f"gate.{section}.{corner}.level_v"
            level_v = finite(_value(path, points[corner], "level_v", where), where)
            break
    line = report.get("gate_line")
    volts = line.get("volts") if isinstance(line, dict) else None
    if isinstance(volts, dict) and corner in volts:
        line_v = finite(volts[corner], f"gate_line.volts.{corner}")
    return GateTargets(v_hold, tolerance_mv, level_v, line_v)


def _value(path: Path, table, key: str, where: str):
    if not isinstance(table, dict) or key not in table:
        raise FigureError(f"sizing report {path} gives no {where}")
    return table[key]


def line_settle_time(times, values, level: float, tolerance_v: float, start: float) -> float:
    """The time after start from which the line stays within tolerance_v of its level, in volts either way."""
    level = finite(level, "the level")
    tolerance_v = finite(tolerance_v, "the tolerance")
    if not level > 0:
        raise FigureError(f"the level {level:g} V is not above 0 V")
    if not 0 < tolerance_v < level:
        raise FigureError(f"the tolerance {tolerance_v:g} V is not between 0 V and the level")
    return settle_time(times, values, level, tolerance_v / level, start)

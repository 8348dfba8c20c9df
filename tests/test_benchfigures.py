"""Bench figure tests."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ditto_rung.benchfigures import (FigureError, cut_trace, hand_error_pct, hand_prediction, hand_supply,
                                     read_figures, read_run_figures, read_trace, settle_time, settled_shares)
from ditto_rung.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "benches" / "reference_hand.py"
START_POST = ROOT / "benches" / "start_post.py"

RUN_LOG = """
Circuit: * run at tt, 1.2 v, 27 c
No. of Data Rows : 1
iref_v = 0.3
ir_ua = 85.1995
idd_ua = 104.73
Note: Simulation executed from .control section
"""


def step_trace(points):
    """Times and values of a trace given as (time, value) pairs."""
    return [t for t, _ in points], [v for _, v in points]


# Figures

def test_reads_figures():
    figures = read_figures(RUN_LOG, ["ir_ua", "iref_v"], optional=["idd_ua"])
    assert figures == {"ir_ua": 85.1995, "iref_v": 0.3, "idd_ua": 104.73}
    print("benchfigures: ir_ua, iref_v and idd_ua read from a run log")


def test_ignores_longer_names():
    figures = read_figures("ir_ua_extra = oops\nir_ua = 1.5\n", ["ir_ua"])
    assert figures == {"ir_ua": 1.5}
    print("benchfigures: a line of another figure that starts like a known name is left alone")


def test_missing_figure():
    with pytest.raises(FigureError, match="no iref_v"):
        read_figures("ir_ua = 85.2\n", ["ir_ua", "iref_v"])
    print("benchfigures: a run without iref_v is refused")


@pytest.mark.parametrize("line", ["ir_ua = 85.2.1", "ir_ua = ", "ir_ua = nan", "ir_ua = 8 5", "ir_ua 85.2"])
def test_garbled_figure(line):
    with pytest.raises(FigureError, match="ir_ua"):
        read_figures(f"iref_v = 0.3\n{line}\n", ["ir_ua", "iref_v"])
    print(f"benchfigures: {line!r} is refused as garbled")


def test_repeated_figure():
    with pytest.raises(FigureError, match="second time"):
        read_figures("ir_ua = 1\nir_ua = 2\n", ["ir_ua"])
    print("benchfigures: a figure printed twice is refused")


def test_error_is_a_design_error(tmp_path):
    assert issubclass(FigureError, DesignError)
    with pytest.raises(DesignError):
        read_run_figures(tmp_path / "absent", ["ir_ua"])
    print("benchfigures: a missing run folder raises a DesignError")


# Hand error

@pytest.mark.parametrize("measured,passes", [(120.1, False), (119.9, True), (79.9, False), (80.1, True)])
def test_hand_error_edges(measured, passes):
    error = hand_error_pct(measured, 100.0)
    assert (error <= 20) == passes
    print(f"benchfigures: {measured} against 100 gives {error:.3f} %, {'inside' if passes else 'past'} 20 %")


def test_hand_error_both_signs():
    assert hand_error_pct(79.9, 100.0) == pytest.approx(20.1)
    assert hand_error_pct(120.1, 100.0) == pytest.approx(20.1)
    print("benchfigures: 79.9 and 120.1 against 100 both give 20.1 %")


@pytest.mark.parametrize("measured,predicted", [(85.0, 0.0), (85.0, -85.0), (0.0, 85.0), (-1.0, 85.0),
                                                (85.0, math.inf), (math.nan, 85.0), ("85", None)])
def test_hand_error_refuses(measured, predicted):
    with pytest.raises(FigureError):
        hand_error_pct(measured, predicted)
    print(f"benchfigures: hand error of {measured!r} against {predicted!r} is refused")


# Post script of reference_op

def fake_report(folder, bench=None, iref_v=0.3):
    report = {"reference": {"bench_iref_v": iref_v,
                            "bench": bench if bench is not None else {"tt": {"ir_ua": 100.0, "vdd": 1.2}}}}
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def fake_run(folder, text):
    run = folder / "run"
    run.mkdir(exist_ok=True)
    (run / "run.log").write_text(text)
    return run


def run_script(script, arguments, run, corner="tt", vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_reference_hand_prints(tmp_path):
    report = fake_report(tmp_path)
    run = fake_run(tmp_path, "iref_v = 0.3005\nir_ua = 120.1\nidd_ua = 140\n")
    result = run_script(HAND, [report], run)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["hand_err_pct", "hand_ir_ua"])
    assert figures["hand_err_pct"] == pytest.approx(20.1)
    assert figures["hand_ir_ua"] == 100.0
    print(f"benchfigures: reference_hand.py prints {result.stdout.strip()!r}")


@pytest.mark.parametrize("case", ["missing corner", "mismatched iref_v", "missing figure", "garbled figure",
                                  "empty bench", "garbled prediction", "no corner set", "other supply",
                                  "garbled supply", "no supply in the report"])
def test_reference_hand_refuses(tmp_path, case):
    bench = {"ss_cold": {"ir_ua": 50.0}} if case == "missing corner" else None
    if case == "empty bench":
        bench = {}
    if case == "garbled prediction":
        bench = {"tt": {"ir_ua": "lots", "vdd": 1.2}}
    if case == "no supply in the report":
        bench = {"tt": {"ir_ua": 100.0}}
    report = fake_report(tmp_path, bench=bench)
    log = {"mismatched iref_v": "iref_v = 0.302\nir_ua = 100\n",
           "missing figure": "iref_v = 0.3\n",
           "garbled figure": "iref_v = 0.3\nir_ua = 1e-2e\n"}.get(case, "iref_v = 0.3\nir_ua = 100\n")
    run = fake_run(tmp_path, log)
    vdd = {"other supply": "1.2015", "garbled supply": "high"}.get(case, "1.2")
    result = run_script(HAND, [report], run, corner="" if case == "no corner set" else "tt", vdd=vdd)
    assert result.returncode != 0
    assert "hand_err_pct" not in result.stdout
    message = result.stderr.strip().splitlines()[-1]
    assert message.startswith("reference_hand: ")
    print(f"benchfigures: {case} exits {result.returncode}: {message}")


def test_hand_prediction_reads_report(tmp_path):
    report = fake_report(tmp_path, bench={"ff_hot": {"ir_ua": 132.8, "vdd": 1.32}}, iref_v=0.3)
    assert hand_prediction(report, "ff_hot") == (132.8, 0.3)
    assert hand_supply(report, "ff_hot") == 1.32
    with pytest.raises(FigureError, match="corner tt"):
        hand_prediction(report, "tt")
    print("benchfigures: the hand prediction is read at ff_hot and refused at an absent tt")


# Settling time

BAND = 0.002


def test_settle_counts_last_entry():
    # Enter at 1.1 us, leave at 1.3 us, enter for good at 1.6 us
    times, values = step_trace([(0.0, 0.0), (1.0e-6, 0.0), (1.1e-6, 100.0), (1.2e-6, 100.0), (1.3e-6, 101.0),
                                (1.5e-6, 101.0), (1.6e-6, 100.0), (3.0e-6, 100.0)])
    settle = settle_time(times, values, 100.0, BAND, 1e-6)
    assert settle == pytest.approx(0.58e-6)
    print(f"benchfigures: a trace that enters, leaves and enters again settles at {settle * 1e9:.1f} ns")


def test_settle_never_enters():
    times, values = step_trace([(0.0, 0.0), (1e-6, 50.0), (2e-6, 90.0), (2.9e-6, 99.0)])
    assert settle_time(times, values, 100.0, BAND, 1e-6) == pytest.approx(1.9e-6)
    print("benchfigures: a trace that never enters the band gives the whole window, 1900 ns")


def test_settle_leaves_at_end():
    times, values = step_trace([(0.0, 0.0), (1e-6, 100.0), (2.8e-6, 100.0), (2.9e-6, 97.0)])
    assert settle_time(times, values, 100.0, BAND, 1e-6) == pytest.approx(1.9e-6)
    print("benchfigures: a trace that is outside the band at its end gives the whole window")


@pytest.mark.parametrize("entry,before", [(0.999e-6, True), (1.001e-6, False)])
def test_settle_around_mark(entry, before):
    # Step to the target at entry, in a window from zero
    times, values = step_trace([(0.0, 0.0), (entry - 1e-12, 0.0), (entry, 100.0), (3e-6, 100.0)])
    settle = settle_time(times, values, 100.0, BAND, 0.0)
    assert settle == pytest.approx(entry, abs=2e-12)
    assert (settle < 1e-6) == before
    print(f"benchfigures: a step at {entry * 1e9:.0f} ns settles {'before' if before else 'after'} 1 us")


@pytest.mark.parametrize("target", [100.0, -100.0])
def test_settle_from_above_and_below(target):
    # Fall from 120 % or rise from 80 %, crossing the band edge on the way
    for start_value in (1.2 * target, 0.8 * target):
        edge = target * (1 + BAND) if start_value / target > 1 else target * (1 - BAND)
        times, values = step_trace([(0.0, start_value), (1e-6, target), (2e-6, target)])
        settle = settle_time(times, values, target, BAND, 0.0)
        assert settle == pytest.approx((start_value - edge) / (start_value - target) * 1e-6)
        assert settle == pytest.approx(0.99e-6)
    print(f"benchfigures: a target of {target:g} settles from above and below at the band edge")


def test_settle_start_between_points():
    # Rise from 50 at the start and reach 99.8 at 1.996 us
    times, values = step_trace([(0.0, 0.0), (2e-6, 100.0), (3e-6, 100.0)])
    assert settle_time(times, values, 100.0, BAND, 1e-6) == pytest.approx(0.996e-6)
    print("benchfigures: a start between points is interpolated")


@pytest.mark.parametrize("case,times,values,start", [
    ("an empty trace", [], [], 0.0),
    ("an unsorted trace", [0.0, 2e-6, 1e-6], [1.0, 1.0, 1.0], 0.0),
    ("a garbled time", [0.0, 1e-6, "x"], [1.0, 1.0, 1.0], 0.0),
    ("a garbled value", [0.0, 1e-6, 2e-6], [1.0, math.nan, 1.0], 0.0),
    ("unequal columns", [0.0, 1e-6, 2e-6], [1.0, 1.0], 0.0),
    ("a start after the end", [0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 3e-6),
    ("a start before the beginning", [0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], -1e-6),
    ("a start at the end", [0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 2e-6),
])
def test_settle_refuses(case, times, values, start):
    with pytest.raises(FigureError) as raised:
        settle_time(times, values, 1.0, BAND, start)
    print(f"benchfigures: settle_time refuses {case}: {raised.value}")


@pytest.mark.parametrize("target,band", [(0.0, BAND), (1.0, 0.0), (1.0, 1.0), (math.nan, BAND)])
def test_settle_refuses_band(target, band):
    with pytest.raises(FigureError):
        settle_time([0.0, 1.0], [1.0, 1.0], target, band, 0.0)
    print(f"benchfigures: a band of {band:g} about {target:g} is refused")


def test_cut_trace():
    times, values = cut_trace([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 2.5)
    assert times == [0.0, 1.0, 2.0, 2.5] and values == [0.0, 10.0, 20.0, 25.0]
    with pytest.raises(FigureError):
        cut_trace([0.0, 1.0], [0.0, 1.0], 1.5)
    print("benchfigures: a trace is cut at 2.5 with an interpolated end, and refused past its end")


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time toggle_ua \n 0.0 1.0 \n 1e-6 2.0 \n")
    assert read_trace(path, "toggle_ua") == ([0.0, 1e-6], [1.0, 2.0])
    path.write_text(" time toggle_ua \n 0.0 1.0 \n 1e-6 \n")
    with pytest.raises(FigureError, match="fields"):
        read_trace(path, "toggle_ua")
    with pytest.raises(FigureError, match="no column"):
        read_trace(path, "other_ua")
    print("benchfigures: a wrdata table is read by its header, and a short row is refused")


# Settled shares

@pytest.mark.parametrize("order", ["low first", "low last"])
def test_least_share(order):
    settled = {"fast": 85.0, "slow": 76.5, "release": 84.9}
    if order == "low last":
        settled = {"slow": 85.0, "release": 84.9, "fast": 76.5}
    shares = settled_shares(85.0, settled)
    assert shares.least_pct == pytest.approx(90.0)
    assert shares.least_case == ("slow" if order == "low first" else "fast")
    assert shares.shares[shares.least_case] == shares.least_pct
    print(f"benchfigures: {order}, the least share is {shares.least_case} at {shares.least_pct:.1f} %")


def test_share_of_a_case_that_never_started():
    shares = settled_shares(85.0, {"fast": 85.0, "slow": -0.003})
    assert shares.least_case == "slow" and shares.least_pct < 0
    print(f"benchfigures: a case left at zero current gives the least share, {shares.least_pct:.4f} %")


@pytest.mark.parametrize("reference,settled", [(0.0, {"fast": 1.0}), (85.0, {}), (85.0, {"fast": math.nan}),
                                               (math.inf, {"fast": 1.0})])
def test_shares_refused(reference, settled):
    with pytest.raises(FigureError):
        settled_shares(reference, settled)
    print(f"benchfigures: shares of {settled} against {reference:g} are refused")


# Post script of start

START_LOG = """ir_ref_ua = 85.0
ir_nodeset_ua = 85.0
ir_fast = 8.5e-05
ir_fast_ua = 85.0
ir_slow_ua = 42.5
ir_release_ua = 85.1
ir_rerelease_ua = 84.9
"""


def toggle_trace(run, entry):
    rows = [(0.0, 0.0), (1e-6, 0.0), (entry, 85.0), (11e-6, 85.0)]
    (run / "toggle_ir.txt").write_text(" time toggle_ua \n" + "".join(f" {t:.6e} {v:.6e} \n" for t, v in rows))


def test_start_post_prints(tmp_path):
    run = fake_run(tmp_path, START_LOG)
    toggle_trace(run, 1.05e-6)
    result = run_script(START_POST, [], run)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["settled_min_pct", "ir_settle_ns", "share_slow_pct"])
    assert figures["settled_min_pct"] == pytest.approx(50.0)
    assert figures["share_slow_pct"] == pytest.approx(50.0)
    assert figures["ir_settle_ns"] == pytest.approx(49.9, abs=0.01)
    print(f"benchfigures: start_post.py gives settled_min_pct {figures['settled_min_pct']:g} and "
          f"ir_settle_ns {figures['ir_settle_ns']:g}")


def test_start_post_unsettled(tmp_path):
    run = fake_run(tmp_path, START_LOG)
    toggle_trace(run, 3.5e-6)
    result = run_script(START_POST, [], run)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["ir_settle_ns"])
    assert figures["ir_settle_ns"] == pytest.approx(1900.0)
    print("benchfigures: a release that settles after 2.9 us gives the whole window, 1900 ns")


@pytest.mark.parametrize("case", ["missing trace", "missing figure"])
def test_start_post_refuses(tmp_path, case):
    log = START_LOG if case == "missing trace" else START_LOG.replace("ir_slow_ua = 42.5\n", "")
    run = fake_run(tmp_path, log)
    if case != "missing trace":
        toggle_trace(run, 1.05e-6)
    result = run_script(START_POST, [], run)
    assert result.returncode != 0 and "settled_min_pct" not in result.stdout
    print(f"benchfigures: start_post.py with a {case} exits {result.returncode}: {result.stderr.strip()}")

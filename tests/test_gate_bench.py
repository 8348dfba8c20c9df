"""Gate bench tests."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ditto_rung import sweep
from ditto_rung.benchfigures import FigureError, gate_targets, line_settle_time, read_figures
from ditto_rung.corners import Corner
from ditto_rung.report import load_report

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "gate_post.py"

LEVEL = 0.72
TOLERANCE_MV = 5.0

RUN_LOG = f"""
pd_na = 3.1
hold_v = 0.2
level_v = {LEVEL}
quiescent_ua = 8.8
iout_ua = 42.25
droop_mv = 139.0
"""


def report(folder, **changes):
    """A sizing report with only what the gate bench reads."""
    data = {"v_hold": 0.2, "gate_line": {"volts": {"tt": 0.7216}},
            "gate": {"tolerance_mv": TOLERANCE_MV, "hand": {"tt": {"level_v": 0.7215}},
                     "bench": {"tt": {"level_v": 0.7}, "tt_bcs": {"level_v": 0.737}}}}
    for key, value in changes.items():
        data[key] = value
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def trace(run, line, iout_entry_s=1.2e-6):
    """A line that enters its level's band as given, and iout that settles at iout_entry_s."""
    rows = ["time vg_v iout_trace_ua"]
    for t, v in line:
        current = 42.25 if t >= iout_entry_s else 0.0
        rows.append(f"{t:.9e} {v:.9e} {current:.9e}")
    (run / "gate_vg.txt").write_text("\n".join(rows) + "\n")


def fake_run(folder, text=RUN_LOG):
    run = folder / "run"
    run.mkdir(exist_ok=True)
    (run / "run.log").write_text(text)
    return run


def run_post(run, report_path, corner="tt"):
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(POST), str(report_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# Line settling against its tolerance

@pytest.mark.parametrize("miss_mv, settles", [(4.9, True), (5.1, False)])
def test_line_settle_edge(miss_mv, settles):
    # A line that sits just inside or just past the tolerance from 1.5 us on
    times = [0.0, 1.0e-6, 1.5e-6, 5.9e-6]
    values = [0.0, 0.0, LEVEL + miss_mv * 1e-3, LEVEL + miss_mv * 1e-3]
    found = line_settle_time(times, values, LEVEL, TOLERANCE_MV * 1e-3, 1.0e-6)
    expected = 0.5e-6 * (LEVEL - TOLERANCE_MV * 1e-3) / (LEVEL + miss_mv * 1e-3) if settles else 4.9e-6
    assert found == pytest.approx(expected, rel=1e-6)
    print(f"gate bench: a line {miss_mv} mV off its level settles in {found * 1e6:.4f} us")


def test_line_that_leaves_again():
    # The line enters, overshoots past the band, and enters again at 3 us
    times = [0.0, 1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 5.9e-6]
    values = [0.0, 0.0, LEVEL, LEVEL + 0.02, LEVEL + 0.02, LEVEL, LEVEL]
    found = line_settle_time(times, values, LEVEL, TOLERANCE_MV * 1e-3, 1.0e-6)
    entry = 2.5e-6 + 0.5e-6 * (0.02 - 0.005) / 0.02
    assert found == pytest.approx(entry - 1.0e-6, rel=1e-6)
    print(f"gate bench: a line that overshoots settles from its last entry, {found * 1e6:.4f} us")


@pytest.mark.parametrize("level, tolerance", [(0.0, 0.005), (LEVEL, 0.0), (LEVEL, LEVEL), (float("nan"), 0.005)])
def test_line_settle_refuses(level, tolerance):
    with pytest.raises(FigureError):
        line_settle_time([0.0, 1e-6, 2e-6], [0.0, 0.5, 0.7], level, tolerance, 0.0)
    print(f"gate bench: a level of {level} V with a tolerance of {tolerance} V is refused")


# Targets from the report

def test_targets_from_report(tmp_path):
    found = gate_targets(report(tmp_path), "tt")
    assert (found.v_hold, found.tolerance_mv, found.level_v, found.line_v) == (0.2, 5.0, 0.7215, 0.7216)
    crossing = gate_targets(report(tmp_path), "tt_bcs")
    assert crossing.level_v == 0.737 and crossing.line_v is None
    assert gate_targets(report(tmp_path), "ss_hot_high").level_v is None
    print("gate bench: the report gives the level and the line at tt, the bench level at a crossing, "
          "and neither at a corner that it does not model")


@pytest.mark.parametrize("case", ["no gate", "no tolerance", "zero tolerance", "not json", "no corner", "no bench"])
def test_targets_refused(tmp_path, case):
    path = report(tmp_path)
    corner = "tt"
    if case == "no gate":
        path = report(tmp_path, gate=None)
    elif case == "no tolerance":
        path = report(tmp_path, gate={"hand": {}})
    elif case == "zero tolerance":
        path = report(tmp_path, gate={"tolerance_mv": 0.0, "hand": {}})
    elif case == "not json":
        path.write_text("{")
    elif case == "no bench":
        path = report(tmp_path, gate={"tolerance_mv": TOLERANCE_MV, "hand": {}})
        corner = "tt_bcs"
    else:
        corner = ""
    with pytest.raises(FigureError):
        gate_targets(path, corner)
    print(f"gate bench: a report with {case} is refused")


# Post script

def test_post_prints(tmp_path):
    run = fake_run(tmp_path)
    trace(run, [(0.0, 0.0), (1.0e-6, 0.0), (1.4e-6, LEVEL), (5.9e-6, LEVEL), (10e-6, LEVEL)])
    result = run_post(run, report(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["settle_us", "iout_settle_us", "level_err_mv", "line_err_mv"])
    expected = (1.4e-6 - 1.001e-6) * (1 - 0.4e-6 / (1.4e-6 - 1.0e-6) * TOLERANCE_MV * 1e-3 / LEVEL)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert figures["level_err_mv"] == pytest.approx(-1.5)
    assert figures["line_err_mv"] == pytest.approx(-1.6)
    print(f"gate post: settle_us {figures['settle_us']:g}, level_err_mv {figures['level_err_mv']:g}")


def test_post_never_settles(tmp_path):
    # A line that stays 20 mV high gives the whole window
    run = fake_run(tmp_path)
    trace(run, [(0.0, 0.0), (1.0e-6, 0.0), (1.4e-6, LEVEL + 0.02), (5.9e-6, LEVEL + 0.02)])
    result = run_post(run, report(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["settle_us"])
    assert figures["settle_us"] == pytest.approx(4.899, abs=1e-3)
    print("gate post: a line that never enters its band gives the window, 4.899 us")


@pytest.mark.parametrize("case", ["missing trace", "garbled trace", "missing figure", "other hold"])
def test_post_refuses(tmp_path, case):
    text = RUN_LOG
    if case == "missing figure":
        text = text.replace(f"level_v = {LEVEL}\n", "")
    if case == "other hold":
        text = text.replace("hold_v = 0.2", "hold_v = 0.25")
    run = fake_run(tmp_path, text)
    if case != "missing trace":
        trace(run, [(0.0, 0.0), (1.0e-6, 0.0), (1.4e-6, LEVEL), (5.9e-6, LEVEL)])
    if case == "garbled trace":
        path = run / "gate_vg.txt"
        path.write_text(path.read_text().replace(f"{LEVEL:.9e}", "x", 1))
    result = run_post(run, report(tmp_path))
    assert result.returncode != 0 and "settle_us" not in result.stdout
    print(f"gate post: a run with a {case} exits {result.returncode}: {result.stderr.strip()}")


# Sweep with the reference and the driver

def committed_report():
    path = ROOT / "build" / "sizing" / "rung_ladder8.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views")
    return load_report(path)


TT = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")


def test_operating_deck():
    # Solve mid-scale first, then both ends, with Ir read between the reference and node 1
    loaded = committed_report()
    text = sweep.operating_deck(loaded, "ladder.spice", TT, (Path("bias.spice"), Path("gate.spice")))
    assert "Xreference iref_source nbias vg pd vdd 0 rung_bias" in text
    assert "Vir iref_source iref 0" in text and "Xgate vg ioutb nbias pd vdd 0 rung_gate" in text
    assert "Vvg" not in text and "Iref" not in text
    assert text.index('echo "driven_point 128') < text.index('echo "driven_shift 0') < text.index('echo "driven_shift 255')
    assert "alter vd7 dc = 1.2" in text and "alter vd0 dc = 0" in text
    print("gate bench: the operating deck solves codes 128, 0 and 255 with the reference and the driver")


def test_held_sweep_deck():
    # Hold the sweep at the driven line and Ir of mid-scale
    loaded = committed_report()
    driven = sweep.Driven((0, 128, 255), (0.7201, 0.7202, 0.7204), (84.4e-6, 84.5e-6, 84.7e-6))
    text = sweep.deck(loaded, "ladder.spice", TT, driven)
    assert "Vvg vg 0 0.7202" in text and "Iref 0 iref 8.45e-05" in text
    assert driven.spread == pytest.approx((0.0003, 0.3e-6))
    ideal = sweep.deck(loaded, "ladder.spice", TT)
    assert f"Vvg vg 0 {loaded['gate_line']['volts']['tt']:.9g}" in ideal
    print("gate bench: the driven sweep holds the line and Ir of mid-scale")


LOG = """driven_point 128 0.720323 8.44461E-05
driven_shift 0 -0.0205 -0.00088
driven_shift 255 0.1437 0.00032
"""


def test_reads_operating_points(tmp_path):
    path = tmp_path / "operating.log"
    path.write_text("Circuit: * run\n" + LOG + "Note: done\n")
    found = sweep.read_operating(path, 8)
    assert found.codes == (0, 128, 255)
    assert found.lines == pytest.approx((0.720323 - 0.0205e-6, 0.720323, 0.720323 + 0.1437e-6))
    assert found.currents == pytest.approx((84.4461e-6 - 0.88e-12, 84.4461e-6, 84.4461e-6 + 0.32e-12))
    print(f"gate bench: the operating log gives the line moving by {found.spread[0] * 1e6:.4f} uV")


@pytest.mark.parametrize("case, text", [
    ("missing shift", LOG.replace("driven_shift 255 0.1437 0.00032\n", "")),
    ("garbled value", LOG.replace("0.720323", "0.72x")),
    ("wrong code", LOG.replace("driven_point 128", "driven_point 127")),
    ("empty log", ""),
])
def test_operating_points_refused(tmp_path, case, text):
    path = tmp_path / "operating.log"
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_operating(path, 8)
    print(f"gate bench: an operating log with a {case} is refused")


@pytest.mark.parametrize("line_shift, ir_share, fails", [
    (0.049, 0.0, False), (0.051, 0.0, True), (-0.051, 0.0, True), (0.0, 0.099, False), (0.0, -0.101, True)])
def test_operating_points_checked(tmp_path, line_shift, ir_share, fails):
    # Refuse a line or Ir that only a loop on a wrong point reaches
    loaded = committed_report()
    hand = loaded["gate"]["hand"]["tt"]
    line, ir = hand["level_v"] + line_shift, hand["ladder_ir_ua"] * 1e-6 * (1 + ir_share)
    driven = sweep.Driven((0, 128, 255), (line, line, line), (ir, ir, ir))
    if fails:
        with pytest.raises(sweep.SweepError):
            sweep.check_operating(loaded, "tt", driven, tmp_path / "operating.log")
    else:
        sweep.check_operating(loaded, "tt", driven, tmp_path / "operating.log")
    print(f"gate bench: a line {line_shift * 1e3:+.0f} mV and Ir {ir_share:+.1%} from the hand models "
          f"{'is refused' if fails else 'passes'}")


@pytest.mark.parametrize("given", ["--reference", "--gate"])
def test_driven_sweep_needs_both_blocks(tmp_path, capsys, given):
    from ditto_rung.cli import main

    # Refuse one block without the other before any run starts
    path = ROOT / "build" / "sizing" / "rung_ladder8.json"
    arguments = ["sweep", str(path), "--netlist", str(ROOT / "build" / "netlist" / "rung_ladder8.spice"),
                 "--limits", str(ROOT / "signoff" / "rung_dac8.limits.toml"), "--runs", str(tmp_path / "runs"),
                 given, str(tmp_path / "block.spice")]
    assert main(arguments) == 2
    error = capsys.readouterr().err.strip()
    assert "give --reference and --gate together" in error and not (tmp_path / "runs").exists()
    print(f"gate bench: a sweep with {given} alone exits 2: {error}")


def test_driven_sweep_refuses_a_missing_block(tmp_path, capsys):
    from ditto_rung.cli import main

    # Refuse a block netlist that is not there
    path = ROOT / "build" / "sizing" / "rung_ladder8.json"
    arguments = ["sweep", str(path), "--netlist", str(ROOT / "build" / "netlist" / "rung_ladder8.spice"),
                 "--limits", str(ROOT / "signoff" / "rung_dac8.limits.toml"), "--runs", str(tmp_path / "runs"),
                 "--reference", str(tmp_path / "missing.spice"), "--gate", str(ROOT / "build" / "netlist" / "rung_gate.spice")]
    assert main(arguments) == 2
    error = capsys.readouterr().err.strip()
    assert "missing.spice: the netlist to sweep is missing" in error
    print(f"gate bench: a sweep with a missing reference netlist exits 2: {error}")

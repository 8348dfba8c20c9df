"""Sizing prediction tests."""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ditto_rung import corners, design, fit, network, predict
from ditto_rung.predict import Candidate, Check, Prediction, Spread

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"


def fake(label: str, *checks: Check) -> Prediction:
    """A prediction that holds only its checks."""
    candidate = Candidate("nmos", 4.0, 4.0, 4, 60.0, 0.2, "tracking", float(len(label)) / 10)
    candidate = replace(candidate, polarity=label)
    return Prediction(candidate, (), Spread(0.0, 0.0, 0.0, {}), checks)


def test_check_margin_both_senses():
    print("predict: margins of at-most and at-least budgets, at and just past the limit", flush=True)
    assert Check("dnl", 0.5, 0.5).met
    assert not Check("dnl", 0.5 + 1e-9, 0.5).met
    assert Check("dnl", 0.4, 0.5).margin == pytest.approx(0.2)
    assert Check("room", 0.3, 0.3, at_most=False).met
    assert not Check("room", 0.3 - 1e-9, 0.3, at_most=False).met
    assert Check("room", 0.45, 0.3, at_most=False).margin == pytest.approx(0.5)


def test_pick_is_independent_of_order():
    print("predict: two candidates with unequal margins pick the same one in both orders", flush=True)
    wide = fake("wide", Check("dnl", 0.2, 0.5), Check("inl", 0.5, 1.0))
    narrow = fake("narrow", Check("dnl", 0.45, 0.5), Check("inl", 0.1, 1.0))
    assert wide.margin == pytest.approx(0.5) and narrow.margin == pytest.approx(0.1)
    assert predict.pick([wide, narrow]) is wide
    assert predict.pick([narrow, wide]) is wide


def test_pick_breaks_a_tie_by_label():
    print("predict: equal margins go to the same candidate in both orders", flush=True)
    first = fake("alpha", Check("dnl", 0.25, 0.5))
    second = fake("beta", Check("dnl", 0.25, 0.5))
    assert predict.pick([first, second]) is predict.pick([second, first])


def test_pick_rejects_a_candidate_just_past_a_budget():
    print("predict: a candidate just past one budget is rejected, however wide its other margins", flush=True)
    past = fake("past", Check("dnl", 0.5 * (1 + 1e-6), 0.5), Check("inl", 0.0, 1.0))
    within = fake("within", Check("dnl", 0.49, 0.5))
    assert not past.met
    assert predict.pick([past, within]) is within
    assert predict.pick([within, past]) is within
    assert predict.pick([past]) is None
    assert predict.pick([]) is None


def test_least_margin_names_the_binding_budget():
    print("predict: the least margin names its budget, in both orders", flush=True)
    dnl, inl = Check("dnl", 0.45, 0.5), Check("inl", 0.5, 1.0)
    assert fake("a", dnl, inl).worst is dnl
    assert fake("a", inl, dnl).worst is dnl


def test_worst_of_samples_by_hand():
    print("predict: median worst |x| of 30 and 300 normal draws against the closed form", flush=True)
    # Solve (2 Phi(a) - 1)^n = 1/2 by bisection on the error function
    from math import erf, sqrt

    def closed(count):
        low, high = 0.0, 10.0
        for _ in range(200):
            middle = (low + high) / 2
            if erf(middle / sqrt(2)) ** count < 0.5:
                low = middle
            else:
                high = middle
        return middle

    for count in (30, 300):
        assert predict.worst_of_samples(count) == pytest.approx(closed(count), rel=1e-6)
    assert 2.2 < predict.worst_of_samples(30) < 2.35 and 3.0 < predict.worst_of_samples(300) < 3.1


def test_spread_against_a_monte_carlo_of_the_network():
    print("predict: DNL spread from the sensitivities against 600 random network ladders", flush=True)
    sigma_r, bits = 2e-3, 8
    found = predict.spread(sigma_r, bits)

    # Draw every unit independently with a fixed seed
    draw = np.random.default_rng(1)
    dnl = []
    for _ in range(600):
        scale = 1 + sigma_r * draw.standard_normal(4 * bits + 1)
        ladder = network.uniform(bits, 1.0, 1.0, series=tuple(scale[:bits]), legs=tuple(scale[bits:2 * bits]),
                                 switch_d=tuple(scale[2 * bits:3 * bits]),
                                 switch_db=tuple(scale[3 * bits:4 * bits]), termination=float(scale[-1]))
        dnl.append(network.solve(ladder).linearity.dnl[127])
    measured = float(np.std(dnl))
    print(f"predict: sigma DNL {found.sigma_dnl:.4f} LSB from sensitivities, {measured:.4f} LSB "
          f"from the draws, {found.sigma_dnl / sigma_r:.1f} per unit of sigma_r", flush=True)
    assert found.sigma_dnl == pytest.approx(measured, rel=0.1)
    assert 90 < found.sigma_dnl / sigma_r < 130


@pytest.fixture(scope="module")
def committed():
    loaded = design.load(DESIGN)
    return loaded, fit.load(loaded.fit), corners.read_specification(loaded.limits)


def test_active_current_just_past_the_budget(committed):
    print("predict: Ir just past the active-current budget is rejected, Ir at it is not", flush=True)
    loaded, table, specification = committed
    room = loaded.budget.active_ua - loaded.budget.reference_ua
    for ir, met in ((room, True), (room + 0.01, False)):
        candidate = replace(predict.candidate_of(loaded), ir_ua=ir)
        checks = {check.name: check for check in predict._checks(
            candidate, [], (), loaded, specification)}
        assert checks["active current, uA"].met is met


def test_node1_against_the_square_law(committed):
    print("predict: node 1 potential against the square law with the fit's VT and uCox", flush=True)
    loaded, table, specification = committed
    candidate = replace(predict.candidate_of(loaded), gate_line="tracking", overdrive_v=0.3, ir_ua=60.0,
                        unit_w_um=16.0, unit_l_um=4.0)
    corner = specification.corners[0]
    device = table.device("nmos", corner.name)
    figures = predict.corner_figures(candidate, corner, device, loaded)

    # Solve (Vov x - x^2 / 2) beta = Ir for the rise x of node 1
    beta = device.mu_cox(candidate.v_hold) * candidate.unit_w_um / candidate.unit_l_um
    overdrive = figures.overdrive_v
    rise = overdrive - np.sqrt(overdrive ** 2 - 2 * candidate.ir_ua * 1e-6 / beta)
    print(f"predict: node 1 at {figures.node1_v - candidate.v_hold:.4f} V above v_hold, "
          f"square law {rise:.4f} V", flush=True)
    assert figures.node1_v - candidate.v_hold == pytest.approx(rise, rel=0.25)


def test_units_left_off_are_refused(committed):
    print("predict: a gate line below the units' threshold is refused", flush=True)
    loaded, table, specification = committed
    candidate = replace(predict.candidate_of(loaded), polarity="pmos", v_hold=0.45, gate_line="rail")
    corner = next(corner for corner in specification.corners if corner.name == "ss_cold")
    with pytest.raises(predict.PredictionError, match="off"):
        predict.corner_figures(candidate, corner, table.device("pmos", corner.name), loaded)


def test_pinch_off_is_refused(committed):
    print("predict: an Ir past the pinch-off current of node 1 is refused", flush=True)
    loaded, table, specification = committed
    candidate = replace(predict.candidate_of(loaded), gate_line="tracking", overdrive_v=0.2, ir_ua=400.0)
    corner = specification.corners[0]
    with pytest.raises(predict.PredictionError, match="pinches off"):
        predict.corner_figures(candidate, corner, table.device("nmos", corner.name), loaded)

"""Design equation tests."""

import math
import re

import numpy as np
import pytest

from ditto_rung import equations, network
from ditto_rung.equations import EquationError

# Take the process of the characterisation paper's equation 23
MU_COX = 40e-6
VT = 0.8
VG = 2.5
MSB_CURRENT = 128e-6

# Size the ladders of the network checks
BITS = 8
IR = 60e-6
UNIT = 4000.0

# Mix the signs so that no two mismatches cancel by accident
MIXED = [0.001, -0.0007, 0.0005, -0.0012, 0.0009, -0.0003, 0.0006, -0.0008]


def mismatched(eps, unit=UNIT, ir=IR):
    """A ladder whose nodes carry eps through their 2R legs, with switches of no resistance."""
    bits = len(eps)
    legs = equations.legs_for_mismatch([unit] * bits, unit, eps)
    return network.uniform(bits, unit, ir, legs=tuple(legs), switch_d=(0.0,) * bits,
                           switch_db=(0.0,) * bits)


def test_wl_limit_of_the_paper():
    limit = equations.wl_limit(MSB_CURRENT, MU_COX, VT, VG)
    assert 2.2 <= limit < 2.25

    # Step just across the limit
    assert not equations.in_linear_region(MSB_CURRENT, MU_COX, 2.21, VT, VG)
    assert equations.in_linear_region(MSB_CURRENT, MU_COX, 2.22, VT, VG)
    print(f"equations: the W/L limit of equation 23 is {limit:.4f}, so W/L 2.21 leaves the linear "
          f"region and 2.22 stays in it at {MSB_CURRENT * 1e6:.0f} uA")


def test_drain_current_closed_forms():
    # Check equation 22 against 40 uA/V2 x 2.2 x 1.7^2 / 2
    assert math.isclose(equations.max_drain_current(MU_COX, 2.2, VG, VT), 127.16e-6, rel_tol=1e-12)

    # Check equation 20 against 40 uA/V2 x 2 x (1.7 - 0.25) x 0.5
    assert math.isclose(equations.drain_current_linear(MU_COX, 2.0, VG, VT, 0.5), 58e-6, rel_tol=1e-12)
    print("equations: equation 22 gives 127.16 uA at W/L 2.2 and equation 20 gives 58 uA at "
          "W/L 2 and VDS 0.5 V, as their closed forms give")


def test_matched_leg_currents():
    ideal = equations.ideal_leg_currents(BITS, IR)
    assert ideal == [IR / 2 ** i for i in range(1, BITS + 1)]
    assert equations.leg_currents(IR, [0.0] * BITS) == ideal
    print("equations: equation 10 with every epsilon zero gives the Ir / 2^i of equations 7 and 8")


def test_leg_currents_add_up_to_ir():
    total = sum(equations.leg_currents(IR, MIXED)) + equations.termination_current(IR, MIXED)
    assert math.isclose(total, IR, rel_tol=1e-14)
    print(f"equations: the legs and termination of a mismatched ladder carry {total * 1e6:.12f} uA "
          f"of {IR * 1e6:.0f} uA")


def test_weights_round_trip():
    found = equations.epsilons(equations.weights(MIXED))
    assert max(abs(a - b) for a, b in zip(found, MIXED)) < 1e-12
    print("equations: weights and then epsilons return a mixed-sign mismatch set within 1e-12")


def test_weights_from_single_bits_of_the_network():
    # Set one bit at a time, as equation 13 measures the weights
    solution = network.solve(mismatched(MIXED))
    measured = [solution.iout[1 << (BITS - i)] / IR for i in range(1, BITS + 1)]
    assert max(abs(a - b) for a, b in zip(measured, equations.weights(MIXED))) < 1e-12
    found = equations.epsilons(measured)
    assert max(abs(a - b) for a, b in zip(found, MIXED)) < 1e-9
    print("equations: the single-bit currents of the network model give back the weights and "
          "mismatches of equations 11 to 13")


@pytest.mark.parametrize("case,eps,meets", [
    ("just below the bound", [0.0039] + [0.001] * 7, True),
    ("just above the bound", [0.00391] + [0.001] * 7, False),
    ("at the bound", [2.0 ** -8] + [0.001] * 7, False),
    ("negative, just above", [-0.00391] + [0.001] * 7, False),
    ("worst first", [0.00391] + [0.0039] * 7, False),
    ("worst last", [0.0039] * 7 + [0.00391], False),
])
def test_mismatch_bound(case, eps, meets):
    assert equations.epsilon_bound(BITS) == 2.0 ** -BITS
    assert equations.meets_bound(eps, BITS) is meets
    print(f"equations: a mismatch set {case} {'meets' if meets else 'misses'} epsilon < 2^-8")


def test_bound_at_the_ends_of_the_bit_range():
    assert equations.epsilon_bound(2) == 0.25
    assert equations.epsilon_bound(16) == 2.0 ** -16
    print("equations: the mismatch bound takes 2 and 16 bits")


def test_error_current_against_network():
    code = 0b10110101
    first = equations.error_current(code, IR, MIXED)

    # Subtract the ideal current from the model's
    solution = network.solve(mismatched(MIXED))
    found = solution.iout[code] - code / 2 ** BITS * IR
    assert abs(found - first) < 0.03 * abs(first)

    # Double the mismatches to show the residual is second order
    doubled = [2 * value for value in MIXED]
    again = network.solve(mismatched(doubled)).iout[code] - code / 2 ** BITS * IR
    residual = found - first
    ratio = (again - equations.error_current(code, IR, doubled)) / residual
    assert 3.8 < ratio < 4.2
    print(f"equations: at code {code} equation 19 gives {first * 1e9:+.4f} nA and the network model "
          f"{found * 1e9:+.4f} nA, a residual that grows {ratio:.2f} times for twice the mismatch")


def test_max_error_current_at_the_major_carry():
    carry = 1 << (BITS - 1)
    largest = equations.max_error_current(IR, MIXED[0])
    assert math.isclose(largest, abs(equations.error_current(carry, IR, MIXED)), rel_tol=1e-12)
    assert equations.max_error_current(IR, -MIXED[0]) == largest

    # Compare with the network model to first order
    solution = network.solve(mismatched(MIXED))
    found = abs(solution.iout[carry] - IR / 2)
    assert abs(found - largest) < 0.03 * largest
    print(f"equations: the major-carry error current is {largest * 1e9:.4f} nA by equation 19 and "
          f"{found * 1e9:.4f} nA in the network model")


def test_mismatch_from_resistances_round_trip():
    legs = equations.legs_for_mismatch([UNIT] * BITS, UNIT, MIXED)
    found = equations.mismatch_from_resistances([UNIT] * BITS, legs, UNIT)
    assert max(abs(a - b) for a, b in zip(found, MIXED)) < 1e-12
    print("equations: the legs made for a mismatch set give it back by equation 9 within 1e-12")


def test_major_carry_dnl_against_network():
    epsilon = 0.0035
    expected = equations.dnl_major_carry(epsilon, BITS)
    assert math.isclose(expected, -(2 ** BITS) * epsilon, rel_tol=0.01)

    # Mismatch only the MSB cell
    solution = network.solve(mismatched([epsilon] + [0.0] * (BITS - 1)))
    carry = 1 << (BITS - 1)
    found = solution.linearity.dnl[carry - 1]
    assert solution.linearity.dnl_code == carry
    assert abs(found - expected) < 0.02 * abs(expected)

    # Show the 2^(n-1) coefficient is half the truth
    old = -(2 ** (BITS - 1)) * epsilon
    assert abs(found / old - 2) < 0.04
    assert equations.meets_bound([epsilon] + [0.0] * (BITS - 1), BITS)
    print(f"equations: epsilon_1 = {epsilon:.2%} meets epsilon < 2^-8 yet gives DNL {found:+.4f} LSB "
          f"at code {carry} in the network model, against {expected:+.4f} by the equations and "
          f"{old:+.4f} by the 2^(n-1) coefficient")


@pytest.mark.xfail(strict=True, reason="epsilon_for_dnl(0.5, 8) gives 0.5 / 2^8 = 0.19531 %, which rounds "
                                       "to the 0.195 % sizing bound but is not below it")
def test_epsilon_for_half_lsb_dnl():
    found = equations.epsilon_for_dnl(0.5, BITS)
    print(f"equations: epsilon_1 for a DNL of 0.5 LSB is {found:.5%}, checked against below 0.195 %")
    assert found < 0.00195


@pytest.mark.parametrize("scale,within", [(1.0, True), (1.01, False)])
def test_epsilon_for_half_lsb_dnl_in_the_network(scale, within):
    bound = equations.epsilon_for_dnl(0.5, BITS)
    assert f"{bound:.3%}" == "0.195%"

    # Mismatch only the MSB cell, at the bound and just past it
    epsilon = scale * bound
    solution = network.solve(mismatched([epsilon] + [0.0] * (BITS - 1)))
    found = solution.linearity.dnl[(1 << (BITS - 1)) - 1]
    assert bool(abs(found) <= 0.5) is within
    print(f"equations: epsilon_1 = {epsilon:.4%}, {scale:g} times epsilon_for_dnl, gives DNL {found:+.4f} "
          f"LSB in the network model, {'within' if within else 'past'} 0.5 LSB")


def test_wire_coefficient():
    coefficient = equations.wire_inl_coefficient(BITS)
    assert abs(coefficient - 124) < 1
    term = equations.wire_inl(7.0, UNIT, BITS)
    assert abs(term - 0.22) < 0.005
    print(f"equations: the iout wire costs {coefficient:.2f} R_out / R LSB (124 within 1), "
          f"so 7 ohm on a 4 kohm unit gives {term:.4f} LSB")


def test_wire_coefficient_against_network():
    r_out = 7.0
    solution = network.solve(network.uniform(BITS, UNIT, IR, exit_iout=r_out))
    found = abs(solution.linearity.inl_worst)
    coefficient = found * UNIT / r_out

    # Hold both to 2 %, which the old coefficient of 64 misses
    assert abs(coefficient / equations.wire_inl_coefficient(BITS) - 1) < 0.02
    assert abs(found / equations.wire_inl(r_out, UNIT, BITS) - 1) < 0.02
    assert abs(64 / coefficient - 1) > 0.02
    profile = equations.wire_inl_profile(BITS)
    assert solution.linearity.inl_code == int(np.argmax(np.abs(profile)))
    print(f"equations: 7 ohm in the iout exit gives INL {found:.4f} LSB at code "
          f"{solution.linearity.inl_code} in the network model, a coefficient of {coefficient:.2f} "
          f"against {equations.wire_inl_coefficient(BITS):.2f}")


def two_bit_conductance(d1, d2):
    """G_S of a 2-bit ladder in units of 1 / R, from its two node equations.

    With the set legs' ends at 1 V and node 1 fed by an open source, node 1 gives
    (d1 - V1) / 2 + (V2 - V1) = 0 and node 2 gives (d2 - V2) / 2 + (V1 - V2) - V2 / 2 = 0,
    so V1 = (2 d1 + d2) / 4 and V2 = (2 d1 + 3 d2) / 8.
    """
    v1 = (2 * d1 + d2) / 4
    v2 = (2 * d1 + 3 * d2) / 8
    return d1 * (1 - v1) / 2 + d2 * (1 - v2) / 2


@pytest.mark.parametrize("code,fraction", [(0, "0"), (1, "5/16"), (2, "1/4"), (3, "5/16")])
def test_wire_conductance_of_two_bits(code, fraction):
    closed = two_bit_conductance(code >> 1, code & 1)
    numerator, _, denominator = fraction.partition("/")
    assert closed == int(numerator) / int(denominator or 1)
    assert math.isclose(equations.wire_conductance(code, 2), closed, rel_tol=1e-14, abs_tol=1e-15)
    print(f"equations: a 2-bit ladder at code {code} draws G_S = {fraction} / R, as its node equations give")


@pytest.mark.parametrize("call,message", [
    (lambda: equations.wl_limit(None, MU_COX, VT, VG), "current is missing"),
    (lambda: equations.wl_limit("128u", MU_COX, VT, VG), "current is not a number ('128u')"),
    (lambda: equations.wl_limit(MSB_CURRENT, math.inf, VT, VG), "mu_cox is not finite"),
    (lambda: equations.leg_currents(math.nan, MIXED), "ir is not finite"),
    (lambda: equations.ideal_leg_currents(BITS, -60e-6), "ir must be positive"),
    (lambda: equations.ideal_leg_currents(BITS, 0.0), "ir must be positive"),
    (lambda: equations.weights(None), "the mismatches are missing"),
    (lambda: equations.weights(0.001), "the mismatches are not a list"),
    (lambda: equations.leg_currents(IR, []), "the mismatches are empty"),
    (lambda: equations.weights([0.001, math.nan]), "epsilon_2 is not finite"),
    (lambda: equations.weights([0.001, "0.002"]), "epsilon_2 is not a number"),
    (lambda: equations.weights([0.001, 1.0]), "epsilon_2 = 1 is not a mismatch of magnitude below 1"),
    (lambda: equations.meets_bound([-1.0] + [0.0] * 7, BITS), "epsilon_1 = -1 is not a mismatch"),
    (lambda: equations.meets_bound([0.001] * 7, BITS), "7 mismatches given for 8 bits"),
    (lambda: equations.epsilons([1.0]), "w_1 = 1 gives epsilon_1 = -1, not a mismatch"),
    (lambda: equations.epsilons([0.5, 0.0]), "w_2 must be positive"),
    (lambda: equations.error_current(256, IR, MIXED), "code 256 is not a code of 8 bits"),
    (lambda: equations.error_current(-1, IR, MIXED), "code -1 is not a code of 8 bits"),
    (lambda: equations.wire_conductance(4, 2), "code 4 is not a code of 2 bits"),
    (lambda: equations.wire_conductance(3.0, 2), "code 3.0 is not a code of 2 bits"),
    (lambda: equations.epsilon_bound(1), "bits 1 is out of range 2 to 16"),
    (lambda: equations.wire_inl_coefficient(17), "bits 17 is out of range 2 to 16"),
    (lambda: equations.epsilon_bound(True), "bits is not a whole number (True)"),
    (lambda: equations.wl_limit(MSB_CURRENT, MU_COX, VT, VT), "vg 0.8 V does not exceed vt 0.8 V"),
    (lambda: equations.in_linear_region(MSB_CURRENT, MU_COX, 2.2, VT, 0.5), "vgs 0.5 V does not exceed vt 0.8 V"),
    (lambda: equations.drain_current_linear(MU_COX, 2.2, VG, VT, 1.8), "is past the linear region"),
    (lambda: equations.wire_inl(-1.0, UNIT, BITS), "r_out must not be negative"),
    (lambda: equations.epsilon_for_dnl(0.0, BITS), "dnl_max must be positive"),
    (lambda: equations.right_resistances([UNIT] * 8, [2 * UNIT] * 7, UNIT),
     "8 series and 7 leg resistances do not pair up"),
    (lambda: equations.mismatch_from_resistances([UNIT] * 2, [2 * UNIT, -2 * UNIT], UNIT),
     "legs[1] must be positive"),
], ids=[
    "missing current", "text current", "infinite mobility", "NaN reference", "negative reference",
    "zero reference", "missing mismatches", "mismatch not a list", "empty mismatches", "NaN mismatch",
    "text mismatch", "mismatch of +1", "mismatch of -1", "short mismatch list", "weight past a mismatch",
    "zero weight", "code past full scale", "negative code", "wire code past full scale", "fractional code",
    "one bit", "seventeen bits", "bits as a flag", "vg at vt", "vg below vt", "vds past the linear region",
    "negative wire", "zero DNL limit", "unpaired resistances", "negative leg",
])
def test_bad_parameter_fails(call, message):
    with pytest.raises(EquationError, match=re.escape(message)):
        call()
    print(f"equations: a bad parameter fails: {message}")

"""Ladder network model tests."""

import math
import re
import time
from dataclasses import replace

import numpy as np
import pytest

from ditto_rung import equations, network
from ditto_rung.network import NetworkError

BITS = 8
IR = 60e-6
UNIT = 4000.0
R_OUT = 7.0
GATE = 1e-9


def worst(solution):
    return max(abs(value) for value in solution.linearity.inl)


@pytest.mark.parametrize("bits", [2, 5, 8])
def test_matched_ladder(bits):
    solution = network.solve(network.uniform(bits, UNIT, IR))
    codes = np.arange(1 << bits)
    assert np.max(np.abs(solution.iout - codes / 2 ** bits * IR)) < 1e-12 * IR
    assert np.max(np.abs(solution.ioutb - (IR - solution.iout))) < 1e-12 * IR
    assert worst(solution) < 1e-9
    print(f"network: a matched {bits}-bit ladder gives iout = D / 2^n Ir and ioutb = Ir - iout at "
          f"every code, INL {worst(solution):.1e} LSB")


def test_distributed_bus_against_lumped_exit():
    lumped = network.solve(network.uniform(BITS, UNIT, IR, exit_iout=R_OUT))
    spread = network.solve(network.uniform(BITS, UNIT, IR, bus_iout=R_OUT))
    assert worst(spread) < worst(lumped)
    expected = equations.wire_inl(R_OUT, UNIT, BITS)
    assert abs(worst(lumped) / expected - 1) < 0.02
    print(f"network: {R_OUT:g} ohm spread along the iout taps gives INL {worst(spread):.4f} LSB, lumped "
          f"at the exit {worst(lumped):.4f} LSB, and the wire term {expected:.4f} LSB")


def test_bus_with_every_tap_at_the_far_end_is_lumped():
    # Put every switch at the far end, so that the whole bus lies in series
    far = network.uniform(BITS, UNIT, IR, bus_iout=R_OUT, taps=(1.0,) * BITS)
    lumped = network.uniform(BITS, UNIT, IR, exit_iout=R_OUT)
    difference = np.max(np.abs(network.solve(far).iout - network.solve(lumped).iout))
    assert difference < 1e-12 * IR
    print("network: a bus with every tap at its far end carries the same currents as a lumped exit")


def test_gate_current_reaches_the_pins():
    solution = network.solve(network.uniform(BITS, UNIT, IR, gate=(GATE,) * BITS))

    # Count every series unit, the termination unit, every leg unit and one switch a cell
    conducting = BITS + 1 + BITS + BITS
    assert conducting == 25
    for code in (0, (1 << BITS) - 1):
        total = solution.iout[code] + solution.ioutb[code]
        assert math.isclose(total, IR + conducting * GATE, rel_tol=1e-12)
    print(f"network: iout + ioutb is Ir plus the gate current of {conducting} conducting units at codes "
          f"0 and {(1 << BITS) - 1}")


def test_gate_current_scales_inl():
    base = worst(network.solve(network.uniform(BITS, UNIT, IR, gate=(GATE,) * BITS)))
    doubled = worst(network.solve(network.uniform(BITS, UNIT, IR, gate=(2 * GATE,) * BITS)))
    larger_ir = worst(network.solve(network.uniform(BITS, UNIT, 2 * IR, gate=(GATE,) * BITS)))
    assert base > 1e-3
    assert abs(doubled / base - 2) < 0.02
    assert abs(larger_ir / base - 0.5) < 0.005
    print(f"network: {GATE * 1e9:g} nA of gate current a unit gives INL {base:.4f} LSB, twice the gate "
          f"current {doubled:.4f} LSB and twice Ir {larger_ir:.4f} LSB")


def test_held_pins_apart():
    # Raise both pins together first, which the current-fed ladder ignores
    common = network.solve(network.uniform(BITS, UNIT, IR, v_iout=0.2, v_ioutb=0.2))
    assert worst(common) < 1e-9

    # Set iout a little above and below ioutb
    apart = 1e-4
    above = network.solve(network.uniform(BITS, UNIT, IR, v_iout=0.2 + apart, v_ioutb=0.2))
    below = network.solve(network.uniform(BITS, UNIT, IR, v_iout=0.2 - apart, v_ioutb=0.2))
    code = above.linearity.inl_code
    assert worst(above) > 0.01 and worst(below) > 0.01
    assert above.linearity.inl[code] * below.linearity.inl[code] < 0
    assert math.isclose(above.linearity.inl[code], -below.linearity.inl[code], rel_tol=0.01)
    print(f"network: iout held {apart * 1e3:g} mV above ioutb gives INL {above.linearity.inl[code]:+.4f} "
          f"LSB at code {code}, and below it {below.linearity.inl[code]:+.4f} LSB")


def test_zero_ohm_switches_merge():
    # Move the switch unit into the leg, so that the path keeps its resistance
    joined = network.uniform(BITS, UNIT, IR, legs=(2 * UNIT,) * BITS, switch_d=(0.0,) * BITS,
                             switch_db=(0.0,) * BITS, exit_iout=R_OUT)
    split = network.uniform(BITS, UNIT, IR, exit_iout=R_OUT)
    difference = np.max(np.abs(network.solve(joined).iout - network.solve(split).iout))
    assert difference < 1e-12 * IR
    print("network: switches of 0 ohm with legs of 2R solve like legs and switches of R each")


def test_zero_ohm_bus_and_exit_merge():
    # Lump the wire once in the exit and once in a bus whose taps all sit at its far end
    zero_bus = network.uniform(BITS, UNIT, IR, bus_iout=0.0, exit_iout=R_OUT)
    zero_exit = network.uniform(BITS, UNIT, IR, bus_iout=R_OUT, exit_iout=0.0, taps=(1.0,) * BITS)
    first, second = network.solve(zero_bus), network.solve(zero_exit)
    assert np.max(np.abs(first.iout - second.iout)) < 1e-12 * IR
    assert worst(first) > 0.1
    print(f"network: a zero bus and a zero exit merge without a singular matrix, both giving INL "
          f"{worst(first):.4f} LSB")


def test_zero_ohm_series_unit_merges():
    solution = network.solve(network.uniform(BITS, UNIT, IR, series=(0.0,) + (UNIT,) * (BITS - 1)))
    assert np.all(np.isfinite(solution.iout))
    assert np.max(np.abs(solution.iout + solution.ioutb - IR)) < 1e-12 * IR
    print("network: a series unit of 0 ohm merges nodes 1 and 2 and the ladder still solves")


def test_paths_without_resistance_fail():
    # Short the last cell's iout path and the termination, which would join the pins at odd codes
    ladder = network.uniform(BITS, UNIT, IR, legs=(UNIT,) * (BITS - 1) + (0.0,),
                             switch_d=(UNIT,) * (BITS - 1) + (0.0,),
                             series=(UNIT,) * (BITS - 1) + (0.0,), termination=0.0)
    with pytest.raises(NetworkError, match="has no resistance"):
        network.solve(ladder)
    print("network: a leg and a termination of 0 ohm, which would join the pins, fail")


@pytest.mark.parametrize("changes,message", [
    ({"legs": (UNIT,) * (BITS - 1)}, "legs holds 7 values for 8 bits"),
    ({"gate": (GATE,) * (BITS + 1)}, "gate holds 9 values for 8 bits"),
    ({"series": (UNIT,) * 3 + (-1.0,) + (UNIT,) * 4}, "series[3] is -1, not at least 0"),
    ({"exit_ioutb": -0.5}, "exit_ioutb is -0.5, not at least 0"),
    ({"termination": math.nan}, "termination is not finite"),
    ({"switch_d": (UNIT,) * 7 + (math.inf,)}, "switch_d[7] is not finite"),
    ({"ir": 0.0}, "ir is 0, not above 0"),
    ({"ir": None}, "ir is missing"),
    ({"gate": None}, "gate is missing"),
    ({"taps": None}, "taps is missing"),
    ({"taps": (0.0,) * 7 + (1.001,)}, "a tap lies past the end of its bus"),
    ({"termination_tap": 1.001}, "a tap lies past the end of its bus"),
    ({"taps": (-0.001,) + (0.5,) * 7}, "taps[0] is -0.001, not at least 0"),
    ({"exit_iout": "7"}, "exit_iout is not a number ('7')"),
    ({"legs": ("4000",) * BITS}, "legs[0] is not a number ('4000')"),
    ({"v_iout": True}, "v_iout is not a number (True)"),
    ({"series": (UNIT,)}, "a ladder of 1 series resistances is not 2 to 16 bits"),
    ({"series": (UNIT,) * 17}, "a ladder of 17 series resistances is not 2 to 16 bits"),
], ids=[
    "short legs", "long gate list", "negative series", "negative exit", "NaN termination", "infinite switch",
    "zero Ir", "missing Ir", "missing gate list", "missing taps", "tap past 1", "termination tap past 1",
    "negative tap", "text exit", "text legs", "flag potential", "one bit", "seventeen bits",
])
def test_bad_ladder_fails(changes, message):
    ladder = replace(network.uniform(BITS, UNIT, IR), **changes)
    with pytest.raises(NetworkError, match=re.escape(message)):
        network.solve(ladder)
    print(f"network: a bad ladder fails: {message}")


@pytest.mark.parametrize("bits,message", [
    (1, "bits 1 is not a whole number from 2 to 16"),
    (17, "bits 17 is not a whole number from 2 to 16"),
    (8.0, "bits 8.0 is not a whole number from 2 to 16"),
    ("8", "bits '8' is not a whole number from 2 to 16"),
])
def test_bad_bits_fail(bits, message):
    with pytest.raises(NetworkError, match=re.escape(message)):
        network.uniform(bits, UNIT, IR)
    print(f"network: a uniform ladder of bad bits fails: {message}")


def test_unknown_field_fails():
    with pytest.raises(NetworkError, match="unexpected keyword argument 'bus'"):
        network.uniform(BITS, UNIT, IR, bus=R_OUT)
    print("network: a uniform ladder with an unknown field fails")


def test_edges_of_the_ranges_pass():
    # Take taps at both ends of the bus and the extreme bit counts
    solution = network.solve(network.uniform(BITS, UNIT, IR, bus_iout=R_OUT, taps=(0.0,) * 4 + (1.0,) * 4,
                                             termination_tap=1.0))
    assert np.all(np.isfinite(solution.iout))
    assert network.uniform(2, UNIT, IR).bits == 2
    assert network.uniform(16, UNIT, IR).bits == 16
    print("network: taps at 0 and 1 and ladders of 2 and 16 bits are taken")


def test_all_codes_in_one_call():
    ladder = network.uniform(BITS, UNIT, IR, bus_iout=R_OUT, exit_iout=R_OUT, gate=(GATE,) * BITS)
    start = time.perf_counter()
    solution = network.solve(ladder)
    elapsed = time.perf_counter() - start
    assert solution.iout.shape == solution.ioutb.shape == (1 << BITS,)
    assert np.all(np.isfinite(solution.iout)) and np.all(np.isfinite(solution.ioutb))
    assert len(solution.linearity.inl) == 1 << BITS
    print(f"network: the {1 << BITS} codes of an 8-bit ladder solve in one call ({elapsed * 1e3:.1f} ms)")


def test_ladder_without_gate_or_taps():
    # Leave the gate currents and taps out, so that their defaults apply
    bare = network.Ladder(ir=IR, series=(UNIT,) * BITS, legs=(UNIT,) * BITS, switch_d=(UNIT,) * BITS,
                          switch_db=(UNIT,) * BITS, termination=UNIT, bus_iout=R_OUT)
    full = network.uniform(BITS, UNIT, IR, bus_iout=R_OUT)
    assert np.max(np.abs(network.solve(bare).iout - network.solve(full).iout)) < 1e-12 * IR
    print("network: a ladder without gate currents or taps takes no gate current and evenly spaced taps")

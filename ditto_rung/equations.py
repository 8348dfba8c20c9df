"""Ladder design equations."""

from __future__ import annotations

import math

__all__ = [
    "EquationError",
    "ideal_leg_currents",
    "leg_currents",
    "termination_current",
    "weights",
    "epsilons",
    "epsilon_bound",
    "meets_bound",
    "right_resistances",
    "mismatch_from_resistances",
    "legs_for_mismatch",
    "error_current",
    "max_error_current",
    "dnl_major_carry",
    "epsilon_for_dnl",
    "drain_current_linear",
    "max_drain_current",
    "wl_limit",
    "in_linear_region",
    "wire_conductance",
    "wire_inl_profile",
    "wire_inl_coefficient",
    "wire_inl",
]


class EquationError(ValueError):
    """A parameter of an equation is missing, not a number or out of range."""


def _number(name: str, value, positive: bool = False, nonnegative: bool = False) -> float:
    """A finite float, or a clear refusal."""
    if value is None:
        raise EquationError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EquationError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise EquationError(f"{name} is not finite ({value})")
    if positive and value <= 0:
        raise EquationError(f"{name} must be positive, not {value:g}")
    if nonnegative and value < 0:
        raise EquationError(f"{name} must not be negative, not {value:g}")
    return value


def _bits(bits) -> int:
    if isinstance(bits, bool) or not isinstance(bits, int):
        raise EquationError(f"bits is not a whole number ({bits!r})")
    if not 2 <= bits <= 16:
        raise EquationError(f"bits {bits} is out of range 2 to 16")
    return bits


def _mismatches(eps, bits: int | None = None) -> list[float]:
    """One mismatch a bit cell, MSB first, each of magnitude below 1."""
    if eps is None:
        raise EquationError("the mismatches are missing")
    try:
        values = list(eps)
    except TypeError:
        raise EquationError(f"the mismatches are not a list ({eps!r})") from None
    if not values:
        raise EquationError("the mismatches are empty")
    if bits is not None and len(values) != bits:
        raise EquationError(f"{len(values)} mismatches given for {bits} bits")
    checked = []
    for i, value in enumerate(values, start=1):
        value = _number(f"epsilon_{i}", value)
        if abs(value) >= 1:
            raise EquationError(f"epsilon_{i} = {value:g} is not a mismatch of magnitude below 1")
        checked.append(value)
    return checked


def ideal_leg_currents(bits: int, ir: float) -> list[float]:
    """Leg currents of the matched ladder, MSB first (equations 7 and 8).

    Equation 7 gives the MSB leg half of what enters node 1, and equation 8 halves it at each
    later node. In the current-mode ladder Ir enters node 1, so leg i carries Ir / 2^i.
    """
    bits, ir = _bits(bits), _number("ir", ir, positive=True)
    return [ir / 2 ** i for i in range(1, bits + 1)]


def leg_currents(ir: float, eps) -> list[float]:
    """Leg currents with the mismatch epsilon_i of each node, MSB first (equation 10).

    I_i = Ir / 2^i (1 - epsilon_i) prod_{k<i} (1 + epsilon_k). The product follows from
    equation 9: node k sends (1 - epsilon_k) / 2 of its current down its leg and
    (1 + epsilon_k) / 2 on to node k + 1. The form is exact, not first order.
    """
    ir, eps = _number("ir", ir, positive=True), _mismatches(eps)
    currents, reaching = [], ir
    for value in eps:
        currents.append(reaching * (1 - value) / 2)
        reaching *= (1 + value) / 2
    return currents


def termination_current(ir: float, eps) -> float:
    """Current into the termination, Ir / 2^n prod_k (1 + epsilon_k)."""
    ir, eps = _number("ir", ir, positive=True), _mismatches(eps)
    return ir * math.prod((1 + value) / 2 for value in eps)


def weights(eps) -> list[float]:
    """Weighting factors w_i = I_i / Ir of the bits, MSB first (equations 11 to 13).

    w_1 = (1 - epsilon_1) / 2 and w_i = 2^-i (1 - epsilon_i) prod_{k<i} (1 + epsilon_k).
    The paper prints equation 12 with (1 - epsilon_1) and a product up to i. That reading
    contradicts equations 10 and 13, which set I_i = w_i Ir, so the form above follows them.
    """
    return leg_currents(1.0, eps)


def epsilons(measured) -> list[float]:
    """Mismatches epsilon_i from measured weights w_i, MSB first: the inverse of weights().

    Each bit alone set gives w_i (equation 13). Then epsilon_1 = 1 - 2 w_1, and each later
    epsilon_i = 1 - 2^i w_i / prod_{k<i} (1 + epsilon_k).
    """
    if measured is None:
        raise EquationError("the weights are missing")
    try:
        values = [_number(f"w_{i}", value, positive=True) for i, value in enumerate(measured, start=1)]
    except TypeError:
        raise EquationError(f"the weights are not a list ({measured!r})") from None
    if not values:
        raise EquationError("the weights are empty")
    found, reaching = [], 1.0
    for i, value in enumerate(values, start=1):
        epsilon = 1 - 2 * value / reaching
        if abs(epsilon) >= 1:
            raise EquationError(f"w_{i} = {value:g} gives epsilon_{i} = {epsilon:g}, not a mismatch")
        found.append(epsilon)
        reaching *= (1 + epsilon) / 2
    return found


def epsilon_bound(bits: int) -> float:
    """The bound on each mismatch for n-bit resolution, epsilon < 2^-n (after equation 19)."""
    return 2.0 ** -_bits(bits)


def meets_bound(eps, bits: int) -> bool:
    """Whether every mismatch stays below the bound in magnitude."""
    bound = epsilon_bound(bits)
    return all(abs(value) < bound for value in _mismatches(eps, bits))


def right_resistances(series, legs, termination: float) -> list[float]:
    """R_ri, the resistance from node i toward the right-hand end, MSB first (equation 16).

    series[i] joins node i to node i + 1, the last one leads into the termination, and
    legs[i] is R_pi with its switch. R_ri = R_si + R_p,i+1 R_r,i+1 / (R_p,i+1 + R_r,i+1),
    and R_rn is the last series resistance plus the termination unit.
    """
    series = [_number(f"series[{i}]", value, positive=True) for i, value in enumerate(series)]
    legs = [_number(f"legs[{i}]", value, positive=True) for i, value in enumerate(legs)]
    termination = _number("termination", termination, positive=True)
    if len(series) != len(legs) or not series:
        raise EquationError(f"{len(series)} series and {len(legs)} leg resistances do not pair up")
    found = [series[-1] + termination]
    for i in range(len(legs) - 2, -1, -1):
        following = found[0]
        parallel = legs[i + 1] * following / (legs[i + 1] + following)
        found.insert(0, series[i] + parallel)
    return found


def mismatch_from_resistances(series, legs, termination: float) -> list[float]:
    """epsilon_i = (R_pi - R_ri) / (R_pi + R_ri) of every node, MSB first (equation 9)."""
    right = right_resistances(series, legs, termination)
    return [(leg - toward) / (leg + toward) for leg, toward in zip(legs, right)]


def legs_for_mismatch(series, termination: float, eps) -> list[float]:
    """Leg resistances R_pi that give each node its mismatch epsilon_i, MSB first.

    Equation 9 solved for R_pi: R_pi = R_ri (1 + epsilon_i) / (1 - epsilon_i), taken from the
    termination toward node 1 because R_ri depends on the legs to its right.
    """
    series = [_number(f"series[{i}]", value, positive=True) for i, value in enumerate(series)]
    eps = _mismatches(eps, len(series))
    termination = _number("termination", termination, positive=True)
    legs = [0.0] * len(series)
    toward = series[-1] + termination
    for i in range(len(series) - 1, -1, -1):
        legs[i] = toward * (1 + eps[i]) / (1 - eps[i])
        if i:
            toward = series[i - 1] + legs[i] * toward / (legs[i] + toward)
    return legs


def _code_bits(code: int, bits: int) -> list[int]:
    """d_1 to d_n of a code, MSB first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << bits:
        raise EquationError(f"code {code!r} is not a code of {bits} bits")
    return [(code >> (bits - i)) & 1 for i in range(1, bits + 1)]


def error_current(code: int, ir: float, eps) -> float:
    """First-order error current of a code from the mismatches (equation 19).

    Delta I / Ir = -sum_i epsilon_i / 2^i (d_i - sum_{k>i} 2^-(k-i) d_k). It follows from
    equation 10 with the product taken to first order (equation 17). The paper prints the
    first inner sum from k = 1 and the last term without d_n. Both slips vanish in the
    derivation, so this form follows the derivation.
    """
    ir, eps = _number("ir", ir, positive=True), _mismatches(eps)
    bits = len(eps)
    d = _code_bits(code, bits)
    total = 0.0
    for i in range(1, bits + 1):
        lower = sum(2.0 ** -(k - i) * d[k - 1] for k in range(i + 1, bits + 1))
        total -= eps[i - 1] / 2 ** i * (d[i - 1] - lower)
    return total * ir


def max_error_current(ir: float, epsilon_1: float) -> float:
    """The major-carry maximum of equation 19, epsilon_1 Ir / 2 in magnitude."""
    ir = _number("ir", ir, positive=True)
    return abs(_mismatches([epsilon_1])[0]) * ir / 2


def dnl_major_carry(epsilon_1: float, bits: int) -> float:
    """First-order DNL at the major carry from epsilon_1, in LSB.

    From equation 19 the error current is -epsilon_1 Ir / 2 at code 2^(n-1) and
    +epsilon_1 Ir / 2 (1 - 2^(1-n)) at the code below, so the step between them is short by
    epsilon_1 Ir (1 - 2^-n), which is (2^n - 1) epsilon_1 LSB. The end-point line shortens
    the LSB by epsilon_1 / (2^n - 1) of itself, which moves the DNL by far less than that.
    DNL is therefore about -2^n epsilon_1, not the -2^(n-1) epsilon_1 that the maximum error
    current suggests.
    """
    bits = _bits(bits)
    epsilon_1 = _mismatches([epsilon_1])[0]
    return -((1 << bits) - 1) * epsilon_1


def epsilon_for_dnl(dnl_max: float, bits: int) -> float:
    """The largest epsilon_1 whose major-carry DNL stays within dnl_max LSB.

    Divide by 2^n rather than 2^n - 1, which leaves a margin of one part in 2^n and gives
    0.195 % at 0.5 LSB and 8 bits.
    """
    dnl_max = _number("dnl_max", dnl_max, positive=True)
    return dnl_max / (1 << _bits(bits))


def drain_current_linear(mu_cox: float, w_over_l: float, vgs: float, vt: float, vds: float) -> float:
    """Drain current of a unit in the linear region (equation 20), limited by equation 21."""
    mu_cox = _number("mu_cox", mu_cox, positive=True)
    w_over_l = _number("w_over_l", w_over_l, positive=True)
    vgs, vt = _number("vgs", vgs), _number("vt", vt)
    vds = _number("vds", vds, nonnegative=True)
    overdrive = vgs - vt
    if overdrive <= 0:
        raise EquationError(f"vgs {vgs:g} V does not exceed vt {vt:g} V")
    if vds > overdrive:
        raise EquationError(f"vds {vds:g} V is past the linear region, which ends at {overdrive:g} V")
    return mu_cox * w_over_l * (overdrive - vds / 2) * vds


def max_drain_current(mu_cox: float, w_over_l: float, vgs: float, vt: float) -> float:
    """The largest linear-region drain current, at vds = vgs - vt (equation 22)."""
    overdrive = _number("vgs", vgs) - _number("vt", vt)
    return drain_current_linear(mu_cox, w_over_l, vgs, vt, max(overdrive, 0.0))


def wl_limit(current: float, mu_cox: float, vt: float, vg: float) -> float:
    """The least unit W/L that carries current in the linear region (equation 23).

    Equation 22 set equal to the current of the MSB unit gives W/L = 2 I / (mu Cox (Vg - VT)^2),
    with the unit's source at the held outputs so that VGS is the gate bias Vg.
    """
    current = _number("current", current, positive=True)
    mu_cox = _number("mu_cox", mu_cox, positive=True)
    vt, vg = _number("vt", vt), _number("vg", vg)
    if vg <= vt:
        raise EquationError(f"vg {vg:g} V does not exceed vt {vt:g} V")
    return 2 * current / (mu_cox * (vg - vt) ** 2)


def in_linear_region(current: float, mu_cox: float, w_over_l: float, vt: float, vg: float) -> bool:
    """Whether a unit of this W/L carries current without leaving the linear region."""
    current = _number("current", current, positive=True)
    return current <= max_drain_current(mu_cox, w_over_l, vg, vt)


def wire_conductance(code: int, bits: int) -> float:
    """Conductance G_S into the legs that a code sets, in units of 1 / R.

    The matched ladder has every leg end at ground and node 1 fed by a current source, which
    is open for a small signal. Raising the set legs' ends by 1 V drives G_S into the ladder.
    A Thevenin sweep from node 1 toward the termination and a back-substitution of the node
    potentials give it without a nodal matrix.
    """
    bits = _bits(bits)
    d = _code_bits(code, bits)

    # Sweep Thevenin sources from node 1
    source, resistance = [float(d[0])], [2.0]
    for i in range(1, bits):
        reached = resistance[-1] + 1.0
        total = reached * 2.0 / (reached + 2.0)
        source.append((source[-1] * 2.0 + d[i] * reached) / (reached + 2.0))
        resistance.append(total)

    # Close at the 2R termination and step back
    potential = [0.0] * bits
    potential[-1] = source[-1] * 2.0 / (resistance[-1] + 2.0)
    for i in range(bits - 2, -1, -1):
        potential[i] = (source[i] + resistance[i] * potential[i + 1]) / (1.0 + resistance[i])
    return float(sum((1.0 - potential[i]) / 2.0 for i in range(bits) if d[i]))


def wire_inl_profile(bits: int) -> list[float]:
    """First-order INL of every code, in LSB per unit of R_out / R, from a wire in the iout exit.

    The exit lifts iout by R_out I(D), which drives R_out I(D) G_S(D) back out of the set
    legs, so Delta I(D) = -R_out I(D) G_S(D) to first order in R_out / R. The profile is that
    error against the end-point line.
    """
    bits = _bits(bits)
    last = (1 << bits) - 1
    error = [-code * wire_conductance(code, bits) for code in range(last + 1)]
    slope = (error[-1] - error[0]) / last
    return [value - error[0] - slope * code for code, value in enumerate(error)]


def wire_inl_coefficient(bits: int) -> float:
    """The largest INL magnitude of wire_inl_profile(), about 124 at 8 bits (design review DR-4)."""
    return max(abs(value) for value in wire_inl_profile(bits))


def wire_inl(r_out: float, r_unit: float, bits: int) -> float:
    """INL in LSB from a resistance r_out in the iout exit of a ladder of unit r_unit.

    Take r_unit at the corner where it is lowest, since the term grows as it falls.
    """
    r_out = _number("r_out", r_out, nonnegative=True)
    r_unit = _number("r_unit", r_unit, positive=True)
    return wire_inl_coefficient(bits) * r_out / r_unit

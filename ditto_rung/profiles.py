"""INL profiles of the error sources."""

from __future__ import annotations

import io
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import equations, network
from .design import DesignError, read_toml
from .linearity import largest
from .output import staged, write_atomic

__all__ = [
    "GENERATOR",
    "OUTPUTS",
    "CaseError",
    "ShapeError",
    "Case",
    "Shape",
    "read_case",
    "ladders",
    "symmetry",
    "sag",
    "peak",
    "shape",
    "profiles",
    "summary",
    "write",
]

GENERATOR = "ditto-rung profiles"

# Name the table and the plot that the command writes into its folder
OUTPUTS = ("fig5_profiles.csv", "fig5_profiles.png")

# Name the three profiles in the paper's order
NAMES = ("mismatch", "on_resistance", "wire")
TITLES = {
    "mismatch": "(a) resistor mismatch",
    "on_resistance": "(b) plus switch on-resistance",
    "wire": "(c) plus output wire",
}

# Classify shapes by the share of the profile's energy that is mirror-symmetric about mid-code
SYMMETRIC = 0.8
ASYMMETRIC = 0.2

# Call a profile concave when its fitted sag is at least this share of its peak
CONCAVE = 0.25

# Treat a profile below this many LSB everywhere as flat
FLAT = 1e-6

KEYS = {
    "bits": "whole number of bits",
    "ir_ua": "reference current, µA",
    "unit_ohm": "series resistance R, Ω",
    "mismatch": "epsilon of every node",
    "switch_d_ohm": "on-resistance of the d switches, Ω",
    "switch_db_ohm": "on-resistance of the d̄ switches, Ω",
    "exit_iout_ohm": "wire from the ladder to the iout pin, Ω",
    "exit_ioutb_ohm": "wire from the ladder to the ioutb pin, Ω",
}


class CaseError(DesignError):
    """A profile case file is missing, unreadable or wrong."""


class ShapeError(ValueError):
    """A profile is too short or too flat to have a shape."""


@dataclass(frozen=True)
class Case:
    bits: int
    ir_ua: float
    unit_ohm: float
    mismatch: float
    switch_d_ohm: float
    switch_db_ohm: float
    exit_iout_ohm: float
    exit_ioutb_ohm: float


@dataclass(frozen=True)
class Shape:
    """Peak by magnitude, mirror-symmetric share and fitted sag of one INL profile, in LSB."""

    peak: float
    peak_code: int
    symmetry: float
    sag: float

    @property
    def symmetric(self) -> bool:
        return self.symmetry >= SYMMETRIC

    @property
    def asymmetric(self) -> bool:
        return self.symmetry <= ASYMMETRIC

    @property
    def concavity(self) -> str:
        """'up' for a bowl below the end-point line, 'down' for a dome above it, else 'none'."""
        if self.sag <= -CONCAVE * abs(self.peak):
            return "up"
        if self.sag >= CONCAVE * abs(self.peak):
            return "down"
        return "none"


def read_case(path: str | Path) -> Case:
    """Read the [case] table of a profile case file."""
    path = Path(path)
    try:
        data = read_toml(path, "profile case file")
    except DesignError as e:
        raise CaseError(str(e)) from None

    # Take exactly the known keys
    table = data.get("case")
    if not isinstance(table, dict):
        raise CaseError(f"{path}: table [case] is missing")
    unknown = sorted(set(table) - set(KEYS)) + sorted(set(data) - {"case"})
    if unknown:
        raise CaseError(f"{path}: unknown key or table {', '.join(unknown)}")
    values = {}
    for key, meaning in KEYS.items():
        if key not in table:
            raise CaseError(f"{path}: [case] {key} ({meaning}) is missing")
        value = table[key]
        if key == "bits":
            if isinstance(value, bool) or not isinstance(value, int) or not 2 <= value <= 16:
                raise CaseError(f"{path}: [case] bits must be a whole number from 2 to 16, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CaseError(f"{path}: [case] {key} is not a number ({value!r})")
        values[key] = value

    # Check the ranges
    for key in ("ir_ua", "unit_ohm"):
        if values[key] <= 0:
            raise CaseError(f"{path}: [case] {key} must be positive, not {values[key]:g}")
    for key in ("switch_d_ohm", "switch_db_ohm", "exit_iout_ohm", "exit_ioutb_ohm"):
        if values[key] < 0:
            raise CaseError(f"{path}: [case] {key} must not be negative, not {values[key]:g}")
    if not abs(values["mismatch"]) < 1:
        raise CaseError(f"{path}: [case] mismatch {values['mismatch']:g} is not of magnitude below 1")
    return Case(**{key: float(value) if key != "bits" else value for key, value in values.items()})


def ladders(case: Case) -> dict[str, network.Ladder]:
    """The three ladders of Fig. 5 (a) to (c), each adding one error source to the last.

    Every node gets the case's mismatch by lengthening its leg (equation 9), over a matched
    ladder of R = Rs = Rp / 2 whose termination is 2R. The switches of (a) have no resistance.
    """
    unit, bits = case.unit_ohm, case.bits
    legs = equations.legs_for_mismatch([unit] * bits, unit, [case.mismatch] * bits)
    mismatch = network.Ladder(
        ir=case.ir_ua * 1e-6,
        series=(unit,) * bits,
        legs=tuple(legs),
        switch_d=(0.0,) * bits,
        switch_db=(0.0,) * bits,
        termination=unit,
    )
    on_resistance = replace(mismatch, switch_d=(case.switch_d_ohm,) * bits,
                            switch_db=(case.switch_db_ohm,) * bits)
    wire = replace(on_resistance, exit_iout=case.exit_iout_ohm, exit_ioutb=case.exit_ioutb_ohm)
    return {"mismatch": mismatch, "on_resistance": on_resistance, "wire": wire}


def _profile(inl) -> np.ndarray:
    values = np.asarray(inl, dtype=float)
    if values.ndim != 1 or len(values) < 4:
        raise ShapeError(f"a profile of {values.size} codes has no shape")
    if not np.all(np.isfinite(values)):
        raise ShapeError("the profile holds a value that is not finite")
    if np.max(np.abs(values)) < FLAT:
        raise ShapeError(f"the profile stays within {FLAT:g} LSB, so it has no shape")
    return values


def symmetry(inl) -> float:
    """The share of a profile's energy in its part that is even about mid-code.

    Mirroring code D onto 2^n - 1 - D splits the profile into an even part, symmetric about
    the major carry, and an odd part. 1 is wholly symmetric, 0 wholly antisymmetric.
    """
    values = _profile(inl)
    even = (values + values[::-1]) / 2
    odd = (values - values[::-1]) / 2
    return float(np.sum(even ** 2) / (np.sum(even ** 2) + np.sum(odd ** 2)))


def sag(inl) -> float:
    """Sag of a least-squares parabola at mid-code below the mean of its two ends, in LSB.

    A negative sag is a bowl (concave up), a positive one a dome (concave down).
    """
    values = _profile(inl)
    x = np.linspace(-1.0, 1.0, len(values))
    a, _, _ = np.polyfit(x, values, 2)
    return float(-a)


def peak(inl) -> tuple[float, int]:
    """The value of largest magnitude and its code, the lower code winning a tie."""
    value, code = largest(_profile(inl))
    return float(value), code


def shape(inl) -> Shape:
    value, code = peak(inl)
    return Shape(value, code, symmetry(inl), sag(inl))


def profiles(case: Case) -> dict[str, np.ndarray]:
    """INL of every code for the three ladders, in LSB of each one's end-point line."""
    return {name: np.array(network.solve(ladder).linearity.inl) for name, ladder in ladders(case).items()}


def summary(found: dict[str, np.ndarray]) -> list[str]:
    """One line on the shape of each profile."""
    mismatch = shape(found["mismatch"])
    switches = shape(found["on_resistance"] - found["mismatch"])
    total = shape(found["on_resistance"])
    wire = shape(found["wire"])

    def kind(item: Shape) -> str:
        return "symmetric" if item.symmetric else "asymmetric" if item.asymmetric else "mixed"

    shift = wire.peak_code - mismatch.peak_code
    toward = "full scale" if shift > 0 else "code 0" if shift < 0 else "nowhere"
    return [
        f"{TITLES['mismatch']}: peak {mismatch.peak:+.3f} LSB at code {mismatch.peak_code}, "
        f"{kind(mismatch)} about the major carry (even share {mismatch.symmetry:.2f})",
        f"{TITLES['on_resistance']}: peak {total.peak:+.3f} LSB at code {total.peak_code}; the switches' own part "
        f"is {kind(switches)} (even share {switches.symmetry:.2f}), concave {switches.concavity} "
        f"(sag {switches.sag:+.3f} LSB)",
        f"{TITLES['wire']}: peak {wire.peak:+.3f} LSB at code {wire.peak_code}, "
        f"moved {abs(shift)} codes toward {toward} from (a)",
    ]


def _plot(found: dict[str, np.ndarray], case_path: str) -> bytes:
    """A PNG of the three profiles, one above the other."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 6.4), dpi=80, layout="constrained")
    axes = figure.subplots(3, 1, sharex=True)
    codes = np.arange(len(found["mismatch"]))
    for ax, name in zip(axes, NAMES):
        ax.plot(codes, found[name], linewidth=0.8, color="black")
        ax.axhline(0.0, linewidth=0.5, color="grey")
        ax.axvline(len(codes) / 2 - 0.5, linewidth=0.5, color="grey", linestyle=":")
        ax.set_title(TITLES[name], fontsize=9, loc="left")
        ax.set_ylabel("INL, LSB", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[-1].set_xlabel("input code", fontsize=8)
    axes[-1].set_xlim(0, len(codes) - 1)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={
        "Software": f"{GENERATOR} from {case_path}",
        "Title": "INL profiles of resistor mismatch, switch on-resistance and output wire",
    })
    return buffer.getvalue()


def write(case_path: str | Path, folder: str | Path) -> list[str]:
    """Write the CSV and PNG of a case into folder, and return the shape summary."""
    case = read_case(case_path)
    try:
        found = profiles(case)
        lines = summary(found)
    except (equations.EquationError, network.NetworkError, ShapeError) as e:
        raise CaseError(f"{case_path}: {e}") from None

    # Write one row a code
    rows = [f"# written by {GENERATOR} from {case_path}", "code," + ",".join(NAMES)]
    for code in range(len(found["mismatch"])):
        rows.append(f"{code}," + ",".join(f"{found[name][code]:.6f}" for name in NAMES))
    folder = Path(folder)
    write_atomic(folder / OUTPUTS[0], "\n".join(rows) + "\n")

    # Plot them
    image = _plot(found, str(case_path))
    with staged(folder / OUTPUTS[1]) as temporary:
        Path(temporary).write_bytes(image)
    return lines

"""Code sweep linearity."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

__all__ = ["SweepError", "Linearity", "read_sweep", "measure", "misses", "largest"]


class SweepError(Exception):
    """A code sweep is missing, truncated or unreadable."""


@dataclass(frozen=True)
class Linearity:
    """INL and DNL of one sweep, in LSB of its end-point line."""

    lsb: float
    full_scale: float
    inl: tuple[float, ...]
    dnl: tuple[float, ...]
    inl_worst: float
    inl_code: int
    dnl_worst: float
    dnl_code: int


def largest(values, first_code: int = 0) -> tuple[float, int]:
    """The value of largest magnitude and its code; the first one wins a tie."""
    best, where = 0.0, first_code
    for offset, value in enumerate(values):
        if abs(value) > abs(best):
            best, where = value, first_code + offset
    return best, where


def measure(currents: list[float]) -> Linearity:
    """INL against the end-point line, and DNL from adjacent codes, of currents indexed by code."""
    count = len(currents)
    if count < 3 or count & (count - 1):
        raise SweepError(f"a sweep of {count} codes is not a whole binary range of at least 2 bits")
    for code, current in enumerate(currents):
        if not math.isfinite(current):
            raise SweepError(f"code {code} has no finite current ({current})")

    # Draw the end-point line
    lsb = (currents[-1] - currents[0]) / (count - 1)
    if lsb == 0 or not math.isfinite(lsb):
        raise SweepError("the first and last codes carry the same current, so the sweep has no LSB")

    # Measure each code against it
    inl = tuple((current - currents[0]) / lsb - code for code, current in enumerate(currents))
    dnl = tuple((currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, count))

    inl_worst, inl_code = largest(inl, 0)
    dnl_worst, dnl_code = largest(dnl, 1)
    return Linearity(lsb, currents[-1] - currents[0], inl, dnl, inl_worst, inl_code, dnl_worst, dnl_code)


def misses(result: Linearity, inl_max: float, dnl_max: float) -> list[str]:
    """The rows that a sweep misses, as short phrases."""
    found = []
    if abs(result.inl_worst) > inl_max:
        found.append(f"INL {abs(result.inl_worst):.3f} LSB over {inl_max:g}")
    if abs(result.dnl_worst) > dnl_max:
        found.append(f"DNL {abs(result.dnl_worst):.3f} LSB over {dnl_max:g}")
    return found


def read_sweep(path: str | Path, bits: int, columns: tuple[str, ...]) -> dict[str, list[float]]:
    """Read an ngspice wrdata table of a code sweep, one column per name, indexed by code.

    The table must hold the sweep variable and then each named vector, under a header of
    vector names, with one row for every code from 0 to 2^bits - 1 in order.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as e:
        raise SweepError(f"{path}: {e.strerror or e}") from e
    except UnicodeDecodeError as e:
        raise SweepError(f"{path}: not a text table") from e
    if not lines:
        raise SweepError(f"{path}: the sweep is empty")

    # Check the header
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in columns]
    if header[1:] != wanted:
        raise SweepError(f"{path}: the header {' '.join(lines[0])} does not list "
                         f"the sweep and then {' '.join(columns)}")

    # Read each code's row
    count = 1 << bits
    table: dict[str, list[float]] = {name: [] for name in columns}
    for row_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}: line {row_number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as e:
            raise SweepError(f"{path}: line {row_number} is not numeric: {' '.join(fields)}") from e
        code = len(table[columns[0]])
        if code >= count:
            raise SweepError(f"{path}: line {row_number} goes past the last code {count - 1}")
        # Allow the sweep variable its rounding
        if abs(values[0] - code) > 1e-6:
            raise SweepError(f"{path}: line {row_number} holds code {fields[0]} where code {code} is due")
        for name, value in zip(columns, values[1:]):
            if not math.isfinite(value):
                raise SweepError(f"{path}: code {code} has no finite {name}")
            table[name].append(value)

    # Refuse a short sweep
    found = len(table[columns[0]])
    if found != count:
        raise SweepError(f"{path}: the sweep stops after {found} of {count} codes")
    return table

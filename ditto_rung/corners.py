"""Specification corners."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .design import DesignError, read_toml

__all__ = ["SpecificationError", "Corner", "Specification", "PROCESSES", "PASSIVES", "read_corners",
           "read_specification"]

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class SpecificationError(DesignError):
    """The specification's corners or rows are missing or wrong."""


@dataclass(frozen=True)
class Corner:
    """One process, supply, temperature and passives corner."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Specification:
    """The corners, and the INL and DNL limits in LSB."""

    corners: tuple[Corner, ...]
    inl_max: float
    dnl_max: float


def _number(table: dict, key: str, where: str, path: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{path}: {where}: {key} is not a number: {value!r}")
    return float(value)


def _read(path: str, kind: str) -> dict:
    try:
        return read_toml(path, kind)
    except SpecificationError:
        raise
    except DesignError as e:
        raise SpecificationError(str(e)) from None


def read_corners(path: str | Path, data: dict | None = None, kind: str = "corners file") -> tuple[Corner, ...]:
    """Read the [[corner]] entries of a signoff limits or configuration file."""
    path = str(path)
    if data is None:
        data = _read(path, kind)

    # Read the corners
    corners = []
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecificationError(f"{path}: no [[corner]] entries")
    for index, entry in enumerate(entries, start=1):
        where = f"corner {index}"
        if not isinstance(entry, dict):
            raise SpecificationError(f"{path}: {where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise SpecificationError(f"{path}: {where}: name is not a plain word: {name!r}")
        where = f"corner {name}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise SpecificationError(f"{path}: {where}: process {process!r} is not one of "
                                     f"{', '.join(PROCESSES)}")
        vdd = _number(entry, "vdd", where, path)
        if not 0 < vdd <= kit.VDD_MAX:
            raise SpecificationError(f"{path}: {where}: vdd {vdd} V is out of range (0 to {kit.VDD_MAX} V)")
        temp = _number(entry, "temp", where, path)
        passives = []
        for key in ("res", "cap"):
            value = entry.get(key, "typ")
            if value not in PASSIVES:
                raise SpecificationError(f"{path}: {where}: {key} {value!r} is not one of "
                                         f"{', '.join(PASSIVES)}")
            passives.append(value)
        corners.append(Corner(name, process, vdd, temp, *passives))
    if len({corner.name for corner in corners}) != len(corners):
        raise SpecificationError(f"{path}: two corners share a name")
    return tuple(corners)


def read_specification(path: str | Path) -> Specification:
    """Read the corners and the inl and dnl rows of a signoff limits file."""
    path = str(path)
    data = _read(path, "limits")
    corners = read_corners(path, data, "limits")

    # Read the linearity rows
    entries = data.get("spec", [])
    if not isinstance(entries, list):
        raise SpecificationError(f"{path}: spec is not a list of [[spec]] rows")
    rows = {row.get("name"): row for row in entries if isinstance(row, dict)}
    limits = []
    for name in ("inl", "dnl"):
        if name not in rows:
            raise SpecificationError(f"{path}: no [[spec]] row named {name}")
        limit = _number(rows[name], "max", f"row {name}", path)
        if limit <= 0:
            raise SpecificationError(f"{path}: row {name}: max {limit} is not positive")
        limits.append(limit)
    return Specification(corners, *limits)

"""Design file reader."""

from __future__ import annotations

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

__all__ = [
    "DesignError",
    "Kit",
    "KITS",
    "Design",
    "Ladder",
    "Driver",
    "Layout",
    "POLARITIES",
    "load",
    "show",
]


class DesignError(Exception):
    """An input file (design file or sizing report) is missing, unreadable or wrong."""


@dataclass(frozen=True)
class Kit:
    """What the tool knows about a process kit."""

    name: str
    nmos: str  # model (subcircuit) name of the NMOS device
    pmos: str  # model (subcircuit) name of the PMOS device
    w_min_um: float  # smallest width of one finger
    l_min_um: float  # smallest gate length
    vdd_max: float  # highest supply of the devices, V

    def model(self, polarity: str) -> str:
        return self.nmos if polarity == "nmos" else self.pmos

    @property
    def models(self) -> tuple[str, str]:
        return (self.nmos, self.pmos)


KITS: dict[str, Kit] = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        w_min_um=0.15,
        l_min_um=0.13,
        vdd_max=1.32,
    ),
}

POLARITIES = ("nmos", "pmos")

# Compare sizes with the kit's limits to within float noise only
_EPS = 1e-9

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


@dataclass(frozen=True)
class Ladder:
    polarity: str
    ir_ua: float
    v_hold: float
    unit_w_um: float  # total width of one unit, all fingers
    unit_l_um: float
    fingers: int


@dataclass(frozen=True)
class Driver:
    nmos_w_um: float
    pmos_w_um: float
    l_um: float


@dataclass(frozen=True)
class Layout:
    rows: int
    dummies_per_end: int


@dataclass(frozen=True)
class Design:
    path: str
    cell: str
    kit: str
    bits: int
    ladder: Ladder
    driver: Driver
    layout: Layout

    @property
    def kit_info(self) -> Kit:
        return KITS[self.kit]


# Kind of each key, by table
SCHEMA: dict[str, dict[str, str]] = {
    "design": {"cell": "str", "kit": "str", "bits": "int"},
    "ladder": {
        "polarity": "str",
        "ir_ua": "float",
        "v_hold": "float",
        "unit_w_um": "float",
        "unit_l_um": "float",
        "fingers": "int",
    },
    "driver": {"nmos_w_um": "float", "pmos_w_um": "float", "l_um": "float"},
    "layout": {"rows": "int", "dummies_per_end": "int"},
}

BITS_MIN = 2
BITS_MAX = 12


def show(value: object) -> str:
    """A value as it would read in the file, for error messages."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return str(value)


def _number(value: float) -> str:
    """A number for messages, without float noise."""
    return f"{value:.6f}".rstrip("0").rstrip(".")


class _Reader:
    def __init__(self, path: str):
        self.path = path

    def error(self, where: str, what: str) -> DesignError:
        return DesignError(f"{self.path}: {where}{what}")

    def value(self, table: str, entries: dict, key: str, kind: str):
        """One value of a table, checked against its kind."""
        where = f"[{table}] "
        if key not in entries:
            raise self.error(where, f"{key} is missing")
        value = entries[key]

        # Check a text string
        if kind == "str":
            if not isinstance(value, str):
                raise self.error(where, f"{key}: expected a text string, got {show(value)}")
            return value

        # Check a whole number, which TOML booleans are not
        if kind == "int":
            if isinstance(value, bool) or not isinstance(value, int):
                raise self.error(where, f"{key}: expected a whole number, got {show(value)}")
            return value

        # Check a finite number
        if kind == "float":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise self.error(where, f"{key}: expected a number, got {show(value)}")
            if not math.isfinite(value):
                raise self.error(where, f"{key}: expected a finite number, got {show(value)}")
            return float(value)

        raise AssertionError(kind)


def _parse(path: str) -> dict:
    # Read the bytes
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise DesignError(f"{path}: cannot read the design file: no such file") from None
    except OSError as e:
        raise DesignError(f"{path}: cannot read the design file: {e.strerror or e}") from None

    # Decode the text
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise DesignError(f"{path}: not valid TOML: not UTF-8 text ({e.reason} at byte {e.start})") from None

    # Parse the TOML
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        message = " ".join(str(e).split())
        raise DesignError(f"{path}: not valid TOML: {message}") from None


def load(path: str | Path) -> Design:
    """Read and check a design file, raising DesignError on any fault."""
    path = str(path)
    raw = _parse(path)
    reader = _Reader(path)

    # Reject unknown tables
    for table in raw:
        if table not in SCHEMA:
            known = ", ".join(f"[{t}]" for t in SCHEMA)
            raise reader.error("", f"unknown table [{table}] (known: {known})")

    # Read every key of every table
    values: dict[str, dict] = {}
    for table, keys in SCHEMA.items():
        if table not in raw:
            raise reader.error("", f"table [{table}] is missing")
        entries = raw[table]
        if not isinstance(entries, dict):
            raise reader.error("", f"[{table}] must be a table, got {show(entries)}")
        for key in entries:
            if key not in keys:
                raise reader.error(f"[{table}] ", f"unknown key {key} (known: {', '.join(keys)})")
        values[table] = {key: reader.value(table, entries, key, kind) for key, kind in keys.items()}

    design, ladder, driver, layout = values["design"], values["ladder"], values["driver"], values["layout"]

    # Check the cell name
    if not _IDENTIFIER.match(design["cell"]):
        raise reader.error(
            "[design] ",
            f"cell {show(design['cell'])} is not a valid cell name "
            "(letters, digits and _, not starting with a digit)",
        )

    # Check the kit name
    if design["kit"] not in KITS:
        raise reader.error(
            "[design] ", f"kit {show(design['kit'])} is not supported (known: {', '.join(KITS)})"
        )
    kit = KITS[design["kit"]]

    # Check the bit count
    if not BITS_MIN <= design["bits"] <= BITS_MAX:
        raise reader.error("[design] ", f"bits: {design['bits']} is out of range ({BITS_MIN} to {BITS_MAX})")

    # Check the unit polarity
    if ladder["polarity"] not in POLARITIES:
        raise reader.error(
            "[ladder] ",
            f"polarity {show(ladder['polarity'])} is not supported (known: {', '.join(POLARITIES)})",
        )

    # Check the ladder current and sizes
    for key in ("ir_ua", "unit_w_um", "unit_l_um"):
        if ladder[key] <= 0:
            raise reader.error("[ladder] ", f"{key}: must be positive, got {show(ladder[key])}")

    # Check the hold potential
    if not 0.0 <= ladder["v_hold"] <= kit.vdd_max:
        raise reader.error(
            "[ladder] ",
            f"v_hold: {show(ladder['v_hold'])} V is out of range (0 to {_number(kit.vdd_max)} V)",
        )

    # Check the finger width
    if ladder["fingers"] < 1:
        raise reader.error("[ladder] ", f"fingers: must be at least 1, got {ladder['fingers']}")
    finger_width = ladder["unit_w_um"] / ladder["fingers"]
    if finger_width < kit.w_min_um - _EPS:
        raise reader.error(
            "[ladder] ",
            f"fingers: unit_w_um / fingers = {_number(finger_width)} um per finger is below the "
            f"kit minimum of {_number(kit.w_min_um)} um",
        )

    # Check the unit length
    if ladder["unit_l_um"] < kit.l_min_um - _EPS:
        raise reader.error(
            "[ladder] ",
            f"unit_l_um: {_number(ladder['unit_l_um'])} um is below the kit minimum of "
            f"{_number(kit.l_min_um)} um",
        )

    # Check the driver sizes, one finger each
    for key in ("nmos_w_um", "pmos_w_um", "l_um"):
        if driver[key] <= 0:
            raise reader.error("[driver] ", f"{key}: must be positive, got {show(driver[key])}")
    for key in ("nmos_w_um", "pmos_w_um"):
        if driver[key] < kit.w_min_um - _EPS:
            raise reader.error(
                "[driver] ",
                f"{key}: {_number(driver[key])} um is below the kit minimum width of "
                f"{_number(kit.w_min_um)} um",
            )
    if driver["l_um"] < kit.l_min_um - _EPS:
        raise reader.error(
            "[driver] ",
            f"l_um: {_number(driver['l_um'])} um is below the kit minimum of {_number(kit.l_min_um)} um",
        )

    # Check the layout counts
    if layout["rows"] < 1:
        raise reader.error("[layout] ", f"rows: must be at least 1, got {layout['rows']}")
    if layout["dummies_per_end"] < 0:
        raise reader.error(
            "[layout] ", f"dummies_per_end: must be 0 or more, got {layout['dummies_per_end']}"
        )

    return Design(
        path=path,
        cell=design["cell"],
        kit=design["kit"],
        bits=design["bits"],
        ladder=Ladder(**ladder),
        driver=Driver(**driver),
        layout=Layout(**layout),
    )

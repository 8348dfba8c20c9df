"""Design file reader."""

from __future__ import annotations

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import files, kit
from .kit import KitError

__all__ = [
    "DesignError",
    "KitError",
    "Design",
    "Ladder",
    "Driver",
    "Layout",
    "Budget",
    "Size",
    "Reference",
    "Gate",
    "GATE_SIZES",
    "REFERENCE_SIZES",
    "POLARITIES",
    "GATE_LINES",
    "TILER",
    "load",
    "number_field",
    "read_text",
    "read_toml",
    "show",
    "size_fault",
]


class DesignError(Exception):
    """An input file (design file or sizing report) is missing, unreadable or wrong."""


POLARITIES = ("nmos", "pmos")

# Drive the gates from the on rail, or from a line that tracks VT (NMOS units only)
GATE_LINES = ("rail", "tracking")


@dataclass(frozen=True)
class TilerBounds:
    """What the ladder tiler draws."""

    rows: int
    finger_width_min_um: float
    fingers_max: int
    dummies_per_end_max: int


# Keep unit fingers at 0.9 um or wider so that the Metal2 bars clear the finger
# contacts, and bound the counts at the largest drawn clean through the kit's DRC
TILER = TilerBounds(rows=1, finger_width_min_um=0.9, fingers_max=32, dummies_per_end_max=4)

# Compare sizes with the limits to within float noise only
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
    gate_line: str
    overdrive_v: float  # gate line above v_hold + VT, tracking lines only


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
class Budget:
    active_ua: float
    reference_ua: float
    sigma: float
    output_wiring_ohm: float
    headroom_v: float
    hold_cost_lsb: float


@dataclass(frozen=True)
class Size:
    w_um: float  # total width of all fingers
    l_um: float
    fingers: int


# Sized devices of the reference and their polarity
REFERENCE_SIZES = {
    "pair": "nmos",
    "mirror": "pmos",
    "cascode": "pmos",
    "bias_nmos": "nmos",
    "bias_pmos": "pmos",
    "load": "nmos",
    "inject": "pmos",
    "header": "pmos",
    "clamp": "nmos",
    "gate_off": "nmos",
}


@dataclass(frozen=True)
class Reference:
    device_fit: str  # reference device fit table, resolved against the design file's folder
    pair_ratio: int
    mirror_ratio: int
    load_stack: int
    dummies: int
    resistor_w_um: float
    sizes: dict[str, Size]


# Sized devices of the gate-line driver and their polarity
GATE_SIZES = {
    "source": "pmos",
    "input": "nmos",
    "pass": "pmos",
    "switch": "nmos",
    "clamp": "nmos",
}


@dataclass(frozen=True)
class Gate:
    sink_stack: int
    source_ratio: int
    tail_sinks: int
    dummies: int
    resistor_segments: int
    sizes: dict[str, Size]


@dataclass(frozen=True)
class Design:
    path: str
    cell: str
    kit: str
    bits: int
    fit: str  # process fit table, resolved against the design file's folder
    limits: str  # specification's limits file, resolved likewise
    ladder: Ladder
    driver: Driver
    layout: Layout
    budget: Budget
    reference: Reference | None = None
    gate: Gate | None = None


# Kind of each key, by table
SCHEMA: dict[str, dict[str, str]] = {
    "design": {"cell": "str", "kit": "str", "bits": "int", "fit": "str", "limits": "str"},
    "ladder": {
        "polarity": "str",
        "ir_ua": "float",
        "v_hold": "float",
        "unit_w_um": "float",
        "unit_l_um": "float",
        "fingers": "int",
        "gate_line": "str",
        "overdrive_v": "float",
    },
    "driver": {"nmos_w_um": "float", "pmos_w_um": "float", "l_um": "float"},
    "layout": {"rows": "int", "dummies_per_end": "int"},
    "budget": {
        "active_ua": "float",
        "reference_ua": "float",
        "sigma": "float",
        "output_wiring_ohm": "float",
        "headroom_v": "float",
        "hold_cost_lsb": "float",
    },
    "reference": {
        "device_fit": "str",
        "pair_ratio": "int",
        "mirror_ratio": "int",
        "load_stack": "int",
        "dummies": "int",
        "resistor_w_um": "float",
        **{name: "size" for name in REFERENCE_SIZES},
    },
    "gate": {
        "sink_stack": "int",
        "source_ratio": "int",
        "tail_sinks": "int",
        "dummies": "int",
        "resistor_segments": "int",
        **{name: "size" for name in GATE_SIZES},
    },
}

# Tables that a design may leave out
OPTIONAL_TABLES = ("reference", "gate")

# Bound the reference's counts at what its placement draws
REFERENCE_RATIOS = {"pair_ratio": (2, 8), "mirror_ratio": (1, 16), "load_stack": (1, 4), "dummies": (0, 2)}
GATE_COUNTS = {"sink_stack": (1, 16), "source_ratio": (1, 16), "tail_sinks": (1, 8), "dummies": (0, 2), "resistor_segments": (1, 16)}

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

        # Check a device size, an inline table of width, length and fingers
        if kind == "size":
            if not isinstance(value, dict):
                raise self.error(where, f"{key}: expected a table {{w_um, l_um, fingers}}, got {show(value)}")
            fields = {"w_um": "float", "l_um": "float", "fingers": "int"}
            for field in value:
                if field not in fields:
                    raise self.error(where, f"{key}: unknown field {field} (known: w_um, l_um, fingers)")
            found = {field: self.value(f"{table}.{key}", value, field, sort) for field, sort in fields.items()}
            return Size(**found)

        # Check a finite number
        if kind == "float":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise self.error(where, f"{key}: expected a number, got {show(value)}")
            if not math.isfinite(value):
                raise self.error(where, f"{key}: expected a finite number, got {show(value)}")
            return float(value)

        raise AssertionError(kind)


def read_text(path: str | Path, kind: str, error: type[DesignError] = DesignError) -> str:
    """The UTF-8 text of an input file, or an error of the given class that names the fault."""
    try:
        data = files.read_bytes(path)
    except FileNotFoundError:
        raise error(f"{path}: cannot read the {kind}: no such file") from None
    except OSError as e:
        raise error(f"{path}: cannot read the {kind}: {e.strerror or e}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise error(f"{path}: the {kind} is not UTF-8 text ({e.reason} at byte {e.start})") from None


def number_field(text: str, name: str, where: str, error: type[DesignError] = DesignError) -> float:
    """A finite number read from a field of a table file."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} {text!r} is not a finite number")
    return value


def read_toml(path: str | Path, kind: str = "design file") -> dict:
    """The tables of a TOML input file, or a DesignError that names the fault."""
    # Read the bytes
    try:
        data = files.read_bytes(path)
    except FileNotFoundError:
        raise DesignError(f"{path}: cannot read the {kind}: no such file") from None
    except OSError as e:
        raise DesignError(f"{path}: cannot read the {kind}: {e.strerror or e}") from None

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
    except RecursionError:
        raise DesignError(f"{path}: not valid TOML: nested too deeply") from None


def _on_grid(value: float, grid: float) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6


def size_fault(model: str, w_um: float, l_um: float, fingers: int,
               unit: bool, fingers_max: int | None = None) -> tuple[str, str] | None:
    """The field (w, l or fingers) that the kit's PCell or the tiler cannot draw, and why."""
    limits = kit.limits(model)

    # Check the finger count, one for a driver unless told otherwise
    if fingers_max is None:
        fingers_max = min(limits.fingers_max, TILER.fingers_max) if unit else 1
    if not 1 <= fingers <= fingers_max:
        return "fingers", f"{fingers} is out of range (1 to {fingers_max})"

    # Check positive sizes before their ratios
    if w_um <= 0 or l_um <= 0:
        return ("w" if w_um <= 0 else "l"), "must be positive"

    # Check the finger width against the kit and the tiler
    finger_width = w_um / fingers
    width_min = max(limits.finger_width_min, TILER.finger_width_min_um) if unit else limits.finger_width_min
    source = "tiler" if unit and TILER.finger_width_min_um > limits.finger_width_min else "kit"
    if finger_width < width_min - _EPS:
        return "w", (f"finger width {_number(finger_width)} um is below the {source} minimum of "
                     f"{_number(width_min)} um")
    if finger_width > limits.finger_width_max + _EPS:
        return "w", (f"finger width {_number(finger_width)} um is above the kit maximum of "
                     f"{_number(limits.finger_width_max)} um")

    # Check the length
    if not limits.length_min - _EPS <= l_um <= limits.length_max + _EPS:
        return "l", (f"{_number(l_um)} um is out of the kit range "
                     f"({_number(limits.length_min)} to {_number(limits.length_max)} um)")

    # Check the drawing grid
    for field, what, value in (("w", "finger width ", finger_width), ("l", "", l_um)):
        if not _on_grid(value, limits.grid):
            return field, f"{what}{_number(value)} um is not on the {_number(limits.grid)} um grid"
    return None


def load(path: str | Path) -> Design:
    """Read and check a design file, raising DesignError on any fault."""
    path = str(path)
    raw = read_toml(path)
    reader = _Reader(path)

    # Reject unknown tables
    for table in raw:
        if table not in SCHEMA:
            known = ", ".join(f"[{t}]" for t in SCHEMA)
            raise reader.error("", f"unknown table [{table}] (known: {known})")

    # Read every key of every table
    values: dict[str, dict] = {}
    for table, keys in SCHEMA.items():
        if table not in raw and table in OPTIONAL_TABLES:
            continue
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
    budget = values["budget"]

    # Check the cell name
    if not _IDENTIFIER.match(design["cell"]):
        raise reader.error(
            "[design] ",
            f"cell {show(design['cell'])} is not a valid cell name "
            "(letters, digits and _, not starting with a digit)",
        )

    # Check the kit name
    if design["kit"] != kit.NAME:
        raise reader.error(
            "[design] ", f"kit {show(design['kit'])} is not supported (known: {kit.NAME})"
        )

    # Check the bit count
    if not BITS_MIN <= design["bits"] <= BITS_MAX:
        raise reader.error("[design] ", f"bits: {design['bits']} is out of range ({BITS_MIN} to {BITS_MAX})")

    # Check the unit polarity
    if ladder["polarity"] not in POLARITIES:
        raise reader.error(
            "[ladder] ",
            f"polarity {show(ladder['polarity'])} is not supported (known: {', '.join(POLARITIES)})",
        )

    # Check the ladder current and hold potential
    if ladder["ir_ua"] <= 0:
        raise reader.error("[ladder] ", f"ir_ua: must be positive, got {show(ladder['ir_ua'])}")
    if not 0.0 <= ladder["v_hold"] <= kit.VDD_MAX:
        raise reader.error(
            "[ladder] ",
            f"v_hold: {show(ladder['v_hold'])} V is out of range (0 to {_number(kit.VDD_MAX)} V)",
        )

    # Check the gate line against the polarity
    if ladder["gate_line"] not in GATE_LINES:
        raise reader.error(
            "[ladder] ",
            f"gate_line {show(ladder['gate_line'])} is not supported (known: {', '.join(GATE_LINES)})",
        )
    if ladder["polarity"] == "pmos" and ladder["gate_line"] != "rail":
        raise reader.error("[ladder] ", "gate_line: pmos units take their gates from the vss rail, "
                                        "so only \"rail\" is supported")
    if not 0.0 < ladder["overdrive_v"] <= kit.VDD_MAX:
        raise reader.error(
            "[ladder] ",
            f"overdrive_v: {show(ladder['overdrive_v'])} V is out of range "
            f"(above 0 to {_number(kit.VDD_MAX)} V)",
        )

    # Check the unit size against the kit and the tiler
    fault = size_fault(kit.model(ladder["polarity"]), ladder["unit_w_um"], ladder["unit_l_um"],
                       ladder["fingers"], unit=True)
    if fault:
        field, why = fault
        key = {"w": "unit_w_um", "l": "unit_l_um", "fingers": "fingers"}[field]
        raise reader.error("[ladder] ", f"{key}: {why}")

    # Check the driver sizes, one finger each
    for key, polarity in (("nmos_w_um", "nmos"), ("pmos_w_um", "pmos")):
        fault = size_fault(kit.model(polarity), driver[key], driver["l_um"], 1, unit=False)
        if fault:
            field, why = fault
            raise reader.error("[driver] ", f"{'l_um' if field == 'l' else key}: {why}")

    # Check the layout counts
    if layout["rows"] != TILER.rows:
        raise reader.error("[layout] ", f"rows: the tiler draws {TILER.rows} row, got {layout['rows']}")
    if not 0 <= layout["dummies_per_end"] <= TILER.dummies_per_end_max:
        raise reader.error(
            "[layout] ",
            f"dummies_per_end: must be 0 to {TILER.dummies_per_end_max}, got {layout['dummies_per_end']}",
        )

    # Check the budgets
    for key in ("active_ua", "sigma", "hold_cost_lsb"):
        if budget[key] <= 0:
            raise reader.error("[budget] ", f"{key}: must be positive, got {show(budget[key])}")
    for key in ("reference_ua", "output_wiring_ohm", "headroom_v"):
        if budget[key] < 0:
            raise reader.error("[budget] ", f"{key}: must not be negative, got {show(budget[key])}")
    if budget["reference_ua"] >= budget["active_ua"]:
        raise reader.error("[budget] ", f"reference_ua: {show(budget['reference_ua'])} leaves no current "
                                        f"for the ladder within active_ua {show(budget['active_ua'])}")

    # Resolve the fit and limits files against the design file's folder
    folder = Path(path).resolve().parent
    files = {key: str(folder / design[key]) for key in ("fit", "limits")}
    reference = _reference(reader, values.get("reference"), ladder, folder)
    gate = _gate(reader, values.get("gate"), ladder, reference)

    return Design(
        path=path,
        cell=design["cell"],
        kit=design["kit"],
        bits=design["bits"],
        fit=files["fit"],
        limits=files["limits"],
        ladder=Ladder(**ladder),
        driver=Driver(**driver),
        layout=Layout(**layout),
        budget=Budget(**budget),
        reference=reference,
        gate=gate,
    )


def _reference(reader: _Reader, values: dict | None, ladder: dict, folder: Path) -> Reference | None:
    """The checked [reference] table, or None where the design has none."""
    if values is None:
        return None

    # Build the reference of NMOS units only, the one polarity it is drawn for
    if ladder["polarity"] != "nmos":
        raise reader.error("[reference] ", "the reference sources Ir for nmos units only; "
                                           "leave the table out for pmos units")

    # Check the counts and each size against the kit, one row of fingers each
    sizes = _counts_and_sizes(reader, "reference", values, REFERENCE_RATIOS, REFERENCE_SIZES)

    # Keep the cascode as wide as the mirror unit, so that both rows share one pitch
    if (sizes["cascode"].w_um, sizes["cascode"].fingers) != (sizes["mirror"].w_um, sizes["mirror"].fingers):
        raise reader.error("[reference] ", "cascode: w_um and fingers must equal the mirror's")

    # Check the resistor width against the kit
    width_min = kit.rule("rppd_minW")
    width = values["resistor_w_um"]
    if width < width_min - _EPS or not _on_grid(width, kit.rule("grid")):
        raise reader.error("[reference] ", f"resistor_w_um: {show(width)} um is below the kit minimum of "
                                           f"{_number(width_min)} um or off the grid")

    return Reference(
        device_fit=str(folder / values["device_fit"]),
        pair_ratio=values["pair_ratio"],
        mirror_ratio=values["mirror_ratio"],
        load_stack=values["load_stack"],
        dummies=values["dummies"],
        resistor_w_um=width,
        sizes=sizes,
    )


def _gate(reader: _Reader, values: dict | None, ladder: dict, reference: Reference | None) -> Gate | None:
    """The checked [gate] table, or None where the design has none."""
    if values is None:
        return None

    # Drive a tracking line only, biased from the reference
    if ladder["gate_line"] != "tracking":
        raise reader.error("[gate] ", "the driver makes a tracking gate line; leave the table out for "
                                      "a line on the rail")
    if reference is None:
        raise reader.error("[gate] ", "the driver is biased from the reference; add a [reference] table")

    # Check the counts and each size against the kit
    sizes = _counts_and_sizes(reader, "gate", values, GATE_COUNTS, GATE_SIZES)
    return Gate(sizes=sizes, **{key: values[key] for key in GATE_COUNTS})


def _counts_and_sizes(reader: _Reader, table: str, values: dict, counts: dict, polarities: dict) -> dict[str, Size]:
    """Check a table's counts against their ranges and its sizes against the kit, and return the sizes."""
    for key, (low, high) in counts.items():
        if not low <= values[key] <= high:
            raise reader.error(f"[{table}] ", f"{key}: {values[key]} is out of range ({low} to {high})")
    sizes = {}
    for name, polarity in polarities.items():
        size = values[name]
        fault = size_fault(kit.model(polarity), size.w_um, size.l_um, size.fingers, unit=False,
                           fingers_max=kit.limits(kit.model(polarity)).fingers_max)
        if fault:
            field, why = fault
            raise reader.error(f"[{table}] ", f"{name}.{field if field == 'fingers' else field + '_um'}: {why}")
        sizes[name] = size
    return sizes

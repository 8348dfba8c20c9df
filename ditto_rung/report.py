"""Sizing report reader."""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

from . import files, floorplan, kit
from . import gate as driver_cell
from . import reference as bias
from .design import (BITS_MAX, BITS_MIN, GATE_LINES, GATE_SIZES, POLARITIES, TILER, DesignError, Gate, Reference, Size,
                     show, size_fault)

__all__ = [
    "GENERATOR",
    "PATH_KEYS",
    "ROLES",
    "TERMINALS",
    "RESISTOR_TERMINALS",
    "ReportError",
    "ports",
    "node",
    "off_rail",
    "ladder_devices",
    "load_report",
]

GENERATOR = "ditto-rung size"

# Name the files that a report names, by section, each given relative to the report's folder
PATH_KEYS = ((None, "design"), (None, "fit"), (None, "limits"), ("reference", "device_fit"))

# Roles of the devices, in netlist order
ROLES = ("series", "leg", "switch", "term", "dummy", "driver")

TERMINALS = ("d", "g", "s", "b")

# Name the keys that the size step writes, at each level of the report
TOP_KEYS = ("generator", "design", "cell", "kit", "bits", "polarity", "ir_ua", "v_hold", "off_rail", "gate_line",
            "unit", "driver", "layout", "fit", "limits", "prediction", "ports", "devices", "reference", "gate")
SIZE_KEYS = ("model", "w_um", "l_um", "fingers")
DEVICE_KEYS = ("name", "role", "bit", *SIZE_KEYS, *TERMINALS)
PREDICTION_KEYS = ("corners", "spread", "hold_mv", "checks", "margin", "meets_every_budget", "least_margin")
CORNER_KEYS = ("gate_line_v", "threshold_v", "overdrive_v", "r_unit_ohm", "node1_v", "ir_over_pinch_off", "gate_na",
               "dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "sigma_r", "sigma_dnl_lsb", "sigma_inl_lsb",
               "wiring_inl_lsb", "hold_mv")
SPREAD_KEYS = ("corner", "sigma_r", "sigma_dnl_lsb", "sigma_inl_lsb")
CHECK_KEYS = ("name", "figure", "limit", "sense", "margin")
REFERENCE_KEYS = ("cell", "ports", "pair_ratio", "mirror_ratio", "device_fit", "resistor", "hand", "bench_iref_v",
                  "bench", "checks", "meets_every_budget", "devices")
RESISTOR_KEYS = ("model", "w_um", "l_um", "ohm", "kit_ohm")
GATE_KEYS = ("cell", "ports", "sink_stack", "source_ratio", "tail_sinks", "resistor", "target_v", "tolerance_mv",
             "tolerance_corner", "hand", "bench", "checks", "meets_every_budget", "devices")
GATE_BENCH_KEYS = ("vdd", "level_v", "replica_ua", "quiescent_ua")
GATE_RESISTOR_KEYS = ("model", "w_um", "segment_l_um", "segments", "ohm")
GATE_POINT_KEYS = ("vdd", "level_v", "replica_gate_v", "shift_ohm", "overdrive_v", "replica_ua", "sink_ua", "tail_ua",
                   "bleed_ua", "quiescent_ua", "tail_v", "mirror_v", "drive_v", "rooms_v", "ladder_ir_ua",
                   "ladder_driven", "ladder_fixed")
POINT_KEYS = ("vdd", "core_ua", "branch_ua", "ir_ua", "bias_ua", "resistor_ohm", "gate_v", "mirror_vsg_v",
              "resistor_v", "cascode_gate_v", "output_drain_v", "iref_v", "rooms_v")


class ReportError(DesignError):
    """A sizing report is missing, unreadable or wrong."""


def ports(bits: int) -> list[str]:
    """Port order of the ladder subcircuit."""
    return ["iref", "iout", "ioutb", "vg", *(f"d{k}" for k in range(bits)), "vdd", "vss"]


def node(i: int) -> str:
    """Net of ladder node i (node 1 is the port iref)."""
    return "iref" if i == 1 else f"n{i}"


def off_rail(polarity: str) -> str:
    """The rail that turns a unit of this polarity off: vss for NMOS, vdd for PMOS."""
    return "vss" if polarity == "nmos" else "vdd"


_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class _Check:
    def __init__(self, path: str):
        self.path = path

    def fail(self, where: str, what: str) -> ReportError:
        return ReportError(f"{self.path}: {where}: {what}" if where else f"{self.path}: {what}")

    def get(self, obj: dict, key: str, where: str):
        if key not in obj:
            raise self.fail(where, f"{key} is missing")
        return obj[key]

    def text(self, obj, key, where, token=False) -> str:
        value = self.get(obj, key, where)
        if not isinstance(value, str):
            raise self.fail(where, f"{key}: expected a text string, got {show(value)}")
        if token and not _TOKEN.match(value):
            raise self.fail(where, f"{key}: {show(value)} is not a valid net or cell name")
        return value

    def whole(self, obj, key, where, minimum) -> int:
        value = self.get(obj, key, where)
        if isinstance(value, bool) or not isinstance(value, int):
            raise self.fail(where, f"{key}: expected a whole number, got {show(value)}")
        if value < minimum:
            raise self.fail(where, f"{key}: must be at least {minimum}, got {value}")
        return value

    def number(self, obj, key, where, positive=True) -> float:
        value = self.get(obj, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.fail(where, f"{key}: expected a number, got {show(value)}")
        if positive and value <= 0:
            raise self.fail(where, f"{key}: must be positive, got {show(value)}")
        return float(value)

    def table(self, obj, key, where) -> dict:
        value = self.get(obj, key, where)
        if not isinstance(value, dict):
            raise self.fail(where, f"{key}: expected an object, got {show(value)}")
        return value

    def size(self, obj, where, model_name, unit, known=SIZE_KEYS) -> tuple:
        """Check one size against its model, the kit and the tiler, and return it."""
        self.keys(obj, known, where)
        model = self.text(obj, "model", where)
        if model != model_name:
            raise self.fail(where, f"model {show(model)}: expected {show(model_name)}")
        w_um = self.number(obj, "w_um", where)
        l_um = self.number(obj, "l_um", where)
        fingers = self.whole(obj, "fingers", where, 1)
        fault = size_fault(model, w_um, l_um, fingers, unit=unit)
        if fault:
            field, why = fault
            raise self.fail(where, f"{field if field == 'fingers' else field + '_um'}: {why}")
        return model, w_um, l_um, fingers

    def keys(self, obj: dict, known, where: str, pattern: str | None = None) -> None:
        """Refuse a key that the writer does not write, as the design reader does."""
        for key in obj:
            if key not in known and not (pattern and re.fullmatch(pattern, key)):
                raise self.fail(where, f"unknown key {key}")

    def tables(self, obj, key, where, known, pattern: str | None = None) -> dict:
        """A table of tables by name, such as one entry a corner, each with known keys."""
        entries = self.table(obj, key, where)
        for name, entry in entries.items():
            place = f"{where}.{key}.{name}" if where else f"{key}.{name}"
            if not isinstance(entry, dict):
                raise self.fail(place, f"expected an object, got {show(entry)}")
            self.keys(entry, known, place, pattern)
        return entries


def _device(name, role, bit, size, d, g, s, b) -> dict:
    return {"name": name, "role": role, "bit": bit, "model": size["model"], "w_um": size["w_um"],
            "l_um": size["l_um"], "fingers": size["fingers"], "d": d, "g": g, "s": s, "b": b}


def ladder_devices(bits: int, polarity: str, unit: dict, drivers: dict, dummies: int) -> list[dict]:
    """Every device of a ladder in netlist order, from the unit's and the drivers' sizes."""
    rail = off_rail(polarity)

    # Add each bit cell (series, leg, out, outb), then the termination. NMOS units sit
    # in the substrate (vss) and PMOS units in the well (vdd), the off rail either way.
    devices = []
    for i in range(1, bits + 1):
        next_node = node(i + 1) if i < bits else "nterm"
        devices += [
            _device(f"series{i}", "series", i, unit, node(i), "vg", next_node, rail),
            _device(f"leg{i}", "leg", i, unit, node(i), "vg", f"a{i}", rail),
            _device(f"out{i}", "switch", i, unit, f"a{i}", f"g{i}", "iout", rail),
            _device(f"outb{i}", "switch", i, unit, f"a{i}", f"gb{i}", "ioutb", rail),
        ]
    devices.append(_device("term", "term", bits, unit, "nterm", "vg", "ioutb", rail))

    # Add the dummies, every terminal on the off rail
    for k in range(1, dummies + 1):
        devices.append(_device(f"dummy{k}", "dummy", None, unit, rail, rail, rail, rail))

    # Add two inverters per bit, swinging between vg and the off rail so that vg
    # at the off rail turns every ladder device off. Cell i, MSB first, takes d{n-i}.
    pmos, nmos = drivers["pmos"], drivers["nmos"]
    for i in range(1, bits + 1):
        data, g, gb = f"d{bits - i}", f"g{i}", f"gb{i}"
        if polarity == "nmos":
            # Source the PMOS of each inverter from vg, the high on level
            devices += [
                _device(f"first{i}_p", "driver", i, pmos, gb, data, "vg", "vdd"),
                _device(f"first{i}_n", "driver", i, nmos, gb, data, "vss", "vss"),
                _device(f"second{i}_p", "driver", i, pmos, g, gb, "vg", "vdd"),
                _device(f"second{i}_n", "driver", i, nmos, g, gb, "vss", "vss"),
            ]
        else:
            # Source the NMOS of each inverter from vg, the low on level
            devices += [
                _device(f"first{i}_p", "driver", i, pmos, g, data, "vdd", "vdd"),
                _device(f"first{i}_n", "driver", i, nmos, g, data, "vg", "vss"),
                _device(f"second{i}_p", "driver", i, pmos, gb, g, "vdd", "vdd"),
                _device(f"second{i}_n", "driver", i, nmos, gb, g, "vg", "vss"),
            ]
    return devices


def load_report(path: str | Path) -> dict:
    """Read a sizing report and check everything the netlister and tiler use."""
    path = str(path)
    report = _read(path)
    check = _Check(path)
    if not isinstance(report, dict):
        raise check.fail("", f"not a sizing report: expected a JSON object, got {show(report)}")

    # Check the ladder
    bits, polarity = _check_header(check, report)
    _check_gate_line(check, report)
    unit, drivers, dummies = _check_entries(check, report, polarity)
    _check_devices(check, report, bits, polarity, unit, drivers, dummies)

    # Refuse units that the tiler cannot draw, so that the netlister refuses them too
    fault = floorplan.unit_fault(report)
    if fault:
        raise check.fail("", fault)

    # Check the predicted figures and the reference, where the design sized one
    _check_prediction(check, report)
    if "reference" in report:
        _check_reference(check, check.table(report, "reference", ""))
    if "gate" in report:
        if "reference" not in report:
            raise check.fail("gate", "the driver is biased from the reference, and the report holds none")
        _check_gate(check, check.table(report, "gate", ""), report)

    # Resolve the files that the report names against its own folder
    folder = Path(path).resolve().parent
    for section, key in PATH_KEYS:
        table = report if section is None else report.get(section)
        if table is not None:
            table[key] = str((folder / check.text(table, key, section or "")).resolve())
    return report


def _read(path: str):
    """The JSON of a report file."""
    try:
        text = files.read_bytes(path).decode("utf-8")
    except FileNotFoundError:
        raise ReportError(f"{path}: cannot read the sizing report: no such file") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a sizing report: not UTF-8 text") from None
    except OSError as e:
        raise ReportError(f"{path}: cannot read the sizing report: {e.strerror or e}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not valid JSON: {e.msg} (line {e.lineno}, column {e.colno})") from None
    except RecursionError:
        raise ReportError(f"{path}: not valid JSON: nested too deeply") from None
    return report


def _check_header(check: _Check, report: dict) -> tuple[int, str]:
    """Check the report's header, and return its bit count and polarity."""
    check.keys(report, TOP_KEYS, "")
    generator = check.text(report, "generator", "")
    if generator != GENERATOR:
        raise check.fail("", f"generator: expected {show(GENERATOR)}, got {show(generator)}")
    check.text(report, "design", "")
    check.text(report, "cell", "", token=True)
    kit_name = check.text(report, "kit", "")
    if kit_name != kit.NAME:
        raise check.fail("", f"kit {show(kit_name)} is not supported (known: {kit.NAME})")
    bits = check.whole(report, "bits", "", BITS_MIN)
    if bits > BITS_MAX:
        raise check.fail("", f"bits: {bits} is out of range ({BITS_MIN} to {BITS_MAX})")
    polarity = check.text(report, "polarity", "")
    if polarity not in POLARITIES:
        raise check.fail("", f"polarity {show(polarity)} is not supported "
                             f"(known: {', '.join(POLARITIES)})")
    check.number(report, "ir_ua", "")
    v_hold = check.number(report, "v_hold", "", positive=False)
    if not 0.0 <= v_hold <= kit.VDD_MAX:
        raise check.fail("", f"v_hold: {show(v_hold)} V is out of range (0 to {kit.VDD_MAX} V)")
    rail = check.text(report, "off_rail", "")
    if rail != off_rail(polarity):
        raise check.fail("", f"off_rail: expected {show(off_rail(polarity))} for {polarity} units, "
                             f"got {show(rail)}")
    return bits, polarity


def _check_gate_line(check: _Check, report: dict) -> None:
    """Check the gate line and its potential at each corner."""
    line = check.table(report, "gate_line", "")
    check.keys(line, ("kind", "overdrive_v", "volts"), "gate_line")
    kind = check.text(line, "kind", "gate_line")
    if kind not in GATE_LINES:
        raise check.fail("gate_line", f"kind {show(kind)} is not supported (known: {', '.join(GATE_LINES)})")
    check.number(line, "overdrive_v", "gate_line")
    volts = check.table(line, "volts", "gate_line")
    if not volts:
        raise check.fail("gate_line", "volts: no corner is given")
    for name in volts:
        value = check.number(volts, name, "gate_line.volts", positive=False)
        if not 0.0 <= value <= kit.VDD_MAX:
            raise check.fail("gate_line.volts", f"{name}: {show(value)} V is out of range "
                                                f"(0 to {kit.VDD_MAX} V)")


def _check_entries(check: _Check, report: dict, polarity: str) -> tuple:
    """Check the unit, driver and layout entries, and return the unit's size, the drivers' and the dummy count."""
    unit = check.size(check.table(report, "unit", ""), "unit", kit.model(polarity), True)
    driver = check.table(report, "driver", "")
    check.keys(driver, ("nmos", "pmos"), "driver")
    drivers = {
        kind: check.size(check.table(driver, kind, "driver"), f"driver.{kind}", kit.model(kind), False)
        for kind in ("nmos", "pmos")
    }
    if drivers["nmos"][2] != drivers["pmos"][2]:
        raise check.fail("driver", "l_um: the nmos and pmos drivers must share one length")
    layout = check.table(report, "layout", "")
    check.keys(layout, ("rows", "dummies_per_end"), "layout")
    rows = check.whole(layout, "rows", "layout", 1)
    if rows != TILER.rows:
        raise check.fail("layout", f"rows: the tiler draws {TILER.rows} row, got {rows}")
    ends = check.whole(layout, "dummies_per_end", "layout", 0)
    if ends > TILER.dummies_per_end_max:
        raise check.fail("layout", f"dummies_per_end: must be 0 to {TILER.dummies_per_end_max}, "
                                   f"got {ends}")

    return unit, drivers, 2 * ends * rows


def _check_devices(check: _Check, report: dict, bits: int, polarity: str, unit: tuple, drivers: dict,
                   dummies: int) -> None:
    """Check the ports and hold every device of the ladder to its place, its entry and its nets."""
    # Check the ports
    port_list = check.get(report, "ports", "")
    if port_list != ports(bits):
        raise check.fail("", f"ports: expected {' '.join(ports(bits))} for {bits} bits, "
                             f"got {show(port_list) if not isinstance(port_list, list) else port_list}")

    # Check each device
    devices = check.get(report, "devices", "")
    if not isinstance(devices, list) or not devices:
        raise check.fail("", f"devices: expected a list of devices, got {show(devices)}")
    entries = {kind: dict(zip(SIZE_KEYS, size)) for kind, size in drivers.items()}
    expected = {device["name"]: device for device in
                ladder_devices(bits, polarity, dict(zip(SIZE_KEYS, unit)), entries, dummies)}
    names: set[str] = set()
    for k, device in enumerate(devices):
        where = f"devices[{k}]"
        if not isinstance(device, dict):
            raise check.fail(where, f"expected an object, got {show(device)}")

        # Check the instance name against the bit count
        name = check.text(device, "name", where)
        if not _TOKEN.match(name):
            raise check.fail(where, f"name {show(name)} is not a valid instance name")
        where = f"devices[{k}] ({name})"
        if name in names:
            raise check.fail(where, "the name is used twice")
        if name not in expected:
            raise check.fail(where, f"no device of that name belongs to a {bits}-bit ladder "
                                    f"with {dummies // 2} dummies at each end")
        names.add(name)

        # Check the role and bit
        role, bit = expected[name]["role"], expected[name]["bit"]
        if check.text(device, "role", where) != role:
            raise check.fail(where, f"role: expected {show(role)}, got {show(device['role'])}")
        found_bit = check.get(device, "bit", where)
        if found_bit != bit or isinstance(found_bit, bool):
            raise check.fail(where, f"bit: expected {show(bit) if bit else 'null'}, got {show(found_bit)}")

        # Check the size against its entry
        if role == "driver":
            kind = "pmos" if name.endswith("_p") else "nmos"
            if check.size(device, where, kit.model(kind), False, DEVICE_KEYS) != drivers[kind]:
                raise check.fail(where, f"size differs from the driver.{kind} entry")
        else:
            model, w_um, _, fingers = check.size(device, where, kit.model(polarity), True, DEVICE_KEYS)
            if (w_um, fingers) != unit[1:4:2]:
                raise check.fail(where, f"w_um {show(w_um)} in {fingers} fingers differs from the unit "
                                        f"entry's {show(unit[1])} in {unit[3]}, and only a unit's "
                                        f"length may differ")

        # Check the nets against the ladder's
        for terminal in TERMINALS:
            net = check.text(device, terminal, where, token=True)
            if net != expected[name][terminal]:
                raise check.fail(where, f"{terminal} is {show(net)}, where the {bits}-bit {polarity} ladder has "
                                        f"{show(expected[name][terminal])}")

    # Check that every device is there
    missing = [name for name in expected if name not in names]
    if missing:
        raise check.fail("", f"devices: {len(missing)} devices of a {bits}-bit ladder are missing, "
                             f"first {missing[0]}")


def _check_prediction(check: _Check, report: dict) -> None:
    """Check the names of the predicted figures."""
    prediction = check.table(report, "prediction", "")
    check.keys(prediction, PREDICTION_KEYS, "prediction")
    check.tables(prediction, "corners", "prediction", CORNER_KEYS)
    check.keys(check.table(prediction, "spread", "prediction"), SPREAD_KEYS, "prediction.spread",
               r"worst_dnl_of_\d+_lsb")
    _check_list(check, prediction, "checks", "prediction", CHECK_KEYS)


RESISTOR_TERMINALS = ("p", "n", "b")
REFERENCE_DEVICE_KEYS = ("name", "role", *SIZE_KEYS, *TERMINALS)
REFERENCE_RESISTOR_KEYS = ("name", "role", "model", "w_um", "l_um", *RESISTOR_TERMINALS)


def _check_list(check: _Check, section: dict, key: str, where: str, known) -> None:
    """Check a list of objects, each with known keys."""
    entries = check.get(section, key, where)
    if not isinstance(entries, list):
        raise check.fail(where, f"{key}: expected a list, got {show(entries)}")
    for k, entry in enumerate(entries):
        place = f"{where}.{key}[{k}]"
        if not isinstance(entry, dict):
            raise check.fail(place, f"expected an object, got {show(entry)}")
        check.keys(entry, known, place)


def _hold_to(check: _Check, where: str, devices: list, found: dict, expected: list, cell: str, shape: str,
             skip=()) -> None:
    """Hold a section's devices, in order, to the ones that its circuit gives, but for the keys in skip."""
    known = {device["name"] for device in expected}
    for name in found:
        if name not in known:
            raise check.fail(where, f"devices: {name} is not a device of {shape}")
    for k, wanted in enumerate(expected):
        name = wanted["name"]
        if name not in found:
            raise check.fail(where, f"devices: {name} is missing")
        if devices[k]["name"] != name:
            raise check.fail(f"{where}.devices[{k}]", f"expected {name}, got {devices[k]['name']}")
        place = f"{where}.devices[{k}] ({name})"
        for key, value in wanted.items():
            if key not in skip and found[name].get(key) != value:
                raise check.fail(place, f"{key} is {show(found[name].get(key))}, where {cell} has {show(value)}")


def _check_cell(check: _Check, section: dict, where: str, cell: str, ports) -> None:
    """Hold a block's section to its cell name and port list."""
    found = check.text(section, "cell", where, token=True)
    if found != cell:
        raise check.fail(where, f"cell: expected {show(cell)}, got {show(found)}")
    port_list = check.get(section, "ports", where)
    if port_list != list(ports):
        raise check.fail(where, f"ports: expected {' '.join(ports)}, got "
                                f"{port_list if isinstance(port_list, list) else show(port_list)}")


def _check_reference(check: _Check, section: dict) -> None:
    """Check the reference's cell, ports and devices against the design that the report gives."""
    where = "reference"
    check.keys(section, REFERENCE_KEYS, where)
    _check_cell(check, section, where, bias.CELL, bias.PORTS)
    pair_ratio = check.whole(section, "pair_ratio", where, 2)
    mirror_ratio = check.whole(section, "mirror_ratio", where, 1)
    devices, found = _check_block_devices(check, section, where, bias.ROLES)

    # Take each size of the design from the device that carries it
    for size, name in [*bias.SIZED_BY.items(), ("resistor", bias.RESISTOR)]:
        if name not in found:
            raise check.fail(where, f"devices: no device {name}, which carries the {size} size")
    sizes = {size: Size(found[name]["w_um"], found[name]["l_um"], found[name]["fingers"])
             for size, name in bias.SIZED_BY.items()}
    resistor = found[bias.RESISTOR]
    dummies = sum(1 for name in found if re.fullmatch(r"pairdummy\d+", name)) // 2
    stack = sum(1 for name in found if re.fullmatch(r"load\d+", name))
    design = Reference("", pair_ratio, mirror_ratio, stack, dummies, resistor["w_um"], sizes)

    # Hold every device to the one that the design gives, in order
    expected = bias.devices(design, resistor["l_um"])
    _hold_to(check, where, devices, found, expected, bias.CELL,
             f"{bias.CELL} with K = {pair_ratio} and a mirror ratio of {mirror_ratio}")

    # Hold the resistor entry to the device that both views draw
    entry = check.table(section, "resistor", where)
    check.keys(entry, RESISTOR_KEYS, "reference.resistor")
    for key in ("w_um", "l_um"):
        value = check.number(entry, key, "reference.resistor")
        if value != resistor[key]:
            raise check.fail("reference.resistor", f"{key} {show(value)} differs from the {bias.RESISTOR} device's "
                                                   f"{show(resistor[key])}")

    # Check the names of the hand model's figures
    for key in ("hand", "bench"):
        check.tables(section, key, where, POINT_KEYS)
    _check_list(check, section, "checks", where, CHECK_KEYS)


def _check_block_devices(check: _Check, section: dict, where: str, roles) -> tuple[list, dict[str, dict]]:
    """A section's device list, each device checked on its own, and the devices by name."""
    devices = check.get(section, "devices", where)
    if not isinstance(devices, list) or not devices:
        raise check.fail(where, f"devices: expected a list of devices, got {show(devices)}")
    found: dict[str, dict] = {}
    for k, device in enumerate(devices):
        name, entry = _check_device(check, device, f"{where}.devices[{k}]", roles)
        if name in found:
            raise check.fail(f"{where}.devices[{k}] ({name})", "the name is used twice")
        found[name] = entry
    return devices, found


def _check_device(check: _Check, device, place: str, roles) -> tuple[str, dict]:
    """Check one transistor or rppd entry on its own and return its name."""
    if not isinstance(device, dict):
        raise check.fail(place, f"expected an object, got {show(device)}")
    name = check.text(device, "name", place, token=True)
    place = f"{place} ({name})"
    role = check.text(device, "role", place)
    if role not in roles:
        raise check.fail(place, f"role {show(role)} is not one of {', '.join(roles)}")
    model = check.text(device, "model", place)

    # Check a resistor against the kit's rppd minimum and grid
    if role == "resistor":
        check.keys(device, REFERENCE_RESISTOR_KEYS, place)
        if model != "rppd":
            raise check.fail(place, f"model {show(model)}: expected \"rppd\"")
        sheet = kit.resistor_sheet()
        grid = kit.rule("grid")
        for field, least in (("w_um", sheet.width_min_um), ("l_um", sheet.length_min_um)):
            value = check.number(device, field, place)
            if value < least - 1e-9 or abs(value / grid - round(value / grid)) > 1e-6:
                raise check.fail(place, f"{field}: {show(value)} um is below the kit minimum of {least:g} um "
                                        f"or off the {grid:g} um grid")
        for terminal in RESISTOR_TERMINALS:
            check.text(device, terminal, place, token=True)
        return name, device

    # Check a transistor against its PCell
    check.keys(device, REFERENCE_DEVICE_KEYS, place)
    if model not in kit.PCELLS:
        raise check.fail(place, f"model {show(model)} is not one of {', '.join(kit.PCELLS)}")
    w_um = check.number(device, "w_um", place)
    l_um = check.number(device, "l_um", place)
    fingers = check.whole(device, "fingers", place, 1)
    fault = size_fault(model, w_um, l_um, fingers, unit=False, fingers_max=kit.limits(model).fingers_max)
    if fault:
        field, why = fault
        raise check.fail(place, f"{field if field == 'fingers' else field + '_um'}: {why}")
    for terminal in TERMINALS:
        check.text(device, terminal, place, token=True)
    return name, device


def _check_gate(check: _Check, section: dict, report: dict) -> None:
    """Check the driver's cell, ports and devices: each size within the kit, each net where the circuit puts it."""
    where = "gate"
    check.keys(section, GATE_KEYS, where)
    for key in GATE_KEYS:
        check.get(section, key, where)
    _check_cell(check, section, where, driver_cell.CELL, driver_cell.PORTS)
    sink_stack = check.whole(section, "sink_stack", where, 1)
    source_ratio = check.whole(section, "source_ratio", where, 1)
    tail_sinks = check.whole(section, "tail_sinks", where, 1)
    resistor = check.table(section, "resistor", where)
    check.keys(resistor, GATE_RESISTOR_KEYS, "gate.resistor")
    for key in GATE_RESISTOR_KEYS:
        check.get(resistor, key, "gate.resistor")
    if resistor["model"] != "rppd":
        raise check.fail("gate.resistor", f"model {show(resistor['model'])}: expected \"rppd\"")
    segments = check.whole(resistor, "segments", "gate.resistor", 1)
    for key in ("w_um", "segment_l_um", "ohm"):
        check.number(resistor, key, "gate.resistor")
    devices, found = _check_block_devices(check, section, where, driver_cell.ROLES)

    # Hold the replica and its dummies to the ladder's unit, which they copy
    if "replica" not in found:
        raise check.fail(where, "devices: the replica is missing")
    ladder_unit = report["unit"]
    unit = {key: ladder_unit[key] for key in SIZE_KEYS}
    for name in [n for n in found if n == "replica" or n.startswith("replicadummy")]:
        for key in SIZE_KEYS:
            if found[name].get(key) != unit[key]:
                raise check.fail(f"gate ({name})", f"{key} is {show(found[name].get(key))}, where the ladder's unit "
                                                   f"has {show(unit[key])}")

    # Rebuild the circuit from the counts, and hold every name, role, model and net to it in order
    dummies = sum(1 for name in found if re.fullmatch(r"replicadummy\d+", name)) // 2
    any_size = Size(1.0, 1.0, 1)
    shape = Gate(sink_stack, source_ratio, tail_sinks, dummies, segments, {name: any_size for name in GATE_SIZES})
    expected = driver_cell.devices(shape, unit, any_size, 1.0, 1.0)
    _hold_to(check, where, devices, found, expected, driver_cell.CELL,
             f"{driver_cell.CELL} with sinks of {sink_stack}, a source ratio of {source_ratio}, {tail_sinks} tail "
             f"sinks and {segments} shift segments", skip=("w_um", "l_um", "fingers"))

    # Take each size from the device that carries it, the sinks' from the reference's pair and the
    # segments' from the first, and hold every device to them
    sizes = {size: Size(found[name]["w_um"], found[name]["l_um"], found[name]["fingers"])
             for size, name in driver_cell.SIZED_BY.items()}
    pair = next(device for device in report["reference"]["devices"] if device["name"] == bias.SIZED_BY["pair"])
    segment = found["shift1"]
    design = Gate(sink_stack, source_ratio, tail_sinks, dummies, segments, sizes)
    sized = driver_cell.devices(design, unit, Size(pair["w_um"], pair["l_um"], pair["fingers"]), segment["w_um"],
                                segment["l_um"])
    for k, wanted in enumerate(sized):
        name = wanted["name"]
        for key in ("w_um", "l_um", "fingers"):
            if key in wanted and found[name].get(key) != wanted[key]:
                raise check.fail(f"gate.devices[{k}] ({name})", f"{key} is {show(found[name].get(key))}, where "
                                                                f"{driver_cell.CELL} has {show(wanted[key])}")

    # Hold the resistor entry to the segments that both views draw
    for key, field in (("w_um", "w_um"), ("segment_l_um", "l_um")):
        if resistor[key] != segment[field]:
            raise check.fail("gate.resistor", f"{key} {show(resistor[key])} differs from the shift segments' "
                                              f"{show(segment[field])}")

    # Check the names of the hand model's figures
    check.tables(section, "hand", where, GATE_POINT_KEYS)
    check.tables(section, "bench", where, GATE_BENCH_KEYS)
    _check_list(check, section, "checks", where, CHECK_KEYS)

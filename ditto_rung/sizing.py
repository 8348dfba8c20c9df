"""Sizing report."""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .design import KITS, POLARITIES, Design, DesignError, show

__all__ = [
    "GENERATOR",
    "ROLES",
    "ReportError",
    "ports",
    "node",
    "off_rail",
    "size",
    "to_json",
    "load_report",
]

GENERATOR = "ditto-rung size"

# Roles of the devices, in netlist order
ROLES = ("series", "leg", "switch", "term", "dummy", "driver")

TERMINALS = ("d", "g", "s", "b")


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


def _device(name, role, bit, model, w_um, l_um, fingers, d, g, s, b) -> dict:
    return {
        "name": name,
        "role": role,
        "bit": bit,
        "model": model,
        "w_um": w_um,
        "l_um": l_um,
        "fingers": fingers,
        "d": d,
        "g": g,
        "s": s,
        "b": b,
    }


def size(design: Design, design_path: str | None = None) -> dict:
    """The sizing report of a design, as a JSON-ready dict."""
    kit = KITS[design.kit]
    n = design.bits
    ladder, driver, layout = design.ladder, design.driver, design.layout
    polarity = ladder.polarity
    rail = off_rail(polarity)
    unit_model = kit.model(polarity)

    # Put NMOS units in the substrate (vss) and PMOS units in the well (vdd)
    bulk = rail

    def unit(name, role, bit, d, g, s):
        return _device(name, role, bit, unit_model, ladder.unit_w_um, ladder.unit_l_um,
                       ladder.fingers, d, g, s, bulk)

    # Add each bit cell (series, leg, out, outb), then the termination
    devices: list[dict] = []
    for i in range(1, n + 1):
        next_node = node(i + 1) if i < n else "nterm"
        devices.append(unit(f"series{i}", "series", i, node(i), "vg", next_node))
        devices.append(unit(f"leg{i}", "leg", i, node(i), "vg", f"a{i}"))
        devices.append(unit(f"out{i}", "switch", i, f"a{i}", f"g{i}", "iout"))
        devices.append(unit(f"outb{i}", "switch", i, f"a{i}", f"gb{i}", "ioutb"))
    devices.append(unit("term", "term", n, "nterm", "vg", "ioutb"))

    # Add the dummies, every terminal on the off rail
    for k in range(1, 2 * layout.dummies_per_end * layout.rows + 1):
        devices.append(_device(f"dummy{k}", "dummy", None, unit_model, ladder.unit_w_um,
                               ladder.unit_l_um, ladder.fingers, rail, rail, rail, rail))

    def pmos_driver(name, i, d, g, s):
        return _device(name, "driver", i, kit.pmos, driver.pmos_w_um, driver.l_um, 1, d, g, s,
                       "vdd")

    def nmos_driver(name, i, d, g, s):
        return _device(name, "driver", i, kit.nmos, driver.nmos_w_um, driver.l_um, 1, d, g, s,
                       "vss")

    # Add two inverters per bit. They swing between vg and the off rail, so that
    # vg at the off rail turns every ladder device off. Cell 1 is the MSB, so
    # cell i takes its input from d{n-i}.
    for i in range(1, n + 1):
        data, g, gb = f"d{n - i}", f"g{i}", f"gb{i}"
        if polarity == "nmos":
            # Source the PMOS of each inverter from vg, the high on level
            devices += [
                pmos_driver(f"first{i}_p", i, gb, data, "vg"),
                nmos_driver(f"first{i}_n", i, gb, data, "vss"),
                pmos_driver(f"second{i}_p", i, g, gb, "vg"),
                nmos_driver(f"second{i}_n", i, g, gb, "vss"),
            ]
        else:
            # Source the NMOS of each inverter from vg, the low on level
            devices += [
                pmos_driver(f"first{i}_p", i, g, data, "vdd"),
                nmos_driver(f"first{i}_n", i, g, data, "vg"),
                pmos_driver(f"second{i}_p", i, gb, g, "vdd"),
                nmos_driver(f"second{i}_n", i, gb, g, "vg"),
            ]

    return {
        "generator": GENERATOR,
        "design": design.path if design_path is None else str(design_path),
        "cell": design.cell,
        "kit": design.kit,
        "bits": n,
        "polarity": polarity,
        "ir_ua": ladder.ir_ua,
        "v_hold": ladder.v_hold,
        "off_rail": rail,
        "unit": {"model": unit_model, "w_um": ladder.unit_w_um, "l_um": ladder.unit_l_um,
                 "fingers": ladder.fingers},
        "driver": {
            "nmos": {"model": kit.nmos, "w_um": driver.nmos_w_um, "l_um": driver.l_um, "fingers": 1},
            "pmos": {"model": kit.pmos, "w_um": driver.pmos_w_um, "l_um": driver.l_um, "fingers": 1},
        },
        "layout": {"rows": layout.rows, "dummies_per_end": layout.dummies_per_end},
        "ports": ports(n),
        "devices": devices,
    }


def to_json(report: dict) -> str:
    """Report text, indented, with one device to a line."""
    # Indent everything but the devices
    head = {k: v for k, v in report.items() if k != "devices"}
    text = json.dumps(head, indent=2)
    assert text.endswith("\n}")

    # Append the devices, one to a line
    devices = ",\n".join("    " + json.dumps(device) for device in report.get("devices", []))
    return text[:-2] + ',\n  "devices": [\n' + devices + "\n  ]\n}\n"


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


def load_report(path: str | Path) -> dict:
    """Read a sizing report and check everything the netlister and tiler use."""
    path = str(path)

    # Read the JSON
    try:
        text = Path(path).read_text(encoding="utf-8")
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
    check = _Check(path)
    if not isinstance(report, dict):
        raise check.fail("", f"not a sizing report: expected a JSON object, got {show(report)}")

    # Check the header. Keys not checked here are allowed, so that a report
    # with added fields still reads.
    generator = check.text(report, "generator", "")
    if generator != GENERATOR:
        raise check.fail("", f"generator: expected {show(GENERATOR)}, got {show(generator)}")
    check.text(report, "design", "")
    check.text(report, "cell", "", token=True)
    kit_name = check.text(report, "kit", "")
    if kit_name not in KITS:
        raise check.fail("", f"kit {show(kit_name)} is not supported (known: {', '.join(KITS)})")
    kit = KITS[kit_name]
    bits = check.whole(report, "bits", "", 1)
    polarity = check.text(report, "polarity", "")
    if polarity not in POLARITIES:
        raise check.fail("", f"polarity {show(polarity)} is not supported "
                             f"(known: {', '.join(POLARITIES)})")
    check.number(report, "ir_ua", "")
    check.number(report, "v_hold", "", positive=False)
    rail = check.text(report, "off_rail", "")
    if rail != off_rail(polarity):
        raise check.fail("", f"off_rail: expected {show(off_rail(polarity))} for {polarity} units, "
                             f"got {show(rail)}")

    def size_entry(obj, where, models):
        model = check.text(obj, "model", where)
        if model not in models:
            raise check.fail(where, f"model {show(model)} is not a device of {kit_name} "
                                    f"(known: {', '.join(models)})")
        check.number(obj, "w_um", where)
        check.number(obj, "l_um", where)
        check.whole(obj, "fingers", where, 1)

    # Check the unit, driver and layout entries
    size_entry(check.table(report, "unit", ""), "unit", (kit.model(polarity),))
    driver = check.table(report, "driver", "")
    size_entry(check.table(driver, "nmos", "driver"), "driver.nmos", (kit.nmos,))
    size_entry(check.table(driver, "pmos", "driver"), "driver.pmos", (kit.pmos,))
    layout = check.table(report, "layout", "")
    check.whole(layout, "rows", "layout", 1)
    check.whole(layout, "dummies_per_end", "layout", 0)

    # Check the ports
    port_list = check.get(report, "ports", "")
    if not isinstance(port_list, list) or not port_list:
        raise check.fail("", f"ports: expected a list of net names, got {show(port_list)}")
    for k, port in enumerate(port_list):
        if not isinstance(port, str) or not _TOKEN.match(port):
            raise check.fail("", f"ports[{k}]: {show(port)} is not a valid net name")
    if len(set(port_list)) != len(port_list):
        raise check.fail("", "ports: a port is listed twice")

    # Check each device
    devices = check.get(report, "devices", "")
    if not isinstance(devices, list) or not devices:
        raise check.fail("", f"devices: expected a list of devices, got {show(devices)}")
    names: set[str] = set()
    used: set[str] = set()
    for k, device in enumerate(devices):
        where = f"devices[{k}]"
        if not isinstance(device, dict):
            raise check.fail(where, f"expected an object, got {show(device)}")

        # Check the instance name
        name = check.text(device, "name", where)
        if not _TOKEN.match(name):
            raise check.fail(where, f"name {show(name)} is not a valid instance name")
        where = f"devices[{k}] ({name})"
        if name in names:
            raise check.fail(where, "the name is used twice")
        names.add(name)

        # Check the role and bit
        role = check.text(device, "role", where)
        if role not in ROLES:
            raise check.fail(where, f"role {show(role)} is not known (known: {', '.join(ROLES)})")
        bit = check.get(device, "bit", where)
        if bit is not None and (isinstance(bit, bool) or not isinstance(bit, int)
                                or not 1 <= bit <= bits):
            raise check.fail(where, f"bit: expected null or a whole number 1 to {bits}, "
                                    f"got {show(bit)}")

        # Check the size and nets
        size_entry(device, where, kit.models)
        for terminal in TERMINALS:
            used.add(check.text(device, terminal, where, token=True))

    # Check that every port reaches a device
    for port in port_list:
        if port not in used:
            raise check.fail("", f"port {port} is not connected to any device")

    return report

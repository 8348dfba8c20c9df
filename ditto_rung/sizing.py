"""Sizing report."""

from __future__ import annotations

import json
import os
from pathlib import Path

from . import fit, kit, predict
from . import gate as driver_cell
from . import reference as bias
from .corners import read_specification
from .design import Design
from .report import GENERATOR, PATH_KEYS, ladder_devices, off_rail, ports

__all__ = ["size", "relative_paths", "to_json"]


def _check(check) -> dict:
    """One budget check of the report."""
    return {"name": check.name, "figure": round(check.figure, 6), "limit": check.limit,
            "sense": "at most" if check.at_most else "at least", "margin": round(check.margin, 6)}


def _figures(prediction) -> dict:
    """The predicted figures of a candidate, as a JSON-ready dict."""
    corners = {}
    for found in prediction.corners:
        corners[found.corner] = {
            "gate_line_v": round(found.gate_line_v, 6),
            "threshold_v": round(found.threshold_v, 6),
            "overdrive_v": round(found.overdrive_v, 6),
            "r_unit_ohm": round(found.r_unit, 3),
            "node1_v": round(found.node1_v, 6),
            "ir_over_pinch_off": round(found.linear_ratio, 6),
            "gate_na": [round(current * 1e9, 6) for current in found.gate_current],
            "dnl_lsb": round(found.dnl, 6),
            "dnl_code": found.dnl_code,
            "inl_lsb": round(found.inl, 6),
            "inl_code": found.inl_code,
            "sigma_r": round(found.sigma_r, 8),
            "sigma_dnl_lsb": round(found.sigma_dnl, 6),
            "sigma_inl_lsb": round(found.sigma_inl, 6),
            "wiring_inl_lsb": round(found.wiring_inl, 6),
            "hold_mv": round(found.hold_v * 1e3, 6),
        }
    spread = prediction.spread
    return {
        "corners": corners,
        "spread": {
            "corner": prediction.corners[0].corner,
            "sigma_r": round(spread.sigma_r, 8),
            "sigma_dnl_lsb": round(spread.sigma_dnl, 6),
            "sigma_inl_lsb": round(spread.sigma_inl, 6),
            **{f"worst_dnl_of_{count}_lsb": round(value, 6) for count, value in spread.worst.items()},
        },
        "hold_mv": round(min(found.hold_v for found in prediction.corners) * 1e3, 6),
        "checks": [_check(check) for check in prediction.checks],
        "margin": round(prediction.margin, 6),
        "meets_every_budget": prediction.met,
        "least_margin": prediction.worst.name,
    }


def size(design: Design, design_path: str | None = None) -> dict:
    """The sizing report of a design, as a JSON-ready dict."""
    n = design.bits
    ladder, driver, layout = design.ladder, design.driver, design.layout
    polarity = ladder.polarity
    rail = off_rail(polarity)
    unit_model = kit.model(polarity)
    nmos_model, pmos_model = kit.model("nmos"), kit.model("pmos")

    # List the ladder's devices
    unit = {"model": unit_model, "w_um": ladder.unit_w_um, "l_um": ladder.unit_l_um, "fingers": ladder.fingers}
    drivers = {
        "nmos": {"model": nmos_model, "w_um": driver.nmos_w_um, "l_um": driver.l_um, "fingers": 1},
        "pmos": {"model": pmos_model, "w_um": driver.pmos_w_um, "l_um": driver.l_um, "fingers": 1},
    }
    devices = ladder_devices(n, polarity, unit, drivers, 2 * layout.dummies_per_end * layout.rows)

    # Predict the candidate at every corner from the process fit
    specification = read_specification(design.limits)
    table = fit.load(design.fit)
    prediction = predict.predict(predict.candidate_of(design), design, table, specification)
    volts = {found.corner: round(found.gate_line_v, 6) for found in prediction.corners}

    # Size the reference against the ladder's node 1 at each corner, and the driver from the reference
    reference = gate = None
    if design.reference is not None:
        node1 = {found.corner: found.node1_v for found in prediction.corners}
        sized = bias.size(design, node1, specification.corners)
        reference = _reference_section(design, prediction, specification, sized)
        if design.gate is not None:
            gate = _gate_section(design, prediction, specification, sized, table, unit)

    report = {
        "generator": GENERATOR,
        "design": str(Path(design.path if design_path is None else design_path).resolve()),
        "cell": design.cell,
        "kit": design.kit,
        "bits": n,
        "polarity": polarity,
        "ir_ua": ladder.ir_ua,
        "v_hold": ladder.v_hold,
        "off_rail": rail,
        "gate_line": {"kind": ladder.gate_line, "overdrive_v": ladder.overdrive_v, "volts": volts},
        "unit": dict(unit),
        "driver": {kind: dict(entry) for kind, entry in drivers.items()},
        "layout": {"rows": layout.rows, "dummies_per_end": layout.dummies_per_end},
        "fit": str(Path(design.fit).resolve()),
        "limits": str(Path(design.limits).resolve()),
        "prediction": _figures(prediction),
        "ports": ports(n),
        "devices": devices,
    }
    if reference is not None:
        report["reference"] = reference
    if gate is not None:
        report["gate"] = gate
    return report


def _point(point) -> dict:
    """The hand model's figures at one corner, in uA and V."""
    core = point.core
    return {
        "vdd": point.vdd,
        "core_ua": round(core.branch1 * 1e6, 4),
        "branch_ua": round(core.branch2 * 1e6, 4),
        "ir_ua": round(point.ir * 1e6, 4),
        "bias_ua": round(point.bias * 1e6, 4),
        "resistor_ohm": round(point.resistance, 2),
        "gate_v": round(core.gate_v, 5),
        "mirror_vsg_v": round(core.mirror_vsg, 5),
        "resistor_v": round(core.resistor_v, 5),
        "cascode_gate_v": round(point.cascode_gate_v, 5),
        "output_drain_v": round(point.output_drain_v, 5),
        "iref_v": round(point.iref_v, 5),
        "rooms_v": {name: round(room, 5) for name, room in point.rooms.items()},
    }


def _reference_section(design: Design, prediction, specification, sized: dict) -> dict:
    """The reference's devices, resistor, hand model and budgets for the report."""
    pinch = {found.corner: found.linear_ratio for found in prediction.corners}
    length, table = sized["length_um"], sized["table"]
    target = design.ladder.ir_ua

    # Check the budgets that the reference's Ir sets at each corner
    typical = sized["hand"][specification.corners[0].name]
    core = (typical.core.branch1 + typical.core.branch2 + typical.bias) * 1e6
    checks = [
        predict.Check(f"reference core at {typical.corner}, uA", core, design.budget.reference_ua),
        predict.Check(f"Ir plus the reference core at {typical.corner}, uA", core + typical.ir * 1e6,
                      design.budget.active_ua),
        *(predict.Check(f"ladder linear region at the reference's Ir at {name}",
                        pinch[name] * point.ir * 1e6 / target, 1.0)
          for name, point in sized["hand"].items()),
    ]

    # Give the hand model at the benches' iref potential too, at every corner of the fit
    benches = bias.bench_points(design.reference, length, table)

    return {
        "cell": bias.CELL,
        "ports": list(bias.PORTS),
        "pair_ratio": design.reference.pair_ratio,
        "mirror_ratio": design.reference.mirror_ratio,
        "device_fit": str(Path(table.path).resolve()),
        "resistor": {"model": "rppd", "w_um": design.reference.resistor_w_um, "l_um": length,
                     "ohm": round(sized["ohm"], 2), "kit_ohm": round(sized["kit_ohm"], 2)},
        "hand": {name: _point(point) for name, point in sized["hand"].items()},
        "bench_iref_v": bias.BENCH_IREF_V,
        "bench": {name: _point(point) for name, point in benches.items()},
        "checks": [_check(check) for check in checks],
        "meets_every_budget": all(check.met for check in checks),
        "devices": bias.devices(design.reference, length),
    }


def _ladder_figures(found) -> dict:
    """The ladder's predicted figures at one corner, or the reason that it fails there."""
    if isinstance(found, str):
        return {"fails": found}
    return {"gate_line_v": round(found.gate_line_v, 6), "overdrive_v": round(found.overdrive_v, 6),
            "r_unit_ohm": round(found.r_unit, 3), "node1_v": round(found.node1_v, 6),
            "ir_over_pinch_off": round(found.linear_ratio, 6), "dnl_lsb": round(found.dnl, 6),
            "inl_lsb": round(found.inl, 6), "hold_mv": round(found.hold_v * 1e3, 6)}


def _gate_point(point, ladder: dict) -> dict:
    """The driver's hand model at one corner, in uA and V, with the ladder at the line it makes."""
    return {
        "vdd": point.vdd,
        "level_v": round(point.level_v, 5),
        "replica_gate_v": round(point.replica_gate_v, 5),
        "shift_ohm": round(point.resistance, 1),
        "overdrive_v": round(ladder["overdrive_v"], 5),
        "replica_ua": round(point.replica * 1e6, 4),
        "sink_ua": round(point.sink * 1e6, 4),
        "tail_ua": round(point.tail * 1e6, 4),
        "bleed_ua": round(point.bleed * 1e6, 4),
        "quiescent_ua": round(point.quiescent * 1e6, 4),
        "tail_v": round(point.tail_v, 5),
        "mirror_v": round(point.mirror_v, 5),
        "drive_v": round(point.drive_v, 5),
        "rooms_v": {name: round(room, 5) for name, room in point.rooms.items()},
        "ladder_ir_ua": round(ladder["ir_ua"], 4),
        "ladder_driven": _ladder_figures(ladder["driven"]),
        "ladder_fixed": _ladder_figures(ladder["fixed"]),
    }


def _gate_section(design: Design, prediction, specification, sized: dict, table, unit: dict) -> dict:
    """The gate-line driver's devices, shift resistor, hand model and budget for the report."""
    gate = design.gate
    typical = prediction.corners[0]
    found = driver_cell.size(design, table, sized["table"], sized["hand"], specification.corners,
                             typical.gate_line_v)
    points, ladders = found["points"], found["ladder"]
    band, band_corner = driver_cell.tolerance(ladders)

    # Count the driver and its replica in the active supply with Ir and the reference core
    name = specification.corners[0].name
    hand = sized["hand"][name]
    active = (hand.core.branch1 + hand.core.branch2 + hand.bias + hand.ir + points[name].quiescent) * 1e6
    checks = [
        predict.Check(f"Ir, the reference core and the driver at {name}, uA", active, design.budget.active_ua),
        *(predict.Check(f"ladder linear region at the driver's line and the reference's Ir at {corner}",
                        ladder["driven"].linear_ratio, 1.0)
          for corner, ladder in ladders.items()),
    ]
    # Give the hand model at every corner of the fit too, with the reference at the benches' iref potential
    benches = {}
    for corner, reference in bias.bench_points(design.reference, sized["length_um"], sized["table"]).items():
        fitted = sized["table"].corner(corner)
        point = driver_cell.hand_point(corner, fitted, reference, design,
                                       gate.resistor_segments * fitted.resistance(found["segment_um"]))
        benches[corner] = {"vdd": point.vdd, "level_v": round(point.level_v, 5),
                           "replica_ua": round(point.replica * 1e6, 4), "quiescent_ua": round(point.quiescent * 1e6, 4)}

    width = design.reference.resistor_w_um
    return {
        "cell": driver_cell.CELL,
        "ports": list(driver_cell.PORTS),
        "sink_stack": gate.sink_stack,
        "source_ratio": gate.source_ratio,
        "tail_sinks": gate.tail_sinks,
        "resistor": {"model": "rppd", "w_um": width, "segment_l_um": found["segment_um"],
                     "segments": gate.resistor_segments, "ohm": round(found["resistance"], 1)},
        "target_v": round(typical.gate_line_v, 6),
        "tolerance_mv": round(band * 1e3, 3),
        "tolerance_corner": band_corner,
        "hand": {corner: _gate_point(point, ladders[corner]) for corner, point in points.items()},
        "bench": benches,
        "checks": [_check(check) for check in checks],
        "meets_every_budget": all(check.met for check in checks),
        "devices": driver_cell.devices(gate, unit, design.reference.sizes["pair"], width, found["segment_um"]),
    }


def to_json(report: dict, path: str | Path) -> str:
    """Report text for a report file at path, indented, with one device to a line.

    The files that the report names are written relative to the report's folder, so that
    a clone still works once it is moved.
    """
    report = relative_paths(report, Path(path).resolve().parent)

    # Indent everything but the devices
    head = {k: v for k, v in report.items() if k not in ("devices", "reference", "gate")}
    text = json.dumps(head, indent=2)
    assert text.endswith("\n}")

    # Append the devices, one to a line
    devices = ",\n".join("    " + json.dumps(device) for device in report.get("devices", []))
    text = text[:-2] + ',\n  "devices": [\n' + devices + "\n  ]"

    # Append the reference and the driver the same way, their devices one to a line
    for key in ("reference", "gate"):
        if key in report:
            section = {k: v for k, v in report[key].items() if k != "devices"}
            inner = json.dumps(section, indent=2).replace("\n", "\n  ")
            assert inner.endswith("\n  }")
            devices = ",\n".join("      " + json.dumps(device) for device in report[key]["devices"])
            text += f',\n  "{key}": ' + inner[:-4] + ',\n    "devices": [\n' + devices + "\n    ]\n  }"
    return text + "\n}\n"


def relative_paths(report: dict, folder: Path) -> dict:
    """A copy of the report with the files it names given relative to folder."""
    report = dict(report)
    for section, key in PATH_KEYS:
        table = report if section is None else report.get(section)
        if isinstance(table, dict) and isinstance(table.get(key), str):
            table = dict(table)
            table[key] = os.path.relpath(Path(table[key]).resolve(), folder)
            if section is None:
                report = table
            else:
                report[section] = table
    return report

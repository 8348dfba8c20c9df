"""Drawn rppd bodies."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import files, kit
from .design import DesignError
from .netlist import microns

__all__ = ["ResistorError", "Body", "measure", "resistor_entries", "check", "describe"]


class ResistorError(DesignError):
    """A layout or report is missing, or its rppd bodies differ from the report."""


@dataclass(frozen=True)
class Body:
    """One rppd body: its length along the current, its width and its box (left, bottom, right, top), in um."""

    length_um: float
    width_um: float
    box: tuple[float, float, float, float]

    def size(self) -> str:
        return f"{microns(self.length_um)} x {microns(self.width_um)}"

    def where(self) -> str:
        left, bottom, right, top = (microns(value) for value in self.box)
        return f"({left}, {bottom}; {right}, {top})"


def _read(gds: str, cell_name: str):
    """Read a layout and find a cell in it by name."""
    layout = files.read_layout(gds, ResistorError)
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise ResistorError(f"{gds}: has no cell named {cell_name} (its top cells: {tops})")
    return layout, cell


def measure(gds_path: str | Path, cell_name: str) -> list[Body]:
    """The rppd bodies drawn in the flattened cell, bottom left first.

    The SG13_dev PCell draws the body alone on PolyRes, between two GatPoly contact heads that
    abut its ends, so the sides that the heads touch tell which way the current runs.
    """
    gds = str(gds_path)
    layout, cell = _read(gds, cell_name)
    unit = layout.dbu

    # Leave out rhigh and rsil bodies, which the kit's LVS tells by nSD and the RES marker
    polyres = kit.region(layout, cell, "PolyRes")
    bodies = polyres.not_overlapping(kit.region(layout, cell, "nSD")).not_overlapping(kit.region(layout, cell, "RES"))
    heads = kit.region(layout, cell, "GatPoly")

    found = []
    for polygon in bodies.each():
        box = polygon.bbox()
        where = (f"({microns(box.left * unit)}, {microns(box.bottom * unit)}; "
                 f"{microns(box.right * unit)}, {microns(box.top * unit)})")

        # Refuse bent or notched bodies
        if not polygon.is_box():
            raise ResistorError(f"{gds}: the rppd body in {where} of {cell_name} is not a rectangle, "
                                f"and only straight bodies (b = 0) are measured")

        # Find the sides that a contact head touches, from a strip one unit wide outside each
        strips = {
            "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
            "top": db.Box(box.left, box.top, box.right, box.top + 1),
            "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        }
        touched = {side for side, strip in strips.items() if not (heads & db.Region(strip)).is_empty()}

        # Take the length between the heads
        if touched == {"bottom", "top"}:
            length, width = box.height(), box.width()
        elif touched == {"left", "right"}:
            length, width = box.width(), box.height()
        else:
            sides = ", ".join(sorted(touched)) or "none"
            raise ResistorError(f"{gds}: cannot tell which way the current runs in the rppd body in {where} "
                                f"of {cell_name}, since GatPoly heads touch these sides: {sides}")
        corners = (box.left, box.bottom, box.right, box.top)
        found.append(Body(round(length * unit, 6), round(width * unit, 6),
                          tuple(round(value * unit, 6) for value in corners)))
    return sorted(found, key=lambda body: (body.box[1], body.box[0]))


def _number(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ResistorError(f"{where}: {key} is not a positive number: {value!r}")
    return float(value)


def resistor_entries(report_path: str | Path, cell_name: str) -> list[dict]:
    """The resistor entries of the report section whose cell is cell_name."""
    path = str(report_path)

    # Read the JSON
    try:
        report = json.loads(files.read_bytes(path).decode("utf-8"))
    except FileNotFoundError:
        raise ResistorError(f"{path}: cannot read the sizing report: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ResistorError(f"{path}: cannot read the sizing report: {getattr(e, 'strerror', None) or e}") from None
    except json.JSONDecodeError as e:
        raise ResistorError(f"{path}: not valid JSON: {e.msg} (line {e.lineno}, column {e.colno})") from None
    if not isinstance(report, dict):
        raise ResistorError(f"{path}: not a sizing report: expected a JSON object")

    # Find the section of the cell, the report itself or one of its tables
    sections = [report] + [value for value in report.values() if isinstance(value, dict) and "cell" in value]
    section = next((s for s in sections if s.get("cell") == cell_name), None)
    if section is None:
        known = ", ".join(str(s.get("cell")) for s in sections if "cell" in s) or "none"
        raise ResistorError(f"{path}: no cell {cell_name} in the report (known: {known})")
    devices = section.get("devices")
    if not isinstance(devices, list):
        raise ResistorError(f"{path}: the {cell_name} section has no list of devices")

    # Check each resistor entry
    entries = []
    for k, device in enumerate(devices):
        if not isinstance(device, dict) or device.get("role") != "resistor":
            continue
        where = f"{path}: {cell_name} devices[{k}]"
        if not isinstance(device.get("name"), str) or not device["name"]:
            raise ResistorError(f"{where}: the resistor has no name")
        if device.get("model") != "rppd":
            raise ResistorError(f"{where} ({device['name']}): model {device.get('model')!r} is not rppd, "
                                f"the only resistor that is measured")
        _number(device, "l_um", where)
        _number(device, "w_um", where)
        entries.append(device)
    return entries


def _entry_size(entry: dict) -> str:
    return f"{microns(entry['l_um'])} x {microns(entry['w_um'])}"


def describe(entry: dict, body: Body) -> str:
    """One matched resistor on a line, drawn and reported figures in um."""
    return f"{entry['name']} drawn {body.size()} um, report {_entry_size(entry)} um"


def _count(number: int, one: str, many: str) -> str:
    return f"{number} {one if number == 1 else many}"


def check(gds_path: str | Path, report_path: str | Path, cell_name: str) -> list[tuple[dict, Body]]:
    """Match each rppd entry of the report's cell with a drawn body of its length and width.

    A body matches when both figures differ from the entry's by less than half the drawing grid.
    Return the matched entries and bodies, or refuse with every mismatch in one message.
    """
    bodies = measure(gds_path, cell_name)
    entries = resistor_entries(report_path, cell_name)
    tolerance = kit.rule("grid") / 2

    def fits(entry: dict, body: Body) -> bool:
        return (abs(body.length_um - entry["l_um"]) < tolerance
                and abs(body.width_um - entry["w_um"]) < tolerance)

    def distance(entry: dict, body: Body) -> float:
        return abs(body.length_um - entry["l_um"]) + abs(body.width_um - entry["w_um"])

    # Match each entry with a free body that fits it
    free = list(bodies)
    pairs, missing = [], []
    for entry in entries:
        body = next((body for body in free if fits(entry, body)), None)
        if body is None:
            missing.append(entry)
        else:
            free.remove(body)
            pairs.append((entry, body))
    if not missing and not free:
        return pairs

    # Set each unmatched entry beside the nearest unmatched body
    faults = []
    if len(bodies) != len(entries):
        faults.append(f"{_count(len(bodies), 'rppd body', 'rppd bodies')} drawn and "
                      f"{_count(len(entries), 'resistor', 'resistors')} in the report")
    for entry in missing:
        if free:
            body = min(free, key=lambda body: distance(entry, body))
            free.remove(body)
            faults.append(f"{entry['name']} drawn {body.size()} um in {body.where()}, "
                          f"report {_entry_size(entry)} um")
        else:
            faults.append(f"{entry['name']} not drawn, report {_entry_size(entry)} um")
    for body in free:
        faults.append(f"a body drawn {body.size()} um in {body.where()} is in no report entry")
    raise ResistorError(f"{gds_path}: the rppd resistors of {cell_name} differ from {report_path}: "
                        + "; ".join(faults))

"""LEF abstract."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import files, kit
from .design import BITS_MAX, DesignError
from .report import load_report

__all__ = ["AbstractError", "LefError", "PORT_KINDS", "port_kind", "abstract"]


class AbstractError(DesignError):
    """The layout is missing, unreadable, or cannot be turned into an abstract."""


class LefError(Exception):
    """The klayout.db module is missing."""


# Give each port its LEF direction and use
PORT_KINDS = {
    "iref": ("INPUT", "SIGNAL"),
    "vg": ("INPUT", "SIGNAL"),
    **{f"d{i}": ("INPUT", "SIGNAL") for i in range(BITS_MAX)},
    "iout": ("OUTPUT", "SIGNAL"),
    "ioutb": ("OUTPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def port_kind(port: str) -> tuple[str, str]:
    """The DIRECTION and USE of a port."""
    if port not in PORT_KINDS:
        raise AbstractError(f"port {port} has no LEF direction and use (known: {', '.join(PORT_KINDS)})")
    return PORT_KINDS[port]


@dataclass
class Label:
    """One port label in the top cell."""

    port: str
    metal: str
    x: int
    y: int


def _klayout():
    try:
        import klayout.db as db
    except ImportError as e:
        raise LefError(f"cannot import klayout.db: {e}") from None
    return db


def _read(db, gds: str, name: str):
    """Read a layout and find its top cell by name."""
    layout = files.read_layout(gds, AbstractError)
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise AbstractError(f"{gds}: has no top cell named {name} (its top cells: {tops})")
    return layout, cell


def _stack() -> tuple[list[str], list[tuple[str, str, str]]]:
    """The routing metals and each cut layer with the metals it joins, bottom up."""
    metals: list[str] = []
    links: list[tuple[str, str, str]] = []
    cuts: list[str] = []
    for name, kind in kit.lef_layers():
        if kind == "ROUTING":
            if metals:
                links += [(metals[-1], cut, name) for cut in cuts]
            metals.append(name)
            cuts = []
        elif kind == "CUT":
            cuts.append(name)
    return metals, links


def _labels(db, layout, cell, metals: list[str], ports: list[str]) -> list[Label]:
    """The labels of the ports on the metals' text and pin purposes, in the top cell alone."""
    found = []
    for metal in metals:
        for purpose in ("text", "pin"):
            index = layout.find_layer(*kit.layer(metal, purpose))
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                if text.string in ports:
                    found.append(Label(text.string, metal, text.trans.disp.x, text.trans.disp.y))
    return found


class _Writer:
    """Coordinates in um, held to the kit's grid."""

    def __init__(self, gds: str, dbu: float) -> None:
        self.gds = gds
        self.dbu = dbu
        self.grid = round(kit.rule("grid") / dbu)
        self.places = max(0, -math.floor(math.log10(kit.rule("grid")) + 1e-9))

    def um(self, value: int, what: str) -> str:
        if value % self.grid:
            raise AbstractError(f"{self.gds}: {what} at {value * self.dbu:.4f} um is off the "
                                f"{kit.rule('grid'):g} um grid")
        return f"{value * self.dbu:.{self.places}f}"

    def rect(self, box, metal: str) -> str:
        where = f"{metal} at ({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
        corners = (box.left, box.bottom, box.right, box.top)
        return "RECT " + " ".join(self.um(value, where) for value in corners) + " ;"


def _rectangles(db, region) -> list:
    """Cut merged Manhattan polygons into rectangles, bottom row first."""
    # Take convex parts, which are rectangles once every edge is Manhattan
    boxes = [part.bbox() for polygon in region.each() for part in polygon.decompose_convex(db.Polygon.PO_any)]
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _metal(db, layout, cell, metals: list[str], gds: str) -> dict:
    """The merged metal of each routing layer, refusing slanted edges."""
    merged = {}
    for metal in metals:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(metal)))).merged()
        slanted = region.non_rectilinear()
        if not slanted.is_empty():
            box = slanted.bbox()
            raise AbstractError(f"{gds}: {metal} has a shape that is not Manhattan near "
                                f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}), "
                                f"and LEF takes rectangles")
        merged[metal] = region
    return merged


def _connect(db, layout, cell, metals: list[str], links: list[tuple[str, str, str]]):
    """Join the metals through the cuts between them, and return the extraction and its metal layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = {layer: l2n.make_layer(layout.layer(*kit.layer(layer)), layer)
                  for layer in metals + [cut for _, cut, _ in links]}
    for layer in conductors.values():
        l2n.connect(layer)
    for lower, cut, upper in links:
        l2n.connect(conductors[lower], conductors[cut])
        l2n.connect(conductors[cut], conductors[upper])
    l2n.extract_netlist()
    return l2n, conductors


def _pins(db, layout, cell, labels: list[Label], ports: list[str], merged: dict, links, gds: str) -> dict:
    """The metal under each port's labels, refusing two ports on one net and one port on two nets."""
    l2n, conductors = _connect(db, layout, cell, list(merged), links)

    def where(label: Label) -> str:
        return f"({label.x * layout.dbu:.3f}, {label.y * layout.dbu:.3f}) on {label.metal}"

    held = {port: {metal: db.Region() for metal in merged} for port in ports}
    owners: dict[int, Label] = {}
    for label in sorted(labels, key=lambda label: ports.index(label.port)):
        # Find the merged polygon under the label, a point on its edge included
        point = db.Point(label.x, label.y)
        polygon = next((p for p in merged[label.metal].each() if p.inside(point)), None)
        if polygon is None:
            raise AbstractError(f"{gds}: the label of port {label.port} at {where(label)} sits on no metal")
        held[label.port][label.metal].insert(polygon)

        # Probe its net inside a convex part, since the label may sit on an edge
        inside = polygon.decompose_convex(db.Polygon.PO_any)[0].bbox().center()
        net = l2n.probe_net(conductors[label.metal], inside).cluster_id
        first = owners.setdefault(net, label)
        if first.port != label.port:
            raise AbstractError(f"{gds}: ports {first.port} and {label.port} are labelled on one net, "
                                f"at {where(first)} and {where(label)}")
        others = [other for other_net, other in owners.items() if other.port == label.port and other_net != net]
        if others:
            raise AbstractError(f"{gds}: port {label.port} is labelled on two nets, at {where(others[0])} "
                                f"and {where(label)}")
    return held


def _match_report(layout, name: str, report: dict, gds: str, report_path: str) -> None:
    """Match the flattened layout with the report's devices, so that each port label sits on its port's net."""
    from . import extract

    # Match every device rather than count the terminals under each label, since two nets can reach
    # the same kinds of terminal, as iref and nterm each reach a source or drain of two units. Match
    # a copy, since the extractor draws a substrate box into the cell that it reads.
    copy = layout.dup()
    reference, circuit = extract.report_netlist(name, report["ports"], report["devices"], report_path)
    extract.match(copy, copy.cell(name), reference, circuit, kit.stack(), gds,
                  f"the devices of the report {report_path}", f"the ports of the report {report_path}")


def abstract(gds: str | Path, report_path: str | Path) -> str:
    """The macro LEF of the report's cell, read from its layout."""
    db = _klayout()
    gds = str(gds)
    report = load_report(report_path)
    name, ports = report["cell"], report["ports"]
    kinds = {port: port_kind(port) for port in ports}
    layout, cell = _read(db, gds, name)
    metals, links = _stack()

    # Find every port's label in the top cell
    labels = _labels(db, layout, cell, metals, ports)
    for port in ports:
        if not any(label.port == port for label in labels):
            raise AbstractError(f"{gds}: port {port} has no label on {metals[0]} to {metals[-1]} "
                                f"in the top cell {name}")

    # Flatten the cell as read, so that each net is one net of the top cell and probes compare
    cell.flatten(True)

    # Split the metal into pins and the rest
    merged = _metal(db, layout, cell, metals, gds)
    held = _pins(db, layout, cell, labels, ports, merged, links, gds)
    _match_report(layout, name, report, gds, str(report_path))

    # Keep the layout's coordinates, since ORIGIN shifts them to put the lower-left corner at 0 0
    box = cell.bbox()
    writer = _Writer(gds, layout.dbu)
    lines = [
        f"# Generated by `ditto-rung lef` from {gds}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {writer.um(-box.left, 'the left edge')} {writer.um(-box.bottom, 'the bottom edge')} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {writer.um(box.width(), 'the width')} BY {writer.um(box.height(), 'the height')} ;",
        "  SYMMETRY X Y ;",
    ]

    # Write one pin for each port, on the metal that holds its labels
    for port in ports:
        direction, use = kinds[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in metals:
            region = held[port][metal].merged()
            if region.is_empty():
                continue
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {writer.rect(rect, metal)}" for rect in _rectangles(db, region)]
        lines += ["    END", f"  END {port}"]

    # Cover the rest of the metal with obstructions
    lines.append("  OBS")
    for metal in metals:
        pins = db.Region()
        for port in ports:
            pins += held[port][metal]
        rest = merged[metal] - pins
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {writer.rect(rect, metal)}" for rect in _rectangles(db, rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

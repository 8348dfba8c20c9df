"""Edited copies of a drawn ladder."""

import re
from pathlib import Path

import klayout.db as db

from ditto_rung import extract, kit

METALS = extract.METALS


def edited_layout(gds, path, edit):
    """Copy a layout to path with one edit made to its top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cell())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def edited_ports(schematic, path, change):
    """Copy a schematic to path with the port list of its .subckt line passed through change."""
    text = Path(schematic).read_text()
    line = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    ports = change(line.group(2).split())
    path = Path(path)
    path.write_text(text.replace(line.group(0), f".subckt {line.group(1)} {' '.join(ports)}"))
    return path


def port_label(layout, top, port):
    """The one text of a port on a metal's text purpose in the top cell, and its metal."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is not None:
            found += [(shape, metal) for shape in top.shapes(index).each(db.Shapes.STexts)
                      if shape.text.string == port]
    assert len(found) == 1, f"{len(found)} labels of {port}"
    return found[0]


def add_label(layout, top, port, metal, point, purpose="text"):
    """Put a port's text on a metal at a point, in database units."""
    top.shapes(layout.layer(*kit.layer(metal, purpose))).insert(db.Text(port, db.Trans(point.x, point.y)))


def net_point(gds, schematic, net, metal):
    """A point inside the largest shape of a schematic net on one metal, found on the unedited layout."""
    reference, circuit, spelling = extract._read_schematic(Path(schematic))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    found = extract.match(layout, top, reference, circuit, kit.stack(), str(gds), f"the schematic {schematic}",
                          f"the .subckt line of {schematic}", spelling)
    clusters = [cluster for cluster, name in found.mapping.items() if name.lower() == net]
    assert len(clusters) == 1, f"{len(clusters)} nets {net}"
    shapes = found.deck.l2n.shapes_of_net(found.circuit.net_by_cluster_id(clusters[0]), found.deck.metals[metal], True)
    assert not shapes.is_empty(), f"net {net} has no {metal}"
    largest = max(shapes.merged().each(), key=lambda polygon: polygon.area())
    return largest.decompose_convex(db.Polygon.PO_any)[0].bbox().center()

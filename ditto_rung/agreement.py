"""Extractor agreement."""

from __future__ import annotations

import math
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import extract, files, kit, parasitics
from .design import DesignError, read_toml

__all__ = ["ToolError", "ConfigurationError", "Figure", "PROBE_CELL", "PROBE_SCHEMATIC", "PROBE_PLATE", "within", "wire", "bus", "via_stack",
           "probe_cell", "plate", "bus_width", "ladder_figures", "check_configuration", "timing"]

# Hand cases: a Metal2 wire, a TopMetal2 bus and a 2 by 2 via stack from Metal1 to Metal3, in um
WIRE = ("Metal2", 0.5, 100.0)
BUS_LENGTH = 380.0
BUS_METAL = "TopMetal2"
VIA_PITCH = 0.41
VIA_OFFSET = 0.2
VIA_PAD = 1.0

# Probe cell: one NMOS whose drain carries a Metal3 plate, with a substrate tie on vss
PROBE_CELL = "probe"
PROBE_SCHEMATIC = f""".subckt {PROBE_CELL} d g vss
X1 d g vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends {PROBE_CELL}
"""
PROBE_PLATE = 20.0

# Shapes of the probe cell by kit layer, as boxes in um
PROBE_SHAPES = {
    "Activ": [(0.0, 0.0, 2.0, 1.0), (-2.0, 0.0, -1.0, 1.0)],
    "pSD": [(-2.2, -0.2, -0.8, 1.2)],
    "GatPoly": [(0.75, -0.3, 1.25, 1.9), (0.6, 1.5, 1.4, 2.0)],
    "Cont": [(0.2, 0.42, 0.36, 0.58), (1.6, 0.42, 1.76, 0.58), (0.92, 1.67, 1.08, 1.83), (-1.58, 0.42, -1.42, 0.58)],
    "Metal1": [(0.1, 0.3, 0.5, 0.7), (1.5, 0.3, 1.9, 0.7), (0.8, 1.6, 1.2, 1.9), (-1.9, 0.3, -1.1, 0.7),
               (-1.1, 0.4, 0.1, 0.6)],
    "Via1": [(1.605, 0.405, 1.795, 0.595)],
    "Metal2": [(1.5, 0.3, 1.9, 0.7)],
    "Via2": [(1.605, 0.405, 1.795, 0.595)],
    "Metal3": [(1.5, 0.3, 1.5 + PROBE_PLATE, 0.3 + PROBE_PLATE)],
}
PROBE_LABELS = [("Metal1", "vss", -1.5, 0.5), ("Metal1", "g", 1.0, 1.75), ("Metal2", "d", 1.7, 0.5)]

# Shapes of the drain net of the probe cell, for its hand capacitance
PROBE_DRAIN = [("Metal1", PROBE_SHAPES["Metal1"][1]), ("Metal2", PROBE_SHAPES["Metal2"][0]),
               ("Metal3", PROBE_SHAPES["Metal3"][0])]


class ToolError(Exception):
    """signoff is missing or one of the timed extractions failed."""


class ConfigurationError(DesignError):
    """The signoff configuration cannot be read or does not list the cell."""


@dataclass(frozen=True)
class Figure:
    """One figure from the own extractor against a reference, with the unit."""

    label: str
    reference: float
    own: float
    unit: str

    @property
    def error(self) -> float:
        """The own figure's difference from the reference, as a share of it."""
        return (self.own - self.reference) / self.reference


def within(own: float, reference: float, tolerance: float) -> bool:
    """Whether a figure lies within a share of its reference, on either side."""
    if not (math.isfinite(own) and math.isfinite(reference)) or reference == 0:
        return False
    return abs(own - reference) <= tolerance * abs(reference)


def _microns(value: float) -> int:
    return int(round(value / 0.001))


def _box(x1, y1, x2, y2):
    import klayout.db as db

    return db.Box(_microns(x1), _microns(y1), _microns(x2), _microns(y2))


def _between(stack, shapes, cuts, first, second):
    """The own extractor's resistance between two vertex ports, each (layer, x, y) in um."""
    import klayout.db as db

    ports = {}
    for layer, x, y in (first, second):
        ports.setdefault(layer, []).append(db.Point(_microns(x), _microns(y)))
    network, ids = extract.resistor_network(stack, shapes, cuts, ports, {}, 0.001)
    found = {}
    for node in network.each_node():
        if node.type().to_s() == "VertexPort":
            found[(node.layer(), node.port_index())] = node
    order = []
    for layer, _, _ in (first, second):
        index = sum(1 for earlier in order if earlier[0] == ids[layer])
        order.append((ids[layer], index))
    return extract.resistance_between(network, found[order[0]], found[order[1]])


def wire(stack: kit.Stack) -> Figure:
    """A straight Metal2 wire between its end points, against Rs L / W."""
    import klayout.db as db

    layer, width, length = WIRE
    shapes = {layer: db.Region(_box(0, 0, length, width))}
    own = _between(stack, shapes, {}, (layer, 0, width / 2), (layer, length, width / 2))
    hand = stack.conductor(layer).sheet_resistance * length / width
    return Figure(f"{layer} wire {width:g} x {length:g} um", hand, own, "ohm")


def bus(stack: kit.Stack, width: float) -> Figure:
    """A TopMetal2 bus of the ladder's width between its end points, against Rs L / W."""
    import klayout.db as db

    shapes = {BUS_METAL: db.Region(_box(0, 0, BUS_LENGTH, width))}
    own = _between(stack, shapes, {}, (BUS_METAL, 0, width / 2), (BUS_METAL, BUS_LENGTH, width / 2))
    hand = stack.conductor(BUS_METAL).sheet_resistance * BUS_LENGTH / width
    return Figure(f"{BUS_METAL} bus {width:g} x {BUS_LENGTH:g} um", hand, own, "ohm")


def via_stack(stack: kit.Stack) -> Figure:
    """Metal1 to Metal3 through 2 by 2 arrays of Via1 and Via2, against two levels of four cuts in parallel."""
    import klayout.db as db

    size = kit.rule("V1_a")
    cuts = {}
    for name in ("Via1", "Via2"):
        region = db.Region()
        for i in range(2):
            for j in range(2):
                x, y = VIA_OFFSET + i * VIA_PITCH, VIA_OFFSET + j * VIA_PITCH
                region.insert(_box(x, y, x + size, y + size))
        cuts[name] = (name, region)
    shapes = {metal: db.Region(_box(0, 0, VIA_PAD, VIA_PAD)) for metal in ("Metal1", "Metal2", "Metal3")}
    centre = VIA_PAD / 2
    own = _between(stack, shapes, cuts, ("Metal1", centre, centre), ("Metal3", centre, centre))
    via1, via2 = stack.via("Via1"), stack.via("Via2")
    hand = via1.resistance * via1.area / (4 * size * size) + via2.resistance * via2.area / (4 * size * size)
    return Figure("via stack Metal1 to Metal3, 2 x 2 cuts", hand, own, "ohm")


def probe_cell(folder: Path | str) -> tuple[Path, Path]:
    """Write the probe cell's layout and schematic into a folder."""
    import klayout.db as db

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE_CELL)
    for name, boxes in PROBE_SHAPES.items():
        index = layout.layer(*kit.layer(name))
        for box in boxes:
            top.shapes(index).insert(_box(*box))
    for metal, text, x, y in PROBE_LABELS:
        index = layout.layer(*kit.layer(metal, "text"))
        top.shapes(index).insert(db.Text(text, db.Trans(_microns(x), _microns(y))))
    gds, schematic = folder / f"{PROBE_CELL}.gds", folder / f"{PROBE_CELL}.spice"
    layout.write(str(gds))
    schematic.write_text(PROBE_SCHEMATIC)
    return gds, schematic


def plate(stack: kit.Stack, folder: Path | str) -> Figure:
    """The drain net's capacitance of the extracted probe cell, against area and fringe by hand."""
    gds, schematic = probe_cell(folder)
    netlist = Path(folder) / f"{PROBE_CELL}_rc.spice"
    netlist.write_text(extract.render(extract.extract(gds, schematic, stack), "ditto-rung agreement"))
    own = parasitics.net_capacitance(parasitics.read(netlist, PROBE_CELL), "d")

    # Sum eps (A / h + 1.40 (t / h)^0.222 P) over the drain's plates
    scale, power = extract.FRINGE
    hand = 0.0
    for layer, (x1, y1, x2, y2) in PROBE_DRAIN:
        conductor = stack.conductor(layer)
        area, perimeter = (x2 - x1) * (y2 - y1), 2 * ((x2 - x1) + (y2 - y1))
        height, thickness = conductor.bottom, conductor.thickness
        hand += extract.EPSILON_0 * conductor.permittivity_below * (
            area / height + scale * (thickness / height) ** power * perimeter)
    return Figure(f"probe drain with a {PROBE_PLATE:g} um Metal3 plate", hand, own, "fF")


def bus_width(gds: Path | str, cell: str, net: str = "iout") -> float:
    """The width of the TopMetal2 shape under a net's label, the ladder's output bus."""
    import klayout.db as db

    files.note(gds)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise extract.ExtractError(f"{gds}: not a layout that KLayout reads ({' '.join(str(e).split())})") from None
    top = layout.cell(cell)
    if top is None:
        raise extract.ExtractError(f"{gds}: no cell {cell}")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(BUS_METAL)))).merged()
    texts = top.begin_shapes_rec(layout.layer(*kit.layer(BUS_METAL, "text")))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text.string == net:
            point = texts.trans() * shape.text.trans * db.Point(0, 0)
            for polygon in metal.each():
                if polygon.inside(point):
                    box = polygon.bbox()
                    return min(box.width(), box.height()) * layout.dbu
        texts.next()
    raise extract.ExtractError(f"{gds}: no {BUS_METAL} label {net} on {BUS_METAL}")


def ladder_figures(own_path: Path | str, magic_path: Path | str, cell: str, bits: int) -> list[Figure]:
    """Each leg switch's resistance to its output pin and the total capacitance of four nets, Magic against own."""
    files.note(own_path)
    files.note(magic_path)
    own, magic = parasitics.read(own_path, cell), parasitics.read(magic_path, cell)
    figures = []
    for i in range(1, bits + 1):
        for gate, output in ((f"g{i}", "iout"), (f"gb{i}", "ioutb")):
            figures.append(Figure(f"switch {gate} to {output}", parasitics.switch_resistance(magic, gate, output),
                                  parasitics.switch_resistance(own, gate, output), "ohm"))
    for net in ("iout", "ioutb", "iref", "vg"):
        figures.append(Figure(f"capacitance of {net}", parasitics.net_capacitance(magic, net),
                              parasitics.net_capacitance(own, net), "fF"))
    return figures


def check_configuration(config: str | Path, cell: str) -> None:
    """Refuse a signoff configuration that signoff cannot read or that lists no cell of this name."""
    files.note(config)
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ToolError("signoff is not on PATH")

    # Ask signoff, which names what it cannot read, then look for the cell
    result = subprocess.run([signoff, "validate", str(config)], capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip().splitlines()
        raise ConfigurationError(f"{config}: signoff cannot read the configuration: "
                                 f"{said[-1] if said else 'no output'}")
    cells = read_toml(config, "signoff configuration").get("cell")
    names = [entry.get("name") for entry in cells if isinstance(entry, dict)] if isinstance(cells, list) else []
    if cell not in names:
        raise ConfigurationError(f"{config}: the signoff configuration lists no [[cell]] named {cell}")


def timing(config: str, cell: str, gds: Path | str, schematic: Path | str, output: Path | str,
           repeats: int = 3) -> tuple[float, float]:
    """Median wall times of `signoff extract` and `ditto-rung extract` on one GDS, run in turn."""
    for path in (config, gds, schematic):
        files.note(path)
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ToolError("signoff is not on PATH")
    commands = {
        "magic": [signoff, "extract", config, cell],
        "own": [sys.executable, "-m", "ditto_rung.cli", "extract", str(gds), str(schematic), "-o", str(output)],
    }
    times = {name: [] for name in commands}
    for _ in range(repeats):
        for name, command in commands.items():
            start = time.perf_counter()
            result = subprocess.run(command, capture_output=True, text=True)
            times[name].append(time.perf_counter() - start)
            if result.returncode != 0:
                said = (result.stderr or result.stdout).strip().splitlines()
                raise ToolError(f"{' '.join(command[:3])} failed: {said[-1] if said else 'no output'}")
    return statistics.median(times["magic"]), statistics.median(times["own"])

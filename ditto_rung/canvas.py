# Drawing canvas

import math

import pya

from ditto_rung import kit

# Kit layers
LAYERS = {
    "activ": kit.layer("Activ"),
    "gatpoly": kit.layer("GatPoly"),
    "cont": kit.layer("Cont"),
    "nwell": kit.layer("NWell"),
    "metal1": kit.layer("Metal1"),
    "via1": kit.layer("Via1"),
    "metal2": kit.layer("Metal2"),
    "via2": kit.layer("Via2"),
    "metal3": kit.layer("Metal3"),
    "via3": kit.layer("Via3"),
    "metal4": kit.layer("Metal4"),
    "via4": kit.layer("Via4"),
    "metal5": kit.layer("Metal5"),
    "topvia1": kit.layer("TopVia1"),
    "topmetal1": kit.layer("TopMetal1"),
    "topvia2": kit.layer("TopVia2"),
    "topmetal2": kit.layer("TopMetal2"),
}
KIT_NAMES = {"topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
PIN_LAYERS = {
    name: (kit.layer(KIT_NAMES.get(name, name.capitalize()), "pin"),
           kit.layer(KIT_NAMES.get(name, name.capitalize()), "text"))
    for name in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
}

# Kit rules
GRID = kit.rule("grid")
VIA = {1: kit.rule("V1_a"), 2: kit.rule("Vn_a"), 3: kit.rule("Vn_a")}
VIA_SPACE = {1: kit.rule("V1_b"), 2: kit.rule("Vn_b"), 3: kit.rule("Vn_b")}
CONT = kit.rule("Cnt_a")
WELL_OVER_PMOS = kit.rule("NW_c")
WELL_OVER_NTAP = kit.rule("NW_e")


class TilerError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def ceil_to_grid(value):
    """Round up to the drawing grid, ignoring float noise."""
    return math.ceil(value / GRID - 1e-6) * GRID


# Draw via pads square at the minimum metal area
PAD_M1 = ceil_to_grid(math.sqrt(kit.rule("M1_d")))
PAD_MN = ceil_to_grid(math.sqrt(kit.rule("Mn_d")))

# Cover a gate contact with Metal1 end caps and GatPoly on both sides
RAIL = CONT + 2 * kit.rule("M1_c1")
POLY_PAD = CONT + 2 * kit.rule("Cnt_d")


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left < GRID or top - bottom < GRID:
            raise TilerError(f"empty {layer} box at ({x1:.3f}, {y1:.3f})")
        self.cell.shapes(self.index[layer]).insert(pya.DBox(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via_row(self, level, x, y, count):
        """Place a row of vias of one level centred at (x, y)."""
        pitch = VIA[level] + VIA_SPACE[level]
        start = x - (count - 1) * pitch / 2
        for k in range(count):
            self.centred(f"via{level}", start + k * pitch, y, VIA[level], VIA[level])

    def array(self, layer, x, y, cut, space, columns, rows):
        """Place a grid of square cuts centred at (x, y)."""
        pitch = cut + space
        for i in range(columns):
            for j in range(rows):
                self.centred(layer, x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch, cut, cut)

    def stack(self, x, y, low, high, count=1):
        """Join metal `low` to metal `high` at (x, y) with pads between."""
        for level in range(low, high):
            self.via_row(level, x, y, count)
            if level > low:
                span = (count - 1) * (VIA[level] + VIA_SPACE[level])
                self.centred(f"metal{level}", x, y, span + PAD_MN, PAD_MN)
        if low == 1:
            span = (count - 1) * (VIA[1] + VIA_SPACE[1])
            self.centred("metal1", x, y, span + PAD_M1, PAD_M1)

    def pin(self, layer, name, x1, y1, x2, y2):
        pin_spec, text_spec = PIN_LAYERS[layer]
        self.box(layer, x1, y1, x2, y2)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*pin_spec)).insert(box)
        centre = box.center()
        text = pya.DText(name, pya.DTrans(pya.DVector(centre.x, centre.y)))
        self.cell.shapes(self.layout.layer(*text_spec)).insert(text)

    def place(self, cell, x, y):
        """Place one instance of a cell with its origin at (x, y)."""
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


class Device:
    """One PCell variant with the geometry the router needs."""

    def __init__(self, layout, model, w_um, l_um, fingers):
        kind = kit.PCELLS.get(model)
        if kind is None:
            raise TilerError(f"no PCell for model {model}")
        parameters = {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": str(fingers)}
        self.cell = layout.create_cell(kind, kit.PCELL_LIBRARY, parameters)
        if self.cell is None:
            raise kit.KitError(f"the {kit.PCELL_LIBRARY} PCell library is not loaded (set KLAYOUT_PATH)")
        self.kind = kind
        self.fingers = fingers
        unit = layout.dbu

        # Read the drawn shapes
        def boxes(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return []
            found = {(s.box.left, s.box.bottom, s.box.right, s.box.top)
                     for s in self.cell.shapes(index).each() if s.is_box()}
            return sorted(pya.DBox(a * unit, b * unit, c * unit, d * unit) for a, b, c, d in found)

        activ = boxes(LAYERS["activ"])
        if not activ:
            raise TilerError(f"the {kind} PCell drew no Activ")
        self.activ = max(activ, key=lambda b: b.area())
        self.activ_top = max(b.top for b in activ)
        self.strips = sorted(boxes(LAYERS["metal1"]), key=lambda b: b.left)
        self.gates = sorted(boxes(LAYERS["gatpoly"]), key=lambda b: b.left)
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise TilerError(f"{kind} PCell drew {len(self.strips)} strips and "
                             f"{len(self.gates)} gates for {fingers} fingers")
        self.width = self.activ.height()
        self.length = self.activ.width()

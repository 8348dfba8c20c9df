# Ladder tiler

import json
import sys

import pya

GRID = 0.005

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}
PIN_LAYERS = {"metal1": (8, 2, 25), "metal2": (10, 2, 25), "metal3": (30, 2, 25), "metal4": (50, 2, 25)}

# Rule figures used by the placement (um)
VIA = 0.19
VIA_SPACE = 0.22
CONT = 0.16
PAD_M1 = 0.30
PAD_MN = 0.38
RAIL = 0.26
TRACK = 0.70
LINE = 0.30
BUS = 3.0


class TilerError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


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
        pitch = VIA + VIA_SPACE
        start = x - (count - 1) * pitch / 2
        for k in range(count):
            self.centred(f"via{level}", start + k * pitch, y, VIA, VIA)

    def stack(self, x, y, low, high, count=1):
        """Join metal `low` to metal `high` at (x, y) with pads between."""
        pitch = VIA + VIA_SPACE
        span = (count - 1) * pitch
        for level in range(low, high):
            self.via_row(level, x, y, count)
            if level > low:
                self.centred(f"metal{level}", x, y, span + PAD_MN, PAD_MN)
        if low == 1:
            self.centred("metal1", x, y, span + PAD_M1, PAD_M1)

    def pin(self, layer, name, x1, y1, x2, y2):
        number, pin_type, text_type = PIN_LAYERS[layer]
        self.box(layer, x1, y1, x2, y2)
        pin_index = self.layout.layer(number, pin_type)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(pin_index).insert(box)
        text_index = self.layout.layer(number, text_type)
        centre = box.center()
        self.cell.shapes(text_index).insert(pya.DText(name, pya.DTrans(pya.DVector(centre.x, centre.y))))


class Device:
    """One PCell variant with the geometry the router needs."""

    def __init__(self, layout, model, w_um, l_um, fingers):
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
        if kind is None:
            raise TilerError(f"no PCell for model {model}")
        params = {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": str(fingers)}
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        if self.cell is None:
            raise TilerError("the SG13_dev PCell library is not loaded (set KLAYOUT_PATH)")
        self.kind = kind
        self.fingers = fingers
        unit = layout.dbu

        # Read the drawn shapes
        def boxes(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return []
            found = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in self.cell.shapes(index).each() if s.is_box()}
            return sorted(pya.DBox(a * unit, b * unit, c * unit, d * unit) for a, b, c, d in found)

        activ = boxes(LAYERS["activ"])
        if not activ:
            raise TilerError(f"the {kind} PCell drew no Activ")
        self.activ = max(activ, key=lambda b: b.area())
        self.strips = sorted(boxes(LAYERS["metal1"]), key=lambda b: b.left)
        self.gates = sorted(boxes(LAYERS["gatpoly"]), key=lambda b: b.left)
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise TilerError(f"{kind} PCell drew {len(self.strips)} strips and {len(self.gates)} gates for {fingers} fingers")
        self.width = self.activ.height()
        self.length = self.activ.width()


class Tiler:
    def __init__(self, report, layout):
        self.report = report
        self.layout = layout
        self.cell = layout.create_cell(report["cell"])
        self.canvas = Canvas(layout, self.cell)
        self.devices = {d["name"]: d for d in report["devices"]}

        # Check the supported arrangement
        if report["layout"]["rows"] != 1:
            raise TilerError(f"the tiler draws one row, the report asks for {report['layout']['rows']}")

        unit = report["unit"]
        self.unit = Device(layout, unit["model"], unit["w_um"], unit["l_um"], unit["fingers"])
        if self.unit.width < 0.9:
            raise TilerError(f"unit finger width {self.unit.width:.3f} um is below the 0.9 um that the bar routing needs")
        driver = report["driver"]
        self.nmos = Device(layout, driver["nmos"]["model"], driver["nmos"]["w_um"], driver["nmos"]["l_um"], 1)
        self.pmos = Device(layout, driver["pmos"]["model"], driver["pmos"]["w_um"], driver["pmos"]["l_um"], 1)
        self.bits = report["bits"]

    # Slot order, MSB at the top
    def slots(self):
        ends = self.report["layout"]["dummies_per_end"]
        dummies = [d["name"] for d in self.report["devices"] if d["role"] == "dummy"]
        if len(dummies) != 2 * ends:
            raise TilerError(f"expected {2 * ends} dummies, the report has {len(dummies)}")
        order = dummies[:ends]
        for i in range(1, self.bits + 1):
            order += [f"series{i}", f"leg{i}", f"out{i}", f"outb{i}"]
        order += ["term"] + dummies[ends:]
        for name in order:
            if name not in self.devices:
                raise TilerError(f"device {name} is missing from the sizing report")
        units = [d["name"] for d in self.report["devices"] if d["role"] not in ("driver",)]
        if sorted(units) != sorted(order):
            raise TilerError("the sizing report's units do not form the ladder")
        return order

    def build(self):
        unit = self.unit
        c = self.canvas
        width = unit.width
        pitch = snap(max(width, self.pmos.width, self.nmos.width) + 1.3)
        self.pitch = pitch
        order = self.slots()
        self.origin = {name: -k * pitch for k, name in enumerate(order)}
        gate_left = unit.gates[0].left
        gate_right = unit.gates[-1].right
        off_rail = self.report["off_rail"]

        # Place driver columns left of the units
        p_left = -1.8
        n_left = p_left - 1.1 - self.nmos.length
        self.p_left, self.n_left = p_left, n_left
        self.sources = {kind: self.source_net(kind) for kind in ("n", "p")}
        lines = {
            self.sources["p"]: p_left + self.pmos.strips[1].center().x,
            self.sources["n"]: n_left + self.nmos.strips[0].center().x,
        }
        if "vdd" not in lines:
            lines["vdd"] = p_left
        if "vss" not in lines:
            lines["vss"] = n_left - 0.8
        if set(lines) != {"vg", "vdd", "vss"}:
            raise TilerError(f"the drivers' sources are on {sorted(lines)}, not on vg and the rails")
        self.lines = lines
        x_edge = min(lines.values()) - 1.2
        ends = {}

        def reach(net, y):
            low, high = ends.get(net, (y, y))
            ends[net] = (min(low, y), max(high, y))

        def rail_to(net, y):
            c.box("metal1", lines[net] - PAD_M1 / 2, y - RAIL / 2, gate_right, y + RAIL / 2)
            c.stack(lines[net], y, 1, 3)
            reach(net, y)

        # Place units with their bars and gate rails
        bars = {}
        for name in order:
            device = self.devices[name]
            oy = self.origin[name]
            self.cell.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(pya.DVector(0, oy))))
            c.box("gatpoly", gate_left, oy + width + 0.15, gate_right, oy + width + 0.60)
            for gate in unit.gates:
                c.centred("cont", gate.center().x, oy + width + 0.38, CONT, CONT)
            rail_y = oy + width + 0.38
            for k, strip in enumerate(unit.strips):
                x = strip.center().x
                y = oy + (0.15 if k % 2 == 0 else width - 0.15)
                c.centred("metal1", x, y, PAD_M1, PAD_M1)
                c.centred("via1", x, y, VIA, VIA)
            x_first = unit.strips[0].center().x - PAD_M1 / 2
            x_last = unit.strips[-1].center().x + PAD_M1 / 2
            c.box("metal2", x_first, oy, x_last, oy + 0.30)
            c.box("metal2", x_first, oy + width - 0.30, x_last, oy + width)
            bars[name] = {device["s"]: oy + 0.15, device["d"]: oy + width - 0.15}

            # Route the gate rail to its net
            gate = device["g"]
            if device["role"] == "dummy":
                if not (device["s"] == device["d"] == gate == off_rail):
                    raise TilerError(f"dummy {name} is not tied to the off rail")
                strap = -0.45
                c.box("metal2", strap - 0.15, oy, x_first + 0.01, oy + 0.30)
                c.box("metal2", strap - 0.15, oy + width - 0.30, x_first + 0.01, oy + width)
                c.box("metal2", strap - 0.15, oy, strap + 0.15, rail_y + 0.19)
                c.centred("via1", strap, rail_y, VIA, VIA)
                rail_to(off_rail, rail_y)
            elif gate in lines:
                rail_to(gate, rail_y)
            else:
                c.box("metal1", lines[self.sources["p"]], rail_y - RAIL / 2, gate_right, rail_y + RAIL / 2)

        # Place drivers beside their switches
        well_top, well_bottom = None, None
        x_mid = p_left - 0.55
        for i in range(1, self.bits + 1):
            output = self.devices[f"first{i}_n"]["d"]
            target = f"out{i}" if self.devices[f"out{i}"]["g"] == output else f"outb{i}"
            other = f"outb{i}" if target == f"out{i}" else f"out{i}"
            first_rail = self.origin[target] + width + 0.38
            second_rail = self.origin[other] + width + 0.38
            first_link = self.inverter(first_rail)
            second_link = self.inverter(second_rail)
            for net in self.sources.values():
                reach(net, min(first_rail, second_rail))

            # Join the first output to the second input
            c.centred("metal1", x_mid, first_rail, PAD_M1, RAIL)
            c.centred("via1", x_mid, first_rail, VIA, VIA)
            c.centred("via1", x_mid, second_link, VIA, VIA)
            c.box("metal2", x_mid - 0.15, min(first_rail, second_link) - 0.19, x_mid + 0.15, max(first_rail, second_link) + 0.19)

            # Bring the code input from the left edge
            x_gate = n_left + self.nmos.gates[0].center().x
            c.centred("via1", x_gate, first_link, VIA, VIA)
            c.box("metal2", x_edge, first_link - 0.15, x_gate + 0.19, first_link + 0.15)
            code = self.devices[f"first{i}_n"]["g"]
            c.pin("metal2", code, x_edge, first_link - 0.15, x_edge + 0.30, first_link + 0.15)

            # Tie well and substrate in the series slot
            series_y = self.origin[f"series{i}"]
            tap_y = series_y + 0.39
            self.cell.insert(pya.DCellInstArray(self.ntap.cell_index(), pya.DTrans(pya.DVector(p_left - 0.39, series_y))))
            if lines["vdd"] != p_left:
                c.box("metal1", p_left, tap_y - RAIL / 2, lines["vdd"], tap_y + RAIL / 2)
            c.stack(lines["vdd"], tap_y, 1, 3)
            reach("vdd", tap_y)
            self.cell.insert(pya.DCellInstArray(self.ptap.cell_index(), pya.DTrans(pya.DVector(lines["vss"] - 0.39, series_y))))
            c.stack(lines["vss"], tap_y, 1, 3)
            reach("vss", tap_y)
            top = series_y + width + 1.0
            bottom = min(first_rail, second_rail) + 0.13 + 0.25 - 0.31
            well_top = top if well_top is None else max(well_top, top)
            well_bottom = bottom if well_bottom is None else min(well_bottom, bottom)

        # Draw the wells of the drivers and of PMOS units
        x_tap = unit.length + 0.6
        if self.report["polarity"] == "pmos":
            # Reach 1 um past the ntaps' buried layer, since a wide well grows its own and a notch between them breaks NBL.a
            c.box("nwell", p_left - 0.63, self.origin[order[-1]] - 1.4, x_tap + 2.2, width + 2.1)
        else:
            c.box("nwell", p_left - 0.63, well_bottom, p_left + self.pmos.length + 0.31, well_top)

        # Join the ladder nets on metal3 jumpers
        nets = {}
        for name, terminals in bars.items():
            for net, y in terminals.items():
                nets.setdefault(net, []).append(y)
        top_y = width + 1.2
        pin_y = top_y + 1.5
        tracks = [0.75, 1.70, 2.65]
        busy = []
        jumpers = [net for net in nets if net not in ("iout", "ioutb", off_rail)]
        jumpers.sort(key=lambda net: -max(nets[net]))
        for net in jumpers:
            high = pin_y if net == "iref" else max(nets[net]) + 0.15
            low = min(nets[net]) - 0.15
            for x in tracks:
                if all(not (x == bx and low < btop + 0.5 and high > blow - 0.5) for bx, blow, btop in busy):
                    break
            else:
                raise TilerError(f"no free metal3 track for net {net}")
            busy.append((x, low, high))
            c.box("metal3", x - TRACK / 2, low, x + TRACK / 2, high)
            for y in nets[net]:
                c.via_row(2, x, y, 2)
            if net == "iref":
                c.pin("metal3", "iref", x - TRACK / 2, pin_y - 0.6, x + TRACK / 2, pin_y)

        # Run the output buses on metal4 over the rest of the unit
        start = tracks[-1] + TRACK / 2 + 0.5
        bus = min(BUS, (unit.length - 0.2 - start - 0.8) / 2)
        if bus < 0.8:
            raise TilerError(f"the unit is {unit.length:.2f} um long, too short for the tracks and the output buses")
        count = min(4, int((bus - 0.2 + VIA_SPACE) / (VIA + VIA_SPACE)))
        for net, x in (("iout", start + bus / 2), ("ioutb", start + 1.5 * bus + 0.8)):
            c.box("metal4", x - bus / 2, min(nets[net]) - 0.3, x + bus / 2, pin_y)
            for y in nets[net]:
                c.via_row(2, x, y, count)
                c.centred("metal3", x, y, count * (VIA + VIA_SPACE) - VIA_SPACE + 0.2, 0.30)
                c.via_row(3, x, y, count)
            c.pin("metal4", net, x - bus / 2, pin_y - 1.0, x + bus / 2, pin_y)

        # Tie the body of the units on their right
        body = self.devices[order[0]]["b"]
        tap = self.ntap if body == "vdd" else self.ptap
        for name in order[::2]:
            self.cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x_tap, self.origin[name]))))
        low_tap = self.origin[order[-1 if len(order) % 2 else -2]]
        c.box("metal1", x_tap + 0.14, low_tap + 0.09, x_tap + 0.64, top_y + 0.3)
        c.box("metal1", lines[body] - PAD_M1 / 2, top_y, x_tap + 0.64, top_y + 0.3)
        c.stack(lines[body], top_y + 0.15, 1, 3)
        reach(body, top_y + 0.15)

        # Run the supply and gate lines on metal3 to the top pins
        for net, x in lines.items():
            low, _ = ends[net]
            c.box("metal3", x - LINE / 2, low - 0.19, x + LINE / 2, pin_y)
            c.pin("metal3", net, x - LINE / 2, pin_y - 0.6, x + LINE / 2, pin_y)
        return self.cell

    def source_net(self, kind):
        """Return the one net that every driver of a kind has its source on."""
        nets = {d["s"] for d in self.report["devices"] if d["role"] == "driver" and d["model"].endswith(f"_{kind}mos")}
        if len(nets) != 1:
            raise TilerError(f"the {kind}mos drivers have their sources on {sorted(nets)}, not on one net")
        return nets.pop()

    def inverter(self, rail):
        """Draw one driver inverter whose output rail is at height rail; return its gate link height."""
        c = self.canvas
        nmos, pmos = self.nmos, self.pmos
        n_left, p_left = self.n_left, self.p_left
        base = rail + RAIL / 2 + 0.25
        tall = max(nmos.width, pmos.width)
        link = base + tall + 0.20 + 0.15
        for device, left in ((nmos, n_left), (pmos, p_left)):
            self.cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(left, base))))
            gate = device.gates[0]
            x = left + gate.center().x
            c.box("gatpoly", left + gate.left, base + gate.top - 0.01, left + gate.right, link - 0.15)
            c.centred("gatpoly", x, link, 0.30, 0.30)
            c.centred("cont", x, link, CONT, CONT)

        # Join the gates and the drains
        x_n = n_left + nmos.gates[0].center().x
        x_p = p_left + pmos.gates[0].center().x
        x_p_source = self.lines[self.sources["p"]]
        c.box("metal1", x_n - 0.15, link - RAIL / 2, x_p + 0.15, link + RAIL / 2)
        drain_n = nmos.strips[1]
        drain_p = pmos.strips[0]
        c.box("metal1", n_left + drain_n.left, rail, n_left + drain_n.right, base + 0.1)
        c.box("metal1", p_left + drain_p.left, rail, p_left + drain_p.right, base + 0.1)
        c.box("metal1", n_left + drain_n.left, rail - RAIL / 2, x_p_source, rail + RAIL / 2)

        # Take the sources to their lines
        c.stack(self.lines[self.sources["n"]], base + nmos.width / 2, 1, 3)
        c.stack(x_p_source, base + pmos.width / 2, 1, 3)
        return link


def main():
    # Read the paths given with -rd; the SG13_dev PCells load only when KLAYOUT_PATH names the kit's klayout folder
    report_path = globals().get("report")
    output_path = globals().get("output")
    if not report_path or not output_path:
        raise TilerError("give -rd report=SIZING.json -rd output=CELL.gds")
    with open(report_path) as handle:
        data = json.load(handle)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    tiler = Tiler(data, layout)
    tiler.ntap = layout.create_cell("ntap1", "SG13_dev", {})
    tiler.ptap = layout.create_cell("ptap1", "SG13_dev", {})
    cell = tiler.build()
    layout.write(output_path)
    print(f"tiler: wrote {data['cell']} to {output_path}, {cell.dbbox().width():.2f} um by {cell.dbbox().height():.2f} um")


try:
    main()
except TilerError as error:
    print(f"tiler: {error}", file=sys.stderr)
    sys.exit(2)

# Ladder placement

from ditto_rung import floorplan, kit
from ditto_rung.canvas import (CONT, GRID, LAYERS, PAD_M1, POLY_PAD, RAIL, VIA, VIA_SPACE, WELL_OVER_NTAP,
                               WELL_OVER_PMOS, Canvas, Device, TilerError, snap)
from ditto_rung.floorplan import BODY_TAP_GAP

# Metal2 line width and gate bar, up from the unit origin
BAR = 0.30
GATE_BAR_GAP = 0.15
GATE_BAR = 0.45
GATE_CONTACT = 0.38

# Driver column, left of the units
PMOS_LEFT = -1.8
DRIVER_GAP = 1.1
VSS_LINE_OFFSET = 0.8
EDGE_MARGIN = 1.2
LINK_COLUMN = 0.55
INVERTER_GAP = 0.25
LINK_GAP = 0.20
DRAIN_OVERLAP = 0.1

# Dummy gate strap on Metal2
DUMMY_STRAP = -0.45
DUMMY_STRAP_WIDTH = 0.30
OVERLAP = 0.01

# Ties, and the Metal1 line under each unit that joins the ties between its groups
TAP_OFFSET = 0.39
INNER_STRAP = 0.3
INNER_LINE = (0.25, 0.55)
BODY_STRAP = (0.14, 0.64)
BODY_STRAP_LOW = 0.09
DRIVER_WELL_TOP = 1.0

# Reach the PMOS unit well 1 um past the ntaps' buried layer, since a wide
# well grows its own and a notch between them breaks NBL.a
UNIT_WELL_BOTTOM = 1.4
UNIT_WELL_RIGHT = 2.2
UNIT_WELL_TOP = 2.1

# Metal3 lines and top pins
LINE = 0.30
TOP_STRAP = 1.2
PIN_RISE = 1.5
PIN = 0.6

# Via1 columns on the strips, and stacks from the plates to Metal5
STRIP_CUTS = 6
STACK_CUTS = 3
STACK_SPACE = kit.rule("Vn_b")
CUT_MARGIN = 0.06

# TopMetal1 columns over the units, wide enough for two TopVia1 cuts across
TAP = kit.rule("TV1_a")
TAP_SPACE = kit.rule("TV1_b")
TAP_IN_METAL5 = kit.rule("TV1_c")
TAP_IN_TOP = kit.rule("TV1_d")
TAP_CUTS = 2
COLUMN = snap(TAP_CUTS * TAP + (TAP_CUTS - 1) * TAP_SPACE + 2 * TAP_IN_TOP)
COLUMN_SPACE = kit.rule("TM1_b")
TOP_MIN = kit.rule("TM1_a")
COLUMN_START = 0.2

# TopMetal2 buses over pad columns wide enough for two TopVia2 cuts across
BUS_CUT = kit.rule("TV2_a")
BUS_CUT_SPACE = kit.rule("TV2_b")
BUS_CUT_IN_TOP = max(kit.rule("TV2_c"), kit.rule("TV2_d"))
BUS_CUTS = 2
PAD_COLUMN = snap(BUS_CUTS * BUS_CUT + (BUS_CUTS - 1) * BUS_CUT_SPACE + 2 * BUS_CUT_IN_TOP)

# Keep each bus just under the 5 um at which TopMetal2's wide-line space of 5 um starts
BUS = 4.9
BUS_SPACE = kit.rule("TM2_b")
BUS_PIN = 2.0


class Unit:
    """One ladder unit drawn as equal groups of fingers, with the strips and gates of every group."""

    def __init__(self, device, offsets):
        self.device = device
        self.offsets = offsets
        self.width = device.width
        self.strips = [(strip.moved(offset, 0), k % 2) for offset in offsets for k, strip in enumerate(device.strips)]
        self.gates = [gate.moved(offset, 0) for offset in offsets for gate in device.gates]


class LadderPlacement:
    """The ladder's units, drivers, ties and routes in one cell named for the report."""

    def __init__(self, report, layout):
        self.report = report
        self.layout = layout
        self.cell = layout.create_cell(report["cell"])
        self.canvas = Canvas(layout, self.cell)
        self.devices = {d["name"]: d for d in report["devices"]}
        self.bits = report["bits"]

        # Make one PCell variant for each distinct size, and draw each unit in equal groups of fingers
        self.variants = {}
        self.groups = floorplan.finger_groups(report)
        self.units = {name: Unit(self.variant(self.devices[name], self.groups),
                                 floorplan.group_origins(report, name, self.groups))
                      for name in floorplan.slots(report)}
        self.drawn = {name: self.variant(device) for name, device in self.devices.items() if name not in self.units}
        self.ntap = layout.create_cell("ntap1", kit.PCELL_LIBRARY, {})
        self.ptap = layout.create_cell("ptap1", kit.PCELL_LIBRARY, {})

    def variant(self, device, groups=1):
        w_um, fingers = floorplan.group_size(device, groups)
        key = (device["model"], w_um, device["l_um"], fingers)
        if key not in self.variants:
            self.variants[key] = Device(self.layout, *key)
        return self.variants[key]

    def build(self):
        canvas = self.canvas
        order = floorplan.slots(self.report)
        width = self.units[order[0]].width
        if abs(width - floorplan.unit_height(self.report)) > GRID / 2:
            raise TilerError(f"the units are drawn {width:.3f} um tall, not one finger width")
        drivers = {kind: [self.drawn[d["name"]] for d in self.report["devices"]
                          if d["role"] == "driver" and d["model"] == kit.model(kind)]
                   for kind in ("nmos", "pmos")}
        self.nmos, self.pmos = drivers["nmos"][0], drivers["pmos"][0]
        self.check_prediction()

        # Refuse units that the floorplan refuses
        fault = floorplan.unit_fault(self.report)
        if fault:
            raise TilerError(fault)
        self.origin = floorplan.unit_origins(self.report)
        off_rail = self.report["off_rail"]
        lengths = floorplan.unit_lengths(self.report)
        longest = max(lengths.values())

        # Place driver columns left of the units
        p_left = PMOS_LEFT
        n_left = p_left - DRIVER_GAP - self.nmos.length
        self.p_left, self.n_left = p_left, n_left
        self.sources = {kind: self.source_net(kind) for kind in ("n", "p")}
        lines = {
            self.sources["p"]: p_left + self.pmos.strips[1].center().x,
            self.sources["n"]: n_left + self.nmos.strips[0].center().x,
        }
        if "vdd" not in lines:
            lines["vdd"] = p_left
        if "vss" not in lines:
            lines["vss"] = n_left - VSS_LINE_OFFSET
        if set(lines) != {"vg", "vdd", "vss"}:
            raise TilerError(f"the drivers' sources are on {sorted(lines)}, not on vg and the rails")
        self.lines = lines
        x_edge = min(lines.values()) - EDGE_MARGIN
        ends = {}

        def reach(net, y):
            low, high = ends.get(net, (y, y))
            ends[net] = (min(low, y), max(high, y))

        def rail_to(net, y, right):
            canvas.box("metal1", lines[net] - PAD_M1 / 2, y - RAIL / 2, right, y + RAIL / 2)
            canvas.stack(lines[net], y, 1, 3)
            reach(net, y)

        # Lay out the TopMetal1 columns and the plates under them
        plates = floorplan.strap_plates(self.report)
        self.plates = plates
        pads = self.pads(order)
        taps = {net: places for net, places in pads.items() if net not in ("iout", "ioutb")}
        columns = self.columns(taps)
        x_first = min(self.units[name].strips[0][0].center().x for name in order) - PAD_M1 / 2
        self.columns_at = {net: x_first + COLUMN_START + column for net, column in columns.items()}
        node_columns = max(columns.values(), default=-COLUMN / 2) + COLUMN / 2
        pad_x = {"iout": x_first + COLUMN_START + node_columns + COLUMN_SPACE + PAD_COLUMN / 2}
        pad_x["ioutb"] = pad_x["iout"] + max(PAD_COLUMN + COLUMN_SPACE, BUS + BUS_SPACE)
        stack_columns = [(x, COLUMN) for x in sorted(set(self.columns_at.values()))]
        stack_columns += [(x, PAD_COLUMN) for x in pad_x.values()]
        plate_right = max(x_first + longest + PAD_M1, pad_x["ioutb"] + max(PAD_COLUMN, BUS) / 2)

        # Place units with their plates and gate rails
        for name in order:
            device, unit = self.devices[name], self.units[name]
            base = self.origin[name]
            first_gate, last_gate = unit.gates[0].center().x, unit.gates[-1].center().x

            # Cover the outer gate contacts, which overhang gates shorter than the poly pad
            gate_left = min(unit.gates[0].left, first_gate - POLY_PAD / 2)
            gate_right = max(unit.gates[-1].right, last_gate + POLY_PAD / 2)
            rail_right = max(unit.gates[-1].right, last_gate + RAIL / 2)
            for offset in unit.offsets:
                canvas.place(unit.device.cell, offset, base)
            rail_y = base + width + GATE_CONTACT
            canvas.box("gatpoly", gate_left, base + width + GATE_BAR_GAP, gate_right,
                       base + width + GATE_BAR_GAP + GATE_BAR)
            for gate in unit.gates:
                canvas.centred("cont", gate.center().x, rail_y, CONT, CONT)
            self.straps(unit, base, x_first, plate_right, stack_columns)

            # Route the gate rail to its net
            gate = device["g"]
            if device["role"] == "dummy":
                if not (device["s"] == device["d"] == gate == off_rail):
                    raise TilerError(f"dummy {name} is not tied to the off rail")
                half = DUMMY_STRAP_WIDTH / 2
                (s_low, s_high), (d_low, d_high) = plates["s"], plates["d"]
                canvas.box("metal2", DUMMY_STRAP - half, base + s_low, x_first + OVERLAP, base + s_high)
                canvas.box("metal2", DUMMY_STRAP - half, base + d_low, x_first + OVERLAP, base + d_high)
                canvas.box("metal2", DUMMY_STRAP - half, base + s_low, DUMMY_STRAP + half,
                           max(base + d_high, rail_y + VIA[1]))
                canvas.centred("via1", DUMMY_STRAP, rail_y, VIA[1], VIA[1])
                rail_to(off_rail, rail_y, rail_right)
            elif gate in lines:
                rail_to(gate, rail_y, rail_right)
            else:
                canvas.box("metal1", lines[self.sources["p"]], rail_y - RAIL / 2, rail_right, rail_y + RAIL / 2)

        # Place drivers beside their switches
        well_top, well_bottom = None, None
        x_link = p_left - LINK_COLUMN
        for i in range(1, self.bits + 1):
            output = self.devices[f"first{i}_n"]["d"]
            target = f"out{i}" if self.devices[f"out{i}"]["g"] == output else f"outb{i}"
            other = f"outb{i}" if target == f"out{i}" else f"out{i}"
            first_rail = self.origin[target] + width + GATE_CONTACT
            second_rail = self.origin[other] + width + GATE_CONTACT
            first_link = self.inverter(first_rail, f"first{i}")
            second_link = self.inverter(second_rail, f"second{i}")
            for net in self.sources.values():
                reach(net, min(first_rail, second_rail))

            # Join the first output to the second input
            canvas.centred("metal1", x_link, first_rail, PAD_M1, RAIL)
            canvas.centred("via1", x_link, first_rail, VIA[1], VIA[1])
            canvas.centred("via1", x_link, second_link, VIA[1], VIA[1])
            canvas.box("metal2", x_link - BAR / 2, min(first_rail, second_link) - VIA[1],
                       x_link + BAR / 2, max(first_rail, second_link) + VIA[1])

            # Bring the code input from the left edge
            x_gate = n_left + self.nmos.gates[0].center().x
            canvas.centred("via1", x_gate, first_link, VIA[1], VIA[1])
            canvas.box("metal2", x_edge, first_link - BAR / 2, x_gate + VIA[1], first_link + BAR / 2)
            code = self.devices[f"first{i}_n"]["g"]
            canvas.pin("metal2", code, x_edge, first_link - BAR / 2, x_edge + BAR, first_link + BAR / 2)

            # Tie well and substrate in the series slot, and in the outb slot of tall units
            tie_slots = floorplan.driver_tie_slots(self.report, i)
            for slot in tie_slots:
                slot_y = self.origin[slot]
                tap_y = slot_y + TAP_OFFSET
                canvas.place(self.ntap, p_left - TAP_OFFSET, slot_y)
                if lines["vdd"] != p_left:
                    canvas.box("metal1", p_left, tap_y - RAIL / 2, lines["vdd"], tap_y + RAIL / 2)
                canvas.stack(lines["vdd"], tap_y, 1, 3)
                reach("vdd", tap_y)
                canvas.place(self.ptap, lines["vss"] - TAP_OFFSET, slot_y)
                canvas.stack(lines["vss"], tap_y, 1, 3)
                reach("vss", tap_y)
            series_y = self.origin[f"series{i}"]
            top = series_y + width + DRIVER_WELL_TOP
            bottom = min(first_rail, second_rail) + RAIL / 2 + INVERTER_GAP - WELL_OVER_PMOS

            # Carry the driver well over the lowest tie, which sits below the inverters
            tie_bottom = min(self.origin[slot] for slot in tie_slots) + self.ntap.dbbox().bottom
            bottom = min(bottom, tie_bottom - WELL_OVER_NTAP)
            well_top = top if well_top is None else max(well_top, top)
            well_bottom = bottom if well_bottom is None else min(well_bottom, bottom)

        # Draw the wells of the drivers and of PMOS units
        x_tap = longest + BODY_TAP_GAP
        well_left = p_left - TAP_OFFSET - WELL_OVER_NTAP
        if self.report["polarity"] == "pmos":
            canvas.box("nwell", well_left, self.origin[order[-1]] - UNIT_WELL_BOTTOM,
                       x_tap + UNIT_WELL_RIGHT, width + UNIT_WELL_TOP)
        else:
            canvas.box("nwell", well_left, well_bottom, p_left + self.pmos.length + WELL_OVER_PMOS, well_top)

        # Join the ladder's nodes on TopMetal1 columns
        top_y = width + TOP_STRAP
        pin_y = top_y + PIN_RISE
        for net, places in taps.items():
            x = self.columns_at[net]
            low = min(y - height / 2 for y, height in places)
            high = pin_y if net == "iref" else max(y + height / 2 for y, height in places)
            canvas.box("topmetal1", x - COLUMN / 2, low, x + COLUMN / 2, high)
            for y, _ in places:
                self.tap(x, y, COLUMN)
            if net == "iref":
                canvas.pin("topmetal1", "iref", x - COLUMN / 2, pin_y - TOP_MIN, x + COLUMN / 2, pin_y)

        # Run the output buses on TopMetal2 over their pads, with each pin on the MSB's tap
        for net, x in pad_x.items():
            places = [(y, max(height, BUS_CUT + 2 * BUS_CUT_IN_TOP)) for y, height in pads[net]]
            for y, height in places:
                canvas.box("topmetal1", x - PAD_COLUMN / 2, y - height / 2, x + PAD_COLUMN / 2, y + height / 2)
                self.tap(x, y, PAD_COLUMN)
                rows = max(1, min(BUS_CUTS, int((height - 2 * BUS_CUT_IN_TOP + BUS_CUT_SPACE)
                                                / (BUS_CUT + BUS_CUT_SPACE) + 1e-6)))
                canvas.array("topvia2", x, y, BUS_CUT, BUS_CUT_SPACE, BUS_CUTS, rows)
            low = min(y - height / 2 for y, height in places)
            high = max(y + height / 2 for y, height in places)
            canvas.box("topmetal2", x - BUS / 2, low, x + BUS / 2, high)
            msb = places[0][0]
            canvas.pin("topmetal2", net, x - BUS / 2, msb - BUS_PIN / 2, x + BUS / 2, msb + BUS_PIN / 2)

        # Tie the body of the units just right of each unit, strapped on the right
        body = self.devices[order[0]]["b"]
        tap = {"ntap1": self.ntap, "ptap1": self.ptap}[floorplan.body_tie_kind(self.report)]

        # Tie the body between groups of fingers, joined on Metal1 below each unit to the strap
        inner = floorplan.inner_tie_places(self.report, self.groups)
        tie = floorplan.tie_activ(self.report)
        for x, y in inner:
            canvas.place(tap, x, y)
            middle = x + (tie[0] + tie[2]) / 2
            base = max(b for b in self.origin.values() if b <= y)
            canvas.box("metal1", middle - INNER_STRAP / 2, base - INNER_LINE[1],
                       middle + INNER_STRAP / 2, y + tie[3] / 2)
        for name in order if inner else []:
            base = self.origin[name]
            first = min(x for x, y in inner if base <= y < base + width)
            canvas.box("metal1", first, base - INNER_LINE[1], x_tap + BODY_STRAP[1], base - INNER_LINE[0])
        for x, y in floorplan.body_tie_places(self.report).values():
            canvas.place(tap, x, y)
            if x < x_tap:
                low = y + BODY_STRAP[0]
                canvas.box("metal1", x + BODY_STRAP[0], low, x_tap + BODY_STRAP[0], low + BODY_STRAP[1] - BODY_STRAP[0])
        low_tap = self.origin[order[-1 if len(order) % 2 else -2]]
        strap_left, strap_right = x_tap + BODY_STRAP[0], x_tap + BODY_STRAP[1]
        strap_bottom = low_tap + BODY_STRAP_LOW
        if inner:
            strap_bottom = min(strap_bottom, self.origin[order[-1]] - INNER_LINE[1])
        canvas.box("metal1", strap_left, strap_bottom, strap_right, top_y + BAR)
        canvas.box("metal1", lines[body] - PAD_M1 / 2, top_y, strap_right, top_y + BAR)
        canvas.stack(lines[body], top_y + BAR / 2, 1, 3)
        reach(body, top_y + BAR / 2)

        # Run the supply and gate lines on metal3 to the top pins
        for net, x in lines.items():
            low, _ = ends[net]
            canvas.box("metal3", x - LINE / 2, low - VIA[2], x + LINE / 2, pin_y)
            canvas.pin("metal3", net, x - LINE / 2, pin_y - PIN, x + LINE / 2, pin_y)
        return self.cell

    def plate(self, base, terminal):
        """The bottom and top of one plate of the unit at base."""
        low, high = self.plates[terminal]
        return base + low, base + high

    def pads(self, order):
        """The TopMetal1 pads of each net but the off rail, as (centre, height) of their plates, top first."""
        off_rail = self.report["off_rail"]
        found = {}
        for name in order:
            device = self.devices[name]
            if device["role"] == "dummy":
                continue
            for terminal in ("d", "s"):
                if device[terminal] != off_rail:
                    low, high = self.plate(self.origin[name], terminal)
                    found.setdefault(device[terminal], []).append(((low + high) / 2, max(high - low, TOP_MIN)))
        for net in ("iout", "ioutb"):
            if net not in found:
                raise TilerError(f"no unit reaches the output {net}")
        return found

    def columns(self, taps):
        """Give each node a TopMetal1 column, as an offset of its centre, reusing a column where it is free."""
        spans = []
        for net, places in taps.items():
            low = min(y - height / 2 for y, height in places)
            high = max(y + height / 2 for y, height in places)
            spans.append((net, low, high if net != "iref" else float("inf")))
        spans.sort(key=lambda span: -span[2])
        busy = []
        found = {}
        for net, low, high in spans:
            for k, column in enumerate(busy):
                if all(high + COLUMN_SPACE <= other_low or low - COLUMN_SPACE >= other_high
                       for other_low, other_high in column):
                    column.append((low, high))
                    break
            else:
                k = len(busy)
                busy.append([(low, high)])
            found[net] = COLUMN / 2 + k * (COLUMN + COLUMN_SPACE)
        return found

    def straps(self, unit, base, left, right, stack_columns):
        """Draw one unit's plates, the Via1 columns on its strips and the stacks up to Metal5."""
        canvas = self.canvas
        width = unit.width
        for strip, parity in unit.strips:
            low, high = self.plate(base, "s" if parity == 0 else "d")
            low, high = max(low, base), min(high, base + width)
            count = max(1, min(STRIP_CUTS, int((high - low - PAD_M1) / (VIA[1] + VIA_SPACE[1]) + 1 + 1e-6)))
            span = (count - 1) * (VIA[1] + VIA_SPACE[1])
            x = strip.center().x
            y = (low + high) / 2 if count > 1 else (low + PAD_M1 / 2 if parity == 0 else high - PAD_M1 / 2)
            canvas.centred("metal1", x, y, PAD_M1, span + PAD_M1)
            canvas.array("via1", x, y, VIA[1], VIA_SPACE[1], 1, count)
        for terminal in ("s", "d"):
            low, high = self.plate(base, terminal)
            canvas.box("metal2", left, low, right, high)
            y = (low + high) / 2
            rows = max(1, min(STACK_CUTS, int((high - low - 2 * CUT_MARGIN + STACK_SPACE)
                                              / (VIA[2] + STACK_SPACE) + 1e-6)))
            for x, column in stack_columns:
                columns = min(STACK_CUTS, int((column - 2 * CUT_MARGIN + STACK_SPACE) / (VIA[2] + STACK_SPACE) + 1e-6))
                for level in (2, 3, 4):
                    canvas.array(f"via{level}", x, y, VIA[2], STACK_SPACE, columns, rows)
                    canvas.box(f"metal{level + 1}", x - column / 2, low, x + column / 2, high)

    def tap(self, x, y, column):
        """Join a plate's stack to TopMetal1 at (x, y) with the same TopVia1 array at every terminal."""
        low, high = y - self.plate_height() / 2, y + self.plate_height() / 2
        rows = max(1, min(TAP_CUTS, int((high - low - 2 * TAP_IN_METAL5 + TAP_SPACE) / (TAP + TAP_SPACE) + 1e-6)))
        self.canvas.array("topvia1", x, y, TAP, TAP_SPACE, TAP_CUTS, rows)

    def plate_height(self):
        low, high = self.plates["s"]
        return high - low

    def check_prediction(self):
        """Hold every drawn Activ to the floorplan's prediction, from which the unit refusals are taken."""
        tolerance = self.layout.dbu / 2
        for name, device in self.devices.items():
            drawn = self.units[name].device if name in self.units else self.drawn[name]
            groups = self.groups if name in self.units else 1
            length = floorplan.group_length(device, groups)
            width = floorplan.finger_width(device["model"], device["w_um"], device["fingers"])
            if abs(drawn.length - length) > tolerance or abs(drawn.width - width) > tolerance:
                raise kit.KitError(f"the {drawn.kind} PCell drew the Activ of {name} {drawn.length:.3f} um by "
                                   f"{drawn.width:.3f} um, not {length:.3f} um by {width:.3f} um as predicted")

        # Check the body tie as well
        tap = {"ntap1": self.ntap, "ptap1": self.ptap}[floorplan.body_tie_kind(self.report)]
        box = tap.dbbox(self.layout.layer(*LAYERS["activ"]))
        drawn = (box.left, box.bottom, box.right, box.top)
        predicted = floorplan.tie_activ(self.report)
        if any(abs(a - b) > tolerance for a, b in zip(drawn, predicted)):
            raise kit.KitError(f"the {tap.name} PCell drew its Activ at {drawn}, not at {predicted} as predicted")

    def source_net(self, kind):
        """Return the one net that every driver of a kind has its source on."""
        nets = {d["s"] for d in self.report["devices"]
                if d["role"] == "driver" and d["model"] == kit.model(f"{kind}mos")}
        if len(nets) != 1:
            raise TilerError(f"the {kind}mos drivers have their sources on {sorted(nets)}, not on one net")
        return nets.pop()

    def inverter(self, rail, stage):
        """Draw one driver inverter whose output rail is at height rail; return its gate link height."""
        canvas = self.canvas
        nmos, pmos = self.drawn[f"{stage}_n"], self.drawn[f"{stage}_p"]
        n_left, p_left = self.n_left, self.p_left
        base = rail + RAIL / 2 + INVERTER_GAP
        tall = max(nmos.width, pmos.width)
        link = base + tall + LINK_GAP + POLY_PAD / 2
        for device, left in ((nmos, n_left), (pmos, p_left)):
            canvas.place(device.cell, left, base)
            gate = device.gates[0]
            x = left + gate.center().x
            canvas.box("gatpoly", left + gate.left, base + gate.top - OVERLAP, left + gate.right,
                       link - POLY_PAD / 2)
            canvas.centred("gatpoly", x, link, POLY_PAD, POLY_PAD)
            canvas.centred("cont", x, link, CONT, CONT)

        # Join the gates and the drains
        x_n = n_left + nmos.gates[0].center().x
        x_p = p_left + pmos.gates[0].center().x
        x_p_source = self.lines[self.sources["p"]]
        canvas.box("metal1", x_n - POLY_PAD / 2, link - RAIL / 2, x_p + POLY_PAD / 2, link + RAIL / 2)
        drain_n = nmos.strips[1]
        drain_p = pmos.strips[0]
        canvas.box("metal1", n_left + drain_n.left, rail, n_left + drain_n.right, base + DRAIN_OVERLAP)
        canvas.box("metal1", p_left + drain_p.left, rail, p_left + drain_p.right, base + DRAIN_OVERLAP)
        canvas.box("metal1", n_left + drain_n.left, rail - RAIL / 2, x_p_source, rail + RAIL / 2)

        # Take the sources to their lines
        canvas.stack(self.lines[self.sources["n"]], base + nmos.width / 2, 1, 3)
        canvas.stack(x_p_source, base + pmos.width / 2, 1, 3)
        return link

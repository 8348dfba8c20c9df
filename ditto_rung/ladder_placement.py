# Ladder placement

from ditto_rung import floorplan, kit
from ditto_rung.canvas import (CONT, GRID, LAYERS, PAD_M1, POLY_PAD, RAIL, VIA, VIA_SPACE, WELL_OVER_NTAP,
                               WELL_OVER_PMOS, Canvas, Device, TilerError)
from ditto_rung.floorplan import BODY_TAP_GAP, BUS_GAP, TRACK, TRACK_CLEARANCE, TRACKS

# Unit bars and gate bar, up from the unit origin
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

# Ties
TAP_OFFSET = 0.39
BODY_STRAP = (0.14, 0.64)
BODY_STRAP_LOW = 0.09
DRIVER_WELL_TOP = 1.0

# Reach the PMOS unit well 1 um past the ntaps' buried layer, since a wide
# well grows its own and a notch between them breaks NBL.a
UNIT_WELL_BOTTOM = 1.4
UNIT_WELL_RIGHT = 2.2
UNIT_WELL_TOP = 2.1

# Metal3 lines, Metal4 bus ends, top pins
LINE = 0.30
BUS_END = 0.3
BUS_STACK_MAX = 4
VIA_PAD_MARGIN = 0.2
TOP_STRAP = 1.2
PIN_RISE = 1.5
PIN = 0.6
BUS_PIN = 1.0


class LadderPlacement:
    """The ladder's units, drivers, ties and routes in one cell named for the report."""

    def __init__(self, report, layout):
        self.report = report
        self.layout = layout
        self.cell = layout.create_cell(report["cell"])
        self.canvas = Canvas(layout, self.cell)
        self.devices = {d["name"]: d for d in report["devices"]}
        self.bits = report["bits"]

        # Make one PCell variant for each distinct size
        self.variants = {}
        self.drawn = {name: self.variant(device) for name, device in self.devices.items()}
        self.ntap = layout.create_cell("ntap1", kit.PCELL_LIBRARY, {})
        self.ptap = layout.create_cell("ptap1", kit.PCELL_LIBRARY, {})

    def variant(self, device):
        key = (device["model"], device["w_um"], device["l_um"], device["fingers"])
        if key not in self.variants:
            self.variants[key] = Device(self.layout, *key)
        return self.variants[key]

    def build(self):
        canvas = self.canvas
        order = floorplan.slots(self.report)
        width = self.drawn[order[0]].width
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
        shortest, longest = min(lengths.values()), max(lengths.values())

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

        # Place units with their bars and gate rails
        bars = {}
        for name in order:
            device, unit = self.devices[name], self.drawn[name]
            base = self.origin[name]
            first_gate, last_gate = unit.gates[0].center().x, unit.gates[-1].center().x

            # Cover the outer gate contacts, which overhang gates shorter than the poly pad
            gate_left = min(unit.gates[0].left, first_gate - POLY_PAD / 2)
            gate_right = max(unit.gates[-1].right, last_gate + POLY_PAD / 2)
            rail_right = max(unit.gates[-1].right, last_gate + RAIL / 2)
            canvas.place(unit.cell, 0, base)
            rail_y = base + width + GATE_CONTACT
            canvas.box("gatpoly", gate_left, base + width + GATE_BAR_GAP, gate_right,
                       base + width + GATE_BAR_GAP + GATE_BAR)
            for gate in unit.gates:
                canvas.centred("cont", gate.center().x, rail_y, CONT, CONT)
            for k, strip in enumerate(unit.strips):
                x = strip.center().x
                y = base + (BAR / 2 if k % 2 == 0 else width - BAR / 2)
                canvas.centred("metal1", x, y, PAD_M1, PAD_M1)
                canvas.centred("via1", x, y, VIA[1], VIA[1])
            x_first = unit.strips[0].center().x - PAD_M1 / 2
            x_last = unit.strips[-1].center().x + PAD_M1 / 2
            canvas.box("metal2", x_first, base, x_last, base + BAR)
            canvas.box("metal2", x_first, base + width - BAR, x_last, base + width)
            bars[name] = {device["s"]: base + BAR / 2, device["d"]: base + width - BAR / 2}

            # Route the gate rail to its net
            gate = device["g"]
            if device["role"] == "dummy":
                if not (device["s"] == device["d"] == gate == off_rail):
                    raise TilerError(f"dummy {name} is not tied to the off rail")
                half = DUMMY_STRAP_WIDTH / 2
                canvas.box("metal2", DUMMY_STRAP - half, base, x_first + OVERLAP, base + BAR)
                canvas.box("metal2", DUMMY_STRAP - half, base + width - BAR, x_first + OVERLAP, base + width)
                canvas.box("metal2", DUMMY_STRAP - half, base, DUMMY_STRAP + half, rail_y + VIA[1])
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

        # Join the ladder nets on metal3 jumpers
        nets = {}
        for name, terminals in bars.items():
            for net, y in terminals.items():
                nets.setdefault(net, []).append(y)
        top_y = width + TOP_STRAP
        pin_y = top_y + PIN_RISE
        busy = []
        jumpers = [net for net in nets if net not in ("iout", "ioutb", off_rail)]
        jumpers.sort(key=lambda net: -max(nets[net]))
        for net in jumpers:
            high = pin_y if net == "iref" else max(nets[net]) + BAR / 2
            low = min(nets[net]) - BAR / 2
            for x in TRACKS:
                if all(not (x == track_x and low < track_top + TRACK_CLEARANCE
                            and high > track_bottom - TRACK_CLEARANCE)
                       for track_x, track_bottom, track_top in busy):
                    break
            else:
                raise TilerError(f"no free metal3 track for net {net}")
            busy.append((x, low, high))
            canvas.box("metal3", x - TRACK / 2, low, x + TRACK / 2, high)
            for y in nets[net]:
                canvas.via_row(2, x, y, 2)
            if net == "iref":
                canvas.pin("metal3", "iref", x - TRACK / 2, pin_y - PIN, x + TRACK / 2, pin_y)

        # Run the output buses on metal4 over the shortest unit
        start = TRACKS[-1] + TRACK / 2 + TRACK_CLEARANCE
        bus = floorplan.bus_width(shortest)
        stack_pitch = VIA[3] + VIA_SPACE[3]
        count = min(BUS_STACK_MAX, int((bus - VIA_PAD_MARGIN + VIA_SPACE[3]) / stack_pitch))
        for net, x in (("iout", start + bus / 2), ("ioutb", start + 1.5 * bus + BUS_GAP)):
            canvas.box("metal4", x - bus / 2, min(nets[net]) - BUS_END, x + bus / 2, pin_y)
            for y in nets[net]:
                canvas.via_row(2, x, y, count)
                canvas.centred("metal3", x, y, count * stack_pitch - VIA_SPACE[3] + VIA_PAD_MARGIN, BAR)
                canvas.via_row(3, x, y, count)
            canvas.pin("metal4", net, x - bus / 2, pin_y - BUS_PIN, x + bus / 2, pin_y)

        # Tie the body of the units just right of each unit, strapped on the right
        body = self.devices[order[0]]["b"]
        tap = {"ntap1": self.ntap, "ptap1": self.ptap}[floorplan.body_tie_kind(self.report)]
        for x, y in floorplan.body_tie_places(self.report).values():
            canvas.place(tap, x, y)
            if x < x_tap:
                low = y + BODY_STRAP[0]
                canvas.box("metal1", x + BODY_STRAP[0], low, x_tap + BODY_STRAP[0], low + BODY_STRAP[1] - BODY_STRAP[0])
        low_tap = self.origin[order[-1 if len(order) % 2 else -2]]
        strap_left, strap_right = x_tap + BODY_STRAP[0], x_tap + BODY_STRAP[1]
        canvas.box("metal1", strap_left, low_tap + BODY_STRAP_LOW, strap_right, top_y + BAR)
        canvas.box("metal1", lines[body] - PAD_M1 / 2, top_y, strap_right, top_y + BAR)
        canvas.stack(lines[body], top_y + BAR / 2, 1, 3)
        reach(body, top_y + BAR / 2)

        # Run the supply and gate lines on metal3 to the top pins
        for net, x in lines.items():
            low, _ = ends[net]
            canvas.box("metal3", x - LINE / 2, low - VIA[2], x + LINE / 2, pin_y)
            canvas.pin("metal3", net, x - LINE / 2, pin_y - PIN, x + LINE / 2, pin_y)
        return self.cell

    def check_prediction(self):
        """Hold every drawn Activ to the floorplan's prediction, from which the unit refusals are taken."""
        tolerance = self.layout.dbu / 2
        for name, device in self.devices.items():
            drawn = self.drawn[name]
            length = floorplan.activ_length(device["model"], device["w_um"], device["l_um"], device["fingers"])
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

# Row placement

import math

import pya

from ditto_rung import kit
from ditto_rung.canvas import (CONT, GRID, LAYERS, PAD_M1, PAD_MN, POLY_PAD, VIA, WELL_OVER_NTAP, Canvas,
                               Device, TilerError, snap)

# Gap between neighbours in a row, activ to activ
DEVICE_GAP = 1.4

# Gate bar over the gates' ends above a device, its contact left of the first strip
GATE_OVERLAP = 0.01
GATE_BAR = 0.45
GATE_OFFSET = 0.55

# Stubs: Metal2 up to the channel above, Metal4 down to the channel below
STUB = 0.3
STUB_PAD = 0.24  # narrow Metal2 pad, tall enough for the minimum area
STUB_END = 0.25

# Channel tracks on Metal3
TRACK = 0.4
TRACK_PITCH = 0.95
CHANNEL_MARGIN = 0.9
ROW_MARGIN = 0.6

# Vertical trunks on Metal4, left of the rows
TRUNK = 0.6
TRUNK_PITCH = 1.4
TRUNK_CLEARANCE = 1.5

# Put a tie after this much row width, well inside the latch-up reach
TIE_EVERY = 12.0

# Reach the well this far past every PMOS row and each ntap's buried layer
WELL_MARGIN = 1.5

# Keep the well edge this far from the NMOS row's devices
WELL_TO_NMOS = 2.0

# Pins on the top of each trunk and the left end of each port track
PIN = 0.8

# Metal1 link between neighbours' facing strips, no taller than a via pad
LINK = PAD_M1


class RowPlacement:
    """A cell of the report, its devices in rows with routing channels between them.

    A subclass names its report section in SECTION, tells which devices have their source up,
    and gives the rows.
    """

    SECTION = None

    # Nets that always get a trunk, whether or not they reach two channels
    TRUNKS = ("vdd", "vss", "pd")

    def __init__(self, report, layout):
        if self.SECTION not in report:
            raise TilerError(f"the report has no {self.SECTION} section")
        self.section = report[self.SECTION]
        self.layout = layout
        self.cell = layout.create_cell(self.section["cell"])
        self.canvas = Canvas(layout, self.cell)
        self.devices = {d["name"]: d for d in self.section["devices"]}
        self.variants = {}
        self.ntap = layout.create_cell("ntap1", kit.PCELL_LIBRARY, {})
        self.ptap = layout.create_cell("ptap1", kit.PCELL_LIBRARY, {})
        if self.ntap is None or self.ptap is None:
            raise kit.KitError(f"the {kit.PCELL_LIBRARY} PCell library is not loaded (set KLAYOUT_PATH)")

        # Collect the x of every stub that lands on a track, by channel and net
        self.terminals = {}

        # Collect the strips that a Metal1 link joins instead of a stub, by net
        self.linked = set()
        self.link_ends = {}

    def source_up(self, name):
        """Whether a device's source is its upper terminal, so that its drain falls to the channel below."""
        return False

    def rows(self):
        """Each row's kind and slots from left to right, bottom row first."""
        raise NotImplementedError

    def variant(self, device):
        key = (device["model"], device["w_um"], device["l_um"], device["fingers"])
        if key not in self.variants:
            self.variants[key] = Device(self.layout, *key)
        return self.variants[key]

    def names(self, role, prefix=""):
        return [d["name"] for d in self.section["devices"] if d["role"] == role and d["name"].startswith(prefix)]

    def build(self):
        canvas = self.canvas
        rows = self.rows()
        placed = [name for _, slots in rows for name in slots]
        missing = sorted(set(self.devices) - set(placed))
        if missing:
            raise TilerError(f"the {self.section['cell']} placement has no slot for {', '.join(missing)}")
        unknown = sorted({name for name in placed if name not in self.devices or placed.count(name) > 1})
        if unknown:
            raise TilerError(f"the {self.section['cell']} placement has slots for {', '.join(unknown)}, "
                             f"which the report does not hold once")

        # Lay out each row's slots with ties, then stack the rows with channels between
        row_slots = [self.with_ties(kind, slots) for kind, slots in rows]
        self.linked = self.links(rows, row_slots)
        heights = [self.row_height(kind, slots) for (kind, _), slots in zip(rows, row_slots)]
        channels = self.channel_nets(rows, row_slots)
        bases = []
        y = 0.0
        for k, height in enumerate(heights):
            bases.append(snap(y))
            y += height + 2 * ROW_MARGIN + len(channels[k]) * TRACK_PITCH + 2 * CHANNEL_MARGIN
        tracks = {}
        for k, nets in enumerate(channels):
            start = bases[k] + heights[k] + ROW_MARGIN + CHANNEL_MARGIN + TRACK / 2
            for j, net in enumerate(nets):
                tracks[(k, net)] = snap(start + j * TRACK_PITCH)

        # Draw the rows and the links between neighbours
        spans = []
        for k, ((kind, _), slots) in enumerate(zip(rows, row_slots)):
            spans.append(self.draw_row(k, kind, slots, bases[k], tracks))
        self.draw_links()

        # Draw the well over the PMOS rows, clear of the NMOS row below
        pmos_rows = [k for k, (kind, _) in enumerate(rows) if kind == "pmos"]
        if pmos_rows:
            if pmos_rows != list(range(pmos_rows[0], pmos_rows[-1] + 1)):
                raise TilerError(f"the PMOS rows of {self.section['cell']} are not next to each other")
            left = min(spans[k][0] for k in pmos_rows) - WELL_MARGIN - WELL_OVER_NTAP
            right = max(spans[k][1] for k in pmos_rows) + WELL_MARGIN + WELL_OVER_NTAP
            low = bases[pmos_rows[0]] - WELL_MARGIN
            high = bases[pmos_rows[-1]] + heights[pmos_rows[-1]] + WELL_MARGIN
            below = pmos_rows[0] - 1
            if below >= 0 and low < bases[below] + heights[below] + WELL_TO_NMOS:
                raise TilerError("the channel under the PMOS rows is too narrow for the well's clearance")
            above = pmos_rows[-1] + 1
            if above < len(rows) and high > bases[above] - WELL_TO_NMOS:
                raise TilerError("the channel over the PMOS rows is too narrow for the well's clearance")
            canvas.box("nwell", left, low, right, high)

        # Route each channel's nets on Metal3 tracks and join channels by Metal4 trunks
        self.route(channels, tracks, min(span[0] for span in spans))
        return self.cell

    def with_ties(self, kind, slots):
        """The slots with a tie at both ends and after every TIE_EVERY of width."""
        if kind == "resistor":
            return list(slots)
        tie = "ptap" if kind == "nmos" else "ntap"
        result = [tie]
        width = 0.0
        for name in slots:
            # Add no second tie before a row's first device, which the row's opening tie serves
            length = self.variant(self.devices[name]).length
            if width > 0 and width + length > TIE_EVERY:
                result.append(tie)
                width = 0.0
            result.append(name)
            width += length + DEVICE_GAP
        return result + [tie]

    def row_height(self, kind, slots):
        if kind == "resistor":
            return self.devices[slots[0]]["w_um"] + 2 * ROW_MARGIN
        tallest = max(self.variant(self.devices[name]).activ_top for name in slots if name not in ("ptap", "ntap"))
        return tallest + GATE_BAR + PAD_M1

    def up_down(self, name):
        """The nets of a device's upper and lower diffusion terminals."""
        device = self.devices[name]
        if self.source_up(name):
            return device["s"], device["d"]
        return device["d"], device["s"]

    def strip_nets(self, name):
        """The net of each Metal1 strip of a device, left to right, sources on the even strips."""
        device = self.devices[name]
        return [device["s"] if j % 2 == 0 else device["d"] for j in range(device["fingers"] + 1)]

    def links(self, rows, row_slots):
        """The nets that a Metal1 link between two neighbours' facing strips joins whole.

        Such a net lies on just those two strips, touches no gate, resistor or port, and both strips
        overlap in height, as in a series stack drawn from its foot.
        """
        uses = {}
        for name, device in self.devices.items():
            if device["role"] == "resistor":
                terminals = [device["p"], device["n"]]
            else:
                terminals = [*self.strip_nets(name), device["g"]]
            for net in terminals:
                uses[net] = uses.get(net, 0) + 1
        found = set()
        for (kind, _), slots in zip(rows, row_slots):
            if kind == "resistor":
                continue
            for left, right in zip(slots, slots[1:]):
                if left in ("ptap", "ntap") or right in ("ptap", "ntap"):
                    continue
                net = self.strip_nets(left)[-1]
                if net != self.strip_nets(right)[0] or uses[net] != 2 or net in self.section["ports"]:
                    continue
                first, second = self.variant(self.devices[left]).strips[-1], self.variant(self.devices[right]).strips[0]
                if min(first.top, second.top) - max(first.bottom, second.bottom) >= LINK:
                    found.add(net)
        return found

    def channel_nets(self, rows, row_slots):
        """The nets of each channel, channel k lying above row k, in a fixed order."""
        channels = [[] for _ in rows]

        def add(k, net):
            if not 0 <= k < len(channels):
                raise TilerError(f"a terminal on {net} has no channel {k}")
            if net not in channels[k]:
                channels[k].append(net)

        for k, ((kind, _), slots) in enumerate(zip(rows, row_slots)):
            for name in slots:
                if name == "ptap":
                    add(k - 1, "vss")
                elif name == "ntap":
                    add(k - 1, "vdd")
                elif kind == "resistor":
                    device = self.devices[name]
                    add(k, device["p"])
                    add(k, device["n"])
                else:
                    up, down = self.up_down(name)
                    if up not in self.linked:
                        add(k, up)
                    add(k, self.devices[name]["g"])
                    if down not in self.linked:
                        add(k - 1, down)
        return [sorted(nets) for nets in channels]

    def draw_row(self, k, kind, slots, base, tracks):
        """Draw one row from x = 0 and return its span in x."""
        canvas = self.canvas
        x = 0.0
        for name in slots:
            if name in ("ptap", "ntap"):
                tap = self.ptap if name == "ptap" else self.ntap
                canvas.place(tap, x, base)
                activ = tap.dbbox(self.layout.layer(*LAYERS["activ"]))
                net = "vss" if name == "ptap" else "vdd"
                self.fall(x + activ.center().x, base + activ.center().y, net, k, tracks)
                x += activ.right + DEVICE_GAP
                continue
            device = self.devices[name]
            if kind == "resistor":
                x = self.draw_resistor(device, x, base, k, tracks)
                continue
            drawn = self.variant(device)
            left = x + GATE_OFFSET + POLY_PAD
            canvas.place(drawn.cell, left, base)
            self.wire_device(name, drawn, left, base, k, tracks)
            x = left + drawn.length + DEVICE_GAP
        return (-GATE_OFFSET - POLY_PAD, x)

    def draw_resistor(self, device, x, base, k, tracks):
        """Lay the rppd on its side and raise both heads to the channel above."""
        parameters = {"w": f"{device['w_um']:g}u", "l": f"{device['l_um']:g}u"}
        cell = self.layout.create_cell("rppd", kit.PCELL_LIBRARY, parameters)
        if cell is None:
            raise kit.KitError(f"the {kit.PCELL_LIBRARY} PCell library is not loaded (set KLAYOUT_PATH)")
        heads = sorted((s.dbbox() for s in cell.shapes(self.layout.layer(*kit.layer("Metal1"))).each()),
                       key=lambda box: box.bottom)
        if len(heads) != 2:
            raise TilerError(f"the rppd PCell drew {len(heads)} Metal1 heads, not 2")
        bounds = cell.dbbox()

        # Turn it a quarter to the left, so that its length runs along x
        origin = pya.DVector(x + bounds.top, base + ROW_MARGIN - bounds.left)
        rotation = pya.DTrans(pya.DTrans.R90, origin)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), rotation))
        for head, net in zip(heads, (device["p"], device["n"])):
            box = rotation * head
            self.rise(box.center().x, box.center().y, net, k, tracks)
        return x + bounds.height() + DEVICE_GAP

    def wire_device(self, name, drawn, left, base, k, tracks):
        """Join a device's strips to the channels and its gates to a bar with one contact."""
        canvas = self.canvas
        up, down = self.up_down(name)
        for j, strip in enumerate(drawn.strips):
            x, middle = left + strip.center().x, base + strip.center().y
            falls = (j % 2 == 0) != self.source_up(name)
            net = down if falls else up
            if net in self.linked:
                self.link_ends.setdefault(net, []).append(pya.DBox(x, base + strip.bottom, x, base + strip.top))
            elif falls:
                self.fall(x, middle, down, k, tracks)
            else:
                self.rise(x, middle, up, k, tracks)

        # Bar the gates above the device and take the bar to a contact left of it
        bar_low = base + max(gate.top for gate in drawn.gates) - GATE_OVERLAP
        bar_y = bar_low + GATE_BAR / 2
        x_gate = left - GATE_OFFSET
        right = left + max(gate.right for gate in drawn.gates)
        canvas.box("gatpoly", x_gate - POLY_PAD / 2, bar_low, right, bar_low + GATE_BAR)
        canvas.centred("gatpoly", x_gate, bar_y, POLY_PAD, max(POLY_PAD, GATE_BAR))
        canvas.centred("cont", x_gate, bar_y, CONT, CONT)
        canvas.centred("metal1", x_gate, bar_y, PAD_M1, PAD_M1)
        canvas.centred("via1", x_gate, bar_y, VIA[1], VIA[1])
        self.stub_up(x_gate, bar_y, self.devices[name]["g"], k, tracks)

    def draw_links(self):
        """Join each linked pair of strips by Metal1 across the gap between them."""
        for net, ends in sorted(self.link_ends.items()):
            if len(ends) != 2:
                raise TilerError(f"net {net} has {len(ends)} strips to link, not 2")
            first, second = sorted(ends, key=lambda end: end.left)
            middle = (max(first.bottom, second.bottom) + min(first.top, second.top)) / 2
            self.canvas.box("metal1", first.left, middle - LINK / 2, second.left, middle + LINK / 2)

    def rise(self, x, y, net, k, tracks):
        """Take a Metal1 terminal up to its track in channel k on Metal2."""
        canvas = self.canvas
        canvas.centred("metal1", x, y, PAD_M1, PAD_M1)
        canvas.centred("via1", x, y, VIA[1], VIA[1])
        self.stub_up(x, y, net, k, tracks)

    def stub_up(self, x, y, net, k, tracks):
        canvas = self.canvas
        top = tracks[(k, net)]
        canvas.box("metal2", x - STUB / 2, y - PAD_MN / 2, x + STUB / 2, top + STUB_END)
        canvas.centred("via2", x, top, VIA[2], VIA[2])
        self.connection(k, net, x)

    def fall(self, x, y, net, k, tracks):
        """Take a Metal1 terminal down to its track in channel k - 1 on Metal4."""
        canvas = self.canvas
        bottom = tracks[(k - 1, net)]
        canvas.centred("metal1", x, y, PAD_M1, PAD_M1)
        canvas.centred("via1", x, y, VIA[1], VIA[1])
        canvas.centred("metal2", x, y, STUB_PAD, math.ceil(kit.rule("Mn_d") / STUB_PAD / GRID) * GRID)
        canvas.centred("via2", x, y, VIA[2], VIA[2])
        canvas.centred("metal3", x, y, PAD_MN, PAD_MN)
        canvas.centred("via3", x, y, VIA[3], VIA[3])
        canvas.box("metal4", x - STUB / 2, bottom - STUB_END, x + STUB / 2, y + PAD_MN / 2)
        canvas.centred("via3", x, bottom, VIA[3], VIA[3])
        self.connection(k - 1, net, x)

    def connection(self, channel, net, x):
        self.terminals.setdefault((channel, net), []).append(x)

    def route(self, channels, tracks, row_left):
        """Draw each channel's tracks, and a trunk for every net in two channels or more."""
        canvas = self.canvas
        ports = self.section["ports"]
        reach = {}
        for (channel, net), _ in tracks.items():
            reach.setdefault(net, []).append(channel)
        trunk_nets = sorted(net for net, found in reach.items() if len(found) > 1 or net in self.TRUNKS)
        trunk_x = {net: snap(row_left - TRUNK_CLEARANCE - j * TRUNK_PITCH) for j, net in enumerate(trunk_nets)}
        top = max(tracks.values()) + TRACK_PITCH

        # Draw the tracks, each from its trunk or its leftmost terminal to its rightmost
        for (channel, net), y in tracks.items():
            xs = self.terminals.get((channel, net), [])
            if not xs:
                raise TilerError(f"net {net} has a track in channel {channel} and no terminal")
            left = trunk_x.get(net, min(xs))
            left = min(left, min(xs))
            canvas.box("metal3", left - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
            if net in trunk_x:
                canvas.centred("via3", trunk_x[net], y, VIA[3], VIA[3])
                canvas.centred("metal4", trunk_x[net], y, TRUNK, TRACK)
            elif net in ports:
                canvas.pin("metal3", net, left - TRACK / 2, y - TRACK / 2, left + PIN, y + TRACK / 2)

        # Draw the trunks, from their lowest track to the top, pinned at the top where they are ports
        for net, x in trunk_x.items():
            ys = [tracks[(channel, net)] for channel in reach[net]]
            high = top if net in ports else max(ys) + TRACK / 2
            canvas.box("metal4", x - TRUNK / 2, min(ys) - TRACK / 2, x + TRUNK / 2, high)
            if net in ports:
                canvas.pin("metal4", net, x - TRUNK / 2, high - PIN, x + TRUNK / 2, high)
        missing = [port for port in ports if port not in reach]
        if missing:
            raise TilerError(f"the ports {', '.join(missing)} of {self.section['cell']} reach no channel")

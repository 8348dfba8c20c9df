"""Strap and output bus tests."""

import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from ditto_rung import extract, floorplan, kit, parasitics
from ditto_rung.cli import main
from ditto_rung.ladder_placement import BUS, STACK_CUTS, STRIP_CUTS
from designs import variant
import ladder_edits

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rung_dac8.limits.toml"

# Units whose straps are compared: the MSB cell's, the LSB cell's and the termination
UNITS = ("series1", "leg1", "out1", "series8", "out8", "term")

# Equal straps within 1 %, the bus within 5 % of its hand figure, the strap within 25 % of its hand figure
STRAP_SHARE = 0.01
BUS_SHARE = 0.05
HAND_SHARE = 0.25

# Give a conductor this sheet resistance, in ohm per square, to leave it out of a strap
BARE = 1e-6

# Keep the full-scale drop of each bus below this share of the hold tolerance
DROP_SHARE = 0.1

# Layers of a strap, from the diffusion up to the Metal5 pads and on to the TopMetal1 tap
STRAP_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STRAP_CUTS = ("Via1", "Via2", "Via3", "Via4")
TAP_METAL, TAP_CUT = "TopMetal1", "TopVia1"
BUS_METAL, BUS_CUT = "TopMetal2", "TopVia2"


class Cutout:
    """A drawn ladder matched with its schematic, whose nets can be cut out in windows."""

    def __init__(self, report, gds, schematic):
        self.report = report
        reference, circuit, spelling = extract._read_schematic(Path(schematic))
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        top.flatten(-1, True)
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.stack = kit.stack()
        self.found = extract.match(layout, top, reference, circuit, self.stack, str(gds),
                                   f"the schematic {schematic}", f"the .subckt line of {schematic}", spelling)
        self.nets = {spelling.get(name, name).lower(): self.found.circuit.net_by_cluster_id(cluster)
                     for cluster, name in self.found.mapping.items()}
        self.devices = {device["name"]: device for device in report["devices"]}
        self.origins = floorplan.unit_origins(report)
        self.plates = floorplan.strap_plates(report)

    def shapes(self, net, region, window=None):
        """One net's shapes on a layer of the deck, cut to a window where one is given."""
        found = self.found.deck.l2n.shapes_of_net(self.nets[net], region, True)
        return (found & window).merged() if window is not None else found.merged()

    def window(self, name):
        """The slot of one unit from the bottom of its source plate to the top of its drain plate, across the cell."""
        base = self.origins[name]
        box = self.top.dbbox()
        return db.Region(db.DBox(box.left, base + self.plates["s"][0], box.right,
                                 base + self.plates["d"][1]).to_itype(self.dbu))

    def strap(self, name, terminal, to_tap=False, stack=None):
        """The own extractor's resistance from a unit's diffusion strips to a strap, with the cuts that it counts.

        The strap ends on the Metal5 pad of the leftmost stack column, or with to_tap on the TopMetal1
        column that the terminal's net is tapped on. stack replaces the kit's layer stack.
        """
        deck = self.found.deck
        stack = stack or self.stack
        net = self.devices[name][terminal]
        window = self.window(name)

        # Cut the net out of the unit's window
        shapes = {"Activ": self.shapes(net, deck.diffusion, window)}
        metals = STRAP_METALS + ((TAP_METAL,) if to_tap else ())
        for metal in metals:
            shapes[metal] = self.shapes(net, deck.metals[metal], window)
        contact = stack.via_between("Activ", "Metal1").name
        cuts = {"Cont": (contact, self.shapes(net, deck.contacts["Activ"], window))}
        for cut in STRAP_CUTS + ((TAP_CUT,) if to_tap else ()):
            cuts[cut] = (cut, self.shapes(net, deck.vias[cut], window))

        # Take the strips and the strap's end as ports
        strips = list(shapes["Activ"].each())
        assert strips, f"{name} has no diffusion on {net}"
        if to_tap:
            ends = list(shapes[TAP_METAL].each())
            assert len(ends) == 1, f"{name} has {len(ends)} TopMetal1 shapes on {net} in its slot"
            end_layer, end = TAP_METAL, ends[0]
        else:
            pads = sorted(shapes["Metal5"].each(), key=lambda polygon: polygon.bbox().left)
            assert pads, f"{name} has no Metal5 pad on {net}"
            end_layer, end = "Metal5", pads[0]
        network, ids = extract.resistor_network(stack, shapes, cuts, {},
                                                {"Activ": strips, end_layer: [end]}, self.dbu)

        # Tie the strips together and measure to the end
        tied, goal = set(), None
        for node in network.each_node():
            if node.type().to_s() == "PolygonPort":
                if node.layer() == ids["Activ"]:
                    tied.add(node.object_id())
                else:
                    goal = node.object_id()
        assert len(tied) == len(strips) and goal is not None
        wires = [(element.a().object_id(), element.b().object_id(), element.resistance())
                 for element in network.each_element()]
        ohm = parasitics.effective_resistance(wires, tied, goal, f"the strips of {name}")

        # Count the cuts of each level, the stack's under the end alone
        column = db.Region(db.Box(end.bbox().left, window.bbox().bottom, end.bbox().right, window.bbox().top))
        counts = {"Cont": cuts["Cont"][1], "Via1": cuts["Via1"][1]}
        counts.update({cut: cuts[cut][1] & column for cut in STRAP_CUTS[1:]})
        return ohm, len(strips), counts, end.bbox().center().x * self.dbu


def equal_within(figures, share):
    """Whether every figure lies within a share of the least one."""
    least = min(figures)
    return least > 0 and (max(figures) - least) <= share * least


@pytest.fixture(scope="module")
def committed(ladder_views):
    report_path, gds, schematic = ladder_views
    report = json.loads(Path(report_path).read_text())
    cutout = Cutout(report, gds, schematic)
    print(f"straps: matched {gds.name} with its schematic for the cut-outs")
    return report, gds, schematic, cutout


@pytest.fixture(scope="module")
def straps(committed):
    """The strap figure of each compared unit and side, to the fixed column and to its tap."""
    _, _, _, cutout = committed
    figures = {}
    for name in UNITS:
        for terminal in ("s", "d"):
            figures[name, terminal] = (cutout.strap(name, terminal), cutout.strap(name, terminal, to_tap=True))
    return figures


def test_equal_within_picks_either_order():
    # Pass a spread just inside 1 % and fail one just past, the larger first and last
    for figures in ([1.0, 1.0099], [1.0099, 1.0]):
        assert equal_within(figures, 0.01)
    for figures in ([1.0, 1.0101], [1.0101, 1.0]):
        assert not equal_within(figures, 0.01)
    assert not equal_within([0.0, 0.0], 0.01)
    print("straps: a spread just inside 1 % passes and one just past fails, in either order")


def test_straps_are_equal(straps):
    # Measure to the leftmost column, which every plate carries: the TopVia1 tap sits on the column of the
    # terminal's net, so a figure to the tap adds a run along the plate that moves from net to net
    for terminal, side in (("s", "source"), ("d", "drain")):
        column = [straps[name, terminal][0][0] for name in UNITS]
        places = {straps[name, terminal][0][3] for name in UNITS}
        assert len(places) == 1, places
        for name in UNITS:
            (ohm, strips, _, x), (tap_ohm, _, _, tap_x) = straps[name, terminal]
            print(f"straps: {name} {side} ({strips} strips): {ohm:.4f} ohm to the Metal5 pad at x = {x:.2f} um, "
                  f"{tap_ohm:.4f} ohm to its TopVia1 tap at x = {tap_x:.2f} um")
        spread = (max(column) - min(column)) / min(column)
        taps = [straps[name, terminal][1][0] for name in UNITS]
        tap_spread = (max(taps) - min(taps)) / min(taps)
        print(f"straps: the {side} straps spread by {100 * spread:.3f} % to the fixed column, "
              f"and by {100 * tap_spread:.2f} % to their taps")
        assert equal_within(column, STRAP_SHARE), column


def bare(stack, names):
    """A copy of a layer stack with the named conductors left without resistance."""
    conductors = {name: dataclasses.replace(conductor, sheet_resistance=BARE) if name in names else conductor
                  for name, conductor in stack.conductors.items()}
    return dataclasses.replace(stack, conductors=conductors)


def test_strap_against_hand(committed, straps):
    # Sum the cut levels of the MSB series unit's source strap, each level's cuts in parallel
    _, _, _, cutout = committed
    (own, strips, counts, _), _ = straps["series1", "s"]
    stack = cutout.stack
    hand = 0.0
    for cut, region in counts.items():
        via = stack.via_between("Activ", "Metal1") if cut == "Cont" else stack.via(cut)
        sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in region.each())}
        assert len(sizes) == 1, (cut, sizes)
        width, height = sizes.pop()
        assert width * height * cutout.dbu ** 2 == pytest.approx(via.area, rel=1e-6), cut
        hand += via.resistance / region.count()
        print(f"straps: {cut}: {region.count()} cuts of {via.resistance:g} ohm, "
              f"{via.resistance / region.count():.4f} ohm")

    # Check the counts against the tiler's arrays
    assert counts["Via1"].count() == STRIP_CUTS * strips
    assert all(counts[cut].count() == STACK_CUTS ** 2 for cut in STRAP_CUTS[1:])

    # Hold the extracted figure above the cuts alone, since the strips and plates add to them
    assert hand < own
    assert abs(own - hand) <= HAND_SHARE * hand
    assert abs(own - 2 * hand) > HAND_SHARE * 2 * hand and abs(own - hand / 2) > HAND_SHARE * hand / 2
    print(f"straps: series1 source strap: hand {hand:.4f} ohm from the cuts alone, own {own:.4f} ohm, "
          f"{100 * (own / hand - 1):+.1f} %; twice and half the hand figure fail")

    # Leave every conductor without resistance, which must leave the cuts alone
    conductors = list(stack.conductors)
    cuts_only = cutout.strap("series1", "s", stack=bare(stack, conductors))[0]
    assert cuts_only == pytest.approx(hand, rel=1e-3)
    assert cuts_only != pytest.approx(2 * hand, rel=1e-3) and cuts_only != pytest.approx(hand / 2, rel=1e-3)
    print(f"straps: with no sheet resistance the own extractor gives {cuts_only:.4f} ohm, the hand figure within 0.1 %")

    # Show what the hand figure leaves out, one group of conductors at a time
    for names, what in ((["Activ"], "the diffusion strips, ported at their centres"),
                        (["Metal1"], "the Metal1 strips between contacts and Via1 cuts"),
                        (["Metal2"], "the Metal2 plate's spread to the column"),
                        (["Metal3", "Metal4", "Metal5"], "the Metal3 to Metal5 pads")):
        without = cutout.strap("series1", "s", stack=bare(stack, names))[0]
        print(f"straps: {what}: {own - without:.4f} ohm of the rest")


def test_one_changed_strap_fails(committed, straps, tmp_path):
    report, gds, schematic, cutout = committed
    origin = cutout.origins["series8"]
    low, high = (origin + edge for edge in cutout.plates["s"])
    x = straps["series8", "s"][0][3]

    # Remove one Via2 cut of series8's source stack under the fixed column
    def remove(layout, top):
        index = layout.layer(*kit.layer("Via2"))
        found = [shape for shape in top.shapes(index).each()
                 if low <= shape.dbox.center().y <= high and abs(shape.dbox.center().x - x) < 1.0]
        assert len(found) == STACK_CUTS ** 2, len(found)
        found[0].delete()

    edited = ladder_edits.edited_layout(gds, tmp_path / "edited.gds", remove)
    changed = Cutout(report, edited, schematic)
    figures = {name: changed.strap(name, "s")[0] for name in UNITS}
    for name in UNITS:
        print(f"straps: with one Via2 cut fewer under series8: {name} source {figures[name]:.4f} ohm")

    # Check that series8 alone moved and that the comparison fails
    assert all(figures[name] == pytest.approx(straps[name, "s"][0][0], rel=1e-9) for name in UNITS if name != "series8")
    assert figures["series8"] > straps["series8", "s"][0][0]
    assert not equal_within(list(figures.values()), STRAP_SHARE)
    spread = (max(figures.values()) - min(figures.values())) / min(figures.values())
    print(f"straps: one Via2 cut fewer in series8's stack spreads the source straps by {100 * spread:.2f} %, "
          f"past 1 %")


class Bus:
    """One output bus on TopMetal2 with a port at each switch's TopVia2 landing and at its pin."""

    def __init__(self, cutout, net):
        deck, dbu = cutout.found.deck, cutout.dbu
        metal = cutout.shapes(net, deck.metals[BUS_METAL])
        labels = [label for label in cutout.found.labels if label.text == net and label.metal == BUS_METAL]
        assert len(labels) == 1, f"{len(labels)} labels of {net} on {BUS_METAL}"
        self.pin = db.Point(labels[0].x, labels[0].y)
        buses = [polygon for polygon in metal.each() if polygon.inside(self.pin)]
        assert len(buses) == 1 and metal.count() == 1, f"{net} is not one {BUS_METAL} shape"
        self.shape = buses[0]
        self.width = min(self.shape.bbox().width(), self.shape.bbox().height()) * dbu

        # Group the net's TopVia2 cuts by the unit slot that they land in
        width = floorplan.unit_height(cutout.report)
        landings = {}
        for cut in cutout.shapes(net, deck.vias[BUS_CUT]).each():
            y = cut.bbox().center().y * dbu
            slots = [name for name, base in cutout.origins.items() if base <= y <= base + width]
            assert len(slots) == 1, f"a {BUS_CUT} cut of {net} at y = {y:.3f} um lies in {len(slots)} slots"
            landings.setdefault(slots[0], db.Region()).insert(cut)
        self.taps = {name: region.bbox() for name, region in landings.items()}

        # Take the landing that holds the pin as the pin itself
        names = sorted(self.taps, key=lambda name: -self.taps[name].center().y)
        at_pin = [name for name in names if self.taps[name].contains(self.pin)]
        assert len(at_pin) <= 1, f"the pin of {net} lies in {len(at_pin)} landings"
        self.at_pin = at_pin[0] if at_pin else None
        ported = [name for name in names if name != self.at_pin]

        # Solve the bus with every other landing and the pin as ports
        network, _ = extract.resistor_network(cutout.stack, {BUS_METAL: db.Region(self.shape)}, {},
                                              {BUS_METAL: [self.pin]},
                                              {BUS_METAL: [db.Polygon(self.taps[name]) for name in ported]}, dbu)
        nodes, pin = {}, None
        for node in network.each_node():
            kind = node.type().to_s()
            if kind == "PolygonPort":
                nodes[ported[node.port_index()]] = node.object_id()
            elif kind == "VertexPort":
                pin = node.object_id()
        if self.at_pin:
            nodes[self.at_pin] = pin
        self.names, self.nodes, self.pin_node = names, nodes, pin
        self.wires = [(element.a().object_id(), element.b().object_id(), element.resistance())
                      for element in network.each_element()]
        self.own = {name: 0.0 if name == self.at_pin else
                    parasitics.effective_resistance(self.wires, {nodes[name]}, pin, name) for name in names}
        sheet = cutout.stack.conductor(BUS_METAL).sheet_resistance
        self.length = {name: (self.pin.y - self.taps[name].center().y) * dbu for name in names}
        self.hand = {name: sheet * self.length[name] / self.width for name in names}

    def drop(self, currents):
        """The potential of each tap above the pin with the currents flowing in at their taps, solved on the network."""
        index = {}
        for a, b, _ in self.wires:
            for node in (a, b):
                if node != self.pin_node:
                    index.setdefault(node, len(index))
        matrix = numpy.zeros((len(index), len(index)))
        for a, b, ohm in self.wires:
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node], index[node]] += 1 / ohm
                    if other in index:
                        matrix[index[node], index[other]] -= 1 / ohm
        injected = numpy.zeros(len(index))
        for name, current in currents.items():
            if name != self.at_pin:
                injected[index[self.nodes[name]]] += current
        potentials = numpy.linalg.solve(matrix, injected)
        return {name: 0.0 if name == self.at_pin else float(potentials[index[self.nodes[name]]])
                for name in self.names}


@pytest.fixture(scope="module")
def buses(committed):
    _, _, _, cutout = committed
    return {net: Bus(cutout, net) for net in ("iout", "ioutb")}


def test_bus_against_hand(committed, buses):
    report, _, _, cutout = committed
    for net, bus in buses.items():
        assert bus.width == pytest.approx(BUS)

        # Expect a landing under each switch of the output and the termination, and under nothing else
        expected = {device["name"] for device in report["devices"]
                    if device["role"] in ("switch", "term") and net in (device["s"], device["d"])}
        assert set(bus.names) == expected
        print(f"straps: {net} runs {bus.width:g} um wide on {BUS_METAL} with {len(bus.names)} taps")

        # Find the pin on the MSB's landing
        assert bus.at_pin == bus.names[0] and bus.length[bus.names[0]] == pytest.approx(0.0, abs=1e-3)
        print(f"straps: the {net} pin sits on {bus.at_pin}'s landing")

        # Compare each other tap's resistance to the pin with the sheet's squares
        for name in bus.names[1:]:
            own, hand = bus.own[name], bus.hand[name]
            print(f"straps: {net} from {name}'s tap, {bus.length[name]:.2f} um below the pin: own {own:.4f} ohm, "
                  f"hand {hand:.4f} ohm, {100 * (own / hand - 1):+.2f} %")
            assert abs(own - hand) <= BUS_SHARE * hand
            assert abs(own - 2 * hand) > BUS_SHARE * 2 * hand
    print("straps: every tap of both buses is within 5 % of its hand figure, and twice the hand figure fails")


def full_scale(report, net):
    """The current into each tap of an output at full scale: code 255 on iout, code 0 on ioutb."""
    ir = report["ir_ua"] * 1e-6
    bits = report["bits"]
    prefix = "out" if net == "iout" else "outb"
    currents = {f"{prefix}{i}": ir / 2 ** i for i in range(1, bits + 1)}
    if net == "ioutb":
        currents["term"] = ir / 2 ** bits
    return currents


@pytest.fixture(scope="module")
def drops(committed, buses):
    """The exit of each output and its drop from the farthest tap at full scale, summed over the sections."""
    report, _, _, _ = committed
    found = {}
    for net, bus in buses.items():
        currents = full_scale(report, net)
        assert set(currents) == set(bus.names)

        # Sum each section's resistance times the current of the taps beyond it
        drop, below, carried = 0.0, 0.0, sum(currents.values())
        for name in bus.names:
            drop += (bus.own[name] - below) * carried
            below, carried = bus.own[name], carried - currents[name]
        farthest = bus.names[-1]

        # Check the sum against the network solved with the currents in place
        solved = bus.drop(currents)
        assert solved[farthest] == pytest.approx(drop, rel=1e-3)
        found[net] = (bus.own[bus.names[0]], bus.names[0], farthest, drop, sum(currents.values()))
    return found


def test_exit_and_full_scale_drop_are_printed(committed, buses, drops):
    report, _, _, _ = committed
    for net, (exit_ohm, first, farthest, drop, total) in drops.items():
        code = 255 if net == "iout" else 0
        print(f"straps: {net} exit from {first}'s tap to the pin: {exit_ohm:.4f} ohm")
        print(f"straps: {net} at code {code}, {total * 1e6:.2f} uA in all: {drop * 1e6:.2f} uV from {farthest}'s "
              f"tap to the pin")
        for corner, figures in report["prediction"]["corners"].items():
            hold = figures["hold_mv"] * 1e-3
            print(f"straps:   {corner}: hold tolerance {hold * 1e6:.2f} uV, drop over hold {drop / hold:.3f}")

        # Check that the drop lies between the nearest and the farthest tap's share of the current
        bus = buses[net]
        assert exit_ohm == min(bus.own.values()) == 0.0 and bus.own[farthest] == max(bus.own.values())
        assert exit_ohm * total < drop < bus.own[farthest] * total


def test_full_scale_drop_within_hold(committed, drops):
    report, _, _, _ = committed
    for net, (_, _, _, drop, _) in drops.items():
        for corner, figures in report["prediction"]["corners"].items():
            ratio = drop / (figures["hold_mv"] * 1e-3)
            assert ratio < DROP_SHARE, f"{net} at {corner}: the drop is {ratio:.3f} of the hold tolerance"
    print("straps: each bus drops less than a tenth of the hold tolerance at every corner")


def test_large_unit_is_clean(tmp_path):
    # Size the study's unit of 48 um by 5 um in 8 fingers
    design = variant(tmp_path, "rung_ladder8.toml", unit_w_um=48.0, unit_l_um=5.0, fingers=8)
    build = tmp_path / "build"
    report = build / "sizing" / "rung_ladder8.json"
    assert main(["size", str(design), "-o", str(report)]) == 0
    data = json.loads(report.read_text())
    unit = data["unit"]
    assert (unit["w_um"], unit["l_um"], unit["fingers"]) == (48.0, 5.0, 8)
    groups = floorplan.finger_groups(data)

    # Draw and netlist the ladder and its reference where the configuration looks for them
    for cell in ("rung_ladder8", "rung_bias"):
        cell_option = ["--cell", cell] if cell == "rung_bias" else []
        assert main(["netlist", str(report), *cell_option, "-o", str(build / "netlist" / f"{cell}.spice")]) == 0
        assert main(["layout", str(report), *cell_option, "-o", str(build / "gds" / f"{cell}.gds")]) == 0
    print(f"straps: drew the ladder of {unit['w_um']:g} um by {unit['l_um']:g} um units in {unit['fingers']} "
          f"fingers, {groups} groups of fingers a unit, and its reference")

    # Write a configuration of both cells that includes the limits by their whole path
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "study.toml"
    cells = "".join(f'\n[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n'
                    f'schematic = "build/netlist/{cell}.spice"\n' for cell in ("rung_ladder8", "rung_bias"))
    config.write_text(f'include = "{LIMITS}"\n{cells}')

    # Run the kit's DRC and signoff's LVS from the folder, as from the project root
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    command = [signoff, "run", "signoff/study.toml", "--only", "drc,lvs"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(f"straps: ran {' '.join(command[1:])} in {tmp_path}, exit {result.returncode}")
    assert result.returncode == 0, output
    for check in ("drc", "lvs"):
        line = re.search(rf"^PASS\s+{check}\s.*$", result.stdout, re.M)
        assert line, output
        print(f"straps: {line.group(0)}")
    verdict = re.search(r"^SIGNOFF PARTIAL .*$", result.stdout, re.M)
    assert verdict, output
    print(f"straps: {verdict.group(0)}")


class Join:
    """One node's TopMetal1 column with a port at each unit's TopVia1 landing."""

    def __init__(self, cutout, net):
        deck, dbu = cutout.found.deck, cutout.dbu
        metal = cutout.shapes(net, deck.metals[TAP_METAL])
        landings = {}
        for cut in cutout.shapes(net, deck.vias[TAP_CUT]).each():
            y = cut.bbox().center().y * dbu
            slots = [name for name, base in cutout.origins.items()
                     if base + cutout.plates["s"][0] <= y <= base + cutout.plates["d"][1]]
            assert len(slots) == 1, f"a {TAP_CUT} cut of {net} at y = {y:.3f} um lies in {len(slots)} slots"
            landings.setdefault(slots[0], db.Region()).insert(cut)
        self.taps = {name: region.bbox() for name, region in landings.items()}
        names = sorted(self.taps)
        network, _ = extract.resistor_network(cutout.stack, {TAP_METAL: metal}, {}, {},
                                              {TAP_METAL: [db.Polygon(self.taps[name]) for name in names]}, dbu)
        self.nodes = {names[node.port_index()]: node.object_id() for node in network.each_node()
                      if node.type().to_s() == "PolygonPort"}
        self.wires = [(element.a().object_id(), element.b().object_id(), element.resistance())
                      for element in network.each_element()]
        self.sheet = cutout.stack.conductor(TAP_METAL).sheet_resistance
        self.column = min(metal.bbox().width(), metal.bbox().height()) * dbu
        self.dbu = dbu

    def between(self, first, second):
        """The own extractor's resistance between two landings, and Rs L / W from the centres' distance."""
        own = parasitics.effective_resistance(self.wires, {self.nodes[first]}, self.nodes[second], first)
        length = abs(self.taps[first].center().y - self.taps[second].center().y) * self.dbu
        return own, self.sheet * length / self.column, length


def test_joins_against_hand(committed):
    # Measure the MSB cell's joins and a middle cell's, which repeats them
    report, _, _, cutout = committed
    bus_cut = cutout.stack.via_between(TAP_METAL, BUS_METAL)
    figures = {}
    for bit in (1, 4):
        series = Join(cutout, f"n{bit + 1}")
        leg = Join(cutout, f"a{bit}")
        cases = {"series step": series.between(f"series{bit}", f"series{bit + 1}"),
                 "node column to the leg": series.between(f"series{bit + 1}", f"leg{bit + 1}"),
                 "leg node to the d switch": leg.between(f"leg{bit}", f"out{bit}"),
                 "leg node to the d-bar switch": leg.between(f"leg{bit}", f"outb{bit}")}
        for case, (own, hand, length) in cases.items():
            print(f"straps: bit {bit}, {case}: {length:.2f} um of {TAP_METAL}, own {own:.4f} ohm, "
                  f"hand {hand:.4f} ohm, {100 * (own / hand - 1):+.2f} %")
            assert abs(own - hand) <= BUS_SHARE * hand
            assert abs(own - 2 * hand) > BUS_SHARE * 2 * hand
        figures[bit] = {case: own for case, (own, _, _) in cases.items()}

    # Count the TopVia2 cuts under each switch, which the leg path adds
    deck = cutout.found.deck
    width = floorplan.unit_height(report)
    per_slot = {}
    for net in ("iout", "ioutb"):
        for cut in cutout.shapes(net, deck.vias[BUS_CUT]).each():
            y = cut.bbox().center().y * cutout.dbu
            slot = [name for name, base in cutout.origins.items() if base <= y <= base + width]
            per_slot[slot[0]] = per_slot.get(slot[0], 0) + 1
    assert set(per_slot.values()) == {4}, per_slot
    vias = bus_cut.resistance / 4
    print(f"straps: each switch lands on its bus through 4 {BUS_CUT} cuts of {bus_cut.resistance:g} ohm, "
          f"{vias:.3f} ohm")

    # Work the series step less half the leg path out of the extracted joins
    for found in figures.values():
        assert found == pytest.approx(figures[1], rel=0.01)
    for switch in ("d switch", "d-bar switch"):
        leg = figures[1]["node column to the leg"] + figures[1][f"leg node to the {switch}"] + vias
        difference = figures[1]["series step"] - leg / 2
        print(f"straps: series step less half the leg path with the {switch} on: {difference:.4f} ohm")
        assert abs(difference) < 0.8 / 4

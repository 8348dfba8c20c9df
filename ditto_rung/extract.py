"""Wire RC extractor."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import files, kit
from .design import DesignError, read_text

__all__ = [
    "EPSILON_0",
    "FRINGE",
    "ExtractError",
    "Extraction",
    "Label",
    "Match",
    "plate_capacitance",
    "resistor_network",
    "resistance_between",
    "extract",
    "match",
    "report_netlist",
    "render",
]

# Vacuum permittivity in fF/um
EPSILON_0 = 8.8541878128e-3

# Fringe of one edge of a line over a plane, from the Sakurai-Tamaru fit C/eps = 1.15 w/h + 2.80 (t/h)^0.222
FRINGE = (1.40, 0.222)

# Wiring conductors, named alike in the kit's layer properties and in its ITF, bottom up
CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
METALS = CONDUCTORS[2:]

# Cut layers between metals, named alike in both files, whose ends the ITF gives. The one
# Cont layer stands for two ITF vias, from Activ and from GatPoly to Metal1.
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Layers that shape devices or mark kit cells and carry no wire of their own
MARKERS = ("NWell", "pSD", "nSD", "nBuLay", "Substrate", "HeatTrans", "TEXT")

# Purposes whose texts label ports, as the lef step reads them
LABEL_PURPOSES = ("text", "pin")

# Device models by the side of the well their gate sits on
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# Grow the substrate past the cell so that it covers every shape
SUBSTRATE_MARGIN = 10.0


class ExtractError(DesignError):
    """The layout cannot be extracted: a short, an open terminal, a mismatch or an unknown layer."""


@dataclass
class Finger:
    """One gate finger as a device, with its terminal nets and shapes."""

    model: str
    w: float
    l: float
    area_source: float
    area_drain: float
    perimeter_source: float
    perimeter_drain: float
    nets: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)


@dataclass
class Extraction:
    """A flat extracted cell: ports, fingers, resistors and capacitors by node name."""

    cell: str
    ports: list
    fingers: list
    resistors: list
    capacitors: list
    substrate: str
    source: str


def plate_capacitance(conductor: kit.Conductor, area: float, perimeter: float) -> float:
    """Area and fringe capacitance to the substrate of one plate, in fF, from um^2 and um."""
    height = conductor.bottom
    permittivity = EPSILON_0 * conductor.permittivity_below
    scale, power = FRINGE
    return permittivity * (area / height + scale * (conductor.thickness / height) ** power * perimeter)


def _technology(stack: kit.Stack, conductors: list[str], cuts: dict[str, str]):
    """The klayout.pex stack for some conductors and cuts, layer IDs in list order."""
    import klayout.pex as pex

    technology = pex.RExtractorTech()
    ids = {name: k for k, name in enumerate(conductors + list(cuts))}
    for name in conductors:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = stack.conductor(name).sheet_resistance
        technology.add_conductor(conductor)
    for name, via_name in cuts.items():
        via = stack.via(via_name)
        cut = pex.RExtractorTechVia()
        cut.cut_layer = ids[name]
        cut.bottom_conductor = ids[via.lower]
        cut.top_conductor = ids[via.upper]
        cut.resistance = via.resistance * via.area
        technology.add_via(cut)
    return technology, ids


def resistor_network(stack: kit.Stack, shapes: dict, cuts: dict, vertex_ports: dict, polygon_ports: dict,
                     dbu: float):
    """Run klayout.pex on one net's shapes.

    shapes maps conductor names to Regions and cuts maps cut names to (via name, Region); the port
    maps give, per conductor name, lists of Points and of Polygons. Returns the network and the IDs.
    """
    import klayout.pex as pex

    conductors = [name for name in shapes if not shapes[name].is_empty()]
    used_cuts = {name: via_name for name, (via_name, region) in cuts.items() if not region.is_empty()}
    for name in used_cuts:
        via = stack.via(used_cuts[name])
        for end in (via.lower, via.upper):
            if end not in conductors:
                conductors.append(end)
                shapes.setdefault(end, type(cuts[name][1])())
    technology, ids = _technology(stack, conductors, used_cuts)
    geometry = {ids[name]: shapes[name] for name in conductors}
    geometry.update({ids[name]: cuts[name][1] for name in used_cuts})
    vertices = {ids[name]: points for name, points in vertex_ports.items() if points}
    polygons = {ids[name]: items for name, items in polygon_ports.items() if items}
    network = pex.RNetExtractor(dbu).extract(technology, geometry, vertices, polygons)
    return network, ids


def resistance_between(network, first, second) -> float:
    """Effective resistance between two nodes of a klayout.pex network."""
    from .parasitics import effective_resistance

    wires = [(element.a().object_id(), element.b().object_id(), element.resistance())
             for element in network.each_element()]
    return effective_resistance(wires, {first.object_id()}, second.object_id(), "the first node")


class _Deck:
    """The extraction deck: layers, devices and connections of one flat cell in klayout.db."""

    def __init__(self, layout, top, stack: kit.Stack, source: str):
        import klayout.db as db

        self.layout, self.top, self.stack, self.source = layout, top, stack, source
        self.dbu = layout.dbu
        self._check_layers()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        # Read the drawn layers
        def drawn(name, purpose="drawing"):
            index = layout.find_layer(*kit.layer(name, purpose))
            if index is None:
                index = layout.layer(*kit.layer(name, purpose))
            return l2n.make_layer(index, f"{name}.{purpose}")

        activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
        self.activ_flat = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
        nwell, psd = drawn("NWell"), drawn("pSD")
        self.metals = {name: drawn(name) for name in METALS}
        self.vias = {name: drawn(name) for name in CUTS if not top.bbox_per_layer(
            layout.layer(*kit.layer(name))).empty()}
        self.labels = {}
        for name in METALS:
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(*kit.layer(name, purpose))
                if index is not None:
                    self.labels[(name, purpose)] = (index, l2n.make_text_layer(index, f"{name}.{purpose}"))

        # Cover the cell with substrate, outside the wells
        bulk_index = layout.layer()
        box = top.dbbox().enlarged(SUBSTRATE_MARGIN, SUBSTRATE_MARGIN)
        top.shapes(bulk_index).insert(db.DBox(box))
        substrate = l2n.make_layer(bulk_index, "cell_area") - nwell
        l2n.register(substrate, "substrate")

        # Split diffusion into gates, source and drain, and ties
        gate = activ & poly
        diffusion = activ - poly
        self.gates = {"n": gate - nwell, "p": gate & nwell}
        self.sd = {"n": diffusion - nwell - psd, "p": diffusion & nwell & psd}
        ptap = (diffusion - nwell) & psd
        ntap = (diffusion & nwell) - psd
        self.poly, self.activ = poly, activ
        self.diffusion = self.sd["n"] + self.sd["p"] + ptap + ntap
        for name, region in (("n_gate", self.gates["n"]), ("p_gate", self.gates["p"]), ("n_sd", self.sd["n"]),
                             ("p_sd", self.sd["p"]), ("ptap", ptap), ("ntap", ntap), ("diffusion", self.diffusion)):
            l2n.register(region, name)

        # Extract one device a gate finger
        for side in ("n", "p"):
            well = substrate if side == "n" else nwell
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS[side]),
                                {"SD": self.sd[side], "G": self.gates[side], "W": well, "tG": poly, "tW": well})

        # Split the contacts by what lies under them
        self.contacts = {"Activ": cont & self.diffusion, "GatPoly": cont & (poly - activ)}
        for name, region in self.contacts.items():
            l2n.register(region, f"contact_{name}")
        stray = cont - self.contacts["Activ"] - self.contacts["GatPoly"]
        if not stray.is_empty():
            where = stray.bbox()
            raise ExtractError(f"{source}: a contact at ({where.left * self.dbu:.3f}, {where.bottom * self.dbu:.3f}) "
                               f"lands on neither diffusion nor field poly")

        # Connect the stack, the ties to the bulk and the labels
        for region in [poly, self.diffusion, substrate, nwell] + list(self.contacts.values()) \
                + list(self.metals.values()) + list(self.vias.values()):
            l2n.connect(region)
        for region in (self.sd["n"], self.sd["p"], ptap, ntap):
            l2n.connect(region)
            l2n.connect(region, self.diffusion)
        l2n.connect(ptap, substrate)
        l2n.connect(ntap, nwell)
        l2n.connect(self.diffusion, self.contacts["Activ"])
        l2n.connect(poly, self.contacts["GatPoly"])
        for region in self.contacts.values():
            l2n.connect(region, self.metals["Metal1"])
        for name, region in self.vias.items():
            via = stack.via(name)
            l2n.connect(self.metals[via.lower], region)
            l2n.connect(region, self.metals[via.upper])
        for (name, _), (_, text) in self.labels.items():
            l2n.connect(self.metals[name], text)
        l2n.extract_netlist()

    def _check_layers(self):
        """Refuse a layer that the deck does not know, and a wiring layer that the ITF lacks."""
        known = {}
        for name in CONDUCTORS + CUTS + ("Cont",) + MARKERS:
            for purpose in ("drawing", "pin", "text"):
                try:
                    known[kit.layer(name, purpose)] = name
                except kit.KitError:
                    continue
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if self.top.bbox_per_layer(index).empty():
                continue
            spec = (info.layer, info.datatype)
            if spec not in known:
                raise ExtractError(f"{self.source}: layer {spec[0]}/{spec[1]} is drawn, and the extractor "
                                   f"does not know it")
            name = known[spec]
            if name in CONDUCTORS:
                self.stack.conductor(name)
            elif name in CUTS:
                self.stack.via(name)
            elif name == "Cont":
                self.stack.via_between("Activ", "Metal1")
                self.stack.via_between("GatPoly", "Metal1")


def _read_schematic(path: Path):
    """Read a SPICE schematic whose MOS devices are subcircuit calls of the kit's models."""
    import klayout.db as db

    class Reader(db.NetlistSpiceReaderDelegate):
        def wants_subcircuit(self, name):
            return name.lower() in MODELS.values()

        def element(self, circuit, element, name, model, value, nets, parameters):
            if element != "X" or model.lower() not in MODELS.values():
                return super().element(circuit, element, name, model, value, nets, parameters)
            if len(nets) != 4:
                raise ExtractError(f"{path}: device {name} has {len(nets)} terminals, not 4")
            device = circuit.create_device(_device_class(circuit.netlist(), model.lower()), name)
            for terminal, net in zip(("D", "G", "S", "B"), nets):
                device.connect_terminal(terminal, net)
            values = {key.lower(): number for key, number in parameters.items()}
            device.set_parameter("W", values.get("w", 0.0) * 1e6)
            device.set_parameter("L", values.get("l", 0.0) * 1e6)
            return True

    # Refuse text that is not UTF-8 before KLayout's reader meets it
    text = read_text(path, "schematic", ExtractError)
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(Reader()))
    except RuntimeError as e:
        raise ExtractError(f"{path}: cannot read the schematic ({' '.join(str(e).split())})") from None
    tops = [circuit for circuit in netlist.each_circuit() if not any(True for _ in circuit.each_ref())]
    if len(tops) != 1:
        raise ExtractError(f"{path}: the schematic holds {len(tops)} top subcircuits, not 1")

    # Keep the schematic's own spelling, since the reader gives names in capitals
    spelling = {}
    for word in re.split(r"[\s=]+", text):
        spelling.setdefault(word.upper(), word)
    return netlist, tops[0], spelling


def _device_class(netlist, model: str):
    """The netlist's MOS class of one of the kit's models, added on first use."""
    import klayout.db as db

    device_class = netlist.device_class_by_name(model)
    if device_class is None:
        device_class = db.DeviceClassMOS4Transistor()
        device_class.name = model
        netlist.add(device_class)
    return device_class


def report_netlist(cell: str, ports: list, devices: list, source: str):
    """A klayout.db netlist of a cell from a sizing report's ports and device list, and its circuit."""
    import klayout.db as db

    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    # Add the ports, then each device with its total width
    for port in ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    for device in devices:
        if device["model"] not in MODELS.values():
            raise ExtractError(f"{source}: device {device['name']} is a {device['model']}, which the extractor "
                               f"does not know")
        added = circuit.create_device(_device_class(netlist, device["model"]), device["name"])
        for terminal in ("D", "G", "S", "B"):
            added.connect_terminal(terminal, net(device[terminal.lower()]))
        added.set_parameter("W", device["w_um"])
        added.set_parameter("L", device["l_um"])
    return netlist, circuit


@dataclass(frozen=True)
class Label:
    """One label of the flat cell, with the cluster ID of the net under it."""

    text: str
    metal: str
    x: int
    y: int
    net: int

    def place(self, dbu: float) -> str:
        return f"at ({self.x * dbu:.3f}, {self.y * dbu:.3f}) on {self.metal}"


@dataclass
class Match:
    """A flat cell's devices and nets, matched with its schematic."""

    deck: "_Deck"
    circuit: object
    labels: list
    fingers: list
    mapping: dict


def match(layout, top, reference, circuit, stack: kit.Stack, source: str, against: str, ports_of: str,
          spelling: dict | None = None) -> Match:
    """Extract the devices of a flattened cell, match them with a reference circuit and check its port labels.

    against and ports_of name the reference and its port list in messages, and spelling maps the
    reference's net names to the spelling that messages give.
    """
    spelling = spelling or {}
    deck = _Deck(layout, top, stack, source)
    extracted = deck.l2n.netlist().circuit_by_name(top.name)

    # Name each net from its labels, and refuse two names on one net
    labels = _labels(layout, top, deck, source)
    names, first = {}, {}
    for label in labels:
        seen = first.setdefault(label.net, label)
        if seen.text != label.text:
            raise ExtractError(f"{source}: nets {seen.text} and {label.text} touch, labelled "
                               f"{seen.place(deck.dbu)} and {label.place(deck.dbu)}")
        names[label.net] = label.text

    # Hold the labels to the reference's ports, each way
    ports = [net.name for net in (circuit.net_for_pin(pin.id()) for pin in circuit.each_pin())]
    wanted = {port.upper() for port in ports}
    for label in labels:
        if label.text.upper() not in wanted:
            raise ExtractError(f"{source}: port {label.text} is labelled {label.place(deck.dbu)} and missing "
                               f"from {ports_of}")
    labelled = {label.text.upper() for label in labels}
    for port in ports:
        if port.upper() not in labelled:
            raise ExtractError(f"{source}: port {spelling.get(port, port)} of {against} is missing from the "
                               f"layout's labels")

    # Record every finger with its terminal nets and shapes, before the fingers are joined
    fingers = _fingers(deck, extracted, source)

    # Refuse a terminal that is the only thing on its net, with no label
    uses = {}
    for finger in fingers:
        for terminal in ("D", "G", "S"):
            uses[finger.nets[terminal]] = uses.get(finger.nets[terminal], 0) + 1
    for finger in fingers:
        for terminal in ("D", "G", "S"):
            if uses[finger.nets[terminal]] == 1 and finger.nets[terminal] not in names:
                where = finger.ports[terminal][1].bbox()
                raise ExtractError(f"{source}: terminal {terminal} of the {finger.model} at "
                                   f"({where.left * deck.dbu:.3f}, {where.bottom * deck.dbu:.3f}) reaches no net")

    # Match the layout with the reference, and hold each label to the net that it matched
    mapping = _compare(deck.l2n.netlist(), extracted, reference, circuit, names, source, against)
    for label in labels:
        net = mapping.get(label.net)
        if net is None or net.upper() != label.text.upper():
            found = f"net {spelling.get(net, net)}" if net else "a net that no net of the reference matched"
            raise ExtractError(f"{source}: label {label.text} {label.place(deck.dbu)} sits on {found}, "
                               f"not on port {label.text}")
    return Match(deck, extracted, labels, fingers, mapping)


def extract(gds: Path | str, schematic: Path | str, stack: kit.Stack | None = None) -> Extraction:
    """Extract the cell of a schematic from its layout, with devices, wire R and C to the substrate."""
    import klayout.db as db

    gds, schematic = Path(gds), Path(schematic)
    stack = stack or kit.stack()
    for path, kind in ((gds, "layout"), (schematic, "schematic")):
        if not path.is_file():
            raise ExtractError(files.unreadable(path, kind))

    # Read the schematic and find its cell in the layout
    reference, circuit, spelling = _read_schematic(schematic)
    layout = files.read_layout(gds, ExtractError)
    cell = spelling.get(circuit.name, circuit.name)
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds}: no cell {cell}, the schematic's subcircuit")

    # Flatten the cell, which the extracted netlist is too, and match it with the schematic
    top.flatten(-1, True)
    found = match(layout, top, reference, circuit, stack, str(gds), f"the schematic {schematic}",
                  f"the .subckt line of {schematic}", spelling)
    deck, extracted, fingers = found.deck, found.circuit, found.fingers
    mapping = {net_id: spelling.get(name, name) for net_id, name in found.mapping.items()}

    # Build each net's resistor network and capacitance, in the order of the net names
    resistors, capacitors, nodes_of = [], [], {}
    for net in sorted((net for net in extracted.each_net() if net.cluster_id in mapping),
                      key=lambda net: mapping[net.cluster_id]):
        wires, plates, nodes = _net_network(deck, net, mapping[net.cluster_id], found.labels, fingers, stack)
        resistors += wires
        capacitors += plates
        nodes_of[net.cluster_id] = nodes

    # Put each finger's terminals on their nodes and its body on the named node of its net
    for finger in fingers:
        placed = {}
        for terminal, net_id in finger.nets.items():
            key = ("B", None) if terminal == "B" else (terminal, id(finger))
            if key not in nodes_of.get(net_id, {}):
                raise ExtractError(f"{gds}: terminal {terminal} of a {finger.model} lies on a net that the "
                                   f"schematic does not name")
            placed[terminal] = nodes_of[net_id][key]
        finger.nets = placed

    # Put the capacitors on the substrate's own net, the one that its ties join
    substrate_net = _substrate_name(deck, extracted, mapping, str(gds))
    ports = [spelling.get(name, name) for name in
             (circuit.net_for_pin(pin.id()).name for pin in circuit.each_pin())]
    return Extraction(top.name, ports, fingers, resistors,
                      [(node, substrate_net, value) for node, value in capacitors if node != substrate_net],
                      substrate_net, str(gds))


def _labels(layout, top, deck, source):
    """Each label on a metal's text or pin purpose, with its net."""
    import klayout.db as db

    found = []
    for (metal, _), (index, _) in deck.labels.items():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans * db.Point(0, 0)
                net = deck.l2n.probe_net(deck.metals[metal], point)
                if net is None:
                    raise ExtractError(f"{source}: label {shape.text.string} on {metal} at "
                                       f"({point.x * deck.dbu:.3f}, {point.y * deck.dbu:.3f}) sits on no {metal}")
                found.append(Label(shape.text.string, metal, point.x, point.y, net.cluster_id))
            iterator.next()
    return found


def _fingers(deck, circuit, source):
    """One Finger a device of the extracted circuit, with its terminal polygons."""
    import klayout.db as db

    fingers = []
    for device in circuit.each_device():
        model = device.device_class().name
        finger = Finger(model, device.parameter("W"), device.parameter("L"), device.parameter("AS"),
                        device.parameter("AD"), device.parameter("PS"), device.parameter("PD"))
        for terminal in ("D", "G", "S", "B"):
            net = device.net_for_terminal(terminal)
            if net is None:
                raise ExtractError(f"{source}: terminal {terminal} of a {model} reaches no net")
            finger.nets[terminal] = net.cluster_id
            if terminal == "B":
                continue

            # Take the terminal's shape on diffusion or poly as its port
            layer = "GatPoly" if terminal == "G" else "Activ"
            regions = [deck.poly] if terminal == "G" else list(deck.sd.values())
            shapes = deck.l2n.shapes_of_terminal(_terminal_ref(net, device, terminal))
            polygons = db.Region()
            for region in regions:
                polygons += shapes.get(deck.l2n.layer_index(region), db.Region())
            if polygons.is_empty():
                raise ExtractError(f"{source}: terminal {terminal} of a {model} has no shape on {layer}")
            finger.ports[terminal] = (layer, polygons.merged())
        fingers.append(finger)
    if not fingers:
        raise ExtractError(f"{source}: the layout holds no device")
    return fingers


def _terminal_ref(net, device, terminal):
    """The reference of a net to one terminal of a device."""
    terminal_id = device.device_class().terminal_id(terminal)
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == terminal_id:
            return reference
    raise ExtractError(f"device {device.expanded_name()} is not on the net of its terminal {terminal}")


def _compare(netlist, extracted, reference, circuit, names, source, against):
    """Match the layout with the reference and map each layout net's cluster ID to a reference name."""
    import klayout.db as db

    # Join the fingers and parallel dummies on both sides, and give the layout pins at its labels
    layout_netlist = netlist.dup()
    for net in layout_netlist.circuit_by_name(extracted.name).each_net():
        if net.cluster_id in names:
            net.name = names[net.cluster_id]
    layout_netlist.make_top_level_pins()

    # Drop devices with drain, gate and source on one net, which KLayout does not join in parallel
    for side in (layout_netlist, reference):
        for circuit_of_side in side.each_circuit():
            shorted = [device for device in circuit_of_side.each_device()
                       if len({_net_id(device.net_for_terminal(t)) for t in ("D", "G", "S")}) == 1]
            for device in shorted:
                circuit_of_side.remove_device(device)
        side.combine_devices()
    layout_netlist.purge_nets()

    xref = db.NetlistCrossReference()
    comparer = db.NetlistComparer()
    matched = comparer.compare(layout_netlist, reference, xref)
    mapping, problems = {}, []
    for pair in xref.each_circuit_pair():
        for item in xref.each_net_pair(pair):
            first, second = item.first(), item.second()
            if first is not None and second is not None:
                mapping[first.cluster_id] = second.name
            if item.status() != db.NetlistCrossReference.Match:
                problems.append(f"net {first.expanded_name() if first else '-'} / "
                                f"{second.expanded_name() if second else '-'}")
        for item in xref.each_device_pair(pair):
            if item.status() != db.NetlistCrossReference.Match:
                first, second = item.first(), item.second()
                problems.append(f"device {first.expanded_name() if first else '-'} / "
                                f"{second.expanded_name() if second else '-'}")
    if not matched:
        listed = "; ".join(problems[:6]) + ("; ..." if len(problems) > 6 else "")
        raise ExtractError(f"{source} does not match {against}: {listed or 'circuits differ'}")
    return mapping


def _net_id(net):
    """A net's identity, or None for an open terminal."""
    return None if net is None else (net.cluster_id or net.expanded_name())


def _substrate_name(deck, circuit, mapping, source):
    """The schematic name of the net that the NMOS bodies sit on."""
    for device in circuit.each_device():
        if device.device_class().name == MODELS["n"]:
            return mapping[device.net_for_terminal("B").cluster_id]
    raise ExtractError(f"{source}: no {MODELS['n']} device, so no net ties the substrate")


def _net_network(deck, net, name, labels, fingers, stack):
    """The resistors and capacitors of one net, and the node of each of its terminals."""
    import klayout.db as db

    l2n = deck.l2n

    # Gather the net's shapes on each conductor and cut
    shapes = {"Activ": l2n.shapes_of_net(net, deck.diffusion, True),
              "GatPoly": l2n.shapes_of_net(net, deck.poly, True)}
    for metal, region in deck.metals.items():
        shapes[metal] = l2n.shapes_of_net(net, region, True)
    cuts = {f"Cont_{lower}": (stack.via_between(lower, "Metal1").name, l2n.shapes_of_net(net, region, True))
            for lower, region in deck.contacts.items()}
    for cut, region in deck.vias.items():
        cuts[cut] = (cut, l2n.shapes_of_net(net, region, True))

    # Make ports: one a terminal shape, one a label
    polygon_ports, vertex_ports, owners = {}, {}, []
    seen = {}
    for finger in fingers:
        for terminal in ("D", "G", "S"):
            if finger.nets[terminal] != net.cluster_id:
                continue
            layer, region = finger.ports[terminal]
            for polygon in region.each():
                if not polygon.is_box():
                    where = polygon.bbox()
                    raise ExtractError(f"{deck.source}: terminal {terminal} of the {finger.model} at "
                                       f"({where.left * deck.dbu:.3f}, {where.bottom * deck.dbu:.3f}) is not "
                                       f"a rectangle, which the extractor needs for a port")
                key = (layer, str(polygon))
                if key not in seen:
                    seen[key] = ("polygon", layer, len(polygon_ports.setdefault(layer, [])))
                    polygon_ports[layer].append(polygon)
                owners.append(((terminal, id(finger)), seen[key]))
    pins = []
    for label in sorted(labels, key=lambda label: (label.x, label.y)):
        if label.net == net.cluster_id:
            pins.append(("vertex", label.metal, len(vertex_ports.setdefault(label.metal, []))))
            vertex_ports[label.metal].append(db.Point(label.x, label.y))
    if not pins and not owners:
        return [], [], {}

    network, ids = resistor_network(stack, shapes, cuts, vertex_ports, polygon_ports, deck.dbu)
    layer_names = {number: layer for layer, number in ids.items()}

    # Name the nodes: the first pin, else the first terminal, takes the net's name
    node_by_port = {}
    for node in network.each_node():
        kind = node.type().to_s()
        if kind == "VertexPort":
            node_by_port[("vertex", layer_names[node.layer()], node.port_index())] = node
        elif kind == "PolygonPort":
            node_by_port[("polygon", layer_names[node.layer()], node.port_index())] = node
    named = {}
    order = pins + [port for _, port in owners]
    for port in order:
        node = node_by_port.get(port)
        if node is None:
            raise ExtractError(f"{deck.source}: a {port[0]} port of net {name} on {port[1]} is not on its shapes")
        if node.object_id() not in named:
            named[node.object_id()] = name if not named else f"{name}__{len(named)}"

    # Number the other nodes by layer and place, since klayout.pex lists its nodes, its elements
    # and the ends of each element in an order that moves with memory addresses
    def place(node):
        box = node.location()
        return CONDUCTORS.index(layer_names[node.layer()]), box.left, box.bottom, box.right, box.top

    for node in sorted((node for node in network.each_node() if node.object_id() not in named), key=place):
        named[node.object_id()] = f"{name}__{len(named)}"
    rank = {object_id: k for k, object_id in enumerate(named)}

    # Write the resistors from their lower node, in node order
    ends = []
    for element in network.each_element():
        a, b = sorted((element.a().object_id(), element.b().object_id()), key=rank.get)
        ends.append((rank[a], rank[b], element.resistance()))
    node_names = list(named.values())
    resistors = [(node_names[a], node_names[b], value) for a, b, value in sorted(ends)]

    # Share each plate's capacitance among the nodes nearest its pieces, the first in node order on a tie
    capacitors = {}
    locations = [(named[node.object_id()], node.location().center())
                 for node in sorted(network.each_node(), key=lambda node: rank[node.object_id()])]
    for layer in ("GatPoly",) + METALS:
        region = shapes.get(layer)
        if region is None or region.is_empty():
            continue
        if layer == "GatPoly":
            region = region - deck.activ_flat
        conductor = stack.conductor(layer)
        for polygon in region.merged().each():
            total = plate_capacitance(conductor, polygon.area() * deck.dbu ** 2, polygon.perimeter() * deck.dbu)
            pieces = db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
            pieces = _chopped(pieces, 10.0 / deck.dbu)
            area = sum(piece.area() for piece in pieces.each())
            for piece in pieces.each():
                centre = piece.bbox().center()
                nearest = min(locations, key=lambda item: (item[1].x - centre.x) ** 2 + (item[1].y - centre.y) ** 2)
                capacitors[nearest[0]] = capacitors.get(nearest[0], 0.0) + total * piece.area() / area

    # Map each terminal to its node, and the body to the net's named node
    nodes = {key: named[node_by_port[port].object_id()] for key, port in owners}
    nodes[("B", None)] = name
    position = {node_name: k for k, node_name in enumerate(node_names)}
    return resistors, sorted(capacitors.items(), key=lambda item: position[item[0]]), nodes


def _chopped(region, size):
    """Cut the boxes of a region into pieces no longer than size, in database units."""
    import klayout.db as db

    pieces = db.Region()
    for polygon in region.each():
        box = polygon.bbox()
        across = max(1, math.ceil(box.width() / size))
        up = max(1, math.ceil(box.height() / size))
        if across == 1 and up == 1:
            pieces.insert(polygon)
            continue
        for i in range(across):
            for j in range(up):
                tile = db.Box(box.left + i * box.width() // across, box.bottom + j * box.height() // up,
                              box.left + (i + 1) * box.width() // across, box.bottom + (j + 1) * box.height() // up)
                pieces += db.Region(polygon) & db.Region(tile)
    return pieces


def _value(number: float, unit: str) -> str:
    """A SPICE value with a unit suffix, to six significant figures."""
    return f"{number:.6g}{unit}"


def render(extraction: Extraction, command: str) -> str:
    """The flat SPICE subcircuit of an extraction."""
    lines = [f"* {extraction.cell}, extracted by {command}; do not edit",
             f".subckt {extraction.cell} {' '.join(extraction.ports)}"]
    for k, finger in enumerate(extraction.fingers):
        nets = " ".join(finger.nets[t] for t in ("D", "G", "S", "B"))
        lines.append(f"X{k} {nets} {finger.model} w={_value(finger.w, 'u')} l={_value(finger.l, 'u')} ng=1 "
                     f"as={_value(finger.area_source, 'p')} ad={_value(finger.area_drain, 'p')} "
                     f"ps={_value(finger.perimeter_source, 'u')} pd={_value(finger.perimeter_drain, 'u')} "
                     f"pre_layout=0")
    for k, (a, b, value) in enumerate(extraction.resistors):
        lines.append(f"Rw{k} {a} {b} {value:.6g}")
    for k, (a, b, value) in enumerate(extraction.capacitors):
        lines.append(f"Cw{k} {a} {b} {value:.6g}f")
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n"

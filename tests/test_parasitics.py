"""Extracted netlist figure tests."""

import math
import re
from pathlib import Path

import pytest

from ditto_rung import parasitics
from ditto_rung.parasitics import ParasiticsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "parasitics"
TIED = CASES / "tied_fingers.spice"
SWAPPED = CASES / "swapped_fingers.spice"
BRIDGE = CASES / "bridge.spice"
CAPACITANCE = CASES / "capacitance.spice"
CONTINUED = CASES / "continued.spice"
CELL = "rung_ladder8"

# Tie the two g1 finger nodes, which puts both 2 ohm wires in parallel (1 ohm) ahead of the 4 ohm trunk
TIED_OHM = 1.0 + 4.0


def edited(tmp_path, source, replacements=None, drop=(), insert=None):
    """A copy of a case netlist with lines replaced, dropped or inserted, each checked before the edit."""
    lines = source.read_text().split("\n")
    for number, (before, after) in (replacements or {}).items():
        assert lines[number - 1] == before
        lines[number - 1] = after
    for number, before in sorted(drop, reverse=True):
        assert lines[number - 1] == before
        del lines[number - 1]
    if insert:
        number, line = insert
        lines.insert(number - 1, line)
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("text,value", [
    ("36.2f", 36.2e-15),
    ("6.01225e-14", 6.01225e-14),
    ("1.5k", 1.5e3),
    ("2meg", 2e6),
    ("2MEG", 2e6),
    ("3m", 3e-3),
    ("3M", 3e-3),
    (" 4.7 ", 4.7),
])
def test_spice_number(text, value):
    assert parasitics.spice_number(text) == pytest.approx(value, rel=1e-12)
    print(f"parasitics: {text!r} reads as {value:g}", flush=True)


@pytest.mark.parametrize("text", ["1.2x", "", "f", "1e", "inf", "1.5 k"])
def test_garbled_spice_number_is_nan(text):
    assert math.isnan(parasitics.spice_number(text))
    print(f"parasitics: {text!r} reads as NaN", flush=True)


def test_tied_fingers_case_reads():
    found = parasitics.read(TIED, CELL)
    assert found.ports == ("iref", "iout", "ioutb", "vg", "d0", "vdd", "vss")
    assert [device.name for device in found.devices] == ["X0", "X1", "X2", "X3"]
    assert found.devices[1].nodes == ("iout__2", "g1__p0", "a1__s1", "vss__t1")
    assert found.devices[1].model == "sg13_lv_nmos"
    assert found.resistors[2] == ("iout__3", "iout", 4.0)
    assert len(found.resistors) == 7
    assert [(a, b) for a, b, _ in found.capacitors] == [("iout__3", "vss"), ("iout__3", "a1__s1")]
    assert [value for _, _, value in found.capacitors] == pytest.approx([12.5, 2.5], rel=1e-12)
    print(f"parasitics: the tied-fingers case holds {len(found.devices)} devices, "
          f"{len(found.resistors)} resistors and {len(found.capacitors)} capacitors", flush=True)


@pytest.mark.parametrize("path", [TIED, SWAPPED], ids=["drain on iout", "source on iout"])
def test_tied_fingers_resistance(path):
    found = parasitics.read(path, CELL)
    ohm = parasitics.switch_resistance(found, "g1", "iout")
    assert ohm == pytest.approx(TIED_OHM, abs=1e-9)
    print(f"parasitics: the g1 fingers of {path.name} reach iout through {ohm:.9f} ohm", flush=True)


@pytest.mark.parametrize("gate,output,ohm", [("g2", "iout", 8.0), ("gb1", "ioutb", 3.0)])
def test_other_switches_keep_to_their_own_fingers(gate, output, ohm):
    # Check that a g1 finger is not tied in, which would put 5 ohm in parallel with 8 ohm
    found = parasitics.read(TIED, CELL)
    assert parasitics.switch_resistance(found, gate, output) == pytest.approx(ohm, abs=1e-9)
    print(f"parasitics: the {gate} finger reaches {output} through {ohm:g} ohm", flush=True)


@pytest.mark.parametrize("number,before,after,ohm", [
    (7, "Rw0 iout__1 iout__3 2", "Rw0 iout__1 iout__3 4", 2.0 * 4.0 / (2.0 + 4.0) + 4.0),
    (9, "Rw2 iout__3 iout 4", "Rw2 iout__3 iout 8", 1.0 + 8.0),
], ids=["finger wire", "trunk wire"])
def test_doubled_resistor(tmp_path, number, before, after, ohm):
    path = edited(tmp_path, TIED, {number: (before, after)})
    found = parasitics.switch_resistance(parasitics.read(path, CELL), "g1", "iout")
    assert found == pytest.approx(ohm, abs=1e-9)
    assert found - TIED_OHM == pytest.approx(ohm - TIED_OHM, abs=1e-9)
    print(f"parasitics: doubling {before.split()[0]} moves g1 from {TIED_OHM:g} to {found:.9f} ohm", flush=True)


def test_bridge_resistance():
    # Solve the nodes by hand with 1 A into iout__1 and iout at 0 V
    # iout__2: 3 V2 = V1 + V3, iout__3: 2.5 V3 = V1 + V2, iout__1: 2 V1 - V2 - V3 = 1
    # so V3 = 8/7 V2, V1 = 13/7 V2, V2 = 7/11 and V1 = 13/11
    ohm = parasitics.switch_resistance(parasitics.read(BRIDGE, CELL), "g1", "iout")
    assert ohm == pytest.approx(13.0 / 11.0, abs=1e-9)
    print(f"parasitics: the g1 finger reaches iout through the bridge in {ohm:.9f} ohm", flush=True)


def test_finger_on_the_pin_node(tmp_path):
    path = edited(tmp_path, TIED, {4: ("X1 iout__2 g1__p0 a1__s1 vss__t1 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p "
                                       "ps=9.38u w=9u l=3.7u pre_layout=0",
                                       "X1 iout g1__p0 a1__s1 vss__t1 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p "
                                       "ps=9.38u w=9u l=3.7u pre_layout=0")})
    print("parasitics: a g1 finger on the pin node itself", flush=True)
    assert parasitics.switch_resistance(parasitics.read(path, CELL), "g1", "iout") == 0.0


def test_fingers_on_a_floating_chain(tmp_path):
    path = edited(tmp_path, TIED, {7: ("Rw0 iout__1 iout__3 2", "Rw0 iout__1 iout__5 1"),
                                   8: ("Rw1 iout__2 iout__3 2", "Rw1 iout__5 iout__6 3")})
    print("parasitics: g1 fingers whose wires form a chain that floats off the pin", flush=True)
    with pytest.raises(ParasiticsError, match="the fingers gated by g1 are not joined to iout by resistors"):
        parasitics.switch_resistance(parasitics.read(path, CELL), "g1", "iout")


@pytest.mark.parametrize("net,total", [
    ("a", 36.2 + 60.1225 + 1.5 + 5.0),
    ("b", 60.1225 + 1.5 + 20.0),
    ("c", 7.0),
    ("vss", 36.2 + 20.0 + 7.0),
    ("a1", 5.0),
])
def test_net_capacitance(net, total):
    # Add the substrate cap, both orders of the a to b coupling and the a1 neighbour, and leave out Cw3 inside a
    fF = parasitics.net_capacitance(parasitics.read(CAPACITANCE, CELL), net)
    assert fF == pytest.approx(total, abs=1e-9)
    print(f"parasitics: net {net} has {fF:.4f} fF to other nets", flush=True)


def test_net_capacitance_of_the_switch_case():
    found = parasitics.read(TIED, CELL)
    assert parasitics.net_capacitance(found, "iout") == pytest.approx(15.0, abs=1e-9)
    assert parasitics.net_capacitance(found, "a1") == pytest.approx(2.5, abs=1e-9)
    print("parasitics: iout has 15 fF and a1 has 2.5 fF in the tied-fingers case", flush=True)


def test_continuation_lines_are_joined():
    found = parasitics.read(CONTINUED, CELL)
    assert found.ports == ("iref", "iout", "ioutb", "vg", "vss")
    [device] = found.devices
    assert (device.name, device.nodes, device.model) == ("X0", ("iout__1", "g1", "a1", "vss"), "sg13_lv_nmos")
    assert found.resistors == (("iout__1", "iout", 2.5),)
    [(a, b, fF)] = found.capacitors
    assert (a, b) == ("iout__1", "vss") and fF == pytest.approx(36.2, rel=1e-12)
    assert parasitics.switch_resistance(found, "g1", "iout") == pytest.approx(2.5, abs=1e-9)
    print("parasitics: port, device, wire and capacitor lines continued on + lines are joined", flush=True)


def test_continued_line_fault_names_its_first_line(tmp_path):
    path = edited(tmp_path, CONTINUED, {8: ("+ iout 2.5", "+ iout 2.5x")})
    with pytest.raises(ParasiticsError, match=f"^{re.escape(str(path))}: line 7: Rw0 has no positive finite "
                                              f"value: '2\\.5x'$"):
        parasitics.read(path, CELL)
    print("parasitics: a fault on a continued line names the line it starts on", flush=True)


# Edit the tied-fingers case for each fault, with the line as it stands before the edit
READ_FAULTS = {
    "missing file": ({}, (), None, "cannot read the extracted netlist: no such file"),
    "empty file": ({}, (), None, "0 subcircuits named rung_ladder8, not 1"),
    "no subcircuit of that name": (
        {2: (".subckt rung_ladder8 iref iout ioutb vg d0 vdd vss", ".subckt other_cell iref iout ioutb vg d0 vdd vss")},
        (), None, "0 subcircuits named rung_ladder8, not 1"),
    "two subcircuits of that name": (
        {16: (".ends rung_ladder8", ".ends rung_ladder8\n.subckt rung_ladder8 iout\n.ends rung_ladder8")},
        (), None, "2 subcircuits named rung_ladder8, not 1"),
    "no ends": ({}, [(16, ".ends rung_ladder8")], None, "line 2: subcircuit rung_ladder8 has no .ends"),
    "garbled resistor": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__3 iout 4o")}, (), None,
                         "line 9: Rw2 has no positive finite value: '4o'"),
    "zero resistor": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__3 iout 0")}, (), None,
                      "line 9: Rw2 has no positive finite value: '0'"),
    "negative resistor": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__3 iout -4")}, (), None,
                          "line 9: Rw2 has no positive finite value: '-4'"),
    "resistor missing a node": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__3 4")}, (), None,
                                "line 9: Rw2 is not a name, two nodes and a value: 'Rw2 iout__3 4'"),
    "garbled capacitor": ({14: ("Cw0 iout__3 vss 12.5f", "Cw0 iout__3 vss 12.5q")}, (), None,
                          "line 14: Cw0 has no positive finite value: '12.5q'"),
    "voltage source": ({}, (), (16, "V1 iout vss 1.2"),
                       "line 16: an element that an extracted ladder does not hold: 'V1 iout vss 1.2'"),
    "device without model": ({3: ("X0 iout__1 g1 a1__s0 vss__t0 sg13_lv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u "
                                  "w=9u l=3.7u pre_layout=0", "X0 iout__1 w=9u")}, (), None,
                             "line 3: X0 has no nodes and model: 'X0 iout__1 w=9u'"),
}


@pytest.mark.parametrize("fault", READ_FAULTS)
def test_bad_netlist_fails(tmp_path, fault):
    replacements, drop, insert, message = READ_FAULTS[fault]
    if fault == "missing file":
        path = tmp_path / "absent.spice"
    elif fault == "empty file":
        path = tmp_path / "empty.spice"
        path.write_text("")
    else:
        path = edited(tmp_path, TIED, replacements, drop, insert)
    with pytest.raises(ParasiticsError, match=f"^{re.escape(str(path))}: {re.escape(message)}$"):
        parasitics.read(path, CELL)
    print(f"parasitics: a netlist with {fault} fails: {message}", flush=True)


# Break the path from the g1 fingers to the pin, or ask for a switch that is not there
SWITCH_FAULTS = {
    "gate net that gates no finger": ({}, "g9", "iout", "no finger gated by g9 reaches iout"),
    "gate net whose fingers miss the output": ({}, "gb1", "iout", "no finger gated by gb1 reaches iout"),
    "resistor joining iout to another net": ({10: ("Rw3 iout__4 iout 8", "Rw3 iout__4 ioutb 8")}, "g1", "iout",
                                             "a resistor joins iout to another net"),
    "no resistor reaching the pin": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__3 iout__5 4"),
                                      10: ("Rw3 iout__4 iout 8", "Rw3 iout__4 iout__5 8")}, "g1", "iout",
                                     "no resistor reaches the pin node iout"),
    "fingers not joined to the pin": ({9: ("Rw2 iout__3 iout 4", "Rw2 iout__5 iout 4")}, "g1", "iout",
                                      "the fingers gated by g1 are not joined to iout by resistors"),
}


@pytest.mark.parametrize("fault", SWITCH_FAULTS)
def test_bad_switch_fails(tmp_path, fault):
    replacements, gate, output, message = SWITCH_FAULTS[fault]
    path = edited(tmp_path, TIED, replacements)
    found = parasitics.read(path, CELL)
    with pytest.raises(ParasiticsError, match=f"^{re.escape(str(path))}: {re.escape(message)}$"):
        parasitics.switch_resistance(found, gate, output)
    print(f"parasitics: a switch with {fault} fails: {message}", flush=True)


@pytest.mark.parametrize("net", ["zz", "i", "a1__s0"])
def test_capacitance_of_a_net_without_nodes_fails(net):
    found = parasitics.read(TIED, CELL)
    with pytest.raises(ParasiticsError, match=f"^{re.escape(str(TIED))}: no node of net {re.escape(net)}$"):
        parasitics.net_capacitance(found, net)
    print(f"parasitics: the capacitance of {net}, a net with no node, fails", flush=True)

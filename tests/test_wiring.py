"""Wiring attribution tests."""

import math
import re
from pathlib import Path

import pytest

from ditto_rung import corners, wiring
from ditto_rung import report as report_module
from ditto_rung.linearity import SweepError
from designs import hand_currents

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"
EXCERPT = ROOT / "tests" / "fixtures" / "wiring" / "excerpt.spice"

# Size the resistor ladder of the closed-form calculation
UNIT_OHM = 1000.0
LEG_WIRE_OHM = 5.0
SERIES_WIRE_OHM = 3.0


def wired_ladder(bits, leg_wire, series_wire):
    """An R-2R ladder of plain resistors with ideal switches, with a wire in leg a1 and in node n2."""
    ports = " ".join(report_module.ports(bits))
    lines = [f".subckt rung_ladder8 {ports}", ".model steer sw vt=0.6 vh=0 ron=1m roff=1e12"]
    for i in range(1, bits + 1):
        here, code = report_module.node(i), f"d{bits - i}"
        leg_end = f"a{i}__x" if i == 1 else f"a{i}"
        lines.append(f"Rleg{i} {here} {leg_end} {2 * UNIT_OHM:g}")
        lines.append(f"Son{i} a{i} iout {code} vss steer")
        lines.append(f"Soff{i} a{i} ioutb vg {code} steer")
        if i < bits:
            there = report_module.node(i + 1)
            lines.append(f"Rseries{i} {here} {there + '__x' if i == 1 else there} {UNIT_OHM:g}")
    lines += [f"Rw1 a1 a1__x {leg_wire:g}", f"Rw2 n2__x n2 {series_wire:g}"]
    lines += [f"Rterm {report_module.node(bits)} ioutb {2 * UNIT_OHM:g}", ".ends rung_ladder8"]
    return "\n".join(lines) + "\n"


def carry_dnl(bits, mismatch, ir):
    """DNL at the major carry, in LSB, of a ladder whose MSB leg is off by mismatch."""
    legs = hand_currents(bits, mismatch, ir)
    lsb = sum(legs) / (2 ** bits - 1)
    return (legs[0] - sum(legs[1:])) / lsb - 1


def test_excerpt_wires():
    found = wiring.read_wiring(EXCERPT, "rung_ladder8")
    assert found.nets == ["a1", "d0", "n2"]
    counts = {net: sum(wire.net == net for wire in found.wires) for net in found.nets}
    assert counts == {"a1": 11, "d0": 3, "n2": 11}
    first = found.wires[0]
    assert (first.name, first.nodes, first.ohms, first.line) == ("Rw0", ("d0", "d0__label7xn0"), 9.3833, 7)
    print(f"wiring: the excerpt holds {len(found.wires)} wires on nets {found.nets}")


def test_least_positive_wire_is_read(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(".subckt cell a b\nRw0 a a__x 5e-324\n.ends cell\n")
    [wire] = wiring.read_wiring(path, "cell").wires
    assert wire.ohms == 5e-324
    print("wiring: the least positive resistance is read")


def test_natural_order_of_nets(tmp_path):
    path = tmp_path / "ladder.spice"
    path.write_text(".subckt cell a b\nRw0 a10 a10__x 1\nRw1 a2__y a2 1\nRw2 a1 a1__z 1\n.ends cell\n")
    assert wiring.read_wiring(path, "cell").nets == ["a1", "a2", "a10"]
    print("wiring: nets come in natural order, a2 before a10")


@pytest.mark.parametrize("edit,message", [
    ("garbled value", r"line 9: Rw2 has no positive finite resistance: '15\.8o86'"),
    ("zero value", r"line 9: Rw2 has no positive finite resistance: '0'"),
    ("negative value", r"line 9: Rw2 has no positive finite resistance: '-15\.8086'"),
    ("infinite value", r"line 9: Rw2 has no positive finite resistance: 'inf'"),
    ("missing node", r"line 9: Rw2 is not a name, two nodes and a resistance"),
    ("two nets", r"line 9: wire Rw2 joins two nets, d0 and a1"),
    ("nameless node", r"line 9: Rw2 has a node without a net name"),
    ("repeated name", r"line 9: wire Rw1 was already given on line 8"),
    ("continued line", r"line 9: Rw2 goes on over the next line"),
    ("garbled designed resistor", r"line 9: R2 has no positive finite resistance: '1k'"),
    ("no wires", r"subcircuit rung_ladder8 has no wire resistors"),
    ("no subcircuit", r"no subcircuit rung_ladder8"),
    ("no ends", r"line 2: subcircuit rung_ladder8 has no \.ends"),
    ("missing file", r"cannot read the extracted netlist: no such file"),
])
def test_bad_netlist_fails(tmp_path, edit, message):
    lines = EXCERPT.read_text().split("\n")
    assert lines[8] == "Rw2 d0__label7xn0 d0__label7xt0 15.8086"
    replacements = {
        "garbled value": "Rw2 d0__label7xn0 d0__label7xt0 15.8o86",
        "zero value": "Rw2 d0__label7xn0 d0__label7xt0 0",
        "negative value": "Rw2 d0__label7xn0 d0__label7xt0 -15.8086",
        "infinite value": "Rw2 d0__label7xn0 d0__label7xt0 inf",
        "missing node": "Rw2 d0__label7xn0 15.8086",
        "two nets": "Rw2 d0__label7xn0 a1__a_0_n6180t0 15.8086",
        "nameless node": "Rw2 __label7xn0 d0__label7xt0 15.8086",
        "repeated name": "Rw1 d0__label7xn0 d0__label7xt0 15.8086",
        "garbled designed resistor": "R2 d0__label7xn0 d0__label7xt0 1k",
    }
    if edit in replacements:
        lines[8] = replacements[edit]
    elif edit == "continued line":
        lines[8:9] = ["Rw2 d0__label7xn0 d0__label7xt0", "+ 15.8086"]
    elif edit == "no wires":
        lines = [line for line in lines if not line.startswith("Rw")]
    elif edit == "no subcircuit":
        lines[1] = lines[1].replace("rung_ladder8", "other_cell")
    elif edit == "no ends":
        lines = [line for line in lines if not line.startswith(".ends")]
    path = tmp_path / "extracted.spice"
    if edit != "missing file":
        path.write_text("\n".join(lines))
    with pytest.raises(wiring.WiringError, match=f"^{re.escape(str(path))}: {message}"):
        wiring.read_wiring(path, "rung_ladder8")
    print(f"wiring: a netlist with {edit} fails: {message}")


@pytest.mark.parametrize("keep", [{"a1"}, {"n2"}, {"a1", "d0"}, set(), {"a1", "d0", "n2"}],
                         ids=["a1", "n2", "a1 and d0", "none", "all"])
def test_copy_keeps_only_the_chosen_wiring(keep):
    found = wiring.read_wiring(EXCERPT, "rung_ladder8")
    original = EXCERPT.read_text().split("\n")
    copied = found.copy(keep).split("\n")
    assert len(copied) == len(original)

    # Check each line, wire or not
    shorted = kept = 0
    for before, after in zip(original, copied):
        fields = before.split()
        if fields and re.fullmatch(r"Rw\d+", fields[0]) and wiring.net_of(fields[1]) not in keep:
            assert after == f"{fields[0]} {fields[1]} {fields[2]} 0.001"
            shorted += 1
        else:
            assert after == before
            kept += fields[0].startswith("Rw") if fields else 0
    assert shorted + kept == len(found.wires)
    assert kept == sum(wire.net in keep for wire in found.wires)
    print(f"wiring: keeping {sorted(keep)} keeps {kept} wires, shorts {shorted} and leaves every other line")


def attribution_of(shifts):
    """An attribution with the given single-net shifts and no wiring at 0.1 LSB."""
    def case(label, kind, net, shift):
        return wiring.Case(label, kind, net, 0.1 + shift, 0.1 + shift, 128, 0.2, 131, shift)
    cases = [case("all wiring", "all", None, sum(shifts.values())), case("no wiring", "none", None, 0.0)]
    cases += [case(f"net {net} alone", "net", net, shift) for net, shift in shifts.items()]
    return wiring.Attribution("tt", 128, tuple(cases))


@pytest.mark.parametrize("shifts", [{"a1": 0.3, "n2": -0.5}, {"n2": -0.5, "a1": 0.3}], ids=["a1 first", "n2 first"])
def test_table_ranks_by_magnitude(shifts):
    attribution = attribution_of(shifts)
    lines = wiring.table(attribution)
    order = [line.split("  ")[0].strip() for line in lines[1:-1]]
    assert order == ["net n2 alone", "net a1 alone", "all wiring", "no wiring"]
    assert lines[-1] == "sum of the 2 single-net shifts -0.200 LSB, all wiring -0.200 LSB"
    rows = wiring.csv_text(attribution).splitlines()
    assert [row.split(",")[1] for row in rows[1:]] == order
    assert rows[1] == "tt,net n2 alone,n2,-0.400000,-0.500000,-0.400000,128,0.200000,131"
    print(f"wiring: shifts {shifts} rank as {order}")


def test_tie_keeps_run_order():
    lines = wiring.table(attribution_of({"a1": 0.25, "n2": -0.25, "a3": 0.0}))
    order = [line.split("  ")[0].strip() for line in lines[1:-1]]
    assert order == ["net a1 alone", "net n2 alone", "all wiring", "no wiring", "net a3 alone"]
    print("wiring: equal shifts keep the run order")


def test_leg_wire_against_hand_calculation(report_path, tmp_path, capsys):
    report = report_module.load_report(report_path)
    bits, ir = report["bits"], report["ir_ua"] * 1e-6
    carry = 2 ** (bits - 1)
    netlist = tmp_path / "wired_ladder.spice"
    netlist.write_text(wired_ladder(bits, LEG_WIRE_OHM, SERIES_WIRE_OHM))
    specification = corners.read_specification(LIMITS)

    # Sweep every case at tt
    attribution = wiring.run(report_path, netlist, specification, tmp_path / "runs", "tt")
    progress = capsys.readouterr().out
    with capsys.disabled():
        print(progress, end="")
    assert re.findall(r"^wiring: tt: (.*), run \d of 4 in ", progress, re.M) == [
        "all wiring", "no wiring", "net a1 alone", "net n2 alone"]
    assert "sweep:" not in progress
    for folder in ("all", "none", "net_a1", "net_n2"):
        assert (tmp_path / "runs" / folder / "tt" / "linearity.csv").is_file()
    cases = {case.label: case for case in attribution.cases}

    # Compare a1 alone with the closed form of an MSB leg (2R + Rw) / 2R long
    expected = carry_dnl(bits, LEG_WIRE_OHM / (2 * UNIT_OHM), ir)
    alone = cases["net a1 alone"]
    with capsys.disabled():
        print(f"wiring: a1 alone, DNL at code {carry} {alone.dnl_carry:+.5f} LSB swept, "
              f"{expected:+.5f} in closed form")
        print(f"wiring: no wiring {cases['no wiring'].dnl_carry:+.5f} LSB, all wiring "
              f"{cases['all wiring'].dnl_carry:+.5f}")
    assert abs(alone.dnl_carry - expected) < 1e-3
    assert abs(cases["no wiring"].dnl_carry) < 1e-3
    assert math.isclose(alone.shift, alone.dnl_carry - cases["no wiring"].dnl_carry)
    assert (alone.dnl_code, alone.inl_code) == (carry, carry)

    # Check a wire twice or half as long would miss
    for factor in (2.0, 0.5):
        assert abs(alone.dnl_carry - carry_dnl(bits, factor * LEG_WIRE_OHM / (2 * UNIT_OHM), ir)) > 0.05

    # Compare n2 alone with the rest of the ladder 2R + Rw long, the MSB leg short by Rw / (2R + Rw)
    series = carry_dnl(bits, -SERIES_WIRE_OHM / (2 * UNIT_OHM + SERIES_WIRE_OHM), ir)
    with capsys.disabled():
        print(f"wiring: n2 alone, DNL at code {carry} {cases['net n2 alone'].dnl_carry:+.5f} LSB swept, "
              f"{series:+.5f} in closed form")
    assert abs(cases["net n2 alone"].dnl_carry - series) < 1e-3 and series > 0.1

    # Check the shifts add up to the all-wiring shift
    assert abs(attribution.shift_sum - cases["all wiring"].shift) < 0.01
    with capsys.disabled():
        print(f"wiring: single shifts add to {attribution.shift_sum:+.5f} LSB, "
              f"all wiring {cases['all wiring'].shift:+.5f}")


def test_command_line(report_path, tmp_path, capsys):
    from ditto_rung.cli import main

    netlist = tmp_path / "wired_ladder.spice"
    netlist.write_text(wired_ladder(8, LEG_WIRE_OHM, SERIES_WIRE_OHM))
    table = tmp_path / "tt.csv"
    arguments = ["wiring", str(report_path), "--netlist", str(netlist), "--limits", str(LIMITS),
                 "--runs", str(tmp_path / "runs")]

    # Print a line a run, then the ranked table, and write the CSV
    assert main(arguments + ["--corner", "tt", "-o", str(table)]) == 0
    output = capsys.readouterr().out
    assert output.count("wiring: tt: ") == 4
    ranked = re.findall(r"^(all wiring|no wiring|net \w+ alone) ", output, re.M)
    assert ranked == ["net a1 alone", "net n2 alone", "all wiring", "no wiring"], output
    assert re.search(r"^sum of the 2 single-net shifts [-+]\d\.\d{3} LSB, all wiring [-+]\d\.\d{3} LSB$",
                     output, re.M)
    rows = table.read_text().splitlines()
    assert len(rows) == 5 and rows[0].startswith("corner,case,net,dnl_carry_lsb,shift_lsb")

    # Refuse an unknown corner and a missing netlist with exit 2
    assert main(arguments + ["--corner", "hot"]) == 2
    netlist.unlink()
    assert main(arguments + ["--corner", "tt"]) == 2
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2
    assert "corner hot is not in the specification" in errors[0] and "no such file" in errors[1]

    # Refuse a failed simulation with exit 1
    netlist.write_text(f".subckt rung_ladder8 {' '.join(report_module.ports(8))}\nRw1 iref iref__x 1\n"
                       "Xmissing iref__x vss no_such_cell\n.ends rung_ladder8\n")
    assert main(arguments + ["--corner", "tt"]) == 1
    errors = capsys.readouterr().err
    assert re.fullmatch(r"ditto-rung wiring: all wiring: tt: .*unknown subckt.*\n", errors), errors
    with capsys.disabled():
        print("wiring: the command ranks the runs, writes the CSV, and exits 2 on bad inputs and 1 on a failed run")


@pytest.mark.parametrize("share,fails", [(0.009, False), (0.011, True)], ids=["0.9 %", "1.1 %"])
def test_lost_current_fails(report_path, tmp_path, share, fails):
    # Leak a share of Ir from node 1 at odd codes, as a wrong operating point would lose it
    report = report_module.load_report(report_path)
    ir = report["ir_ua"] * 1e-6
    netlist = tmp_path / "leaky_ladder.spice"
    text = wired_ladder(8, LEG_WIRE_OHM, SERIES_WIRE_OHM)
    netlist.write_text(text.replace("Rw1 ", f"Bleak iref vss I = {share * ir:.9g} * v(d0) / v(vdd)\nRw1 "))
    arguments = (report_path, netlist, corners.read_specification(LIMITS), tmp_path / "runs", "tt")

    # Run the attribution, which names the case that failed
    if fails:
        with pytest.raises(SweepError, match=r"^all wiring: tt: the outputs' sum moves by 0\.935 uA across the "
                                             "codes, farthest at code \\d+, so ngspice settled on a wrong "
                                             "operating point"):
            wiring.run(*arguments)
    else:
        attribution = wiring.run(*arguments)
        assert len(attribution.cases) == 4
    print(f"wiring: a ladder that loses {share:.1%} of Ir at odd codes {'fails' if fails else 'passes'}")


def test_failed_simulation_names_the_run(report_path, tmp_path):
    netlist = tmp_path / "broken_ladder.spice"
    netlist.write_text(f".subckt rung_ladder8 {' '.join(report_module.ports(8))}\nRw1 iref iref__x 1\n"
                       "Copen iref__x vss 1p\n.ends rung_ladder8\n")
    with pytest.raises(SweepError, match="^all wiring: tt: .*the sweep has no LSB"):
        wiring.run(report_path, netlist, corners.read_specification(LIMITS), tmp_path / "runs", "tt")
    print("wiring: a ladder that cannot be swept fails the first run")

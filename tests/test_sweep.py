"""Code sweep tests."""

import math
import re
from pathlib import Path

import pytest

from ditto_rung import corners, design, ngspice, sizing, sweep
from ditto_rung import report as report_module
from ditto_rung.linearity import SweepError
from designs import hand_currents

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"

# Size the resistor ladder of the closed-form calculation
UNIT_OHM = 1000.0
MISMATCH = 0.02


def resistor_ladder(bits, mismatch):
    """An R-2R ladder of plain resistors with ideal switches, the MSB leg off by mismatch."""
    ports = " ".join(report_module.ports(bits))
    lines = [f".subckt rung_ladder8 {ports}", ".model steer sw vt=0.6 vh=0 ron=1m roff=1e12"]
    for i in range(1, bits + 1):
        here, code = report_module.node(i), f"d{bits - i}"
        leg = 2 * UNIT_OHM * (1 + mismatch if i == 1 else 1)
        lines.append(f"Rleg{i} {here} a{i} {leg:g}")
        lines.append(f"Son{i} a{i} iout {code} vss steer")
        lines.append(f"Soff{i} a{i} ioutb vg {code} steer")
        if i < bits:
            lines.append(f"Rseries{i} {here} {report_module.node(i + 1)} {UNIT_OHM:g}")
    lines += [f"Rterm {report_module.node(bits)} ioutb {2 * UNIT_OHM:g}", ".ends rung_ladder8"]
    return "\n".join(lines) + "\n"


def test_project_specification():
    specification = corners.read_specification(LIMITS)
    names = [corner.name for corner in specification.corners]
    assert names == ["tt", "ss_cold", "ff_hot"]
    hot = specification.corners[2]
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ff", 1.32, 85.0, "bcs", "bcs")
    assert specification.corners[0].res == "typ"
    assert (specification.inl_max, specification.dnl_max) == (1.0, 0.5)
    print(f"sweep: the limits give corners {names}, INL {specification.inl_max} and DNL "
          f"{specification.dnl_max} LSB")


@pytest.mark.parametrize("edit,message", [
    ("missing", "no such file"),
    ("garbled", "not valid TOML"),
    ("no corners", "no \\[\\[corner\\]\\] entries"),
    ("unknown process", "process 'nokit' is not one of"),
    ("text supply", "vdd is not a number"),
    ("supply too high", "vdd 1.5 V is out of range"),
    ("unknown passives", "res 'worst' is not one of"),
    ("no dnl row", "no \\[\\[spec\\]\\] row named dnl"),
    ("negative limit", "row inl: max -1.0 is not positive"),
    ("shared name", "two corners share a name"),
])
def test_bad_specification_fails(tmp_path, edit, message):
    text = LIMITS.read_text()
    replacements = {
        "garbled": ("[[corner]]", "[[corner]"),
        "unknown process": ('process = "ff"', 'process = "nokit"'),
        "text supply": ("vdd = 1.32", 'vdd = "1.32"'),
        "supply too high": ("vdd = 1.32", "vdd = 1.5"),
        "unknown passives": ('res = "bcs"', 'res = "worst"'),
        "no dnl row": ('name = "dnl"', 'name = "dnl_schematic"'),
        "negative limit": ("max = 1.0", "max = -1.0"),
        "shared name": ('name = "ss_cold"', 'name = "tt"'),
    }
    if edit == "no corners":
        text = re.sub(r"\[\[corner\]\]", "[[unused]]", text)
    elif edit in replacements:
        old, new = replacements[edit]
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "limits.toml"
    if edit != "missing":
        path.write_text(text)
    with pytest.raises(corners.SpecificationError, match=message):
        corners.read_specification(path)
    print(f"sweep: a limits file with {edit} fails: {message}")


def test_deck_of_the_hot_corner(report_path, tmp_path):
    report = report_module.load_report(report_path)
    hot = corners.read_specification(LIMITS).corners[2]
    text = sweep.deck(report, tmp_path / "ladder.spice", hot)

    # Check the corner, the bench sources and the bit sources
    assert re.search(r"^\.lib \S+cornerMOSlv\.lib mos_ff$", text, re.M)
    assert re.search(r"^\.lib \S+cornerRES\.lib res_bcs$", text, re.M)
    assert re.search(r"^\.lib \S+cornerCAP\.lib cap_bcs$", text, re.M)
    assert ".temp 85\n" in text and "Vdd vdd 0 1.32\n" in text
    assert "Iref 0 iref 8.5e-05\n" in text
    assert "Viout iout 0 0.2\n" in text and "Vioutb ioutb 0 0.2\n" in text
    assert len(re.findall(r"^Bd\d ", text, re.M)) == 8
    assert "X1 iref iout ioutb vg d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 rung_ladder8\n" in text
    assert "dc vcode 0 255 1\n" in text
    print("sweep: the ff_hot deck takes the corner's libraries, 1.32 V, 85 C, Ir and v_hold")

    # Check the gate line against the report's potential at this corner alone
    volts = report["gate_line"]["volts"]
    assert len(set(volts.values())) == len(volts), volts
    lines = [line for line in text.splitlines() if line.startswith("Vvg ")]
    assert lines == [f"Vvg vg 0 {volts['ff_hot']:.6g}"]
    assert float(lines[0].split()[-1]) == volts["ff_hot"]
    print(f"sweep: the ff_hot deck holds vg at {lines[0].split()[-1]} V from the report")


@pytest.mark.parametrize("corner", [0, 1, 2])
def test_deck_takes_each_corner_gate_line(report_path, tmp_path, corner):
    report = report_module.load_report(report_path)
    chosen = corners.read_specification(LIMITS).corners[corner]

    # Give every corner its own potential, so that a deck taking another corner's shows
    report["gate_line"]["volts"] = {"tt": 0.71, "ss_cold": 0.805, "ff_hot": 0.6425}
    text = sweep.deck(report, tmp_path / "ladder.spice", chosen)
    expected = report["gate_line"]["volts"][chosen.name]
    assert [line for line in text.splitlines() if line.startswith("Vvg ")] == [f"Vvg vg 0 {expected:g}"]
    print(f"sweep: the {chosen.name} deck holds vg at {expected:g} V")


def test_deck_without_the_corner_gate_line_fails(report_path, tmp_path):
    report = report_module.load_report(report_path)
    hot = corners.read_specification(LIMITS).corners[2]

    # Drop the hot corner's potential
    del report["gate_line"]["volts"]["ff_hot"]
    with pytest.raises(corners.SpecificationError,
                       match="the sizing report gives no gate line potential at corner ff_hot "
                             "\\(it gives tt, ss_cold\\)"):
        sweep.deck(report, tmp_path / "ladder.spice", hot)
    print("sweep: a report without the corner's gate line potential fails the deck")


def without_hot_gate_line(report_path, folder):
    """A copy of the report whose gate line lacks ff_hot, which the reader still accepts, and a ladder."""
    report = report_module.load_report(report_path)
    del report["gate_line"]["volts"]["ff_hot"]
    edited = folder / "edited.json"
    edited.write_text(sizing.to_json(report, edited))
    netlist = folder / "resistor_ladder.spice"
    netlist.write_text(resistor_ladder(8, 0.0))
    return edited, netlist


def test_run_without_the_corner_gate_line_fails(report_path, tmp_path):
    # Write a report whose gate line lacks the hot corner
    edited, netlist = without_hot_gate_line(report_path, tmp_path)

    # Run the hot corner and expect the fault before ngspice starts
    specification = corners.read_specification(LIMITS)
    with pytest.raises(corners.SpecificationError, match="no gate line potential at corner ff_hot"):
        sweep.run(edited, netlist, specification, tmp_path / "runs", ["ff_hot"])
    assert not (tmp_path / "runs" / "ff_hot" / "ngspice.log").exists()
    print("sweep: a run at a corner that the report's gate line lacks fails before ngspice")


def test_run_of_every_corner_without_one_gate_line_starts_nothing(report_path, tmp_path, monkeypatch):
    # Write a report whose gate line lacks the last corner
    edited, netlist = without_hot_gate_line(report_path, tmp_path)

    # Record each ngspice start instead of running it
    started = []

    class Started:
        def __init__(self, command, **options):
            started.append(options["cwd"].name)

        def wait(self, timeout=None):
            return 1
    monkeypatch.setattr(ngspice.subprocess, "Popen", Started)

    # Run every corner and expect the fault before any ngspice starts
    specification = corners.read_specification(LIMITS)
    with pytest.raises(corners.SpecificationError, match="no gate line potential at corner ff_hot"):
        sweep.run(edited, netlist, specification, tmp_path / "runs")
    assert started == []
    print("sweep: a run of every corner whose gate line lacks one starts no ngspice")


def test_resistor_ladder_against_hand_calculation(report_path, tmp_path):
    report = report_module.load_report(report_path)
    bits, ir = report["bits"], report["ir_ua"] * 1e-6
    netlist = tmp_path / "resistor_ladder.spice"
    netlist.write_text(resistor_ladder(bits, MISMATCH))
    specification = corners.read_specification(LIMITS)

    # Sweep it at tt
    [result] = sweep.run(report_path, netlist, specification, tmp_path / "runs", ["tt"])
    linearity = result.linearity

    # Work out full scale, the LSB, and INL and DNL at the major carry in closed form
    legs = hand_currents(bits, MISMATCH, ir)
    full_scale = sum(legs)
    lsb = full_scale / (2 ** bits - 1)
    carry = 2 ** (bits - 1)
    inl_carry = legs[0] / lsb - carry
    dnl_carry = (legs[0] - sum(legs[1:])) / lsb - 1
    assert inl_carry < -1.2 and dnl_carry < -2.5

    print(f"sweep: resistor ladder, MSB leg {MISMATCH:.0%} long: INL at code {carry} "
          f"{linearity.inl[carry]:+.5f} LSB swept, {inl_carry:+.5f} in closed form")
    print(f"sweep: DNL at code {carry} {linearity.dnl[carry - 1]:+.5f} LSB swept, {dnl_carry:+.5f} in closed form")
    print(f"sweep: full scale {linearity.full_scale * 1e6:.5f} uA swept, {full_scale * 1e6:.5f} uA in closed form")
    assert math.isclose(linearity.full_scale, full_scale, rel_tol=1e-5)
    assert abs(linearity.inl[carry] - inl_carry) < 1e-3
    assert abs(linearity.dnl[carry - 1] - dnl_carry) < 1e-3
    assert linearity.dnl_code == carry

    # Find the INL peak beside the carry. With the end-point line, INL one code below the
    # carry is exactly the negative of INL at the carry, so rounding picks the code.
    assert abs(linearity.inl[carry - 1] + linearity.inl[carry]) < 1e-6
    assert linearity.inl_code in (carry - 1, carry)
    assert abs(abs(linearity.inl_worst) - abs(inl_carry)) < 1e-3

    # Check the outputs add up to Ir at every code
    assert max(abs(a + b - ir) for a, b in zip(result.iout, result.ioutb)) < 1e-6 * ir
    csv = (tmp_path / "runs" / "tt" / "linearity.csv").read_text().splitlines()
    assert len(csv) == 2 ** bits + 1 and csv[0] == "code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb"


# Leaks from node 1: id, leak element, whether the sweep refuses it, fragment of the refusal
LEAKS = [
    ("moves 0.9 %", "Bleak iref vss I = {current} * v(d0) / v(vdd)", 0.009, None),
    ("moves 1.1 %", "Bleak iref vss I = {current} * v(d0) / v(vdd)", 0.011,
     r"tt: the outputs' sum moves by 0\.935 uA across the codes, farthest at code \d+, "
     "so ngspice settled on a wrong operating point"),
    ("misses 9.9 %", "Ileak iref vss {current}", 0.099, None),
    ("misses 10.1 %", "Ileak iref vss {current}", 0.101,
     r"tt: the outputs miss Ir 85 uA by -8\.585 uA on average, so the ladder or the bench is wrong"),
]


@pytest.mark.parametrize("leak,share,message", [x[1:] for x in LEAKS], ids=[x[0] for x in LEAKS])
def test_lost_current_fails(report_path, tmp_path, leak, share, message):
    # Leak a share of Ir from node 1, at odd codes only or at every code
    report = report_module.load_report(report_path)
    ir = report["ir_ua"] * 1e-6
    netlist = tmp_path / "leaky_ladder.spice"
    element = leak.format(current=f"{share * ir:.9g}")
    netlist.write_text(resistor_ladder(report["bits"], 0.0).replace(".ends", f"{element}\n.ends", 1))
    specification = corners.read_specification(LIMITS)

    # Sweep it at tt
    if message:
        with pytest.raises(SweepError, match=message):
            sweep.run(report_path, netlist, specification, tmp_path / "runs", ["tt"])
    else:
        [result] = sweep.run(report_path, netlist, specification, tmp_path / "runs", ["tt"])
        assert result.linearity.full_scale > 0
    print(f"sweep: a ladder with a leak {leak.split()[0]} of {share:.1%} of Ir "
          f"{'fails' if message else 'passes'}")


@pytest.mark.parametrize("body,message", [
    ("Xmissing iref vss no_such_cell", "Error: unknown subckt"),
    ("Copen iref vss 1p", "the sweep has no LSB"),
], ids=["ngspice error", "open node 1"])
def test_failed_simulation_fails(report_path, tmp_path, body, message):
    netlist = tmp_path / "broken_ladder.spice"
    netlist.write_text(f".subckt rung_ladder8 {' '.join(report_module.ports(8))}\n{body}\n.ends rung_ladder8\n")
    specification = corners.read_specification(LIMITS)
    with pytest.raises(SweepError, match=f"tt: .*{message}"):
        sweep.run(report_path, netlist, specification, tmp_path / "runs", ["tt"])
    print(f"sweep: a ladder that cannot be swept fails the run: {message}")


def test_wrong_port_count_shows_the_ngspice_line(report_path, tmp_path):
    netlist = tmp_path / "short_ladder.spice"
    netlist.write_text(f".subckt rung_ladder8 {' '.join(report_module.ports(8)[:-1])}\nR1 iref vdd 1k\n"
                       f".ends rung_ladder8\n")
    specification = corners.read_specification(LIMITS)
    with pytest.raises(SweepError) as caught:
        sweep.run(report_path, netlist, specification, tmp_path / "runs", ["tt"])
    message = str(caught.value)
    assert "Too many parameters for subcircuit type" in message and "rung_ladder8" in message, message
    assert "incomplete or empty netlist" not in message, message
    print(f"sweep: a subcircuit short of a port shows ngspice's own line: {message}")


def test_missing_ngspice_fails(report_path, tmp_path, monkeypatch):
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(resistor_ladder(8, 0.0))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(sweep.kit.KitError, match="ngspice is not on PATH"):
        sweep.run(report_path, netlist, corners.read_specification(LIMITS), tmp_path / "runs", ["tt"])
    print("sweep: no ngspice on PATH fails")


@pytest.mark.parametrize("case,error,message", [
    ("no netlist", design.DesignError, "the netlist to sweep is missing"),
    ("other cell", design.DesignError, "no subcircuit rung_ladder8"),
    ("unknown corner", corners.SpecificationError, "corner hot is not in the specification"),
])
def test_bad_run_inputs_fail(report_path, tmp_path, case, error, message):
    netlist = tmp_path / "ladder.spice"
    if case != "no netlist":
        cell = "other" if case == "other cell" else "rung_ladder8"
        netlist.write_text(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n")
    specification = corners.read_specification(LIMITS)
    with pytest.raises(error, match=message):
        sweep.run(report_path, netlist, specification, tmp_path / "runs", ["hot"])
    print(f"sweep: {case} fails: {message}")


def test_command_line(report_path, tmp_path, capsys):
    from ditto_rung.cli import main

    netlist = tmp_path / "resistor_ladder.spice"
    netlist.write_text(resistor_ladder(8, MISMATCH))
    arguments = ["sweep", str(report_path), "--netlist", str(netlist), "--runs", str(tmp_path / "runs")]

    # Sweep one corner, named twice, and print its line once
    assert main(arguments + ["--limits", str(LIMITS), "--corner", "ss_cold", "--corner", "ss_cold"]) == 0
    output = capsys.readouterr().out
    assert output.count("ss_cold: running") == 1 and len(re.findall(r"^ss_cold ", output, re.M)) == 1
    # Take either side of the INL peak, which is equal and opposite about the carry
    assert re.search(r"^ss_cold +INL (\+1\.262 LSB at code 127|-1\.262 LSB at code 128) +DNL -2\.525 LSB "
                     r"at code 128 .*misses INL", output, re.M), output

    # Refuse missing limits with exit 2, and a failed simulation with exit 1
    assert main(arguments + ["--limits", str(tmp_path / "none.toml")]) == 2
    netlist.write_text(f".subckt rung_ladder8 {' '.join(report_module.ports(8))}\nXmissing iref vss no_such_cell\n"
                       ".ends rung_ladder8\n")
    assert main(arguments + ["--limits", str(LIMITS), "--corner", "tt"]) == 1
    errors = capsys.readouterr().err
    assert "no such file" in errors and "unknown subckt" in errors
    with capsys.disabled():
        print("sweep: the command prints a line a corner, and exits 2 on bad limits and 1 on a failed run")


def test_pmos_ladder_passes_the_current_check(tmp_path):
    # Size and netlist a PMOS ladder, whose outputs carry Ir in the other sense
    from designs import POLARITY, variant

    from ditto_rung import netlist

    source = variant(tmp_path, **POLARITY["pmos"])
    report_file = tmp_path / "pmos.json"
    report = sizing.size(design.load(source), str(source))
    report_file.write_text(sizing.to_json(report, report_file))
    spice = tmp_path / "pmos.spice"
    spice.write_text(netlist.render(report, str(report_file)))

    # Sweep it at tt and check the outputs against Ir, which they miss by the gate current alone
    [result] = sweep.run(report_file, spice, corners.read_specification(LIMITS), tmp_path / "runs", ["tt"])
    ir = report["ir_ua"] * 1e-6
    worst = max(abs(a + b + ir) for a, b in zip(result.iout, result.ioutb))
    assert worst < 5e-3 * ir
    print(f"sweep: the pmos outputs add up to -Ir within {worst * 1e9:.3f} nA at every code")


def sweep_table(folder, inl, dnl=None):
    """Write a run folder's linearity.csv from each code's INL, and DNL from its steps unless given."""
    folder.mkdir(parents=True, exist_ok=True)
    dnl = dnl or [None] + [inl[k] - inl[k - 1] for k in range(1, len(inl))]
    rows = ["code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb"]
    rows += [f"{k},0.0,0.0,{inl[k]:.6f},{'' if k == 0 else f'{dnl[k]:.6f}'}" for k in range(len(inl))]
    (folder / sweep.TABLE).write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_compare_takes_the_largest_difference(tmp_path, order):
    # Move two codes' INL and two steps' DNL by unequal amounts, in both orders
    base_inl, base_dnl = [0.0, 0.01, 0.02, 0.01, 0.0, 0.0], [None, 0.01, 0.01, -0.01, -0.01, 0.0]
    inl, dnl = list(base_inl), list(base_dnl)
    small, large = (1, 4) if order == "first larger" else (4, 1)
    inl[small] += 0.03
    inl[large] -= 0.08
    dnl[small + 1] += 0.02
    dnl[large] -= 0.05
    sweep_table(tmp_path / "a" / "tt", inl, dnl)
    sweep_table(tmp_path / "b" / "tt", base_inl, base_dnl)
    found = sweep.compare(tmp_path / "a" / "tt", tmp_path / "b" / "tt", "tt")

    # Check against the differences set here
    assert found.inl == pytest.approx(-0.08) and found.inl_code == large
    assert found.dnl == pytest.approx(-0.05) and found.dnl_code == large
    print(f"sweep: compare finds INL {found.inl:+.3f} at code {found.inl_code} and DNL {found.dnl:+.3f} "
          f"at code {found.dnl_code} with the {order}")


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("garbled number", "code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb\n0,0,0,0,\n1,0,0,x,0\n", "cannot read"),
    ("wrong header", "code,inl\n0,0\n1,0\n", "not a sweep table"),
    ("repeated code", "code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb\n0,0,0,0,\n0,0,0,0,0\n", "out of order"),
    ("single code", "code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb\n0,0,0,0,\n", "too few"),
])
def test_compare_refuses_a_bad_table(tmp_path, capsys, case, text, message):
    sweep_table(tmp_path / "b" / "tt", [0.0, 0.0, 0.0])
    (tmp_path / "a" / "tt").mkdir(parents=True)
    if text is not None:
        (tmp_path / "a" / "tt" / sweep.TABLE).write_text(text)
    from ditto_rung.cli import main
    assert main(["compare", str(tmp_path / "a"), str(tmp_path / "b"), "--corner", "tt"]) == 2
    stderr = capsys.readouterr().err
    assert message in stderr, stderr
    print(f"sweep: compare refuses a table with a {case}: {stderr.strip()}")


def test_compare_refuses_unequal_lengths(tmp_path):
    sweep_table(tmp_path / "a" / "tt", [0.0, 0.0, 0.0])
    sweep_table(tmp_path / "b" / "tt", [0.0, 0.0])
    with pytest.raises(sweep.CompareError, match="3 codes"):
        sweep.compare(tmp_path / "a" / "tt", tmp_path / "b" / "tt", "tt")
    print("sweep: compare refuses sweeps of unequal length")

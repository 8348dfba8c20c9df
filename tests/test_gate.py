"""Gate-line driver tests."""

from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from ditto_rung import corners, design, gate, kit, ngspice, reference, reference_fit
from ditto_rung import report as report_module
from ditto_rung.cli import main

import designs
from test_design import run_failing
from test_reference import table_with, without

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"
FIT_TABLE = ROOT / "designs" / "reference_fit.csv"
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"

# Stop a hung ngspice as a safety net only, since the .op runs in well under a second
TIMEOUT = 300

# Hold the level equation to ngspice within 5 mV. That is less than half of the smallest
# fault below, the drain's pull taken with source and drain exchanged (about 12 mV).
LEVEL_TOLERANCE_V = 0.005


@pytest.fixture(scope="module")
def report(report_path):
    return report_module.load_report(report_path)


def specification_corner(name: str) -> corners.Corner:
    return {corner.name: corner for corner in corners.read_specification(LIMITS).corners}[name]


# Level equation against a second simulation

def level_deck(report: dict, corner: corners.Corner) -> str:
    """One ladder unit as a diode on v_hold, fed the replica current through the shift's segments."""
    section, unit = report["gate"], report["unit"]
    hand, resistor = section["hand"][corner.name], section["resistor"]
    nodes = gate.shift_nodes(resistor["segments"])
    lines = [
        f"* Level of the gate-line replica at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".temp {corner.temp:g}",
        f"Vhold hold 0 {report['v_hold']:g}",
        f"Ireplica 0 level {hand['replica_ua']:g}u",
        *(f"Xshift{k} {nodes[k - 1]} {nodes[k]} 0 rppd w={resistor['w_um']:g}u l={resistor['segment_l_um']:g}u"
          for k in range(1, resistor["segments"] + 1)),
        f"Xunit replica replica hold 0 {unit['model']} w={unit['w_um']:g}u l={unit['l_um']:g}u ng={unit['fingers']}",
        ".control",
        "op",
        "print v(level)",
        "print v(replica)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, deck: str) -> dict[str, float]:
    """Run a deck in its own folder with one thread and the kit's models, and read the printed potentials."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = ngspice.spiceinit()
    assert spiceinit.startswith("set num_threads=1\n")
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "level.cir").write_text(deck)
    result = subprocess.run([ngspice.find(), "-b", "level.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    (folder / ngspice.LOG).write_text(result.stdout + result.stderr)
    assert ngspice.fault(folder, result.returncode) is None, result.stdout + result.stderr

    # Read each printed potential
    found = {}
    for vector in ("v(level)", "v(replica)"):
        line = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", result.stdout, re.M)
        assert line, f"ngspice printed no {vector}"
        found[vector] = float(line.group(1))
    return found


def faulted_levels(unit: reference_fit.Ekv, slow: reference_fit.Ekv, current: float, hold: float,
                   resistance: float) -> dict[str, float]:
    """The level equation with one fault each, against which the tolerance must hold."""
    shift = current * resistance

    # Take the exchanged source and drain as a drain-source potential of -(VG - v_hold)
    exchanged = (reference_fit.ekv_gate(current, hold, unit) - unit.dibl * hold) / (1 - unit.dibl) + shift
    return {
        "the ss corner's VT": gate.level_equation(dataclasses.replace(unit, vt0_v=slow.vt0_v), current, hold,
                                                  resistance),
        "no body effect": unit.diode(current, 0.0) + hold + shift,
        "source and drain exchanged": exchanged,
    }


@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_level_equation_against_ngspice(report, tmp_path, name):
    corner = specification_corner(name)
    table = reference_fit.load(FIT_TABLE)
    fitted, slow = table.corner(name), table.corner("ss_cold")
    hand = report["gate"]["hand"][name]
    assert report["unit"]["model"] == kit.model("nmos")

    # Simulate one unit at v_hold with the replica current through the report's segments
    print(f"gate: simulating the replica branch at {name} in {tmp_path}", flush=True)
    found = simulate(tmp_path, level_deck(report, corner))
    level, replica = found["v(level)"], found["v(replica)"]
    current, hold, resistance = hand["replica_ua"] * 1e-6, report["v_hold"], hand["shift_ohm"]
    equation = gate.level_equation(fitted.unit, current, hold, resistance)
    print(f"gate: {name}: level {level:.5f} V simulated, {equation:.5f} V from the equation, "
          f"{hand['level_v']:.5f} V in the report; the shift is {(level - replica) / current:.0f} ohm simulated "
          f"and {resistance:.0f} ohm in the report", flush=True)

    # Hold the report and the equation to the simulation
    assert abs(equation - hand["level_v"]) < 1e-4
    assert abs((level - replica) / current / resistance - 1) < 0.01
    assert abs(equation - level) < LEVEL_TOLERANCE_V

    # Show that each fault of the equation lands outside the tolerance
    for fault, wrong in faulted_levels(fitted.unit, slow.unit, current, hold, resistance).items():
        print(f"gate: {name}: with {fault} the equation gives {wrong:.5f} V, "
              f"{(wrong - level) * 1000:+.1f} mV from the simulation", flush=True)
        assert abs(wrong - level) > LEVEL_TOLERANCE_V, fault


def test_body_effect_fault_is_n_minus_one_of_v_hold():
    # Leave the drain's pull out, so that the fault is (n - 1) v_hold exactly
    fitted = reference_fit.load(FIT_TABLE).corner("tt").unit
    flat = dataclasses.replace(fitted, dibl=0.0)
    hold, current = 0.2, 4e-6
    fault = faulted_levels(flat, flat, current, hold, 0.0)["no body effect"] - gate.level_equation(flat, current,
                                                                                                  hold, 0.0)
    print(f"gate: the body effect left out moves the level by {fault * 1000:.2f} mV, "
          f"(n - 1) v_hold is {(flat.slope - 1) * hold * 1000:.2f} mV")
    assert fault == pytest.approx(-(flat.slope - 1) * hold, abs=1e-9)
    assert abs(fault) > LEVEL_TOLERANCE_V


# Hand calculation of the replica current

def ekv(gate_v: float, model: reference_fit.Ekv, specific: float) -> float:
    """IS ln^2(1 + exp((VG - VT0) / (2 n UT))), the source on the bulk."""
    return specific * math.log1p(math.exp((gate_v - model.vt0_v) / (2 * model.slope * model.ut_v))) ** 2


def test_replica_current_by_hand(report):
    loaded = design.load(DESIGN)
    section = report["gate"]
    hand = section["hand"]["tt"]
    core = report["reference"]["hand"]["tt"]["core_ua"] * 1e-6
    pmos = reference_fit.load(FIT_TABLE).corner("tt").pmos

    # Take a stack of pair devices as one device of its length, which carries the core branch over the count.
    # The drains of the sinks sit apart from the core diode's, so allow the few per cent of the drain term.
    sink = core / section["sink_stack"]
    print(f"gate: tt: one sink {hand['sink_ua']:.4f} uA in the report, {core * 1e6:.4f} uA / "
          f"{section['sink_stack']} = {sink * 1e6:.4f} uA by hand")
    assert abs(hand["sink_ua"] * 1e-6 / sink - 1) < 0.03

    # Find the source diode's VSG at one sink's current, with IS scaled from the fitted mirror device by W/L
    source, mirror = loaded.gate.sizes["source"], loaded.reference.sizes["mirror"]
    specific = pmos.specific_a * (source.w_um / source.l_um) / (mirror.w_um / mirror.l_um)
    root = math.sqrt(sink / specific)
    vsg = (pmos.vt0_v + 2 * pmos.slope * pmos.ut_v * math.log(math.expm1(root))) / (1 + pmos.dibl)

    # Copy it into each replica source, whose drain sits at the level rather than at its gate
    vsd = hand["vdd"] - hand["level_v"]
    copy = ekv(vsg + pmos.dibl * vsd, pmos, specific) / ekv(vsg * (1 + pmos.dibl), pmos, specific)
    replica = section["source_ratio"] * sink * copy
    print(f"gate: tt: VSG {vsg:.4f} V by hand, each source copies {copy:.5f} of it at {vsd:.4f} V; replica "
          f"{hand['replica_ua']:.4f} uA in the report, {section['source_ratio']} x {sink * 1e6:.4f} x {copy:.5f} = "
          f"{replica * 1e6:.4f} uA by hand")
    assert abs(hand["replica_ua"] * 1e-6 / replica - 1) < 1e-3
    assert abs(hand["replica_ua"] / (section["source_ratio"] * hand["sink_ua"]) - 1) < 0.03


# Sizing refusals

REFUSALS = [
    ("v_hold low", {"v_hold": 0.02}, {"v_hold": 0.03}, "ss_cold", "amplifier tail"),
    ("overdrive high", {"overdrive_v": 0.47}, {"overdrive_v": 0.45}, "ff_hot", "amplifier inputs"),
]


@pytest.mark.parametrize("bad,good,corner,device", [r[1:] for r in REFUSALS], ids=[r[0] for r in REFUSALS])
def test_driver_short_of_room(tmp_path, capsys, bad, good, corner, device):
    # Refuse the design just past the limit, naming the corner, its supply and the device
    supply = specification_corner(corner).vdd
    source = designs.variant(tmp_path, "bad.toml", **bad)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       "the gate-line driver cannot reach its level of", f"at {corner} within {supply:g} V",
                       f"mV of room above saturation in the {device}")
    print(f"gate: refused: {line}")

    # Size the design just inside it
    accepted = designs.variant(tmp_path, "good.toml", **good)
    written = tmp_path / "good" / "report.json"
    assert main(["size", str(accepted), "-o", str(written)]) == 0
    rooms = json.loads(written.read_text())["gate"]["hand"][corner]["rooms_v"]
    print(f"gate: {good} sized with {rooms[device] * 1000:.1f} mV of room in the {device} at {corner}")
    assert 0 < rooms[device] == min(rooms.values())


def test_ladder_pinched_at_the_driven_line(tmp_path, capsys, monkeypatch):
    # Lower the modelled line at ff_hot, since the driver's line tracks the reference's Ir at every corner
    real = gate.hand_point

    def lowered(corner, *args, **kwargs):
        point = real(corner, *args, **kwargs)
        return dataclasses.replace(point, level_v=point.level_v - 0.15) if corner == "ff_hot" else point

    monkeypatch.setattr(gate, "hand_point", lowered)
    source = designs.variant(tmp_path)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       "the ladder fails at the driver's line of", "at ff_hot with the reference's Ir of",
                       "more than the ladder carries before node 1 pinches off")
    print(f"gate: refused: {line}")


def test_no_shift_reaches_the_line(tmp_path, capsys):
    # Starve the replica, so that even the largest shift leaves the line short
    source = designs.variant(tmp_path, ir_ua=5.0)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       f"no shift resistance between {gate.RESISTANCE_LOW:g} and {gate.RESISTANCE_HIGH:g} ohm "
                       "puts the gate line at")
    print(f"gate: refused: {line}")


# Hand model's choices

def point(rooms: dict[str, float]) -> gate.GatePoint:
    return gate.GatePoint("tt", 1.2, 6e4, 1e-6, 4e-6, 2e-6, 1e-6, 0.43, 0.72, 0.43, 0.75, 0.79, rooms)


def test_worst_room_in_both_orders():
    assert point({"amplifier tail": 0.2, "bleed sink": 0.05}).worst_room == ("bleed sink", 0.05)
    assert point({"bleed sink": 0.05, "amplifier tail": 0.2}).worst_room == ("bleed sink", 0.05)
    assert point({"amplifier tail": -0.01, "bleed sink": 0.05}).worst_room == ("amplifier tail", -0.01)
    assert point({"bleed sink": 0.05, "amplifier tail": -0.01}).worst_room == ("amplifier tail", -0.01)
    print("gate: worst_room picks the least room in both orders")


def ladder(dnl_above: float, dnl_below: float, inl_above: float, inl_below: float) -> dict:
    return {"above": SimpleNamespace(dnl=dnl_above, inl=inl_above),
            "below": SimpleNamespace(dnl=dnl_below, inl=inl_below)}


def test_sensitivity_takes_magnitudes():
    step = 2 * gate.SENSITIVITY_STEP_V

    # Let the worst INL change sign between the steps, in both orders
    for above, below in ((0.03, -0.02), (-0.02, 0.03)):
        found = gate.sensitivity(ladder(0.1, 0.1, above, below))
        print(f"gate: worst INL {above:+.2f} and {below:+.2f} LSB about the line give {found:.3f} LSB/V")
        assert found == pytest.approx(0.01 / step)
        assert found != pytest.approx(0.05 / step)

    # Take the larger of the DNL and INL changes
    assert gate.sensitivity(ladder(0.12, 0.1, 0.05, 0.05)) == pytest.approx(0.02 / step)
    assert gate.sensitivity(ladder(0.1, 0.1, 0.05, 0.08)) == pytest.approx(0.03 / step)

    # Find none where a step fails
    failed = {"above": "pinched", "below": SimpleNamespace(dnl=0.1, inl=0.1)}
    assert gate.sensitivity(failed) is None


def test_tolerance_picks_the_least_band():
    steep, gentle = ladder(0.12, 0.1, 0.0, 0.0), ladder(0.105, 0.1, 0.0, 0.0)
    for order in (("tt", "ff_hot"), ("ff_hot", "tt")):
        ladders = {name: {"tt": gentle, "ff_hot": steep}[name] for name in order}
        band, name = gate.tolerance(ladders)
        print(f"gate: corners in the order {', '.join(order)} give a band of {band * 1000:.3f} mV at {name}")
        assert name == "ff_hot"
        assert band == pytest.approx(gate.TOLERANCE_LSB / (0.02 / (2 * gate.SENSITIVITY_STEP_V)))

    # Give an unbounded band where the line moves nothing, and refuse a corner whose step fails
    band, name = gate.tolerance({"tt": ladder(0.1, 0.1, 0.0, 0.0), "ff_hot": gentle})
    assert name == "ff_hot" and math.isfinite(band)
    assert gate.tolerance({"tt": ladder(0.1, 0.1, 0.0, 0.0)}) == (math.inf, "tt")
    with pytest.raises(gate.GateError, match="sensitivity to its gate line cannot be found at ss_cold"):
        gate.tolerance({"tt": gentle, "ss_cold": {"above": "pinched", "below": "pinched"}})
    print("gate: tolerance picks the least band in both orders and refuses a corner without one")


def test_fit_without_unit_refused_by_the_hand_model():
    # Take any length of the source resistor, since the refusal comes before the reference's figures are used
    loaded = design.load(DESIGN)
    fitted = reference_fit.load(FIT_TABLE).corner("tt")
    hand = reference.bench_points(loaded.reference, 42.0, reference_fit.load(FIT_TABLE))["tt"]
    with pytest.raises(gate.GateError, match=r"the reference fit holds no ladder unit at tt; run make reference-fit"):
        gate.hand_point("tt", dataclasses.replace(fitted, unit=None), hand, loaded, 6e4)
    print("gate: the hand model refuses a fit without the ladder's unit")


def test_fit_without_unit_refused_by_the_size_step(tmp_path, capsys):
    # Point the design, driver and all, at the committed table without its unit rows
    table = designs.without_unit_fit(tmp_path)
    source = designs.variant(tmp_path, device_fit=f'"{table}"')
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       f"{table}: the fit is of nmos w=4 l=2 ng=1; pmos w=8 l=1 ng=2; rppd w=1, not of the design's",
                       "; unit w=36 l=3.7 ng=4; run make reference-fit")
    print(f"gate: refused: {line}")


def test_fit_with_unit_serves_a_design_without_driver(tmp_path):
    # Size a design without [gate] from the committed table, which also fits the unit
    source = designs.variant(tmp_path, no_gate=True, device_fit=f'"{FIT_TABLE}"')
    out = tmp_path / "report.json"
    assert main(["size", str(source), "-o", str(out)]) == 0
    assert "gate" not in json.loads(out.read_text())
    print("gate: a design without a driver sizes from the fit that also holds the unit")


# Design reader

COUNTS = [(key, low, high) for key, (low, high) in design.GATE_COUNTS.items()]


@pytest.mark.parametrize("key,low,high", COUNTS, ids=[c[0] for c in COUNTS])
def test_count_limits(tmp_path, capsys, key, low, high):
    # Refuse one past each end of the range
    for value in (low - 1, high + 1):
        source = designs.variant(tmp_path, f"past{value}.toml", **{f"gate.{key}": value})
        out = tmp_path / "build" / "report.json"
        line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                           f"[gate] {key}: {value} is out of range ({low} to {high})")
        print(f"gate: refused: {line}")

    # Read each end itself
    for value in (low, high):
        loaded = design.load(designs.variant(tmp_path, f"at{value}.toml", **{f"gate.{key}": value}))
        assert getattr(loaded.gate, key) == value
    print(f"gate: {key} of {low} and {high} read")


READER_FAULTS = [
    ("switch narrow", {"gate.switch": "{w_um = 0.145, l_um = 0.13, fingers = 1}"},
     "[gate] switch.w_um: finger width 0.145 um is below the kit minimum of 0.15 um"),
    ("source short", {"gate.source": "{w_um = 2.0, l_um = 0.125, fingers = 1}"},
     "[gate] source.l_um: 0.125 um is out of the kit range (0.13 to 10 um)"),
    ("rail line", {"gate_line": '"rail"'},
     "[gate] the driver makes a tracking gate line; leave the table out for a line on the rail"),
    ("count not whole", {"gate.sink_stack": 2.5}, "[gate] sink_stack: expected a whole number, got 2.5"),
    ("size missing", {"gate.clamp": None}, "[gate] clamp is missing"),
    ("size field unknown", {"gate.input": "{w_um = 2.0, l_um = 1.0, fingers = 1, m = 2}"},
     "[gate] input: unknown field m (known: w_um, l_um, fingers)"),
]


@pytest.mark.parametrize("edits,fragment", [f[1:] for f in READER_FAULTS], ids=[f[0] for f in READER_FAULTS])
def test_gate_table_faults(tmp_path, capsys, edits, fragment):
    source = designs.variant(tmp_path, **edits)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), fragment)
    print(f"gate: refused: {line}")


def test_sizes_at_the_kit_minimum_read(tmp_path):
    loaded = design.load(designs.variant(tmp_path, **{"gate.switch": "{w_um = 0.15, l_um = 0.13, fingers = 1}"}))
    assert loaded.gate.sizes["switch"] == design.Size(0.15, 0.13, 1)
    print("gate: a switch of 0.15 um by 0.13 um is read")


def edited_design(tmp_path: Path, change) -> Path:
    source = designs.variant(tmp_path, "committed.toml")
    text = source.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "edited.toml"
    path.write_text(changed)
    return path


def test_gate_without_reference(tmp_path, capsys):
    # Take the [reference] table out and keep [gate]
    source = edited_design(tmp_path, lambda text: text[:text.index("[reference]")] + text[text.index("[gate]"):])
    assert "[reference]" not in source.read_text() and "[gate]" in source.read_text()
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       "[gate] the driver is biased from the reference; add a [reference] table")
    print(f"gate: refused: {line}")


def test_unknown_gate_key(tmp_path, capsys):
    source = edited_design(tmp_path, lambda text: text.replace("[gate]\n", "[gate]\nspare_sinks = 1\n"))
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       "[gate] unknown key spare_sinks (known: sink_stack, source_ratio")
    print(f"gate: refused: {line}")


# Report section

def test_gate_netlist(report_path, report, tmp_path):
    out = tmp_path / "rung_gate.spice"
    assert main(["netlist", str(report_path), "--cell", "rung_gate", "-o", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if line.strip()]
    section = report["gate"]

    # Read the header and count every device once
    assert lines[1] == ".subckt rung_gate vg ioutb nbias pd vdd vss"
    assert lines[-1] == ".ends rung_gate"
    names = [line.split()[0][1:] for line in lines[2:-1] if not line.startswith("*")]
    assert sorted(names) == sorted(device["name"] for device in section["devices"])

    # Check the replica and one segment as written out
    unit = report["unit"]
    assert (f"Xreplica replica replica ioutb vss {unit['model']} w={unit['w_um']:g}u l={unit['l_um']:g}u "
            f"ng={unit['fingers']}") in lines
    resistor = section["resistor"]
    assert f"Xshift1 level shift1 vss rppd w={resistor['w_um']:g}u l={resistor['segment_l_um']:g}u" in lines
    print(f"gate: rung_gate holds {len(names)} instances, {resistor['segments']} segments of "
          f"{resistor['segment_l_um']:g} um")


def test_gate_cell_views(report_path, tmp_path, capsys):
    out = tmp_path / "build" / "gate.spice"
    line = run_failing(capsys, ["netlist", str(report_path), "--view", "kit-lvs", "--cell", "rung_gate",
                                "-o", str(out)], out, "the kit-lvs view of rung_gate is not written; only spice is")
    print(f"gate: refused: {line}")


def device_of(section: dict, name: str) -> dict:
    return next(device for device in section["devices"] if device["name"] == name)


def index_of(section: dict, name: str) -> int:
    return next(k for k, device in enumerate(section["devices"]) if device["name"] == name)


def garble(section: dict) -> None:
    section["devices"][index_of(section, "pass")] = "pass vg drive vdd vdd"


def resize(section: dict, name: str, **values) -> None:
    device_of(section, name).update(values)


def as_resistor(name: str):
    """An edit that turns a transistor of the section into an rppd segment on its drain and source."""
    def change(section: dict) -> None:
        device = device_of(section, name)
        device.update(role="resistor", model="rppd", p=device.pop("d"), n=device.pop("s"))
        for key in ("g", "fingers"):
            device.pop(key)
    return change


SECTION_FAULTS = [
    ("wrong net", lambda s: resize(s, "input_level", g="vg"),
     r"gate\.devices\[\d+\] \(input_level\): g is \"vg\", where rung_gate has \"level\""),
    ("replica narrow", lambda s: resize(s, "replica", w_um=18.0),
     r"gate \(replica\): w_um is 18\.0, where the ladder's unit has 36\.0"),
    ("garbled device", garble, r"gate\.devices\[\d+\]: expected an object, got \"pass vg drive vdd vdd\""),
    ("width not a number", lambda s: resize(s, "clamp", w_um="2"),
     r"gate\.devices\[\d+\] \(clamp\): w_um: expected a number, got \"2\""),
    ("unknown role", lambda s: resize(s, "pass", role="driver"),
     r"gate\.devices\[\d+\] \(pass\): role \"driver\" is not one of bias, source"),
    ("segment missing", lambda s: s["devices"].remove(device_of(s, "shift6")), r"gate: devices: shift6 is missing"),
    ("extra source", lambda s: s["devices"].insert(index_of(s, "source4") + 1, dict(device_of(s, "source4"),
                                                                                     name="source5")),
     r"gate: devices: source5 is not a device of rung_gate with sinks of 8, a source ratio of 4"),
    ("ports", lambda s: s.update(ports=["vg", "ioutb", "pd", "vdd", "vss"]),
     r"gate: ports: expected vg ioutb nbias pd vdd vss"),
    ("source wider than its row", lambda s: resize(s, "source3", w_um=3.0),
     r"gate\.devices\[\d+\] \(source3\): w_um is 3\.0, where rung_gate has 2\.0"),
    ("sink unlike the pair", lambda s: resize(s, "sink_tail2_5", l_um=2.5),
     r"gate\.devices\[\d+\] \(sink_tail2_5\): l_um is 2\.5, where rung_gate has 2\.0"),
    ("segment longer", lambda s: resize(s, "shift4", l_um=50.0),
     r"gate\.devices\[\d+\] \(shift4\): l_um is 50\.0, where rung_gate has 42\.63"),
    ("replica as a resistor", as_resistor("replica"),
     r"gate \(replica\): model is \"rppd\", where the ladder's unit has \"sg13_lv_nmos\""),
    ("pass as a resistor", as_resistor("pass"),
     r"gate\.devices\[\d+\] \(pass\): role is \"resistor\", where rung_gate has \"output\""),
    ("resistor entry model", lambda s: s["resistor"].update(model="rsil"),
     r"gate\.resistor: model \"rsil\": expected \"rppd\""),
    ("hand figure unknown", lambda s: s["hand"]["tt"].update(spare_v=0.1), r"gate\.hand\.tt: unknown key spare_v"),
    ("resistor entry apart from its segments", lambda s: s["resistor"].update(segment_l_um=40.0),
     r"gate\.resistor: segment_l_um 40\.0 differs from the shift segments' 42\.63"),
]


def planted(report: dict, change) -> dict:
    copy = json.loads(json.dumps(report))
    change(copy["gate"])
    return copy


def refused_netlist(report: dict, folder: Path, capsys, message: str) -> str:
    """Write the report to folder, and expect netlist --cell rung_gate to refuse it with exit 2."""
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(report_module.ReportError) as caught:
        report_module.load_report(path)
    assert re.search(message, str(caught.value)), str(caught.value)
    out = folder / "build" / "gate.spice"
    line = run_failing(capsys, ["netlist", str(path), "--cell", "rung_gate", "-o", str(out)], out, str(path))
    assert re.search(message, line), line
    return line


@pytest.mark.parametrize("change,message", [f[1:] for f in SECTION_FAULTS], ids=[f[0] for f in SECTION_FAULTS])
def test_bad_gate_section(report, tmp_path, capsys, change, message):
    line = refused_netlist(planted(report, change), tmp_path, capsys, message)
    print(f"gate: refused: {line}")


@pytest.mark.parametrize("key", report_module.GATE_KEYS)
def test_missing_gate_key(report, tmp_path, capsys, key):
    line = refused_netlist(planted(report, lambda section: section.pop(key)), tmp_path, capsys,
                           rf"gate: {key} is missing")
    print(f"gate: refused: {line}")


@pytest.mark.parametrize("key", report_module.GATE_RESISTOR_KEYS)
def test_missing_resistor_key(report, tmp_path, capsys, key):
    line = refused_netlist(planted(report, lambda section: section["resistor"].pop(key)), tmp_path, capsys,
                           rf"gate\.resistor: {key} is missing")
    print(f"gate: refused: {line}")


def test_gate_without_reference_in_report(report, tmp_path, capsys):
    copy = json.loads(json.dumps(report))
    del copy["reference"]
    line = refused_netlist(copy, tmp_path, capsys, r"gate: the driver is biased from the reference")
    print(f"gate: refused: {line}")


# Reference fit with the ladder's unit

def test_deck_holds_the_unit_only_with_one():
    loaded = design.load(DESIGN)
    corner = specification_corner("tt")
    plain = reference_fit.deck(corner, reference.geometry_of(loaded.reference))
    with_unit = reference_fit.deck(corner, reference.design_geometry(loaded))
    unit_lines = ["Xu gu gu su 0 sg13_lv_nmos w=36u l=3.7u ng=4", "Xuh duh guh suh 0 sg13_lv_nmos w=36u l=3.7u ng=4",
                  "wrdata unit.txt v(su) i(vgu)", "wrdata unit_held.txt v(suh) i(vduh)"]
    for line in unit_lines:
        assert line in with_unit.splitlines(), line
        assert line not in plain.splitlines(), line
    assert not re.search(r"\bunit", plain)

    # Keep every other line of the deck as it was, in order
    kept = [line for line in with_unit.splitlines() if line.strip() and line in plain.splitlines()]
    assert kept == [line for line in plain.splitlines() if line.strip()]
    print(f"gate: the fit's deck adds {len(with_unit.splitlines()) - len(plain.splitlines())} lines for the unit")


def test_committed_table_round_trip():
    loaded = design.load(DESIGN)
    table = reference_fit.load(FIT_TABLE)
    assert all(fitted.unit is not None for fitted in table.corners.values())
    text = reference_fit.table_text(list(table.corners.values()), reference.design_geometry(loaded))
    assert text == FIT_TABLE.read_text()
    print(f"gate: the committed fit table, unit rows and all, is written again as it stands "
          f"({len(table.corners)} corners)")


UNIT_TABLE_FAULTS = [
    ("one unit row", lambda t: without(t, r"ekv_n,unit,ff_hot,"), r"corner ff_hot has no ekv_n row for unit"),
    ("every unit row of a crossing", lambda t: without(t, r"ekv_\w+,unit,tt_bcs,"),
     r"corner tt_bcs has no ekv_is_a row for unit"),
    ("every unit row of a corner", lambda t: without(t, r"ekv_\w+,unit,ss_cold,"),
     r"corner ss_cold has no ekv_is_a row for unit"),
    ("unit rows without the unit", lambda t: re.sub(r"; unit w=\S+ l=\S+ ng=\d+$", "", t, flags=re.M),
     r"corner tt holds unit rows, but the Geometry line names no unit"),
]


@pytest.mark.parametrize("change,message", [f[1:] for f in UNIT_TABLE_FAULTS], ids=[f[0] for f in UNIT_TABLE_FAULTS])
def test_bad_unit_rows(tmp_path, change, message):
    path = table_with(tmp_path, change)
    with pytest.raises(reference_fit.ReferenceFitError, match=message) as caught:
        reference_fit.load(path)
    assert str(path) in str(caught.value)
    print(f"gate: refused: {caught.value}")

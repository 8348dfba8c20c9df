"""Reference tests."""

from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ditto_rung import corners, design, kit, ngspice, reference, reference_fit, sizing
from ditto_rung import report as report_module
from ditto_rung.cli import main

import designs
from test_design import run_failing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "rung_ladder8.toml"
FIT_TABLE = ROOT / "designs" / "reference_fit.csv"
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"

# Stop a hung ngspice as a safety net only, since the .op runs in well under a second
TIMEOUT = 300

UT = reference_fit.thermal_voltage(27.0)


# Core current against its closed forms

def flat(specific: float, vt0: float = 0.35, slope: float = 1.25) -> reference_fit.Ekv:
    """An EKV device whose drain has no pull on its threshold."""
    return reference_fit.Ekv(specific, vt0, slope, UT, 0.0)


def test_mirror_is_one_to_one():
    # Copy the diode's current whatever the drain, since the pmos has no drain pull
    pmos = flat(3e-6, vt0=0.4, slope=1.3)
    for current in (1e-8, 1e-6, 1e-4):
        vsg = pmos.diode(current)
        for drain in (0.1, 0.6, 1.1):
            assert pmos.current(vsg, 0.0, drain) == pytest.approx(current, rel=1e-9)
    print("reference: a pmos with sigma 0 mirrors 1:1 from 10 nA to 100 uA at any drain")


def test_core_current_in_strong_inversion():
    ratio, specific = 4, 10e-9
    nmos, pmos = flat(specific), flat(3e-6, vt0=0.4, slope=1.3)

    # Pick R for 100 uA by the closed form, 2 (1 - 1/sqrt K)^2 / (n beta R^2) with n beta = IS / (2 UT^2)
    target = 100e-6
    resistance = 2 * UT * (1 - 1 / math.sqrt(ratio)) / math.sqrt(target * specific)
    n_beta = specific / (2 * UT ** 2)
    closed = 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (n_beta * resistance ** 2)
    assert closed == pytest.approx(target, rel=1e-12)
    assert reference.strong_inversion_current(resistance, ratio, specific, UT) == pytest.approx(closed, rel=1e-12)

    # Solve the core, its K devices at 2500 times their specific current
    core = reference.core_current(resistance, ratio, nmos, pmos, 1.2)
    ratio_found = core.branch2 / closed
    print(f"reference: strong inversion, K {ratio}, R {resistance:.1f} ohm, IS {specific * 1e9:g} nA: "
          f"core {core.branch2 * 1e6:.4f} uA against {closed * 1e6:.4f} uA closed form ({ratio_found:.5f})")
    assert core.branch1 == pytest.approx(core.branch2, rel=1e-6)
    assert core.resistor_v == pytest.approx(core.branch2 * resistance, rel=1e-12)
    assert abs(ratio_found - 1) < 0.02

    # Show that K taken as 1/K or R^2 as R would miss by far more than the band
    inverted = 2 * (1 - math.sqrt(ratio)) ** 2 / (n_beta * resistance ** 2)
    linear = 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (n_beta * resistance)
    doubled = 2 * closed
    for name, wrong in (("K as 1/K", inverted), ("R^2 as R", linear), ("a factor of 2", doubled)):
        off = core.branch2 / wrong
        print(f"reference: with {name} the closed form gives {wrong * 1e6:.4g} uA, a ratio of {off:.4g}")
        assert abs(off - 1) > 0.4


def test_core_current_in_weak_inversion():
    ratio, specific = 4, 0.1
    nmos, pmos = flat(specific), flat(3e-6, vt0=0.4, slope=1.3)

    # Pick R for 1 uA by the closed form UT ln K / R
    target = 1e-6
    resistance = UT * math.log(ratio) / target
    closed = UT * math.log(ratio) / resistance
    assert reference.weak_inversion_current(resistance, ratio, UT) == pytest.approx(closed, rel=1e-12)

    # Solve the core, its diode at 1e-5 of its specific current
    core = reference.core_current(resistance, ratio, nmos, pmos, 1.2)
    ratio_found = core.branch2 / closed
    print(f"reference: weak inversion, K {ratio}, R {resistance:.1f} ohm, IS {specific:g} A: "
          f"core {core.branch2 * 1e6:.4f} uA against {closed * 1e6:.4f} uA closed form ({ratio_found:.5f})")
    assert core.branch1 == pytest.approx(core.branch2, rel=1e-6)
    assert abs(ratio_found - 1) < 0.02

    # Show that K taken as 1/K, R as R^2 or a factor of 2 would miss by far more than the band
    inverted = UT * math.log(1 / ratio) / resistance
    squared = UT * math.log(ratio) / resistance ** 2
    doubled = 2 * closed
    for name, wrong in (("K as 1/K", inverted), ("R as R^2", squared), ("a factor of 2", doubled)):
        off = core.branch2 / wrong
        print(f"reference: with {name} the closed form gives {wrong * 1e6:.4g} uA, a ratio of {off:.4g}")
        assert abs(off - 1) > 0.4


def test_core_refuses_a_ratio_of_one():
    print("reference: solving a core whose pair ratio is 1")
    with pytest.raises(reference.ReferenceError,
                       match=r"the pair ratio K = 1 leaves the beta multiplier with no current"):
        reference.core_current(1e4, 1, flat(1e-6), flat(1e-6), 1.2)


# Source resistor

def test_resistor_by_hand():
    sheet = kit.resistor_sheet()
    print(f"reference: rppd sheet {sheet.sheet_ohm:g} ohm/sq, ends {sheet.end_ohm_um:g} ohm um, "
          f"width delta {sheet.width_delta_um:g} um, least length {sheet.length_min_um:g} um")

    # Work out R = Rsheet L / (W + dW) + 2 Rend / W at three sizes
    for length, width in ((20.0, 1.0), (20.0, 2.0), (41.885, 1.0)):
        body = sheet.sheet_ohm * length / (width + sheet.width_delta_um)
        ends = 2 * sheet.end_ohm_um / width
        hand = body + ends
        found = reference.resistor_ohm(length, width)
        print(f"reference: rppd {length:g} um by {width:g} um: body {body:.3f} + ends {ends:.3f} = "
              f"{hand:.3f} ohm by hand, {found:.3f} ohm from the module")
        assert found == pytest.approx(hand, rel=1e-12)

    # Pin the tech file's 260 ohm a square, 35 ohm um ends and 6 nm width delta
    assert (sheet.sheet_ohm, sheet.end_ohm_um, sheet.width_delta_um) == pytest.approx((260.0, 35.0, 0.006))
    assert reference.resistor_ohm(20.0, 1.0) == pytest.approx(260 * 20 / 1.006 + 70, rel=1e-12)


def test_resistor_length_round_trip():
    grid = kit.rule("grid")
    for length in (0.5, 12.345, 41.885, 100.0):
        for width in (0.5, 1.0, 2.0):
            ohm = reference.resistor_ohm(length, width)
            assert reference.resistor_length(ohm, width) == pytest.approx(length, abs=1e-9)
    print("reference: resistor_length inverts resistor_ohm on the grid from 0.5 to 100 um")

    # Round a resistance between grid lengths to the nearest 5 nm
    ohm = reference.resistor_ohm(12.3466, 1.0)
    found = reference.resistor_length(ohm, 1.0)
    steps = found / grid
    print(f"reference: {ohm:.3f} ohm at 1 um wide takes {found:g} um, {steps:.6f} grid steps")
    assert found == pytest.approx(12.345, abs=1e-9)
    assert abs(steps - round(steps)) < 1e-6
    assert abs(found - 12.3466) <= grid / 2
    ohm = reference.resistor_ohm(12.3476, 1.0)
    assert reference.resistor_length(ohm, 1.0) == pytest.approx(12.35, abs=1e-9)


def test_resistor_below_the_kit_minimum():
    sheet = kit.resistor_sheet()

    # Accept the least length, refuse one grid step below it
    least = reference.resistor_ohm(sheet.length_min_um, 1.0)
    assert reference.resistor_length(least, 1.0) == pytest.approx(sheet.length_min_um)
    short = reference.resistor_ohm(sheet.length_min_um - kit.rule("grid"), 1.0)
    with pytest.raises(reference.ReferenceError,
                       match=r"needs a body of 0\.495 um at 1 um wide, below the kit minimum of 0\.5 um"):
        reference.resistor_length(short, 1.0)

    # Refuse a resistance below the two ends alone
    with pytest.raises(reference.ReferenceError, match=r"below the kit minimum of 0\.5 um"):
        reference.resistor_length(50.0, 1.0)
    print(f"reference: {least:.2f} ohm takes the least length; {short:.2f} ohm and 50 ohm are refused")


# Single-device fit against a second simulation

def fit_geometry() -> reference_fit.Geometry:
    """The committed table's geometry, read from its comment apart from the module."""
    text = FIT_TABLE.read_text()
    line = re.search(r"^# Geometry: nmos w=(\S+) l=(\S+) ng=(\d+); pmos w=(\S+) l=(\S+) ng=(\d+); rppd w=(\S+)"
                     r"(?:; unit w=(\S+) l=(\S+) ng=(\d+))?$", text, re.M)
    assert line, "the committed table has no Geometry line"
    nw, nl, nf, pw, pl, pf, rw, uw, ul, uf = line.groups()
    unit = None if uw is None else (float(uw), float(ul), int(uf))
    return reference_fit.Geometry(float(nw), float(nl), int(nf), float(pw), float(pl), int(pf), float(rw), unit)


def test_committed_geometry_is_the_design():
    loaded = design.load(DESIGN)
    geometry = fit_geometry()
    assert geometry == reference.design_geometry(loaded)

    # Hold the fitted unit to the ladder's, which the driver's replica copies
    ladder = loaded.ladder
    assert loaded.gate is not None
    assert geometry.unit == (ladder.unit_w_um, ladder.unit_l_um, ladder.fingers)
    print(f"reference: the committed table fits {geometry.line()}, as the design sizes it")


def test_second_simulation(tmp_path):
    geometry = fit_geometry()
    corner = {c.name: c for c in corners.read_specification(LIMITS).corners}["tt"]
    fitted = reference_fit.load(FIT_TABLE).corner("tt")

    # Bias between the fit's steps: gate 0.4125 V, source 0.075 V, the drain at the gate or 0.45 V over the source
    gate, source, held = 0.4125, 0.075, 0.45
    length = 25.0
    spiceinit = "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in kit.osdi_models())
    assert spiceinit == ngspice.spiceinit()
    (tmp_path / ".spiceinit").write_text(spiceinit)
    size = f"w={geometry.nmos_w_um:g}u l={geometry.nmos_l_um:g}u ng={geometry.nmos_fingers}"
    deck = "\n".join([
        "* Second simulation of the reference devices at tt",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".temp {corner.temp:g}",
        f"Vgd gd 0 {gate}",
        f"Vsd sd 0 {source}",
        f"Xd gd gd sd 0 {kit.model('nmos')} {size}",
        f"Vgh gh 0 {gate}",
        f"Vsh sh 0 {source}",
        f"Vdh dh sh {held}",
        f"Xh dh gh sh 0 {kit.model('nmos')} {size}",
        f"Vr r 0 {reference_fit.RESISTOR_V:g}",
        f"Xr r 0 0 rppd w={geometry.resistor_w_um:g}u l={length:g}u",
        ".control",
        "op",
        "print i(vgd)",
        "print i(vdh)",
        "print i(vr)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "check.cir").write_text(deck)
    print(f"reference: simulating one {kit.model('nmos')} {size} at tt, gate {gate} V, source {source} V, "
          f"and a {length:g} um rppd, in {tmp_path}", flush=True)
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    (tmp_path / ngspice.LOG).write_text(result.stdout + result.stderr)
    assert ngspice.fault(tmp_path, result.returncode) is None, result.stdout + result.stderr

    def value(vector: str) -> float:
        found = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", result.stdout, re.M)
        assert found, f"ngspice printed no {vector}"
        return float(found.group(1))

    # Compare the diode and the held device with the fitted law
    cases = (("diode", -value("i(vgd)"), gate - source), (f"drain {held} V over the source", -value("i(vdh)"), held))
    for name, simulated, drain_source in cases:
        predicted = fitted.nmos.current(gate, source, drain_source)
        print(f"reference: nmos {name}: {simulated * 1e6:.4f} uA simulated, {predicted * 1e6:.4f} uA from the fit "
              f"({(predicted / simulated - 1) * 100:+.2f} %)", flush=True)
        assert 1e-6 < simulated < 20e-6
        assert abs(predicted / simulated - 1) < 0.05

    # Compare the resistor at a length the fit did not run
    simulated = reference_fit.RESISTOR_V / -value("i(vr)")
    predicted = fitted.resistance(length)
    print(f"reference: rppd {length:g} um: {simulated:.2f} ohm simulated, {predicted:.2f} ohm from the fit "
          f"({(predicted / simulated - 1) * 100:+.3f} %)", flush=True)
    assert length not in reference_fit.RESISTOR_LENGTHS_UM
    assert abs(predicted / simulated - 1) < 0.01


# Hand model of the committed design

@pytest.fixture(scope="module")
def report(report_path):
    return json.loads(report_path.read_text())


def test_hand_model_gives_ir(report):
    loaded = design.load(DESIGN)
    section = report["reference"]
    length = section["resistor"]["l_um"]
    table = reference_fit.load(loaded.reference.device_fit)
    points = reference.bench_points(loaded.reference, length, table)
    assert sorted(points) == sorted(table.corners)

    # Give Ir near the design's at tt, with iref where the benches hold it
    target = loaded.ladder.ir_ua * 1e-6
    typical = points["tt"]
    print(f"reference: {length:g} um rppd, Ir {typical.ir * 1e6:.3f} uA at tt against {target * 1e6:g} uA, "
          f"core {typical.core.branch1 * 1e6:.3f} and {typical.core.branch2 * 1e6:.3f} uA")
    assert abs(typical.ir / target - 1) < 0.02
    assert section["bench"]["tt"]["ir_ua"] == pytest.approx(typical.ir * 1e6, abs=1e-3)
    assert abs(section["hand"]["tt"]["ir_ua"] / loaded.ladder.ir_ua - 1) < 0.02

    # Keep every device of the current path in saturation at the specification's corners
    for name in ("tt", "ss_cold", "ff_hot"):
        point = points[name]
        device, room = point.worst_room
        print(f"reference: {name}: Ir {point.ir * 1e6:.2f} uA, least room {room * 1000:.1f} mV in the {device}")
        assert set(point.rooms) == {"mirror copy (branch 1)", "pair K devices (branch 2)", "output mirror",
                                    "output cascode", "bias nmos"}
        for what, value in point.rooms.items():
            assert value > 0, (name, what, value)
        for what, value in section["hand"][name]["rooms_v"].items():
            assert value > 0, (name, what, value)


def test_resistor_length_gives_ir_in_the_fit(report):
    loaded = design.load(DESIGN)
    section = report["reference"]
    length = section["resistor"]["l_um"]
    fitted = reference_fit.load(loaded.reference.device_fit).corner("tt")

    # Compare the report's two figures of the one resistor
    print(f"reference: {length:g} um rppd: {section['resistor']['ohm']:.2f} ohm in the report's resistor, "
          f"{fitted.resistance(length):.2f} ohm in the fit and the hand model at tt, "
          f"Ir {section['hand']['tt']['ir_ua']:.3f} uA against {loaded.ladder.ir_ua:g} uA")

    # Land within the grid's 5 nm and the bisection, well under 0.1 %
    assert abs(section["hand"]["tt"]["ir_ua"] / loaded.ladder.ir_ua - 1) < 1e-3
    assert abs(fitted.resistance(length) / section["resistor"]["ohm"] - 1) < 1e-3


def hand(rooms: dict[str, float]) -> reference.HandPoint:
    core = reference.Core(10e-6, 10e-6, 0.4, 0.5, 0.1)
    return reference.HandPoint("tt", 1.2, 1e4, core, 1e-6, 0.3, 0.8, 85e-6, 0.3, rooms)


def test_worst_room_in_both_orders():
    # Pick the less room whichever comes first
    assert hand({"output mirror": 0.2, "bias nmos": 0.05}).worst_room == ("bias nmos", 0.05)
    assert hand({"bias nmos": 0.05, "output mirror": 0.2}).worst_room == ("bias nmos", 0.05)
    assert hand({"output mirror": -0.01, "bias nmos": 0.05}).worst_room == ("output mirror", -0.01)
    assert hand({"bias nmos": 0.05, "output mirror": -0.01}).worst_room == ("output mirror", -0.01)

    # Take the first listed among equals
    assert hand({"output mirror": 0.1, "bias nmos": 0.1}).worst_room == ("output mirror", 0.1)
    assert hand({"bias nmos": 0.1, "output mirror": 0.1}).worst_room == ("bias nmos", 0.1)
    print("reference: worst_room picks the least room in both orders, and the first of equals")


# Design reader

def test_committed_reference_loads():
    loaded = design.load(DESIGN).reference
    raw = tomllib.loads(DESIGN.read_text())["reference"]
    assert loaded is not None
    assert loaded.device_fit == str(FIT_TABLE)
    for key in ("pair_ratio", "mirror_ratio", "load_stack", "dummies", "resistor_w_um"):
        assert getattr(loaded, key) == raw[key], key
    assert sorted(loaded.sizes) == sorted(design.REFERENCE_SIZES)

    # Compare every size with its table in the file
    for name, size in loaded.sizes.items():
        assert size == design.Size(raw[name]["w_um"], raw[name]["l_um"], raw[name]["fingers"]), name
        assert isinstance(size.w_um, float) and isinstance(size.fingers, int)
    print(f"reference: the committed [reference] table loads with {len(loaded.sizes)} sizes, "
          f"K {loaded.pair_ratio}, mirror ratio {loaded.mirror_ratio}")


# Faults: id, edits, fragments of the refusal
READER_FAULTS = [
    ("size field missing", {"pair": "{w_um = 4.0, l_um = 2.0}"}, ["[reference.pair] fingers is missing"]),
    ("size field unknown", {"mirror": "{w_um = 8.0, l_um = 1.0, fingers = 2, m = 2}"},
     ["[reference] mirror: unknown field m (known: w_um, l_um, fingers)"]),
    ("size not a table", {"reference.clamp": "0.5"}, ["[reference] clamp: expected a table {w_um, l_um, fingers}, got 0.5"]),
    ("size missing", {"gate_off": None}, ["[reference] gate_off is missing"]),
    ("cascode narrower", {"cascode": "{w_um = 6.0, l_um = 0.5, fingers = 2}"},
     ["[reference] cascode: w_um and fingers must equal the mirror's"]),
    ("cascode fingers", {"cascode": "{w_um = 8.0, l_um = 0.5, fingers = 4}"},
     ["[reference] cascode: w_um and fingers must equal the mirror's"]),
    ("size off the kit", {"inject": "{w_um = 1.0, l_um = 0.12, fingers = 1}"},
     ["[reference] inject.l_um: 0.12 um is out of the kit range"]),
]


@pytest.mark.parametrize("edits,fragments", [f[1:] for f in READER_FAULTS], ids=[f[0] for f in READER_FAULTS])
def test_reference_fault_through_cli(tmp_path, capsys, edits, fragments):
    source = designs.variant(tmp_path, **edits)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), *fragments)
    print(f"reference: refused: {line}")


# Range limits: id, refused edits, accepted edits, fragment of the refusal
READER_LIMITS = [
    ("pair ratio low", {"pair_ratio": 1}, {"pair_ratio": 2}, "[reference] pair_ratio: 1 is out of range (2 to 8)"),
    ("pair ratio high", {"pair_ratio": 9}, {"pair_ratio": 8}, "[reference] pair_ratio: 9 is out of range (2 to 8)"),
    ("mirror ratio low", {"mirror_ratio": 0}, {"mirror_ratio": 1},
     "[reference] mirror_ratio: 0 is out of range (1 to 16)"),
    ("mirror ratio high", {"mirror_ratio": 17}, {"mirror_ratio": 16},
     "[reference] mirror_ratio: 17 is out of range (1 to 16)"),
    ("resistor narrow", {"resistor_w_um": 0.495}, {"resistor_w_um": 0.5},
     "[reference] resistor_w_um: 0.495 um is below the kit minimum of 0.5 um or off the grid"),
    ("resistor off grid", {"resistor_w_um": 1.002}, {"resistor_w_um": 1.005},
     "[reference] resistor_w_um: 1.002 um is below the kit minimum of 0.5 um or off the grid"),
]


@pytest.mark.parametrize("bad,good,fragment", [x[1:] for x in READER_LIMITS], ids=[x[0] for x in READER_LIMITS])
def test_reference_range_limit(tmp_path, capsys, bad, good, fragment):
    # Refuse the value just past the limit
    source = designs.variant(tmp_path, "bad.toml", **bad)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source), fragment)

    # Read the limit itself
    ok = designs.variant(tmp_path, "good.toml", **good)
    loaded = design.load(ok).reference
    key, value = next(iter(good.items()))
    assert getattr(loaded, key) == value
    print(f"reference: {good} read; {line}")


def test_reference_in_a_pmos_design(tmp_path, capsys):
    # Edit the committed text into a pmos design, keeping the [reference] table that designs.variant drops
    text = DESIGN.read_text()
    for key, value in designs.POLARITY["pmos"].items():
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    for key in ("fit", "limits", "device_fit"):
        found = re.search(rf'^{key}\s*=\s*"([^"]*)".*$', text, re.M)
        assert found, key
        target = (DESIGN.parent / found.group(1)).resolve()
        text = text.replace(found.group(0), f'{key} = "{target}"')
    assert "[reference]" in text and 'polarity = "pmos"' in text
    source = tmp_path / "pmos.toml"
    source.write_text(text)

    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, str(source),
                       "[reference] the reference sources Ir for nmos units only; leave the table out for pmos units")
    print(f"reference: refused: {line}")


@pytest.mark.parametrize("case", ["edited table", "resized pair"])
def test_fit_of_another_geometry(tmp_path, capsys, case):
    # Point the design at a table of another nmos width, or size the pair apart from the table
    if case == "edited table":
        table = tmp_path / "reference_fit.csv"
        text = FIT_TABLE.read_text()
        changed = text.replace("# Geometry: nmos w=4 l=2", "# Geometry: nmos w=5 l=2")
        assert changed != text
        table.write_text(changed)
        source = designs.variant(tmp_path, device_fit=f'"{table}"')
        fragments = [f"{table}: the fit is of nmos w=5 l=2 ng=1",
                     "not of the design's nmos w=4 l=2 ng=1; pmos w=8 l=1 ng=2; rppd w=1"]
    else:
        source = designs.variant(tmp_path, pair="{w_um = 4.0, l_um = 2.5, fingers = 1}")
        fragments = [f"{FIT_TABLE}: the fit is of nmos w=4 l=2 ng=1",
                     "not of the design's nmos w=4 l=2.5 ng=1"]

    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out, *fragments, "run make reference-fit")
    print(f"reference: refused: {line}")


def test_missing_fit_table(tmp_path, capsys):
    source = designs.variant(tmp_path, device_fit='"absent.csv"')
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out,
                       f"{tmp_path / 'absent.csv'}: cannot read the reference fit table: no such file")
    print(f"reference: refused: {line}")


# Sizing refusals: id, edits, corner and device that the refusal names. The hand model
# leaves the output mirror about 9 mV less room at ss_cold than at tt, so a 2.6 um cascode
# sits near the middle of the narrow band where ss_cold alone runs short.
COMPLIANCE = [
    ("cascode long", {"cascode": "{w_um = 8.0, l_um = 2.6, fingers = 2}"}, "ss_cold", "output mirror"),
    ("full Ir a branch", {"mirror_ratio": 1}, "tt", "bias nmos"),
]


@pytest.mark.parametrize("edits,corner,device", [c[1:] for c in COMPLIANCE], ids=[c[0] for c in COMPLIANCE])
def test_mirror_out_of_compliance(tmp_path, capsys, edits, corner, device):
    source = designs.variant(tmp_path, **edits)
    out = tmp_path / "build" / "report.json"
    line = run_failing(capsys, ["size", str(source), "-o", str(out)], out,
                       f"at {corner} the {device} has -", "mV of room above saturation",
                       "the mirror is out of compliance with the core")
    print(f"reference: refused: {line}")

    # Name the supply of that corner
    supplies = {found.name: found.vdd for found in corners.read_specification(LIMITS).corners}
    assert line.endswith(f"within {supplies[corner]:g} V"), line


def test_no_resistor_gives_ir(tmp_path, monkeypatch):
    # Copy the core a thousand times over, so that even the largest resistor gives too much Ir
    loaded = design.load(designs.variant(tmp_path))
    real = reference.hand_point

    def flooded(*args, **kwargs):
        point = real(*args, **kwargs)
        return dataclasses.replace(point, ir=point.ir * 1e3)

    monkeypatch.setattr(reference, "hand_point", flooded)
    chosen = corners.read_specification(loaded.limits).corners
    node1 = {corner.name: 0.28 for corner in chosen}
    wanted = (rf"no source resistor between \d+ and \d+ ohm gives Ir of {loaded.ladder.ir_ua:g} uA at tt "
              rf"with K = {loaded.reference.pair_ratio} and a mirror ratio of {loaded.reference.mirror_ratio}")
    with pytest.raises(reference.ReferenceError, match=wanted):
        reference.size(loaded, node1, chosen)
    print("reference: a core that cannot reach Ir with any resistor is refused")


# Reference fit table reader

def table_with(tmp_path: Path, change) -> Path:
    text = FIT_TABLE.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "reference_fit.csv"
    path.write_text(changed)
    return path


def without(text: str, pattern: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not re.match(pattern, line))


def drop_entry(text: str, key: str, corner: str) -> str:
    """The table text with one corner's entry taken off its Temperatures or Supplies line."""
    def drop(found: re.Match) -> str:
        entries = [entry for entry in found.group(2).split(";") if entry.split()[0] != corner]
        return found.group(1) + ";".join(entries).strip()

    return re.sub(rf"^(# {key}: )(.*)$", drop, text, flags=re.M)


TABLE_FAULTS = [
    ("missing header", lambda t: without(t, r"quantity,"),
     r"the header line quantity,device,corner,bias_v,value is missing"),
    ("garbled number", lambda t: t.replace("ekv_n,nmos,tt,,1.12079", "ekv_n,nmos,tt,,1.12x79"),
     r"line \d+: value '1\.12x79' is not a number"),
    ("missing quantity", lambda t: without(t, r"ekv_sigma,pmos,ss_cold,"),
     r"corner ss_cold has no ekv_sigma row for pmos"),
    ("missing resistor", lambda t: without(t, r"rppd_end_ohm,rppd,ff_hot,"),
     r"corner ff_hot has no rppd_end_ohm row for rppd"),
    ("second row", lambda t: t + "ekv_vt0_v,nmos,tt,,0.22\n", r"line \d+: a second ekv_vt0_v row for nmos"),
    ("no geometry", lambda t: without(t, r"# Geometry:"), r"the Geometry comment line is missing"),
    ("no temperatures", lambda t: without(t, r"# Temperatures:"), r"the Temperatures comment line is missing"),
    ("no supplies", lambda t: without(t, r"# Supplies:"), r"the Supplies comment line is missing"),
    ("corner without temperature", lambda t: drop_entry(drop_entry(t, "Temperatures", "ff_hot"), "Supplies", "ff_hot"),
     r"line \d+: corner 'ff_hot' has no temperature"),
    ("corner without supply", lambda t: drop_entry(t, "Supplies", "ff_hot"),
     r"the Temperatures and Supplies lines name different corners"),
    ("garbled temperature", lambda t: t.replace("ss_cold -40", "ss_cold"),
     r"the Temperatures line holds a garbled entry 'ss_cold'"),
    ("unknown quantity", lambda t: t.replace("ekv_n,pmos,tt,", "ekv_m,pmos,tt,"), r"unknown quantity 'ekv_m'"),
    ("bias given", lambda t: t.replace("ekv_is_a,nmos,tt,,", "ekv_is_a,nmos,tt,0.1,"), r"ekv_is_a takes no bias_v"),
    ("short row", lambda t: t.replace("ekv_n,nmos,tt,,1.12079", "ekv_n,nmos,tt,1.12079"), r"4 fields, not 5"),
    ("negative IS", lambda t: t.replace("ekv_is_a,pmos,ff_hot,,", "ekv_is_a,pmos,ff_hot,,-"),
     r"corner ff_hot: the pmos EKV figures are not positive"),
]


@pytest.mark.parametrize("change,message", [f[1:] for f in TABLE_FAULTS], ids=[f[0] for f in TABLE_FAULTS])
def test_bad_fit_table(tmp_path, change, message):
    path = table_with(tmp_path, change)
    with pytest.raises(reference_fit.ReferenceFitError, match=message) as caught:
        reference_fit.load(path)
    assert str(path) in str(caught.value)
    print(f"reference: refused: {caught.value}")


def test_missing_fit_file(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(reference_fit.ReferenceFitError,
                       match=r"cannot read the reference fit table: no such file") as caught:
        reference_fit.load(path)
    assert str(path) in str(caught.value)
    print(f"reference: refused: {caught.value}")


def test_committed_fit_table_loads():
    table = reference_fit.load(FIT_TABLE)
    specification = corners.read_specification(LIMITS).corners
    assert list(table.corners)[:3] == [corner.name for corner in specification]
    for corner in specification:
        fitted = table.corner(corner.name)
        assert (fitted.temp, fitted.vdd) == (corner.temp, corner.vdd)
        assert fitted.nmos.ut_v == pytest.approx(reference_fit.thermal_voltage(corner.temp))
    with pytest.raises(reference_fit.ReferenceFitError, match=r"no corner fs \(known: tt, ss_cold, ff_hot"):
        table.corner("fs")
    print(f"reference: the committed fit table loads with corners {', '.join(table.corners)}")


# EKV fit

KNOWN = reference_fit.Ekv(2e-6, 0.35, 1.25, UT, 0.03)


def synthetic(model: reference_fit.Ekv, diode: bool = True, held: bool = True) -> list[tuple]:
    """Points of the fit's grid from a known law, the diode and the held drain."""
    points = []
    for source_mv in reference_fit.SOURCE_MV:
        for gate_mv in reference_fit.GATE_MV:
            gate, source = gate_mv / 1000, source_mv / 1000
            if diode:
                points.append((gate, source, gate, model.current(gate, source, gate - source)))
            if held:
                drain = source + reference_fit.DRAIN_HELD_V
                points.append((gate, source, drain, model.current(gate, source, drain - source)))
    return points


def test_fit_recovers_a_known_law():
    found = reference_fit.fit_ekv(synthetic(KNOWN), UT)
    print(f"reference: fit of a known law: IS {found.specific_a * 1e6:.5f} uA (known 2), VT0 {found.vt0_v:.5f} V "
          f"(0.35), n {found.slope:.5f} (1.25), sigma {found.dibl:.5f} (0.03)")
    assert found.specific_a == pytest.approx(KNOWN.specific_a, rel=0.01)
    assert abs(found.vt0_v - KNOWN.vt0_v) < 1e-3
    assert found.slope == pytest.approx(KNOWN.slope, rel=0.01)
    assert abs(found.dibl - KNOWN.dibl) < 1e-3
    assert found.ut_v == UT


def test_fit_needs_points_in_the_window():
    points = [p for p in synthetic(KNOWN) if reference_fit.CURRENT_MIN <= p[3] <= reference_fit.CURRENT_MAX]
    assert len(points) > 6
    with pytest.raises(reference_fit.ReferenceFitError, match=r"only 5 points lie between 1e-07 and 5e-05 A"):
        reference_fit.fit_ekv(points[:5], UT)
    outside = [p for p in synthetic(KNOWN) if p[3] < reference_fit.CURRENT_MIN]
    with pytest.raises(reference_fit.ReferenceFitError, match=r"only 0 points lie between"):
        reference_fit.fit_ekv(outside, UT)
    print(f"reference: 5 points in the window and {len(outside)} points below it are refused")


def test_fit_needs_two_drain_conditions():
    with pytest.raises(reference_fit.ReferenceFitError, match=r"the points hold one drain potential"):
        reference_fit.fit_ekv(synthetic(KNOWN, diode=False), UT)
    print("reference: points with the drain held at one potential over the source are refused")


# Report and netlist

def test_reference_netlist(report_path, report, tmp_path):
    out = tmp_path / "rung_bias.spice"
    assert main(["netlist", str(report_path), "-o", str(out), "--cell", "rung_bias"]) == 0
    text = out.read_text()
    section = report["reference"]
    length = section["resistor"]["l_um"]

    # Read the subcircuit apart from the module
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    assert lines[0].startswith("* rung_bias, generated by ditto-rung netlist from ")
    assert lines[1] == ".subckt rung_bias iref nbias vg pd vdd vss"
    assert lines[-1] == ".ends rung_bias"
    instances = [line for line in lines[2:-1] if not line.startswith("*")]
    names = [line.split()[0][1:] for line in instances]
    assert all(line.startswith("X") for line in instances)
    assert not any(re.search(r"\bm=", line, re.I) for line in instances)

    # Find every device of the report once
    assert sorted(names) == sorted(device["name"] for device in section["devices"])
    assert len(names) == len(set(names))
    for name in [*(f"pair2_{k}" for k in range(1, 5)), *(f"out{k}" for k in range(1, 11)),
                 *(f"cascode{k}" for k in range(1, 11))]:
        assert names.count(name) == 1, name
    assert "out11" not in names and "pair2_5" not in names and "cascode11" not in names

    # Build each device's expected line from its report entry
    def microns(value: float) -> str:
        return f"{value:.6f}".rstrip("0").rstrip(".")

    for entry in section["devices"]:
        if entry["role"] == "resistor":
            line = (f"X{entry['name']} {entry['p']} {entry['n']} {entry['b']} {entry['model']} "
                    f"w={microns(entry['w_um'])}u l={microns(entry['l_um'])}u")
        else:
            line = (f"X{entry['name']} {entry['d']} {entry['g']} {entry['s']} {entry['b']} {entry['model']} "
                    f"w={microns(entry['w_um'])}u l={microns(entry['l_um'])}u ng={entry['fingers']}")
        assert line in instances, line

    # Check one transistor line and the resistor line as written out
    assert "Xpair2_1 p nbias nr vss sg13_lv_nmos w=4u l=2u ng=1" in instances
    assert "Xcascode10 iref pc c vdd sg13_lv_pmos w=8u l=0.5u ng=2" in instances
    written = microns(length)
    assert f"Xrsource nr vss vss rppd w=1u l={written}u" in instances
    print(f"reference: rung_bias holds {len(names)} instances, the resistor at l={written}u")


def test_reference_cell_faults(report_path, tmp_path, capsys):
    out = tmp_path / "build" / "bias.spice"
    line = run_failing(capsys, ["netlist", str(report_path), "-o", str(out), "--cell", "nosuchcell"], out,
                       f"{report_path}: no cell nosuchcell in the report (known: rung_ladder8, rung_bias, rung_gate)")
    print(f"reference: refused: {line}")
    line = run_failing(capsys, ["netlist", str(report_path), "-o", str(out), "--view", "kit-lvs",
                                "--cell", "rung_bias"], out,
                       "the kit-lvs view of rung_bias is not written; only spice is")
    print(f"reference: refused: {line}")


def planted(report: dict, change) -> dict:
    copy = json.loads(json.dumps(report))
    change(copy["reference"]["devices"])
    return copy


def named(devices: list[dict], name: str) -> dict:
    return next(d for d in devices if d["name"] == name)


def rename_pd(devices):
    for entry in devices:
        if entry.get("g") == "pd":
            entry["g"] = "pdn"


REPORT_FAULTS = [
    ("unknown role", lambda ds: named(ds, "biasn").update(role="boss"),
     r"reference\.devices\[\d+\] \(biasn\): role \"boss\" is not one of pair, mirror"),
    ("resistor short", lambda ds: named(ds, "rsource").update(l_um=0.495),
     r"\(rsource\): l_um: 0\.495 um is below the kit minimum of 0\.5 um or off the 0\.005 um grid"),
    ("resistor off grid", lambda ds: named(ds, "rsource").update(l_um=41.887),
     r"\(rsource\): l_um: 41\.887 um is below the kit minimum of 0\.5 um or off the 0\.005 um grid"),
    ("resistor narrow", lambda ds: named(ds, "rsource").update(w_um=0.4),
     r"\(rsource\): w_um: 0\.4 um is below the kit minimum of 0\.5 um"),
    ("resistor model", lambda ds: named(ds, "rsource").update(model="rsil"),
     r"\(rsource\): model \"rsil\": expected \"rppd\""),
    ("duplicate name", lambda ds: named(ds, "out2").update(name="out1"), r"\(out1\): the name is used twice"),
    ("port unreached", rename_pd, r"\(header\): g is \"pdn\", where rung_bias has \"pd\""),
    ("transistor off the kit", lambda ds: named(ds, "inject").update(l_um=0.12),
     r"\(inject\): l_um: 0\.12 um is out of the kit range"),
]


@pytest.mark.parametrize("change,message", [f[1:] for f in REPORT_FAULTS], ids=[f[0] for f in REPORT_FAULTS])
def test_bad_reference_in_report(report, tmp_path, capsys, change, message):
    path = tmp_path / "report.json"
    path.write_text(sizing.to_json(planted(report, change), path))
    with pytest.raises(report_module.ReportError, match=message):
        report_module.load_report(path)

    # Refuse it in the netlist command too, for either cell
    out = tmp_path / "build" / "bias.spice"
    line = run_failing(capsys, ["netlist", str(path), "-o", str(out), "--cell", "rung_bias"], out, str(path))
    assert re.search(message, line), line
    print(f"reference: refused: {line}")


@pytest.mark.parametrize("case,fragment", [
    ("absent", "cannot read the corners file: no such file"),
    ("garbled", "not valid TOML"),
    ("no corners", "no [[corner]] entries"),
])
def test_reference_fit_names_its_corners_file(tmp_path, capsys, case, fragment):
    corners_file = tmp_path / "crossings.toml"
    if case == "garbled":
        corners_file.write_text("[[corner]\n")
    elif case == "no corners":
        corners_file.write_text('include = "limits.toml"\n')

    # Refuse the corners file before any deck runs
    out = tmp_path / "fit.csv"
    status = main(["reference-fit", str(DESIGN), "--corners", str(corners_file), "--runs", str(tmp_path / "runs"),
                   "-o", str(out)])
    line = capsys.readouterr().err.strip()
    assert status == 2, line
    assert line.startswith(f"ditto-rung reference-fit: {corners_file}: "), line
    assert fragment in line and "limits" not in line, line
    assert not out.exists() and not (tmp_path / "runs").exists()
    print(f"reference: reference-fit names its corners file: {line}")

"""Sizing predictions against ngspice."""

import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from designs import variant
from ditto_rung import corners, design, fit, kit, netlist, network, ngspice, predict, sizing, sweep
from ditto_rung import report as report_module
from ditto_rung.linearity import Linearity, SweepError, measure, read_sweep

# Give each candidate the design lines it changes
CANDIDATES = {
    "nmos": {"polarity": '"nmos"', "gate_line": '"tracking"', "overdrive_v": 0.35, "v_hold": 0.2,
             "ir_ua": 60.0, "unit_w_um": 20.0, "unit_l_um": 4.0, "fingers": 4},
    "pmos": {"polarity": '"pmos"', "gate_line": '"rail"', "v_hold": 0.95, "ir_ua": 60.0,
             "unit_w_um": 30.0, "unit_l_um": 3.0, "fingers": 4},
}

# Name the corners of each comparison
GATE_CORNER = "ff_hot"
HOLD_CORNER = "tt"

# Run the codes on both sides of the major carry and the two end points
CODES = (0, 127, 128, 255)
CARRY = 128

# Allow simulated over predicted within 1.5 either way, so that a factor of 2 fails
RATIO = 1.5

# Compare node 1's rise above the output end rather than its potential, since the source holds the
# output end in both. Allow 20 % of the predicted rise, which is about 30 mV for these candidates.
NODE1_SHARE = 0.2

# Allow the hold cost 20 % off the budget, and ask twice the hold difference to cost past 1.5 times it
HOLD_SHARE = 0.2
CAUGHT = 1.5

# Name the run files and the vectors of the four-code deck
DECK = "predict.cir"
DATA = sweep.DATA
LOG = ngspice.LOG
CODE_COLUMNS = ("v(code)", "i(viout)", "v(iref)")

# Stop a hung ngspice as a safety net only, since a full sweep takes about a second
TIMEOUT = 600


@dataclass(frozen=True)
class Sized:
    """One candidate's design, sizing report, schematic and prediction."""

    loaded: design.Design
    report: dict
    netlist: Path
    specification: corners.Specification
    prediction: predict.Prediction

    def corner(self, name: str) -> corners.Corner:
        for corner in self.specification.corners:
            if corner.name == name:
                return corner
        pytest.fail(f"predict spice: the specification {self.loaded.limits} has no corner {name}")

    def figures(self, name: str) -> predict.CornerFigures:
        for figures in self.prediction.corners:
            if figures.corner == name:
                return figures
        pytest.fail(f"predict spice: the prediction has no figures at corner {name}")


def size_candidate(name: str, folder: Path) -> Sized:
    """Size, report and netlist one candidate in a folder of its own."""
    print(f"predict spice: sizing the {name} candidate in {folder}", flush=True)
    loaded = design.load(variant(folder, f"{name}.toml", **CANDIDATES[name]))

    # Check the kit and the tiler draw the unit
    ladder = loaded.ladder
    fault = design.size_fault(kit.model(ladder.polarity), ladder.unit_w_um, ladder.unit_l_um, ladder.fingers,
                              unit=True)
    assert fault is None, f"{name}: {fault}"

    # Write and read back the report, then its schematic
    report_path = folder / "sizing.json"
    report_path.write_text(sizing.to_json(sizing.size(loaded), report_path))
    report = report_module.load_report(report_path)
    netlist_path = folder / "ladder.spice"
    netlist_path.write_text(netlist.render(report, str(report_path)))

    # Predict it from the same fit and limits
    specification = corners.read_specification(loaded.limits)
    prediction = predict.predict(predict.candidate_of(loaded), loaded, fit.load(loaded.fit), specification)
    print(f"predict spice: {prediction.candidate.label}, gate line "
          + ", ".join(f"{corner} {volts:.4f} V" for corner, volts in report["gate_line"]["volts"].items()),
          flush=True)
    return Sized(loaded, report, netlist_path, specification, prediction)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    found = {}

    def get(name: str) -> Sized:
        if name not in found:
            found[name] = size_candidate(name, tmp_path_factory.mktemp(name))
        return found[name]

    return get


def retarget(text: str, old: str, new: str) -> str:
    """The deck with its one line matching old replaced, or a failed test."""
    pattern = re.compile(old, re.M)
    count = len(pattern.findall(text))
    if count != 1:
        pytest.fail(f"predict spice: the sweep deck holds {count} lines matching {old!r}, not one")
    return pattern.sub(lambda _: new, text)


def code_deck(sized: Sized, corner: corners.Corner) -> str:
    """The sweep's deck run at the four codes only, writing the code, iout and node 1."""
    text = sweep.deck(sized.report, sized.netlist, corner)

    # Step a selector through the codes, since dc takes only even steps
    rises = " + ".join(f"{after - before} * (v(step) > {k - 0.5:g})"
                       for k, (before, after) in enumerate(zip(CODES, CODES[1:]), start=1))
    text = retarget(text, r"^Vcode code 0 \S+$", f"Vstep step 0 0\nBcode code 0 V = {CODES[0]} + {rises}")
    text = retarget(text, r"^dc vcode .*$", f"dc vstep 0 {len(CODES) - 1} 1")
    return retarget(text, r"^wrdata .*$", f"wrdata {DATA} {' '.join(CODE_COLUMNS)}")


def hold_deck(sized: Sized, corner: corners.Corner, difference: float) -> str:
    """The sweep's deck with iout held a difference above ioutb."""
    text = sweep.deck(sized.report, sized.netlist, corner)
    hold = sized.report["v_hold"]
    return retarget(text, rf"^Viout iout 0 {re.escape(f'{hold:g}')}$", f"Viout iout 0 {hold + difference:.12g}")


def run_ngspice(text: str, folder: Path, bits: int, columns: tuple[str, ...]) -> dict[str, list[float]]:
    """The table of one ngspice run in its own folder, or a failed test."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("predict spice: ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(text)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())

    # Run in batch mode, output and errors into one log
    try:
        with open(folder / LOG, "w") as log:
            done = subprocess.run([program, "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"predict spice: ngspice ran past {TIMEOUT} s in {folder}")
    fault = ngspice.fault(folder, done.returncode)
    if fault:
        pytest.fail(f"predict spice: {folder / LOG}: {fault}")

    # Read the table back
    try:
        return read_sweep(folder / DATA, bits, columns)
    except SweepError as e:
        pytest.fail(f"predict spice: {e}")


def run_codes(text: str, folder: Path) -> dict[str, list[float]]:
    """The four codes' iout and node 1, after checking that each row holds its code."""
    # Read the four rows as a 2-bit sweep of the selector
    table = run_ngspice(text, folder, (len(CODES) - 1).bit_length(), CODE_COLUMNS)
    for row, (code, found) in enumerate(zip(CODES, table["v(code)"])):
        if abs(found - code) > 1e-6:
            pytest.fail(f"predict spice: row {row} of {folder / DATA} holds code {found:g} where {code} is due")
    return table


def carry_dnl(currents) -> float:
    """DNL into code 128 against the end-point line, from the currents of the four codes."""
    at = dict(zip(CODES, currents, strict=True))
    lsb = (at[CODES[-1]] - at[CODES[0]]) / (CODES[-1] - CODES[0])
    return (at[CARRY] - at[CARRY - 1]) / lsb - 1


def in_band(ratio: float) -> bool:
    return 1 / RATIO <= ratio <= RATIO


def check_gate_term(simulated: float, predicted: float) -> float:
    """Simulated over predicted DNL, after checking its sign and its band."""
    assert predicted != 0, "the prediction gives no gate-current DNL at the carry"
    ratio = simulated / predicted
    assert ratio > 0, f"simulated DNL {simulated:+.4f} LSB and predicted {predicted:+.4f} LSB differ in sign"
    assert in_band(ratio), \
        f"simulated over predicted DNL {ratio:.3f} is outside {1 / RATIO:.3f} to {RATIO:.3f}"
    return ratio


def check_node1(simulated: float, predicted: float, output: float) -> float:
    """Node 1's rise above the output end, simulated against predicted, as a share of the prediction.

    The rise is taken as a magnitude, so it serves both polarities.
    """
    rise = abs(predicted - output)
    assert rise > 0, f"the prediction puts node 1 at the output end ({output:.4f} V)"
    share = (abs(simulated - output) - rise) / rise
    assert abs(share) <= NODE1_SHARE, \
        (f"node 1 rises {abs(simulated - output) * 1e3:.1f} mV above the output end in ngspice and "
         f"{rise * 1e3:.1f} mV in the prediction, {share:+.1%} against {NODE1_SHARE:.0%} allowed")
    return share


@dataclass(frozen=True)
class HoldCost:
    """The larger change of INL or DNL from holding the outputs apart, in LSB."""

    cost: float
    figure: str
    code: int


def hold_cost(apart: Linearity, equal: Linearity) -> HoldCost:
    """The largest change of INL or DNL over the codes. INL wins a tie, and so does the lower code."""
    inl = [abs(a - b) for a, b in zip(apart.inl, equal.inl, strict=True)]
    dnl = [abs(a - b) for a, b in zip(apart.dnl, equal.dnl, strict=True)]
    inl_code = max(range(len(inl)), key=lambda code: (inl[code], -code))
    dnl_code = max(range(len(dnl)), key=lambda code: (dnl[code], -code))
    if dnl[dnl_code] > inl[inl_code]:
        return HoldCost(dnl[dnl_code], "DNL", dnl_code + 1)
    return HoldCost(inl[inl_code], "INL", inl_code)


def check_hold_cost(cost: float, budget: float) -> float:
    """The cost as a share of the budget, after checking it lies within HOLD_SHARE of it."""
    share = cost / budget - 1
    assert abs(share) <= HOLD_SHARE, \
        f"the hold difference costs {cost:.4f} LSB, {share:+.1%} off the {budget:g} LSB budget"
    return share


def check_caught(cost: float, budget: float) -> None:
    assert cost > CAUGHT * budget, \
        f"twice the hold difference costs {cost:.4f} LSB, not past {CAUGHT:g} times the {budget:g} LSB budget"


def run_sweep(text: str, folder: Path, bits: int) -> Linearity:
    table = run_ngspice(text, folder, bits, sweep.COLUMNS)
    return measure(table[sweep.COLUMNS[0]])


@pytest.mark.parametrize("name", list(CANDIDATES))
def test_gate_current_term(sized, tmp_path, name):
    found = sized(name)
    corner = found.corner(GATE_CORNER)
    figures = found.figures(GATE_CORNER)
    candidate = found.prediction.candidate
    print(f"predict spice: {name}: running codes {', '.join(map(str, CODES))} at {corner.name}", flush=True)
    table = run_codes(code_deck(found, corner), tmp_path / "codes")
    simulated = carry_dnl(table["i(viout)"])

    # Solve the matched ladder with the prediction's gate current
    model = network.solve(network.uniform(found.loaded.bits, figures.r_unit, candidate.ir_ua * 1e-6,
                                          gate=figures.gate_current))
    predicted = model.linearity.dnl[CARRY - 1]

    # Check dnl[127] is the step into code 128
    assert predicted == pytest.approx(carry_dnl([model.iout[code] for code in CODES]), abs=1e-9)

    ratio = check_gate_term(simulated, predicted)
    print(f"predict spice: {name}: DNL into code {CARRY} at {corner.name} {simulated:+.4f} LSB in ngspice, "
          f"{predicted:+.4f} LSB predicted, ratio {ratio:.3f} (MSB unit gate current "
          f"{figures.gate_current[0] * 1e9:.3f} nA)", flush=True)

    # Check the band would fail a prediction twice or half as large
    for scale in (2.0, 0.5):
        assert not in_band(ratio / scale), \
            f"a prediction {scale:g} times as large would pass too, at a ratio of {ratio / scale:.3f}"

    # Compare node 1 at code 128
    node1 = table["v(iref)"][CODES.index(CARRY)]
    share = check_node1(node1, figures.node1_v, candidate.v_hold)
    print(f"predict spice: {name}: node 1 at {node1:.4f} V in ngspice, {figures.node1_v:.4f} V predicted, "
          f"{(node1 - figures.node1_v) * 1e3:+.1f} mV, rise above the output end {share:+.1%} off",
          flush=True)


def test_output_hold_tolerance(sized, tmp_path):
    found = sized("nmos")
    corner = found.corner(HOLD_CORNER)
    hold = found.figures(HOLD_CORNER).hold_v
    budget = found.loaded.budget.hold_cost_lsb
    bits = found.loaded.bits

    # Sweep with the outputs equal, apart by the allowed difference and apart by twice it
    sweeps = {}
    for label, difference in (("equal", 0.0), ("apart", hold), ("twice", 2 * hold)):
        print(f"predict spice: nmos: sweeping {1 << bits} codes at {corner.name}, iout "
              f"{difference * 1e3:.4f} mV above ioutb", flush=True)
        sweeps[label] = run_sweep(hold_deck(found, corner, difference), tmp_path / label, bits)

    # Check the allowed difference costs the budget
    apart = hold_cost(sweeps["apart"], sweeps["equal"])
    share = check_hold_cost(apart.cost, budget)
    print(f"predict spice: nmos: {hold * 1e3:.4f} mV apart costs {apart.cost:.4f} LSB of {apart.figure} at code "
          f"{apart.code}, {share:+.1%} off the {budget:g} LSB budget", flush=True)

    # Check twice the difference is caught
    twice = hold_cost(sweeps["twice"], sweeps["equal"])
    check_caught(twice.cost, budget)
    print(f"predict spice: nmos: {2 * hold * 1e3:.4f} mV apart costs {twice.cost:.4f} LSB of {twice.figure}, "
          f"{twice.cost / apart.cost:.3f} times as much", flush=True)


@pytest.mark.parametrize("simulated,passes", [
    (1.0, True), (RATIO * (1 - 1e-6), True), (RATIO * (1 + 1e-6), False), (1 / RATIO * (1 + 1e-6), True),
    (1 / RATIO * (1 - 1e-6), False), (-1.0, False), (0.0, False),
])
def test_gate_term_limit(simulated, passes):
    predicted = -0.2
    if passes:
        assert check_gate_term(simulated * predicted, predicted) == pytest.approx(simulated)
    else:
        with pytest.raises(AssertionError):
            check_gate_term(simulated * predicted, predicted)
    print(f"predict spice: simulated over predicted {simulated:.6f} {'passes' if passes else 'fails'}",
          flush=True)


def test_gate_term_without_a_prediction_fails():
    with pytest.raises(AssertionError, match="no gate-current DNL"):
        check_gate_term(-0.1, 0.0)
    print("predict spice: a prediction of no gate-current DNL fails the check", flush=True)


@pytest.mark.parametrize("output", [0.2, 0.95])
@pytest.mark.parametrize("share,passes", [
    (0.0, True), (NODE1_SHARE * (1 - 1e-6), True), (NODE1_SHARE * (1 + 1e-6), False),
    (-NODE1_SHARE * (1 - 1e-6), True), (-NODE1_SHARE * (1 + 1e-6), False),
])
def test_node1_limit(output, share, passes):
    # Rise 0.15 V above an NMOS ladder's outputs and fall below a PMOS ladder's
    sense = 1 if output < 0.5 else -1
    predicted = output + sense * 0.15
    simulated = output + sense * 0.15 * (1 + share)
    if passes:
        assert check_node1(simulated, predicted, output) == pytest.approx(share, abs=1e-9)
    else:
        with pytest.raises(AssertionError, match="node 1 rises"):
            check_node1(simulated, predicted, output)
    print(f"predict spice: node 1 {share:+.6%} off with outputs at {output} V "
          f"{'passes' if passes else 'fails'}", flush=True)


def planted(inl: dict[int, float], bits: int = 8) -> Linearity:
    """A sweep with each listed code moved by an error in LSB, keeping the end points."""
    return measure([code + inl.get(code, 0.0) for code in range(1 << bits)])


def bump(code: int, peak: float) -> dict[int, float]:
    """A code moved by peak and its neighbours by half of it, so its DNL steps are half its INL."""
    return {code - 1: peak / 2, code: peak, code + 1: peak / 2}


@pytest.mark.parametrize("moved,figure,code,cost", [
    # Move one code, which changes its INL and both its DNL steps alike, so INL wins the tie
    ({100: 0.3}, "INL", 100, 0.3),

    # Move neighbours apart, so the DNL between them exceeds either INL
    ({100: 0.3, 101: -0.2}, "DNL", 101, 0.5),
    ({100: -0.2, 101: 0.3}, "DNL", 101, 0.5),

    # Bump two distant codes unequally, so the larger INL wins in either order
    ({**bump(60, 0.2), **bump(90, 0.25)}, "INL", 90, 0.25),
    ({**bump(60, 0.25), **bump(90, 0.2)}, "INL", 60, 0.25),
])
def test_hold_cost_picks_the_larger(moved, figure, code, cost):
    equal, apart = planted({}), planted(moved)
    for first, second in ((apart, equal), (equal, apart)):
        found = hold_cost(first, second)
        assert (found.figure, found.code) == (figure, code)
        assert found.cost == pytest.approx(cost, abs=1e-9)
    print(f"predict spice: of changes {moved} the larger is {figure} {cost} LSB at code {code}, "
          f"either sweep first", flush=True)


@pytest.mark.parametrize("cost,passes", [
    (0.5, True), (0.4 * (1 + 1e-6), True), (0.4 * (1 - 1e-6), False), (0.6 * (1 - 1e-6), True),
    (0.6 * (1 + 1e-6), False),
])
def test_hold_cost_limit(cost, passes):
    if passes:
        check_hold_cost(cost, 0.5)
    else:
        with pytest.raises(AssertionError, match="off the 0.5 LSB budget"):
            check_hold_cost(cost, 0.5)
    print(f"predict spice: a hold cost of {cost:.7f} LSB {'passes' if passes else 'fails'}", flush=True)


@pytest.mark.parametrize("cost,passes", [(0.75 * (1 + 1e-6), True), (0.75, False), (0.5, False)])
def test_caught_limit(cost, passes):
    if passes:
        check_caught(cost, 0.5)
    else:
        with pytest.raises(AssertionError, match="not past"):
            check_caught(cost, 0.5)
    print(f"predict spice: twice the hold difference costing {cost:.7f} LSB "
          f"{'is' if passes else 'is not'} caught", flush=True)


@pytest.mark.parametrize("case,old,new,message", [
    ("netlist error", r" rung_ladder8$", " nocell", "unknown subckt"),
    ("unknown vector", r"^wrdata .*$", f"wrdata {DATA} v(code) i(vnone) v(iref)", "no such vector"),
    ("short table", r"^dc vstep .*$", "dc vstep 0 2 1", "stops after 3 of 4 codes"),
    ("garbled table", r"^wrdata .*$", f"wrdata {DATA} v(code) i(viout)", "does not list"),
    ("wrong code", r"^Bcode .*$", "Bcode code 0 V = 126 * (v(step) > 0.5) + 2 * (v(step) > 1.5) "
                                  "+ 127 * (v(step) > 2.5)", "holds code 126 where 127 is due"),
    ("no table", r"^wrdata .*$", "echo no table", "No such file"),
    ("hung run", r"^\.endc$", "let k = 0\nwhile k < 1\nlet k = 0\nend\n.endc", "ran past 2 s"),
], ids=["netlist error", "unknown vector", "short table", "garbled table", "wrong code", "no table", "hung run"])
def test_failed_run_fails(sized, tmp_path, monkeypatch, case, old, new, message):
    found = sized("nmos")
    text = retarget(code_deck(found, found.corner(GATE_CORNER)), old, new)

    # Shorten the safety net for the run that never ends
    monkeypatch.setattr(sys.modules[__name__], "TIMEOUT", 2)
    with pytest.raises(pytest.fail.Exception, match=message):
        run_codes(text, tmp_path)
    print(f"predict spice: a run with {case} fails the test: {message}", flush=True)


def test_missing_ngspice_fails(sized, tmp_path, monkeypatch):
    found = sized("nmos")
    text = code_deck(found, found.corner(GATE_CORNER))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_codes(text, tmp_path)
    print("predict spice: no ngspice on PATH fails the test", flush=True)


@pytest.mark.parametrize("pattern,count", [(r"^Vnone .*$", 0), (r"^Viout.*$", 2)])
def test_deck_without_its_line_fails(sized, pattern, count):
    found = sized("nmos")
    text = sweep.deck(found.report, found.netlist, found.corner(GATE_CORNER))
    with pytest.raises(pytest.fail.Exception, match=f"holds {count} lines"):
        retarget(text, pattern, "")
    print(f"predict spice: a sweep deck with {count} lines matching {pattern!r} fails the test", flush=True)


def test_missing_corner_fails(sized):
    with pytest.raises(pytest.fail.Exception, match="no corner none"):
        sized("nmos").corner("none")
    print("predict spice: a corner missing from the specification fails the test", flush=True)

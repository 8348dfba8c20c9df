"""Network model against ngspice."""

import re
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from ditto_rung import network
from ditto_rung.linearity import SweepError, largest, measure, read_sweep
from ditto_rung.sweep import _bit_source

BITS = 8
UNIT_OHM = 1000.0
IR = 60e-6
HOLD = 0.2
AGREE_LSB = 0.01

# Name the run files and the vectors that the deck writes
DECK = "network.cir"
DATA = "network.txt"
LOG = "ngspice.log"
COLUMNS = ("i(viout)", "i(vioutb)")

# Give each ideal switch 1 mOhm on, the model holding the same ohm in its switch
SWITCH_ON = 1e-3

# Allow pin currents 1 pA, near 2e-8 of full scale rather than 1e-9, since each of the eight off
# switches of 1e12 ohm leaks across up to some tens of mV and iout at code 0 carries nothing else
PIN_AMPERES = 1e-12

# Stop a hung ngspice as a safety net only, since a run takes well under a second
TIMEOUT = 300


class Deck:
    """Elements of a flat deck, each numbered in order."""

    def __init__(self):
        self.lines: list[str] = []
        self.count = 0

    def node(self, stem: str) -> str:
        self.count += 1
        return f"{stem}{self.count}"

    def element(self, kind: str, *fields) -> None:
        self.count += 1
        self.lines.append(f"{kind}{self.count} " + " ".join(str(field) for field in fields))

    def resistor(self, first: str, second: str, ohms: float) -> None:
        # Short a zero resistance with a zero-volt source, since ngspice turns a zero resistor into
        # 1e-12 ohm and loses digits
        if ohms == 0:
            self.element("V", first, second, 0)
        else:
            self.element("R", first, second, f"{ohms:.17g}")

    def gate(self, node: str, amperes: float, condition: str | None) -> None:
        """Gate current into a node, always or while a condition holds."""
        if condition is None:
            self.element("I", 0, node, f"{amperes:.17g}")
        else:
            self.element("B", 0, node, f"I = {condition} ? {amperes:.17g} : 0")

    def unit(self, first: str, second: str, ohms: float, amperes: float) -> None:
        """A unit split in two halves, with its gate current into the middle."""
        if amperes == 0:
            self.resistor(first, second, ohms)
            return
        middle = self.node("m")
        self.resistor(first, middle, ohms / 2)
        self.resistor(middle, second, ohms / 2)
        self.gate(middle, amperes, None)

    def switch(self, leg: str, tap: str, ohms: float, amperes: float, control: tuple[str, str],
               condition: str) -> None:
        """A switch's on-resistance in series with an ideal switch, its gate current while on.

        The gate source sits at the middle of ohms plus the ideal switch's on-resistance, as in
        a model ladder that holds both.
        """
        inner = self.node("s")
        if amperes == 0:
            self.resistor(leg, inner, ohms)
        else:
            if ohms < SWITCH_ON:
                raise ValueError(f"a switch of {ohms:g} ohm is below the ideal switch's {SWITCH_ON:g} ohm")
            middle = self.node("m")
            self.resistor(leg, middle, (ohms + SWITCH_ON) / 2)
            self.resistor(middle, inner, (ohms - SWITCH_ON) / 2)
            self.gate(middle, amperes, condition)
        self.element("S", inner, tap, *control, "ideal")


def lay_bus(deck: Deck, stem: str, positions, resistance: float, exit_resistance: float,
            pin: str) -> dict[float, str]:
    """Nodes along one bus from its exit end, joined by segments and the exit resistor."""
    points = sorted({0.0, *positions})
    where = {point: f"{stem}{k}" for k, point in enumerate(points)}
    for before, after in zip(points, points[1:]):
        deck.resistor(where[before], where[after], resistance * (after - before))
    deck.resistor(where[0.0], pin, exit_resistance)
    return where


def spice_deck(ladder: network.Ladder) -> str:
    """A flat ngspice deck of a ladder of plain resistors and ideal switches, swept over every code.

    Each switch of the ladder is typed as a resistor of its on-resistance and an ideal switch in
    series, so the model should be given with_ideal_switches(ladder).
    """
    bits = ladder.bits
    gate = ladder.gate or (0.0,) * bits
    taps = ladder.taps or tuple(i / bits for i in range(bits))
    deck = Deck()

    # Hold the pins and feed Ir
    deck.lines += [f"Viout iout 0 {ladder.v_iout:.17g}", f"Vioutb ioutb 0 {ladder.v_ioutb:.17g}",
                   f"Iref 0 n1 {ladder.ir:.17g}"]

    # Lay out both buses
    on_iout = lay_bus(deck, "o", taps, ladder.bus_iout, ladder.exit_iout, "iout")
    on_ioutb = lay_bus(deck, "b", (*taps, ladder.termination_tap), ladder.bus_ioutb, ladder.exit_ioutb,
                       "ioutb")

    # Add the series units and the termination
    for i in range(bits - 1):
        deck.unit(f"n{i + 1}", f"n{i + 2}", ladder.series[i], gate[i])
    deck.unit(f"n{bits}", "t", ladder.series[-1], gate[-1])
    deck.unit("t", on_ioutb[ladder.termination_tap], ladder.termination, gate[-1])

    # Steer each leg by its bit, MSB first
    for i in range(bits):
        bit = f"d{bits - 1 - i}"
        deck.unit(f"n{i + 1}", f"a{i + 1}", ladder.legs[i], gate[i])
        deck.switch(f"a{i + 1}", on_iout[taps[i]], ladder.switch_d[i], gate[i], (bit, "0"),
                    f"v({bit}) > 0.5")
        deck.switch(f"a{i + 1}", on_ioutb[taps[i]], ladder.switch_db[i], gate[i], ("high", bit),
                    f"v({bit}) < 0.5")

    # Drive the bits from the swept code
    last = (1 << bits) - 1
    lines = [
        "* resistor ladder against the network model",
        f".model ideal sw vt=0.5 vh=0 ron={SWITCH_ON:g} roff=1e12",
        "",
        *deck.lines,
        "",
        "Vcode code 0 0",
        "Vhigh high 0 1",
        *(_bit_source(k, 1.0) for k in range(bits)),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"dc vcode 0 {last} 1",
        f"wrdata {DATA} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def with_ideal_switches(ladder: network.Ladder) -> network.Ladder:
    """The same ladder with each ideal switch's on-resistance added to its switch."""
    return replace(ladder, switch_d=tuple(r + SWITCH_ON for r in ladder.switch_d),
                   switch_db=tuple(r + SWITCH_ON for r in ladder.switch_db))


def run_ngspice(text: str, folder, bits: int = BITS) -> tuple[np.ndarray, np.ndarray]:
    """iout and ioutb of every code from one ngspice run, or a failed test."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("network: ngspice is not on PATH")
    (folder / DECK).write_text(text)

    # Run in batch mode
    try:
        done = subprocess.run([ngspice, "-b", DECK], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"network: ngspice ran past {TIMEOUT} s in {folder}")
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    if done.returncode != 0:
        pytest.fail(f"network: ngspice exited with status {done.returncode}, see {folder / LOG}")
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        pytest.fail(f"network: ngspice reported {errors[0]}")

    # Read the table back
    try:
        table = read_sweep(folder / DATA, bits, COLUMNS)
    except SweepError as e:
        pytest.fail(f"network: {e}")
    return np.array(table[COLUMNS[0]]), np.array(table[COLUMNS[1]])


def largest_difference(first, second) -> tuple[float, int]:
    """The largest INL difference of two sweeps in LSB, and its code; the first code wins a tie."""
    difference, where = largest([a - b for a, b in zip(first.inl, second.inl, strict=True)])
    return abs(difference), where


def check_agreement(spice, model) -> float:
    """The largest INL difference, after checking it and the worst DNL against AGREE_LSB."""
    difference, code = largest_difference(spice, model)
    assert difference < AGREE_LSB, f"INL differs by {difference:.4f} LSB at code {code}"
    assert spice.dnl_code == model.dnl_code, (spice.dnl_code, model.dnl_code)
    assert abs(spice.dnl_worst - model.dnl_worst) < AGREE_LSB, (spice.dnl_worst, model.dnl_worst)
    return difference


def check_pins(swept, solved) -> float:
    """The largest pin current difference at codes 0 and 255, after checking each."""
    largest = 0.0
    for name, spice, model in zip(COLUMNS, swept, solved):
        for code in (0, len(spice) - 1):
            assert abs(spice[code] - model[code]) <= PIN_AMPERES, \
                f"{name} at code {code} is {spice[code]:.12e} A in ngspice and {model[code]:.12e} A in the model"
            largest = max(largest, abs(spice[code] - model[code]))
    return largest


def msb_long(ladder: network.Ladder, mismatch: float) -> network.Ladder:
    """The ladder with its MSB leg unit longer by mismatch."""
    return replace(ladder, legs=(ladder.legs[0] * (1 + mismatch), *ladder.legs[1:]))


def issue_ladder(mismatch: float) -> network.Ladder:
    """Uniform 1 kOhm units, the MSB leg long by mismatch and 20 ohm out to iout."""
    ladder = network.uniform(BITS, UNIT_OHM, IR, exit_iout=20.0, v_iout=HOLD, v_ioutb=HOLD)
    return msb_long(ladder, mismatch)


def harder_ladder() -> network.Ladder:
    """Spread units, unequal switches, both buses, both exits, gate current and unequal pins."""
    generator = np.random.default_rng(20)

    def spread(sigma):
        return tuple(float(r) for r in UNIT_OHM * (1 + sigma * generator.standard_normal(BITS)))

    return network.Ladder(
        ir=IR,
        series=spread(0.003),
        legs=spread(0.003),
        switch_d=spread(0.02),
        switch_db=tuple(r * 1.1 for r in spread(0.02)),
        termination=UNIT_OHM * 1.002,
        gate=tuple(2e-9 + 0.5e-9 * i for i in range(BITS)),
        taps=(0.0, 0.1, 0.25, 0.3, 0.5, 0.55, 0.8, 0.9),
        termination_tap=0.95,
        bus_iout=15.0,
        bus_ioutb=10.0,
        exit_iout=20.0,
        exit_ioutb=12.0,
        v_iout=HOLD,
        v_ioutb=HOLD + 0.5e-3,
    )


def test_issue_case(tmp_path):
    ladder = issue_ladder(0.01)
    iout, _ = run_ngspice(spice_deck(ladder), tmp_path)
    spice = measure(list(iout))
    model = network.solve(with_ideal_switches(ladder)).linearity

    difference = check_agreement(spice, model)
    print(f"network: MSB leg 1 % long, 20 ohm exit: ngspice and the model agree within "
          f"{difference:.2e} LSB over {len(iout)} codes, worst DNL {spice.dnl_worst:+.4f} LSB at code "
          f"{spice.dnl_code} in both")


def test_harder_case(tmp_path):
    ladder = harder_ladder()
    iout, ioutb = run_ngspice(spice_deck(ladder), tmp_path)
    solution = network.solve(with_ideal_switches(ladder))
    spice, model = measure(list(iout)), solution.linearity
    difference = check_agreement(spice, model)
    pins = check_pins((iout, ioutb), (solution.iout, solution.ioutb))

    # Check the gate current of three units a cell, and four in cell n, reaches the pins
    total = IR + 3 * sum(ladder.gate) + ladder.gate[-1]
    assert abs(iout[-1] + ioutb[-1] - total) < PIN_AMPERES

    # Check each feature moves the model's INL by more than the limit
    model_ladder = with_ideal_switches(ladder)
    for name, value in (("gate", (0.0,) * BITS), ("bus_iout", 0.0), ("bus_ioutb", 0.0), ("exit_ioutb", 0.0),
                        ("v_ioutb", HOLD), ("switch_db", model_ladder.switch_d)):
        plain = network.solve(replace(model_ladder, **{name: value})).linearity
        assert largest_difference(plain, model)[0] > AGREE_LSB, name
    print(f"network: spread units, two buses and exits, gate current, pins 0.5 mV apart: ngspice and the "
          f"model agree within {difference:.2e} LSB, pin currents at codes 0 and 255 within {pins * 1e12:.3f} pA")


@pytest.mark.parametrize("scale,agrees", [(0.99, True), (1.01, False), (-1.01, False)])
@pytest.mark.parametrize("pin", [0, 1])
def test_pin_limit(pin, scale, agrees):
    solution = network.solve(with_ideal_switches(issue_ladder(0.01)))
    model = (solution.iout, solution.ioutb)
    swept = [currents.copy() for currents in model]
    swept[pin][-1] += scale * PIN_AMPERES
    if agrees:
        check_pins(swept, model)
    else:
        with pytest.raises(AssertionError, match=f"{re.escape(COLUMNS[pin])} at code 255"):
            check_pins(swept, model)
    print(f"network: {COLUMNS[pin]} at code 255 off by {scale * PIN_AMPERES * 1e12:+.2f} pA "
          f"{'passes' if agrees else 'fails'} the {PIN_AMPERES * 1e12:g} pA check")


def test_doubled_mismatch_is_caught(tmp_path):
    iout, _ = run_ngspice(spice_deck(issue_ladder(0.02)), tmp_path)
    spice = measure(list(iout))
    model = network.solve(with_ideal_switches(issue_ladder(0.01))).linearity
    difference, code = largest_difference(spice, model)
    assert difference > AGREE_LSB
    with pytest.raises(AssertionError, match="INL differs"):
        check_agreement(spice, model)
    print(f"network: ngspice with the MSB leg 2 % long against the model at 1 % differs by "
          f"{difference:.3f} LSB at code {code}, so the check fails")


def planted(currents, errors: dict[int, float]) -> list[float]:
    """A sweep with each listed code moved by an error in LSB, keeping the end points."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    return [current + errors.get(code, 0.0) * lsb for code, current in enumerate(currents)]


@pytest.mark.parametrize("error,agrees", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_agreement_limit(error, agrees):
    base = list(network.solve(with_ideal_switches(issue_ladder(0.01))).iout)
    model, moved = measure(base), measure(planted(base, {100: error}))
    if agrees:
        assert check_agreement(moved, model) == pytest.approx(abs(error), abs=1e-9)
    else:
        with pytest.raises(AssertionError, match="at code 100"):
            check_agreement(moved, model)
    print(f"network: an INL difference of {error:+.4f} LSB {'passes' if agrees else 'fails'} the "
          f"{AGREE_LSB} LSB check")


@pytest.mark.parametrize("errors,code", [({60: 0.004, 90: -0.006}, 90), ({60: -0.006, 90: 0.004}, 60)])
def test_largest_difference_picks_the_larger(errors, code):
    base = list(network.solve(with_ideal_switches(issue_ladder(0.01))).iout)
    model, moved = measure(base), measure(planted(base, errors))
    for first, second in ((moved, model), (model, moved)):
        difference, where = largest_difference(first, second)
        assert where == code and difference == pytest.approx(0.006, abs=1e-9)
    print(f"network: of differences {errors} the larger is found at code {code}, either sweep first")


@pytest.mark.parametrize("case,old,new,message", [
    ("netlist error", ".model ideal sw", ".model other sw", "exited with status 1"),
    ("unknown vector", f"wrdata {DATA} {COLUMNS[0]}", f"wrdata {DATA} i(vnone)", "reported Error: no such vector"),
    ("short table", "dc vcode 0 255 1", "dc vcode 0 254 1", "stops after 255 of 256 codes"),
    ("garbled table", f"wrdata {DATA} {' '.join(COLUMNS)}", f"wrdata {DATA} {COLUMNS[0]}", "does not list"),
    ("no table", f"wrdata {DATA} {' '.join(COLUMNS)}", "echo no table", "No such file"),
    ("hung run", ".endc", "let k = 0\nwhile k < 1\nlet k = 0\nend\n.endc", "ran past 2 s"),
], ids=["netlist error", "unknown vector", "short table", "garbled table", "no table", "hung run"])
def test_failed_run_fails(tmp_path, monkeypatch, case, old, new, message):
    text = spice_deck(issue_ladder(0.01))
    assert old in text
    # Shorten the safety net for the run that never ends
    monkeypatch.setattr(sys.modules[__name__], "TIMEOUT", 2)
    with pytest.raises(pytest.fail.Exception, match=message):
        run_ngspice(text.replace(old, new, 1), tmp_path)
    print(f"network: a run with {case} fails the test: {message}")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_ngspice(spice_deck(issue_ladder(0.01)), tmp_path)
    print("network: no ngspice on PATH fails the test")

"""Process fit tests."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ditto_rung import corners, fit, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rung_dac8.limits.toml"
SMALL = ROOT / "tests" / "cases" / "fit" / "small_table.csv"

# Agree with the table's prediction within 10 % in the second simulation
AGREE = 0.10

# Stop a hung ngspice as a safety net only, since each .op runs in well under a second
TIMEOUT = 300

# Name the gate currents that the architecture gives for a 6 um by 6 um NMOS with its gate at vdd,
# for the report only
ARCHITECTURE_NA = {"tt": 5, "ff_hot": 55}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """A fresh run of every corner, its run folders and its table."""
    folder = tmp_path_factory.mktemp("fit")
    print("fit: running the characterisation decks afresh", flush=True)
    lines = fit.run(LIMITS, folder / "runs", folder / "process_fit.csv")
    assert lines[-1].startswith("wrote ")
    return folder


def copy_runs(fresh, tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(fresh / "runs", runs)
    return runs


# Deck output reader

def test_fresh_outputs_read(fresh):
    print("fit: reading the fresh deck outputs", flush=True)
    curves = fit.read_outputs(fresh / "runs", ["tt", "ss_cold", "ff_hot"])
    assert len(curves) == 6
    nmos = curves[("nmos", "tt")]
    assert len(nmos.drain) == len(fit.VSB_MV) and len(nmos.drain[0]) == len(fit.VGS_MV)
    assert len(nmos.gate) == len(fit.VOX_MV)
    # Conduct more at the top of the sweep than at its foot
    assert nmos.drain[0][-1] > 1000 * abs(nmos.drain[0][0])
    assert all(current > 0 for current in curves[("pmos", "ff_hot")].gate)


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number - 1] = change(lines[number - 1])
    path.write_text("".join(lines))


@pytest.mark.parametrize("fault,message", [
    ("missing corner", r"ff_hot: no deck output for corner ff_hot"),
    ("missing file", r"ss_cold/nmos_gate\.txt: cannot read the deck output: no such file"),
    ("garbled number", r"tt/nmos_linear\.txt: line 10 holds a garbled number"),
    ("empty table", r"tt/pmos_gate\.txt: the deck output is empty"),
    ("header only", r"tt/pmos_gate\.txt: the deck output has a header and no rows"),
    ("wrong column count", r"ff_hot/pmos_linear\.txt: line 5 has 2 columns, not 3"),
    ("short sweep", r"ff_hot/nmos_gate\.txt: 20 rows where the sweep has 21"),
    ("wrong grid", r"tt/nmos_gate\.txt: row 3 holds Vox 0\.52 V where the sweep is at 0\.5 V"),
])
def test_bad_deck_output_fails(fresh, tmp_path, fault, message):
    print(f"fit: reading a deck output with this fault: {fault}", flush=True)
    runs = copy_runs(fresh, tmp_path)
    if fault == "missing corner":
        shutil.rmtree(runs / "ff_hot")
    elif fault == "missing file":
        (runs / "ss_cold" / "nmos_gate.txt").unlink()
    elif fault == "garbled number":
        edit_line(runs / "tt" / "nmos_linear.txt", 10, lambda line: line.replace("e-", "x-", 1))
    elif fault == "empty table":
        (runs / "tt" / "pmos_gate.txt").write_text("")
    elif fault == "header only":
        path = runs / "tt" / "pmos_gate.txt"
        path.write_text(path.read_text().splitlines(keepends=True)[0])
    elif fault == "wrong column count":
        edit_line(runs / "ff_hot" / "pmos_linear.txt", 5, lambda line: " ".join(line.split()[:2]) + "\n")
    elif fault == "short sweep":
        path = runs / "ff_hot" / "nmos_gate.txt"
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    elif fault == "wrong grid":
        edit_line(runs / "tt" / "nmos_gate.txt", 4, lambda line: line.replace("5.0000", "5.2000", 1))
    with pytest.raises(fit.FitError, match=message):
        fit.read_outputs(runs, ["tt", "ss_cold", "ff_hot"])
    print(f"fit: refused: {message}", flush=True)


def test_failed_ngspice_fails(tmp_path, monkeypatch):
    print("fit: running a deck whose corner library names no such section", flush=True)
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text())
    monkeypatch.setattr(fit, "deck", lambda corner: ".lib nokit.lib mos_tt\n.end\n")
    with pytest.raises(ngspice.RunError, match=r"ngspice\.log"):
        fit.run(limits, tmp_path / "runs", tmp_path / "table.csv")
    assert not (tmp_path / "table.csv").exists()
    print("fit: the failed run wrote no table", flush=True)


# Extraction

def two_slopes(first, second):
    """A drain current that rises with slope first from 0.2 V and with slope second from 0.5 V."""
    vgs = [j / 100 for j in range(101)]
    currents = []
    for v in vgs:
        current = first * min(max(v - 0.2, 0), 0.3) + second * max(v - 0.5, 0)
        currents.append(current)
    return vgs, currents


@pytest.mark.parametrize("first,second,threshold", [
    # Take the steeper second segment, whose tangent meets zero at 0.35 V
    (1e-4, 2e-4, 0.35 - fit.VDS / 2),
    # Take the steeper first segment, which starts at 0.2 V
    (2e-4, 1e-4, 0.2 - fit.VDS / 2),
])
def test_threshold_at_the_largest_slope(first, second, threshold):
    print(f"fit: extracting VT from slopes {first:g} then {second:g} A/V", flush=True)
    vgs, currents = two_slopes(first, second)
    found, mobility = fit.threshold_and_mobility(vgs, currents)
    assert found == pytest.approx(threshold, abs=1e-9)
    assert mobility == pytest.approx(max(first, second) / fit.VDS, rel=1e-9)
    print(f"fit: VT {found:.4f} V, uCox {mobility:g} A/V^2", flush=True)


def test_flat_curve_fails():
    print("fit: extracting VT from a flat curve", flush=True)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.threshold_and_mobility([0.0, 0.1, 0.2, 0.3], [1e-9] * 4)


# Table reader

def test_small_table_loads():
    print("fit: loading the small table", flush=True)
    table = fit.load(SMALL)
    assert table.corners == ("tt", "ff_hot")
    device = table.device("pmos", "ff_hot")
    assert (device.polarity, device.corner) == ("pmos", "ff_hot")
    assert device.threshold(0) == pytest.approx(0.5)


def write_table(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def without(text, pattern):
    return "".join(line for line in text.splitlines(keepends=True) if not re.match(pattern, line))


@pytest.mark.parametrize("fault,message", [
    ("missing file", r"cannot read the process fit table: no such file"),
    ("empty table", r"the table has no data rows"),
    ("missing header", r"the header line quantity,polarity,corner,vsb_v,bias_v,value is missing"),
    ("garbled number", r"line 5: value '0\.4x2' is not a number"),
    ("garbled bias", r"bias_v '0\.5\.2' is not a number"),
    ("missing corner of one polarity", r"corner ff_hot has nmos rows and no pmos rows"),
    ("missing quantity", r"nmos at corner tt has no mu_cox_a_per_v2 rows"),
    ("unknown quantity", r"unknown quantity 'mobility'"),
    ("unknown polarity", r"unknown polarity 'nokit'"),
    ("duplicate row", r"a second r_square_ohm row for nmos at tt, vsb_v 0 and bias_v 0\.5"),
    ("zero resistance", r"r_square_ohm 0 is not positive"),
    ("negative density", r"gate_a_per_um2 -1e-12 is not positive"),
    ("bias on a threshold", r"threshold_v takes no bias_v"),
])
def test_bad_table_fails(tmp_path, fault, message):
    print(f"fit: loading a table with this fault: {fault}", flush=True)
    text = SMALL.read_text()
    if fault == "empty table":
        text = "".join(line for line in text.splitlines(keepends=True) if line.startswith(("#", "quantity")))
    elif fault == "missing header":
        text = without(text, r"quantity,")
    elif fault == "garbled number":
        text = text.replace("threshold_v,nmos,tt,0.1,,0.42", "threshold_v,nmos,tt,0.1,,0.4x2")
    elif fault == "garbled bias":
        text = text.replace("r_square_ohm,nmos,tt,0,0.52,", "r_square_ohm,nmos,tt,0,0.5.2,")
    elif fault == "missing corner of one polarity":
        text = without(text, r"\w+,pmos,ff_hot,")
    elif fault == "missing quantity":
        text = without(text, r"mu_cox_a_per_v2,nmos,tt,")
    elif fault == "unknown quantity":
        text = text.replace("mu_cox_a_per_v2,pmos,tt,0,", "mobility,pmos,tt,0,")
    elif fault == "unknown polarity":
        text = text.replace("threshold_v,pmos,tt,0,", "threshold_v,nokit,tt,0,")
    elif fault == "duplicate row":
        text += "r_square_ohm,nmos,tt,0,0.5,1001\n"
    elif fault == "zero resistance":
        text = text.replace("r_square_ohm,nmos,tt,0,0.5,1000", "r_square_ohm,nmos,tt,0,0.5,0")
    elif fault == "negative density":
        text = text.replace("gate_a_per_um2,pmos,tt,,0.4,2e-13", "gate_a_per_um2,pmos,tt,,0.4,-1e-12")
    elif fault == "bias on a threshold":
        text = text.replace("threshold_v,nmos,tt,0,,0.4", "threshold_v,nmos,tt,0,0.7,0.4")
    assert fault == "missing file" or text != SMALL.read_text()
    path = tmp_path / "table.csv" if fault == "missing file" else write_table(tmp_path, text)
    with pytest.raises(fit.FitError, match=message):
        fit.load(path)
    print(f"fit: refused: {message}", flush=True)


def test_missing_device_fails():
    table = fit.load(SMALL)
    print("fit: asking the small table for a corner and a polarity it lacks", flush=True)
    with pytest.raises(fit.FitError, match=r"no corner ss_cold \(known: tt, ff_hot\)"):
        table.device("nmos", "ss_cold")
    with pytest.raises(fit.FitError, match=r"no polarity nokit"):
        table.device("nokit", "tt")


# Interpolation

def test_between_grid_points():
    device = fit.load(SMALL).device("nmos", "tt")
    print("fit: interpolating the small table between its grid points", flush=True)
    assert device.threshold(0.05) == pytest.approx(0.41)
    assert device.mu_cox(0.05) == pytest.approx(3.9e-4)
    assert device.resistance_per_square(0.48, 0) == pytest.approx(1500)

    # Average the conductance, not the resistance
    assert device.resistance_per_square(0.51, 0) == pytest.approx(1 / ((1 / 1000 + 1 / 800) / 2))
    assert device.resistance_per_square(0.51, 0.05) == pytest.approx(
        1 / ((1 / 1000 + 1 / 800 + 1 / 1250 + 1 / 1000) / 4))
    print(f"fit: R_sq {device.resistance_per_square(0.51, 0.05):.2f} ohm at 0.51 V and VSB 0.05 V",
          flush=True)


def test_gate_density_is_log_linear():
    device = fit.load(SMALL).device("nmos", "tt")
    print("fit: interpolating the gate density in its logarithm", flush=True)
    assert device.gate_density(0.425) == pytest.approx(2e-12)
    assert device.gate_density(0.5) == pytest.approx(1.6e-11)

    # Extrapolate below the table along its first two points
    assert device.gate_density(0.35) == pytest.approx(0.25e-12)
    assert device.gate_density(0) == pytest.approx(1e-12 / 4 ** 8)
    print(f"fit: {device.gate_density(0.425):g} A/um^2 at 0.425 V, {device.gate_density(0.35):g} at 0.35 V",
          flush=True)


@pytest.mark.parametrize("call,message", [
    (lambda d: d.threshold(-0.001), r"the threshold at VSB -0\.001 V is outside the table's 0 to 0\.1 V"),
    (lambda d: d.threshold(0.101), r"the threshold at VSB 0\.101 V is outside"),
    (lambda d: d.mu_cox(0.101), r"µCox at VSB 0\.101 V is outside"),
    (lambda d: d.resistance_per_square(0.521, 0.05), r"\|VGS\| 0\.521 V and VSB 0\.05 V are outside"),
    (lambda d: d.resistance_per_square(0.479, 0), r"\|VGS\| 0\.479 V and VSB 0 V are outside"),
    (lambda d: d.resistance_per_square(0.51, -0.001), r"VSB -0\.001 V are outside"),
    (lambda d: d.resistance_per_square(0.51, 0.101), r"VSB 0\.101 V are outside"),
    (lambda d: d.resistance_per_square(0.49, 0.05), r"does not conduct at \|VGS\| 0\.48 V and VSB 0\.1 V"),
    (lambda d: d.gate_density(0.501), r"0\.501 V is above the table's highest 0\.5 V"),
    (lambda d: d.gate_density(-0.1), r"-0\.1 V is not a positive potential"),
])
def test_outside_the_table_fails(call, message):
    device = fit.load(SMALL).device("nmos", "tt")
    print(f"fit: asking the small table for a point past its range: {message}", flush=True)
    with pytest.raises(fit.FitError, match=message):
        call(device)


# Mismatch

def kit_parameter(name):
    """A parameter of the kit's mismatch file, read here independently of the module."""
    text = (kit.ngspice_folder() / "models" / fit.MISMATCH_FILE).read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1))


def test_kit_mismatch():
    for polarity in ("nmos", "pmos"):
        found = fit.mismatch(polarity)
        print(f"fit: {polarity} mismatch A_VT {found.threshold_v_um * 1000:g} mV um, "
              f"A_factor {found.factor_um * 100:g} % um, sigma W {found.sigma_w_um * 1000:g} nm, "
              f"sigma L {found.sigma_l_um * 1000:g} nm", flush=True)
        assert min(found.threshold_v_um, found.factor_um, found.sigma_w_um, found.sigma_l_um) > 0
        prefix = f"sg13g2_lv_{polarity}"
        assert found.threshold_v_um == pytest.approx(kit_parameter(f"{prefix}_delvto_mm"))
        assert found.factor_um == pytest.approx(kit_parameter(f"{prefix}_factuo_mm"))
        assert found.sigma_w_um == pytest.approx(kit_parameter(f"{prefix}_dw_mm") * 1e6)
        assert found.sigma_l_um == pytest.approx(kit_parameter(f"{prefix}_dl_mm") * 1e6)

    # Match PMOS better than NMOS, as the kit does
    assert fit.mismatch("pmos").threshold_v_um < fit.mismatch("nmos").threshold_v_um


def kit_copy(tmp_path):
    models = kit.ngspice_folder() / "models"
    for name in (fit.MISMATCH_FILE, fit.MISMATCH_MODEL_FILE):
        shutil.copy(models / name, tmp_path / name)
    return tmp_path / fit.MISMATCH_FILE, tmp_path / fit.MISMATCH_MODEL_FILE


@pytest.mark.parametrize("fault,message", [
    ("removed parameter", r"no parameter sg13g2_lv_pmos_factuo_mm"),
    ("garbled value", r"parameter sg13g2_lv_pmos_delvto_mm is not a number: '0\.00x22'"),
    ("negative value", r"parameter sg13g2_lv_pmos_dw_mm is negative"),
    ("parameter set twice", r"parameter sg13g2_lv_pmos_dl_mm is set twice"),
    ("other area law", r"sg13_lv_pmos does not scale delvto by sg13g2_lv_pmos_delvto_mm/sqrt"),
    ("no model file", r"cannot read the kit's mismatch model: no such file"),
])
def test_bad_mismatch_fails(tmp_path, fault, message):
    print(f"fit: reading a copy of the kit's mismatch files with this fault: {fault}", flush=True)
    parameters, models = kit_copy(tmp_path)
    text = parameters.read_text()
    if fault == "removed parameter":
        text = without(text, r"\.param sg13g2_lv_pmos_factuo_mm")
    elif fault == "garbled value":
        text = re.sub(r"(sg13g2_lv_pmos_delvto_mm\s*=\s*)0\.0022", r"\g<1>0.00x22", text)
    elif fault == "negative value":
        text = re.sub(r"(sg13g2_lv_pmos_dw_mm\s*=\s*)", r"\1-", text)
    elif fault == "parameter set twice":
        text += ".param sg13g2_lv_pmos_dl_mm = 3e-9\n"
    elif fault == "other area law":
        model = models.read_text()
        changed = model.replace("sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                                "sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12)", 1)
        assert changed != model
        models.write_text(changed)
    elif fault == "no model file":
        models.unlink()
    if fault not in ("other area law", "no model file"):
        assert text != parameters.read_text()
        parameters.write_text(text)
    with pytest.raises(fit.FitError, match=message):
        fit.mismatch("pmos", parameters)
    print(f"fit: refused: {message}", flush=True)


def test_kit_copy_reads(tmp_path):
    print("fit: reading an unchanged copy of the kit's mismatch files", flush=True)
    parameters, _ = kit_copy(tmp_path)
    for polarity in ("nmos", "pmos"):
        assert fit.mismatch(polarity, parameters) == fit.mismatch(polarity)


def test_resistance_spread_by_hand():
    found = fit.mismatch("nmos")
    a_vt, a_factor = kit_parameter("sg13g2_lv_nmos_delvto_mm"), kit_parameter("sg13g2_lv_nmos_factuo_mm")
    sigma_w = kit_parameter("sg13g2_lv_nmos_dw_mm") * 1e6
    sigma_l = kit_parameter("sg13g2_lv_nmos_dl_mm") * 1e6

    # Work the formula out at W 4 um, L 4 um and 0.3 V, the root of the area being 4 um
    hand = math.sqrt((a_vt / 4 / 0.3) ** 2 + (a_factor / 4) ** 2 + (sigma_w / 4) ** 2 + (sigma_l / 4) ** 2)
    spread = fit.resistance_spread(found, 4, 4, 0.3)
    print(f"fit: a 4 um by 4 um NMOS at 0.3 V overdrive spreads {spread * 100:.4f} % in R, "
          f"{hand * 100:.4f} % by hand", flush=True)
    assert spread == pytest.approx(hand, rel=1e-12)
    with pytest.raises(fit.FitError, match="overdrive 0 is not positive"):
        fit.resistance_spread(found, 4, 4, 0)


# Second simulation

def operating_point(folder, corner, body, vector):
    """One vector's value from an ngspice .op of body at a corner."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    text = "\n".join([
        f"* Second simulation at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".temp {corner.temp:g}",
        *body,
        ".control",
        "op",
        f"print {vector}",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "check.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    (folder / ngspice.LOG).write_text(result.stdout + result.stderr)
    assert ngspice.fault(folder, result.returncode) is None
    found = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", result.stdout, re.M)
    assert found, f"ngspice printed no {vector}"
    return float(found.group(1))


def test_second_simulation(tmp_path):
    table = fit.load(fit.DEFAULT_TABLE)
    known = {corner.name: corner for corner in corners.read_specification(LIMITS).corners}

    # Compare the on-resistance of a 4 um by 4 um NMOS at tt
    print("fit: simulating a 4 um by 4 um NMOS at tt, VSB 0.2 V, VGS 0.7 V, VDS 10 mV", flush=True)
    current = -operating_point(tmp_path / "resistance", known["tt"], [
        "Vs s 0 0.2",
        "Vg g s 0.7",
        f"Vd d s {fit.VDS:g}",
        f"X1 d g s 0 {kit.model('nmos')} w=4u l=4u ng=1",
    ], "i(vd)")
    simulated = fit.VDS / current
    predicted = table.device("nmos", "tt").resistance_per_square(0.7, 0.2) * 4 / 4
    print(f"fit: R {simulated:.1f} ohm simulated, {predicted:.1f} ohm from the table "
          f"({(predicted / simulated - 1) * 100:+.2f} %)", flush=True)
    assert abs(predicted / simulated - 1) < AGREE

    # Compare the gate current of a 6 um by 6 um NMOS at ff_hot
    print("fit: simulating a 6 um by 6 um NMOS at ff_hot with its gate at 1.0 V", flush=True)
    simulated = abs(operating_point(tmp_path / "gate", known["ff_hot"], [
        "Vg g 0 1.0",
        f"X1 0 g 0 0 {kit.model('nmos')} w=6u l=6u ng=1",
    ], "i(vg)"))
    predicted = table.device("nmos", "ff_hot").gate_density(1.0) * 36
    print(f"fit: gate current {simulated * 1e9:.3f} nA simulated, {predicted * 1e9:.3f} nA from the table "
          f"({(predicted / simulated - 1) * 100:+.2f} %)", flush=True)
    assert abs(predicted / simulated - 1) < AGREE

    # Report what the table says of a 6 um by 6 um unit with its gate at vdd
    for name, stated in ARCHITECTURE_NA.items():
        vdd = known[name].vdd
        predicted = table.device("nmos", name).gate_density(vdd) * 36
        print(f"fit: the table predicts {predicted * 1e9:.2f} nA for a 6 um by 6 um NMOS with its gate "
              f"at {vdd:g} V at {name}, where the architecture gives {stated} nA", flush=True)


# Committed table

def test_committed_table_is_fresh(fresh):
    print(f"fit: comparing {fit.DEFAULT_TABLE} with a fresh run", flush=True)
    assert fit.DEFAULT_TABLE.is_file(), f"{fit.DEFAULT_TABLE} is missing"
    assert (fresh / "process_fit.csv").read_bytes() == fit.DEFAULT_TABLE.read_bytes()
    table = fit.load(fit.DEFAULT_TABLE)
    assert table.corners == tuple(corner.name for corner in corners.read_specification(LIMITS).corners)
    print(f"fit: the committed table matches, corners {', '.join(table.corners)}", flush=True)

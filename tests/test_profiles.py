"""INL profile tests."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ditto_rung import profiles
from ditto_rung.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "designs" / "paper_fig5.toml"
CODES = np.arange(256)

# Build reference shapes on the code axis
MIDDLE = (CODES - 127.5) / 127.5
BOWL = MIDDLE ** 2 - 1
SAW = MIDDLE.copy()


@pytest.fixture(scope="module")
def case():
    return profiles.read_case(CASE)


@pytest.fixture(scope="module")
def paper(case):
    return profiles.profiles(case)


def test_symmetric_and_antisymmetric_profiles():
    assert profiles.symmetry(BOWL) == pytest.approx(1.0)
    assert profiles.symmetry(SAW) == pytest.approx(0.0, abs=1e-12)
    mixed = BOWL / np.sqrt(np.sum(BOWL ** 2)) + SAW / np.sqrt(np.sum(SAW ** 2))
    assert profiles.symmetry(mixed) == pytest.approx(0.5)
    print("profiles: a bowl is symmetric (1.0), a ramp antisymmetric (0.0), equal parts give 0.5")


@pytest.mark.parametrize("share,expected", [(0.81, "symmetric"), (0.79, "mixed"), (0.21, "mixed"),
                                            (0.19, "asymmetric")])
def test_symmetry_classes_at_their_edges(share, expected):
    # Mix unit-energy even and odd parts to the asked share
    even = BOWL / np.sqrt(np.sum(BOWL ** 2))
    odd = SAW / np.sqrt(np.sum(SAW ** 2))
    shape = profiles.shape(np.sqrt(share) * even + np.sqrt(1 - share) * odd)
    assert shape.symmetry == pytest.approx(share)
    found = "symmetric" if shape.symmetric else "asymmetric" if shape.asymmetric else "mixed"
    assert found == expected
    print(f"profiles: an even share of {share} is {found}")


@pytest.mark.parametrize("sign,expected", [(1, "up"), (-1, "down")])
def test_concave_up_and_down(sign, expected):
    shape = profiles.shape(sign * BOWL)
    assert shape.concavity == expected
    assert shape.sag == pytest.approx(-sign * 1.0)
    print(f"profiles: a {'bowl' if sign > 0 else 'dome'} is concave {expected}, sag {shape.sag:+.3f} LSB")


def test_a_ramp_is_not_concave():
    assert profiles.shape(SAW).concavity == "none"
    print("profiles: an antisymmetric ramp is concave neither way")


@pytest.mark.parametrize("sag,expected", [(-0.251, "up"), (-0.249, "none"), (0.249, "none"), (0.251, "down")])
def test_concavity_just_past_its_edges(sag, expected):
    for peak in (1.0, -1.0):
        assert profiles.Shape(peak, 0, 1.0, sag).concavity == expected
    print(f"profiles: a sag of {sag:+.3f} LSB under a peak of 1 LSB is concave {expected}")


@pytest.mark.parametrize("values,expected", [
    ([5.0, 1.0, 1.0, 3.0], (5.0, 0)),
    ([3.0, 1.0, 1.0, 5.0], (5.0, 3)),
    ([1.0, -6.0, 2.0, 5.0], (-6.0, 1)),
    ([1.0, 5.0, 2.0, -5.0], (5.0, 1)),
], ids=["largest first", "largest last", "negative largest", "tie goes low"])
def test_peak(values, expected):
    assert profiles.peak(values) == expected
    print(f"profiles: the peak of {values} is {expected[0]:+g} at code {expected[1]}")


@pytest.mark.parametrize("values,message", [
    (np.zeros(256), "no shape"),
    (np.full(256, 1e-7), "no shape"),
    ([1.0, 2.0, 3.0], "3 codes has no shape"),
    ([0.0, 1.0, float("nan"), 0.0], "not finite"),
], ids=["flat", "within noise", "short", "nan"])
def test_shapeless_profiles_fail(values, message):
    with pytest.raises(profiles.ShapeError, match=message):
        profiles.shape(values)
    print(f"profiles: a profile that is {message} fails")


def test_paper_case_reads(case):
    assert case == profiles.Case(8, 256.0, 203.0, 0.004, 11.0, 0.0, 30.0, 0.0)
    print(f"profiles: the paper's case reads as {case}")


@pytest.mark.parametrize("old,new,message", [
    (None, None, "no such file"),
    ("[case]", "[case", "not valid TOML"),
    ("unit_ohm = 203.0", "", "unit_ohm \\(series resistance R, Ω\\) is missing"),
    ("unit_ohm = 203.0", 'unit_ohm = "203"', "unit_ohm is not a number"),
    ("bits = 8", "bits = 8.0", "bits must be a whole number"),
    ("bits = 8", "bits = 17", "bits must be a whole number from 2 to 16"),
    ("unit_ohm = 203.0", "unit_ohm = 0.0", "unit_ohm must be positive"),
    ("switch_d_ohm = 11.0", "switch_d_ohm = -0.1", "switch_d_ohm must not be negative"),
    ("mismatch = 0.004", "mismatch = 1.0", "mismatch 1 is not of magnitude below 1"),
    ("mismatch = 0.004", "mismatch = nan", "mismatch is not a number"),
    ("bits = 8", "bits = 8\nlength = 3", "unknown key or table length"),
    ("[case]", "[cases]", "table \\[case\\] is missing"),
], ids=["missing", "garbled", "key missing", "text", "fractional bits", "too many bits", "zero unit",
        "negative switch", "unit mismatch", "nan", "unknown key", "no table"])
def test_bad_case_fails(tmp_path, old, new, message):
    path = tmp_path / "case.toml"
    if old is not None:
        text = CASE.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(profiles.CaseError, match=message):
        profiles.read_case(path)
    print(f"profiles: a case file with {message.replace(chr(92), '')} fails")


def test_mismatch_profile_is_asymmetric(paper):
    shape = profiles.shape(paper["mismatch"])
    assert shape.asymmetric
    assert shape.peak_code in (127, 128)
    print(f"profiles: resistor mismatch peaks at code {shape.peak_code} with even share {shape.symmetry:.3f}")


@pytest.mark.parametrize("higher,expected", [("d", "up"), ("d̄", "down")])
def test_on_resistance_is_symmetric_and_concave(case, higher, expected):
    if higher == "d̄":
        case = replace(case, switch_d_ohm=case.switch_db_ohm, switch_db_ohm=case.switch_d_ohm)
    found = profiles.profiles(case)
    own = profiles.shape(found["on_resistance"] - found["mismatch"])
    assert own.symmetric
    assert own.concavity == expected
    print(f"profiles: 11 ohm on the {higher} switches is symmetric (even share {own.symmetry:.2f}) "
          f"and concave {expected}")


def test_wire_peak_near_the_review_models(paper):
    shape = profiles.shape(paper["wire"])
    assert abs(shape.peak_code - 213) <= 4
    print(f"profiles: 30 ohm in the iout wire peaks at code {shape.peak_code}, as the review's models did")


def _shift(case):
    found = profiles.profiles(case)
    return profiles.shape(found["wire"]).peak_code - profiles.shape(found["mismatch"]).peak_code


def test_the_model_moves_the_peak_toward_full_scale(case):
    iout_side = _shift(case)
    ioutb_side = _shift(replace(case, exit_iout_ohm=0.0, exit_ioutb_ohm=30.0))
    assert iout_side > 0 > ioutb_side
    print(f"profiles: the model moves the peak {iout_side:+d} codes for the iout wire "
          f"and {ioutb_side:+d} for the ioutb wire")


# Read the paper's sentence as naming the code-0 end the LSB side
@pytest.mark.xfail(strict=True, reason="the network model moves the peak toward full scale for R_out above "
                   "R_out-bar, against the reading of Fig. 5(c) in doc/ladder.md")
def test_iout_wire_moves_the_peak_toward_lsb(case):
    assert _shift(case) < 0


@pytest.mark.xfail(strict=True, reason="the network model moves the peak toward code 0 for R_out-bar above "
                   "R_out, against the reading of Fig. 5(c) in doc/ladder.md")
def test_ioutb_wire_moves_the_peak_toward_msb(case):
    assert _shift(replace(case, exit_iout_ohm=0.0, exit_ioutb_ohm=30.0)) > 0


def test_profiles_command(tmp_path, capsys):
    folder = tmp_path / "profiles"
    assert main(["profiles", str(CASE), "-o", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1].strip() for line in lines] == [
        "(a) resistor mismatch", "(b) plus switch on-resistance", "(c) plus output wire"]
    assert "asymmetric" in lines[0] and "concave up" in lines[1] and "code 213" in lines[2]

    # Check the table and the image
    rows = (folder / "fig5_profiles.csv").read_text().splitlines()
    assert rows[0].startswith("# written by ditto-rung profiles")
    assert rows[1] == "code,mismatch,on_resistance,wire"
    assert len(rows) == 2 + 256 and rows[-1].startswith("255,")
    assert (folder / "fig5_profiles.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    print(f"profiles: the command writes 256 codes and a plot, and prints: {lines[2]}")


def test_bad_case_exits_2_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "case.toml"
    path.write_text(CASE.read_text().replace("mismatch = 0.004", "mismatch = 0.0")
                    .replace("switch_d_ohm = 11.0", "switch_d_ohm = 0.0")
                    .replace("exit_iout_ohm = 30.0", "exit_iout_ohm = 0.0"))
    folder = tmp_path / "out"
    assert main(["profiles", str(path), "-o", str(folder)]) == 2
    error = capsys.readouterr().err
    assert "no shape" in error and "Traceback" not in error
    assert not folder.exists()
    print(f"profiles: a case with no error source exits 2: {error.strip()}")


def test_output_that_is_a_file_exits_2(tmp_path, capsys):
    target = tmp_path / "taken"
    target.write_text("x")
    assert main(["profiles", str(CASE), "-o", str(target)]) == 2
    assert target.read_text() == "x"
    print(f"profiles: an output that is a file exits 2: {capsys.readouterr().err.strip()}")

"""Sweep arithmetic tests."""

import pytest

from ditto_rung.linearity import SweepError, measure, misses, read_sweep

CODES = 256
COLUMNS = ("i(viout)", "i(vioutb)")


def from_steps(dnl):
    """Currents of a sweep whose steps are 1 + dnl[k], from code 0 at zero."""
    currents = [0.0]
    for error in dnl:
        currents.append(currents[-1] + 1.0 + error)
    return currents


def balanced(code, error):
    """DNL of one step at code, with the opposite spread over the others so that the LSB stays 1."""
    dnl = [-error / (CODES - 2)] * (CODES - 1)
    dnl[code - 1] = error
    return dnl


def tent(peak_code, height):
    """Currents whose INL rises linearly to height at peak_code and falls back to 0 at the last code."""
    last = CODES - 1
    errors = [height * (k / peak_code if k <= peak_code else (last - k) / (last - peak_code))
              for k in range(CODES)]
    return [k + errors[k] for k in range(CODES)]


def test_ideal_sweep_is_zero():
    result = measure([3.0 + 2.0 * k for k in range(CODES)])
    assert result.lsb == 2.0 and result.full_scale == 510.0
    assert max(map(abs, result.inl)) < 1e-12 and max(map(abs, result.dnl)) < 1e-12
    print("linearity: an ideal sweep with an offset has zero INL and DNL and an LSB of 2")


def test_hand_values():
    # Raise code 2 of a 2-bit sweep by half an LSB: the end-point line stays 0..3
    result = measure([0.0, 1.0, 2.5, 3.0])
    assert result.inl == (0.0, 0.0, 0.5, 0.0)
    assert result.dnl == (0.0, 0.5, -0.5)
    assert (result.inl_worst, result.inl_code) == (0.5, 2)
    assert (result.dnl_worst, result.dnl_code) == (0.5, 2)
    print("linearity: a 2-bit sweep with code 2 half an LSB high gives INL 0.5 and DNL +0.5, -0.5")


def test_falling_sweep_keeps_sign():
    # Sink the current, so that every code is negative
    rising = measure([0.0, 1.0, 2.5, 3.0])
    falling = measure([0.0, -1.0, -2.5, -3.0])
    assert falling.lsb == -rising.lsb
    assert falling.inl == rising.inl and falling.dnl == rising.dnl
    print("linearity: a sinking sweep measures like a sourcing one in LSB")


@pytest.mark.parametrize("height,missed", [(0.999, False), (1.001, True)])
def test_inl_limit(height, missed):
    result = measure(tent(100, height))
    assert result.inl_code == 100 and abs(result.inl_worst - height) < 1e-9
    assert abs(result.dnl_worst) < 0.05
    assert bool(misses(result, 1.0, 0.5)) is missed
    print(f"linearity: INL {height} LSB {'misses' if missed else 'meets'} the 1.0 LSB row")


@pytest.mark.parametrize("error,missed", [(0.499, False), (0.501, True), (-0.501, True)])
def test_dnl_limit(error, missed):
    result = measure(from_steps(balanced(128, error)))
    assert abs(result.lsb - 1.0) < 1e-12
    assert result.dnl_code == 128 and abs(result.dnl_worst - error) < 1e-9
    assert abs(result.inl_worst) < 1.0
    assert bool(misses(result, 1.0, 0.5)) is missed
    print(f"linearity: DNL {error:+} LSB at the major carry {'misses' if missed else 'meets'} the 0.5 LSB row")


@pytest.mark.parametrize("code", [1, CODES - 1])
def test_worst_dnl_at_either_end(code):
    result = measure(from_steps(balanced(code, 0.3)))
    assert (result.dnl_code, round(result.dnl_worst, 9)) == (code, 0.3)
    print(f"linearity: the worst DNL is found at step {code}")


@pytest.mark.parametrize("code", [1, CODES - 2])
def test_worst_inl_at_either_end(code):
    currents = [float(k) for k in range(CODES)]
    currents[code] += 0.4
    result = measure(currents)
    assert (result.inl_code, round(result.inl_worst, 9)) == (code, 0.4)
    print(f"linearity: the worst INL is found at code {code}")


@pytest.mark.parametrize("order", ["negative first", "positive first"])
def test_worst_picks_magnitude_in_both_orders(order):
    # Put a larger negative and a smaller positive error, in each order
    currents = [float(k) for k in range(CODES)]
    low, high = (40, 200) if order == "negative first" else (200, 40)
    currents[low] -= 0.6
    currents[high] += 0.4
    result = measure(currents)
    assert (result.inl_code, round(result.inl_worst, 9)) == (low, -0.6)

    # Swap the magnitudes
    currents = [float(k) for k in range(CODES)]
    currents[low] -= 0.4
    currents[high] += 0.6
    result = measure(currents)
    assert (result.inl_code, round(result.inl_worst, 9)) == (high, 0.6)
    print(f"linearity: the worst INL is the largest magnitude with the {order}")


@pytest.mark.parametrize("currents,message", [
    ([0.0, 1.0, 2.0], "not a whole binary range"),
    ([0.0, 1.0], "not a whole binary range"),
    ([1.0] * 4, "no LSB"),
    ([0.0, float("nan"), 2.0, 3.0], "code 1 has no finite current"),
    ([0.0, 1.0, float("inf"), 3.0], "code 2 has no finite current"),
], ids=["three codes", "one bit", "flat", "nan", "infinite"])
def test_bad_currents_fail(currents, message):
    with pytest.raises(SweepError, match=message):
        measure(currents)
    print(f"linearity: refused: {message}")


def write_table(path, rows, header="v-sweep i(viout) i(vioutb)"):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows(bits=3):
    return [(float(k), k * 1e-6, (7 - k) * 1e-6) for k in range(1 << bits)]


def test_read_sweep(tmp_path):
    path = write_table(tmp_path / "sweep.txt", good_rows())
    table = read_sweep(path, 3, COLUMNS)
    assert table["i(viout)"][5] == pytest.approx(5e-6) and table["i(vioutb)"][5] == pytest.approx(2e-6)
    print("linearity: a whole 3-bit wrdata table reads back by column")


@pytest.mark.parametrize("edit,message", [
    ("missing", "No such file"),
    ("empty", "the sweep is empty"),
    ("truncated", "stops after 7 of 8 codes"),
    ("too long", "goes past the last code 7"),
    ("skipped code", "holds code 4.0 where code 3 is due"),
    ("garbled value", "line 4 is not numeric"),
    ("short row", "line 3 has 2 fields, not 3"),
    ("nan", "code 2 has no finite i\\(viout\\)"),
    ("wrong header", "does not list the sweep and then"),
    ("binary", "not a text table"),
])
def test_bad_sweep_fails(tmp_path, edit, message):
    rows = good_rows()
    path = tmp_path / "sweep.txt"
    if edit == "empty":
        path.write_text("\n")
    elif edit == "truncated":
        write_table(path, rows[:-1])
    elif edit == "too long":
        write_table(path, rows + [(8.0, 0.0, 0.0)])
    elif edit == "skipped code":
        write_table(path, rows[:3] + rows[4:] + [(8.0, 0.0, 0.0)])
    elif edit == "garbled value":
        write_table(path, rows[:2] + [(2.0, "2.0e-6x", 5e-6)] + rows[3:])
    elif edit == "short row":
        write_table(path, rows[:1] + [(1.0, 1e-6)] + rows[2:])
    elif edit == "nan":
        write_table(path, rows[:2] + [(2.0, "nan", 5e-6)] + rows[3:])
    elif edit == "wrong header":
        write_table(path, rows, header="v-sweep i(vioutb) i(viout)")
    elif edit == "binary":
        path.write_bytes(b"\xff\xfe\x00sweep")
    with pytest.raises(SweepError, match=message):
        read_sweep(path, 3, COLUMNS)
    print(f"linearity: a {edit} sweep fails: {message}")

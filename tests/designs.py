"""Design variants and hand calculations."""

import re
from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "rung_ladder8.toml"

# Give each polarity the lines it changes. PMOS units take rail gates only, and a
# lower Ir keeps them clear of pinch-off at every corner.
POLARITY = {"nmos": {}, "pmos": {"polarity": '"pmos"', "v_hold": 0.9, "gate_line": '"rail"', "ir_ua": 60.0}}


# Keys of the ladder's unit, which the committed reference fit holds for the driver's replica
UNIT_KEYS = ("unit_w_um", "unit_l_um", "fingers")


def table_span(text: str, table: str) -> tuple[int, int]:
    """Where a table of the design text begins and ends, its header included."""
    found = re.search(rf"^\[{re.escape(table)}\]\n(?:(?!\[).*\n?)*", text, re.M)
    assert found, table
    return found.start(), found.end()


def without_unit_fit(folder: Path) -> Path:
    """A copy of the committed reference fit without the ladder unit's rows, for a design without a driver.

    The unit sits in the fit's deck apart from the reference's devices, so the other rows are
    the same whatever the unit.
    """
    source = DESIGN.parent / "reference_fit.csv"
    text = source.read_text()
    changed = re.sub(r"; unit w=\S+ l=\S+ ng=\d+$", "", text, count=1, flags=re.M)
    changed = "".join(line for line in changed.splitlines(keepends=True) if ",unit," not in line)
    assert changed != text
    path = folder / "reference_fit_without_unit.csv"
    path.write_text(changed)
    return path


def variant(folder: Path, name: str = "design.toml", **edits) -> Path:
    """A copy of the committed design file with `key = value` lines replaced, or dropped for None.

    A key written as table.key edits that table's line alone, for the keys that two tables share.
    """
    text = DESIGN.read_text()
    keep_reference = not edits.pop("no_reference", False)
    keep_gate = not edits.pop("no_gate", False)

    # Replace each key's line, within its table where one is named
    for key, value in edits.items():
        table, _, bare = key.rpartition(".")
        start, end = table_span(text, table) if table else (0, len(text))
        pattern = re.compile(rf"^{re.escape(bare)}\s*=.*$", re.M)
        assert len(pattern.findall(text[start:end])) == 1, key
        text = text[:start] + pattern.sub("" if value is None else f"{bare} = {value}", text[start:end]) + text[end:]

    # Drop the reference and its driver from a pmos variant, which they are not drawn for, and where asked
    if edits.get("polarity") == '"pmos"' or not keep_reference:
        text = re.sub(r"^\[reference\].*\Z", "", text, flags=re.M | re.S)
    elif not keep_gate or any(key in edits for key in UNIT_KEYS):
        # Drop the driver from a variant of another unit too, and fit the reference without the unit
        start, end = table_span(text, "gate")
        text = text[:start] + text[end:]
        if "device_fit" not in edits:
            text = re.sub(r'^device_fit\s*=.*$', f'device_fit = "{without_unit_fit(folder)}"', text, flags=re.M)

    # Point the copy at the committed fit tables and limits
    for key in ("fit", "limits", "device_fit"):
        pattern = re.compile(rf'^{key}\s*=\s*"([^"]*)"', re.M)
        if key not in edits and pattern.search(text):
            target = (DESIGN.parent / pattern.search(text).group(1)).resolve()
            text = pattern.sub(f'{key} = "{target}"', text)

    # Write the copy
    path = folder / name
    path.write_text(text)
    return path


def hand_currents(bits, mismatch, ir):
    """Leg currents of the ladder with the MSB leg's 2R larger by mismatch, MSB first.

    The ladder to the right of node 1 is 2R whatever the code, so node 1 splits Ir between
    2R(1 + mismatch) and 2R, and every later node halves what reaches it.
    """
    msb = ir / (2 + mismatch)
    rest = ir * (1 + mismatch) / (2 + mismatch)
    return [msb] + [rest / 2 ** i for i in range(1, bits)]


def signoff_configuration(path: Path) -> Path:
    """A copy of the project's signoff configuration that includes the limits by their whole path."""
    source = DESIGN.parent.parent / "signoff" / "rung_dac8.toml"
    limits = DESIGN.parent.parent / "signoff" / "rung_dac8.limits.toml"
    text = re.sub(r'^include = ".*"$', f'include = "{limits}"', source.read_text(), flags=re.M)
    path.write_text(text)
    return path

"""Design variants and hand calculations."""

import re
from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "rung_ladder8.toml"

# Give each polarity the lines it changes. PMOS units take rail gates only, and a
# lower Ir keeps them clear of pinch-off at every corner.
POLARITY = {"nmos": {}, "pmos": {"polarity": '"pmos"', "v_hold": 0.9, "gate_line": '"rail"', "ir_ua": 60.0}}


def variant(folder: Path, name: str = "design.toml", **edits) -> Path:
    """A copy of the committed design file with `key = value` lines replaced, or dropped for None."""
    text = DESIGN.read_text()
    keep_reference = not edits.pop("no_reference", False)

    # Replace each key's line
    for key, value in edits.items():
        pattern = re.compile(rf"^{re.escape(key)}\s*=.*$", re.M)
        assert len(pattern.findall(text)) == 1, key
        text = pattern.sub("" if value is None else f"{key} = {value}", text)

    # Drop the reference from a pmos variant, which it is not drawn for, and where asked
    if edits.get("polarity") == '"pmos"' or not keep_reference:
        text = re.sub(r"^\[reference\].*\Z", "", text, flags=re.M | re.S)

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

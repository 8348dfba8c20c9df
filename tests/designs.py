"""Design file variants."""

import re
from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "rung_ladder8.toml"

# Give each polarity the lines it changes
POLARITY = {"nmos": {}, "pmos": {"polarity": '"pmos"', "v_hold": 0.9}}


def variant(folder: Path, name: str = "design.toml", **edits) -> Path:
    """A copy of the committed design file with `key = value` lines replaced."""
    text = DESIGN.read_text()

    # Replace each key's line
    for key, value in edits.items():
        pattern = re.compile(rf"^{re.escape(key)}\s*=.*$", re.M)
        assert len(pattern.findall(text)) == 1, key
        text = pattern.sub(f"{key} = {value}", text)

    # Point the copy at the committed fit and limits
    for key in ("fit", "limits"):
        if key not in edits:
            pattern = re.compile(rf'^{key}\s*=\s*"([^"]*)"', re.M)
            target = (DESIGN.parent / pattern.search(text).group(1)).resolve()
            text = pattern.sub(f'{key} = "{target}"', text)

    # Write the copy
    path = folder / name
    path.write_text(text)
    return path

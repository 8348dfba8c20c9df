"""Kit facts."""

from __future__ import annotations

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

__all__ = [
    "KitError",
    "NAME",
    "MODELS",
    "PCELLS",
    "PCELL_LIBRARY",
    "VDD_MAX",
    "Limits",
    "root",
    "klayout_folder",
    "tech_file",
    "layer_file",
    "rule",
    "layer",
    "limits",
    "model",
]


class KitError(Exception):
    """The kit or one of its files is missing, unreadable or lacks a fact."""


NAME = "ihp-sg13g2"

# Name the devices by model, and their PCells in the SG13_dev library
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PCELL_LIBRARY = "SG13_dev"

# Highest supply of the 1.2 V devices, the top of the specification's supply range
VDD_MAX = 1.32


def root() -> Path:
    """The kit's folder under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / NAME
    if not folder.is_dir():
        raise KitError(f"{folder}: the {NAME} kit is not installed under PDK_ROOT")
    return folder


def klayout_folder() -> Path:
    """The kit's KLayout folder, which KLAYOUT_PATH must name for the PCells to load."""
    return root() / "libs.tech" / "klayout"


def tech_file() -> Path:
    """The tech file of the SG13_dev PCell library."""
    return klayout_folder() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def layer_file() -> Path:
    """The kit's KLayout layer properties."""
    return klayout_folder() / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def _tech_parameters(path: str) -> dict:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as e:
        raise KitError(f"{path}: cannot read the kit's tech file: {e.strerror or e}") from None
    try:
        parameters = json.loads(text)["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise KitError(f"{path}: not a PCell tech file with techParams ({e})") from None
    if not isinstance(parameters, dict):
        raise KitError(f"{path}: techParams is not a table")
    return parameters


def _micrometres(text: object, name: str, path: str) -> float:
    """A tech file value in um; strings carry a unit suffix such as 0.15u."""
    value = text
    if isinstance(text, str):
        scale = {"u": 1.0, "n": 1e-3}.get(text[-1:], None)
        try:
            value = float(text[:-1]) * scale if scale else float(text)
        except ValueError:
            value = None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{path}: rule {name} is not a number: {text!r}")
    return float(value)


def rule(name: str, path: Path | str | None = None) -> float:
    """A rule or device value of the PCell tech file, by its name there (e.g. V1_a), in um."""
    path = str(path or tech_file())
    parameters = _tech_parameters(path)
    if name not in parameters:
        raise KitError(f"{path}: the kit's tech file has no rule named {name}")
    return _micrometres(parameters[name], name, path)


@lru_cache(maxsize=None)
def _layers(path: str) -> dict[str, tuple[int, int]]:
    try:
        tree = ElementTree.parse(path)
    except OSError as e:
        raise KitError(f"{path}: cannot read the kit's layer properties: {e.strerror or e}") from None
    except ElementTree.ParseError as e:
        raise KitError(f"{path}: not a layer properties file ({e})") from None

    # Read each name and its layer/datatype, such as Metal1.pin and 8/2
    found: dict[str, tuple[int, int]] = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        number, _, datatype = source.partition("@")[0].partition("/")
        if number.strip().isdigit() and datatype.strip().isdigit():
            found[name.strip()] = (int(number), int(datatype))
    if not found:
        raise KitError(f"{path}: the layer properties name no layers")
    return found


def layer(name: str, purpose: str = "drawing", path: Path | str | None = None) -> tuple[int, int]:
    """GDS layer and datatype of a kit layer by name and purpose, e.g. ("Metal1", "pin")."""
    path = str(path or layer_file())
    key = f"{name}.{purpose}"
    layers = _layers(path)
    if key not in layers:
        raise KitError(f"{path}: the kit's layer properties have no layer {key}")
    return layers[key]


@dataclass(frozen=True)
class Limits:
    """Sizes that the kit's PCell draws for one device, in um."""

    model: str
    finger_width_min: float
    finger_width_max: float
    length_min: float
    length_max: float
    fingers_max: int
    grid: float


def limits(model_name: str) -> Limits:
    """The PCell limits of a device model, read from the tech file."""
    if model_name not in PCELLS:
        raise KitError(f"{model_name} is not a device of {NAME} (known: {', '.join(PCELLS)})")
    prefix = PCELLS[model_name]
    fingers_max = rule(f"{prefix}_maxNG")
    if fingers_max != int(fingers_max) or fingers_max < 1:
        raise KitError(f"{tech_file()}: rule {prefix}_maxNG is not a whole number: {fingers_max}")
    return Limits(
        model=model_name,
        finger_width_min=rule(f"{prefix}_minW"),
        finger_width_max=rule(f"{prefix}_maxW"),
        length_min=rule(f"{prefix}_minL"),
        length_max=rule(f"{prefix}_maxL"),
        fingers_max=int(fingers_max),
        grid=rule("grid"),
    )


def model(polarity: str) -> str:
    """The device model of a polarity, nmos or pmos."""
    return MODELS[polarity]

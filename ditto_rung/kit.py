"""Kit facts."""

from __future__ import annotations

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import files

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
    "ngspice_folder",
    "corner_library",
    "osdi_models",
    "tech_file",
    "layer_file",
    "deck_rule_file",
    "tech_lef",
    "lef_layers",
    "region",
    "routing_layers",
    "rule",
    "deck_rule",
    "layer",
    "limits",
    "model",
    "Dielectric",
    "Conductor",
    "Via",
    "Stack",
    "parasitic_file",
    "stack",
    "ResistorSheet",
    "resistor_sheet",
]


class KitError(Exception):
    """The kit or one of its files is missing, unreadable or lacks a fact."""


NAME = "ihp-sg13g2"

# Name the devices by model, and their PCells in the SG13_dev library
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PCELL_LIBRARY = "SG13_dev"

# Name the kit's ngspice corner libraries and the compiled models that they need
CORNER_LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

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


def ngspice_folder() -> Path:
    """The kit's ngspice folder, with the corner libraries under models/ and OSDI under osdi/."""
    return root() / "libs.tech" / "ngspice"


def corner_library(kind: str) -> Path:
    """The corner library of one kind of device: mos, res or cap."""
    if kind not in CORNER_LIBRARIES:
        raise KitError(f"no corner library of kind {kind} (known: {', '.join(CORNER_LIBRARIES)})")
    path = ngspice_folder() / "models" / CORNER_LIBRARIES[kind]
    if not path.is_file():
        raise KitError(f"{path}: the kit's {kind} corner library is missing")
    return path


def osdi_models() -> list[Path]:
    """The compiled device models that the corner libraries use."""
    paths = [ngspice_folder() / "osdi" / name for name in OSDI_MODELS]
    for path in paths:
        if not path.is_file():
            raise KitError(f"{path}: the kit's compiled model is missing")
    return paths


def tech_file() -> Path:
    """The tech file of the SG13_dev PCell library."""
    return klayout_folder() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def layer_file() -> Path:
    """The kit's KLayout layer properties."""
    return klayout_folder() / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def _json_table(path: str, key: str, what: str, kind: str) -> dict:
    """The table under one key of a JSON file of the kit."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as e:
        raise KitError(f"{path}: cannot read {what}: {e.strerror or e}") from None
    try:
        table = json.loads(text)[key]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise KitError(f"{path}: not {kind} with {key} ({e})") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: {key} is not a table")
    return table


def _tech_parameters(path: str) -> dict:
    return _json_table(path, "techParams", "the kit's tech file", "a PCell tech file")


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
    files.note(path)
    parameters = _tech_parameters(path)
    if name not in parameters:
        raise KitError(f"{path}: the kit's tech file has no rule named {name}")
    return _micrometres(parameters[name], name, path)


def deck_rule_file() -> Path:
    """The rule values that the kit's KLayout DRC deck loads, whose values win over any other file's."""
    return klayout_folder() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def _deck_rules(path: str) -> dict:
    return _json_table(path, "drc_rules", "the DRC deck's rule values", "a DRC rule file")


def deck_rule(name: str, path: Path | str | None = None) -> float:
    """A rule value of the KLayout DRC deck's JSON, by its name there (e.g. TM2_bR), in um.

    Take a value from here only where the PCell tech file, which rule() reads, lacks it.
    """
    path = str(path or deck_rule_file())
    files.note(path)
    rules = _deck_rules(path)
    if name not in rules:
        raise KitError(f"{path}: the kit's DRC rule values have no rule named {name}")
    return _micrometres(rules[name], name, path)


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
    files.note(path)
    key = f"{name}.{purpose}"
    layers = _layers(path)
    if key not in layers:
        raise KitError(f"{path}: the kit's layer properties have no layer {key}")
    return layers[key]


def region(layout, cell, name: str, purpose: str = "drawing"):
    """The merged shapes of one kit layer in a cell and every cell under it, in the cell's coordinates."""
    import klayout.db as db

    index = layout.find_layer(*layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tech_lef() -> Path:
    """The kit's technology LEF, the one *_tech.lef under libs.ref."""
    found = sorted(root().glob("libs.ref/*/lef/*_tech.lef"))
    if len(found) != 1:
        where = root() / "libs.ref" / "*" / "lef"
        raise KitError(f"{where}: expected one technology LEF, found {len(found)}")
    return found[0]


@lru_cache(maxsize=None)
def _lef_layers(path: str) -> tuple[tuple[str, str], ...]:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read the kit's technology LEF: {getattr(e, 'strerror', None) or e}") from None

    # Read each top-level LAYER block, whose name line has no semicolon unlike a via's LAYER line
    found: list[tuple[str, str]] = []
    name, kind = None, None
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if name is None and len(words) == 2 and words[0] == "LAYER":
            name, kind = words[1], None
        elif name is not None and len(words) >= 2 and words[0] == "TYPE":
            kind = words[1].rstrip(";")
        elif name is not None and words == ["END", name]:
            if kind is None:
                raise KitError(f"{path}: layer {name} of the technology LEF has no TYPE")
            found.append((name, kind))
            name = None
    if not any(kind == "ROUTING" for _, kind in found):
        raise KitError(f"{path}: the technology LEF names no routing layer")
    return tuple(found)


def lef_layers(path: Path | str | None = None) -> tuple[tuple[str, str], ...]:
    """Name and TYPE of each layer of the technology LEF, bottom up, e.g. ("Via1", "CUT")."""
    path = str(path or tech_lef())
    files.note(path)
    return _lef_layers(path)


def routing_layers(path: Path | str | None = None) -> list[str]:
    """The routing metals of the technology LEF, bottom up."""
    return [name for name, kind in lef_layers(path) if kind == "ROUTING"]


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


@dataclass(frozen=True)
class ResistorSheet:
    """The rppd figures that the PCell computes its resistance from."""

    sheet_ohm: float  # per square of the body
    end_ohm_um: float  # each end, times the width in um
    width_delta_um: float  # electrical width over the drawn one
    length_min_um: float
    width_min_um: float


def resistor_sheet(path: Path | str | None = None) -> ResistorSheet:
    """The rppd sheet and end resistance as the SG13G2 PCell reads them from the tech file."""
    # Read the end resistance in ohm m, which the file gives without a unit suffix
    end = rule("rppd_rzspec", path) * 1e6
    sheet = ResistorSheet(rule("rppdG2_rspec", path), end, rule("rppdG2_lwd", path),
                          rule("rppd_minL", path), rule("rppd_minW", path))
    if not (sheet.sheet_ohm > 0 and sheet.end_ohm_um >= 0 and sheet.length_min_um > 0):
        raise KitError(f"{path or tech_file()}: the rppd sheet figures are not positive: {sheet}")
    return sheet


def model(polarity: str) -> str:
    """The device model of a polarity, nmos or pmos."""
    return MODELS[polarity]


def parasitic_file() -> Path:
    """The kit's parasitic layer stack (ITF), the typical one and the only one that it ships."""
    return root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


@dataclass(frozen=True)
class Dielectric:
    """A dielectric layer of the parasitic stack, its bottom in um above the base of the stack."""

    name: str
    thickness: float
    permittivity: float
    bottom: float


@dataclass(frozen=True)
class Conductor:
    """A conductor of the parasitic stack, lengths in um and sheet resistance in ohm per square.

    permittivity_below is the relative permittivity of the dielectrics under the conductor taken
    in series, its bottom over the sum of thickness over permittivity.
    """

    name: str
    thickness: float
    sheet_resistance: float
    bottom: float
    permittivity_below: float


@dataclass(frozen=True)
class Via:
    """A via of the parasitic stack between two conductors, with its cut area in um^2 and ohm per cut."""

    name: str
    lower: str
    upper: str
    area: float
    resistance: float


@dataclass(frozen=True)
class Stack:
    """The parasitic layer stack of an ITF file, dielectrics bottom up and conductors and vias by name."""

    path: Path
    dielectrics: tuple[Dielectric, ...]
    conductors: dict[str, Conductor]
    vias: dict[str, Via]

    def conductor(self, name: str) -> Conductor:
        """A conductor by its ITF name, e.g. Metal2."""
        if name not in self.conductors:
            raise KitError(f"{self.path}: the kit's parasitic file has no conductor {name}")
        return self.conductors[name]

    def via(self, name: str) -> Via:
        """A via by its ITF name, e.g. Via1."""
        if name not in self.vias:
            raise KitError(f"{self.path}: the kit's parasitic file has no via {name}")
        return self.vias[name]

    def via_between(self, lower: str, upper: str) -> Via:
        """The one via that joins two conductors, named in either order."""
        # Check both names first, so that a misspelt layer is reported as such
        self.conductor(lower)
        self.conductor(upper)

        # Find the via
        found = [via for via in self.vias.values() if {via.lower, via.upper} == {lower, upper}]
        if not found:
            raise KitError(f"{self.path}: the kit's parasitic file has no via between {lower} and {upper}")
        if len(found) > 1:
            names = " ".join(via.name for via in found)
            raise KitError(f"{self.path}: the kit's parasitic file has {len(found)} vias between "
                           f"{lower} and {upper}: {names}")
        return found[0]


# Match the ITF lines that the reader accepts, and the keys that each kind of layer needs
_ITF_TECHNOLOGY = re.compile(r"\s*TECHNOLOGY\s*=\s*\S+\s*")
_ITF_LAYER = re.compile(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+([^\s{}=]+)\s*\{([^{}]*)\}\s*")
_ITF_SETTINGS = re.compile(r"\s*(?:\w+\s*=\s*[^\s{}=]+\s*)*")
_ITF_SETTING = re.compile(r"(\w+)\s*=\s*([^\s{}=]+)")
_ITF_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_ITF_KEYS = {
    "DIELECTRIC": ("THICKNESS", "ER"),
    "CONDUCTOR": ("THICKNESS", "RPSQ"),
    "VIA": ("FROM", "TO", "AREA", "RPV"),
}


def _itf_number(settings: dict[str, str], key: str, layer_name: str, where: str) -> float:
    """A finite positive number of an ITF layer; float() alone would take nan, inf and 1_0."""
    text = settings[key]
    value = float(text) if _ITF_NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{where}: {key} of {layer_name} is not a positive number: {text!r}")
    return value


@lru_cache(maxsize=None)
def _stack(path: str) -> Stack:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: cannot read the kit's parasitic file: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read the kit's parasitic file: {getattr(e, 'strerror', None) or e}") from None

    # Read the layers in file order, top first, and the vias
    layers: list[tuple[int, str, str, float, float]] = []
    vias: list[tuple[int, Via]] = []
    lines_of: dict[tuple[str, str], int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"

        # Skip blanks, comments and the technology name
        if not line.strip() or line.lstrip().startswith("$") or _ITF_TECHNOLOGY.fullmatch(line):
            continue

        # Split the layer line into its kind, name and settings
        match = _ITF_LAYER.fullmatch(line)
        if match is None or not _ITF_SETTINGS.fullmatch(match[3]):
            raise KitError(f"{where}: not an ITF layer line: {line.strip()!r}")
        kind, name = match[1], match[2]
        layer_name = f"{kind.lower()} {name}"
        settings: dict[str, str] = {}
        for key, value in _ITF_SETTING.findall(match[3]):
            if key in settings:
                raise KitError(f"{where}: {layer_name} gives {key} twice")
            settings[key] = value
        for key in _ITF_KEYS[kind]:
            if key not in settings:
                raise KitError(f"{where}: {layer_name} has no {key}")

        # Refuse a repeated conductor or via; dielectrics are positional and may repeat
        if kind != "DIELECTRIC":
            if (kind, name) in lines_of:
                raise KitError(f"{where}: {layer_name} is listed again (first on line {lines_of[kind, name]})")
            lines_of[kind, name] = number

        # Keep the numbers
        if kind == "VIA":
            area = _itf_number(settings, "AREA", layer_name, where)
            resistance = _itf_number(settings, "RPV", layer_name, where)
            vias.append((number, Via(name, settings["FROM"], settings["TO"], area, resistance)))
        else:
            thickness = _itf_number(settings, "THICKNESS", layer_name, where)
            value = _itf_number(settings, "ER" if kind == "DIELECTRIC" else "RPSQ", layer_name, where)
            layers.append((number, kind, name, thickness, value))
    if not any(kind == "CONDUCTOR" for _, kind, *_ in layers):
        raise KitError(f"{path}: the kit's parasitic file names no conductor")

    # Walk the layers bottom up; a conductor sits on the dielectric below it and adds no height
    height = 0.0
    thickness_over_permittivity = 0.0
    dielectrics: list[Dielectric] = []
    conductors: dict[str, Conductor] = {}
    for number, kind, name, thickness, value in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, thickness, value, height))
            height += thickness
            thickness_over_permittivity += thickness / value
        elif not dielectrics:
            raise KitError(f"{path}:{number}: conductor {name} has no dielectric below it")
        else:
            permittivity = height / thickness_over_permittivity
            conductors[name] = Conductor(name, thickness, value, height, permittivity)

    # Check that each via joins two conductors of the file
    for number, via in vias:
        for end in (via.lower, via.upper):
            if end not in conductors:
                raise KitError(f"{path}:{number}: via {via.name} joins {end}, which is no conductor of the file")
    return Stack(Path(path), tuple(dielectrics), conductors, {via.name: via for _, via in vias})


def stack(path: Path | str | None = None) -> Stack:
    """The parasitic layer stack of the kit's ITF, with heights in um above the base of its lowest dielectric."""
    path = str(path or parasitic_file())
    files.note(path)
    return _stack(path)

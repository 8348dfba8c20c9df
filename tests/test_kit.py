"""Kit fact tests."""

import json
import re

import pytest

from ditto_rung import kit


def drc_deck_value(name):
    """A rule value as the kit's DRC deck loads it, from its default rule table."""
    table = kit.klayout_folder() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return float(json.loads(table.read_text())["drc_rules"][name])


def drc_deck_comment(name, deck):
    """The figure that a rule's comment in the DRC deck states, e.g. 0.19 for V1.a."""
    text = (kit.klayout_folder() / "tech" / "drc" / "rule_decks" / deck).read_text()
    match = re.search(rf"# Rule {re.escape(name)}: [^\n]* is ([0-9.]+) ?µm", text)
    assert match, f"no comment for rule {name} in {deck}"
    return float(match.group(1))


def test_rule_matches_the_drc_deck():
    # Compare Via1 size and space from the PCell tech file with the DRC deck
    assert kit.rule("V1_a") == drc_deck_value("V1_a") == drc_deck_comment("V1.a", "beol/5_19_via1.drc")
    assert kit.rule("V1_b") == drc_deck_value("V1_b")
    assert kit.rule("V1_a") == 0.19
    print(f"kit: V1_a = {kit.rule('V1_a')} um in the PCell tech file, the DRC deck's table and its comment")


def test_missing_rule_fails():
    with pytest.raises(kit.KitError, match="the kit's tech file has no rule named V1_zz"):
        kit.rule("V1_zz")
    print("kit: an unknown rule name fails with a message")


def test_layers_by_name():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal4", "text") == (50, 25)
    with pytest.raises(kit.KitError, match="no layer Metal9.drawing"):
        kit.layer("Metal9")
    print("kit: layers read by name from the kit's layer properties, and an unknown one fails")


def test_device_limits():
    limits = kit.limits("sg13_lv_nmos")
    assert (limits.finger_width_min, limits.length_min, limits.fingers_max) == (0.15, 0.13, 100)
    with pytest.raises(kit.KitError, match="nfet_01v8 is not a device of ihp-sg13g2"):
        kit.limits("nfet_01v8")
    print(f"kit: sg13_lv_nmos PCell limits {limits}")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(kit.KitError, match="kit is not installed under PDK_ROOT"):
        kit.root()
    print("kit: an unset PDK_ROOT and a missing kit each fail")


def test_routing_layers_of_the_tech_lef():
    assert kit.tech_lef().name == "sg13g2_tech.lef"
    assert kit.routing_layers() == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert ("TopVia1", "CUT") in kit.lef_layers()
    print(f"kit: routing layers {' '.join(kit.routing_layers())} read from {kit.tech_lef().name}")


# Read each kind of kit file through its own reader
READERS = {
    "tech file": ("tech.json", lambda path: kit.rule("V1_a", path)),
    "layer file": ("layers.lyp", lambda path: kit.layer("Metal1", path=path)),
    "technology LEF": ("tech.lef", kit.routing_layers),
}


@pytest.mark.parametrize("kind,content,message", [
    ("tech file", None, "cannot read the kit's tech file"),
    ("tech file", "", "not a PCell tech file"),
    ("tech file", '{"techParams": {"V1_a": "0.1x9"}}', "rule V1_a is not a number"),
    ("tech file", '{"techParams": {"V1_a": true}}', "rule V1_a is not a number"),
    ("tech file", '{"other": {}}', "not a PCell tech file"),
    ("layer file", None, "cannot read the kit's layer properties"),
    ("layer file", "<layer-properties>", "not a layer properties file"),
    ("layer file", "<layer-properties></layer-properties>", "name no layers"),
    ("technology LEF", None, "cannot read the kit's technology LEF"),
    ("technology LEF", "LAYER Via1\n  TYPE CUT ;\nEND Via1\n", "names no routing layer"),
    ("technology LEF", "LAYER Metal1\n  WIDTH 0.16 ;\nEND Metal1\n",
     "layer Metal1 of the technology LEF has no TYPE"),
], ids=["tech missing", "tech empty", "tech garbled", "tech boolean", "tech no table",
        "layers missing", "layers garbled", "layers empty",
        "lef missing", "lef no routing", "lef no type"])
def test_bad_kit_file_fails(tmp_path, kind, content, message):
    name, reader = READERS[kind]
    path = tmp_path / name
    if content is not None:
        path.write_text(content)
    with pytest.raises(kit.KitError, match=message):
        reader(path)
    print(f"kit: a {'missing' if content is None else 'bad'} {kind} fails: {message}")

"""Parasitic stack tests."""

import re
from pathlib import Path

import pytest

from ditto_rung import kit

TWO_METAL = Path(__file__).resolve().parent / "cases" / "stack" / "two_metal.itf"


def close(value, expected):
    return abs(value - expected) <= 1e-9


def test_kit_stack():
    print("stack: reading the kit's ITF", flush=True)
    stack = kit.stack()
    assert stack.path == kit.parasitic_file()
    assert stack is kit.stack(kit.parasitic_file())

    # Check a metal, its via and the gate contact
    metal2 = stack.conductor("Metal2")
    assert metal2.sheet_resistance == 0.088
    via1 = stack.via("Via1")
    assert (via1.lower, via1.upper, via1.area, via1.resistance) == ("Metal1", "Metal2", 0.0361, 9.0)
    assert stack.via_between("Metal1", "Metal2") == via1
    assert stack.via("Cont").lower == "GatPoly"

    # Sum Trench, fox, nitride, dummyOx and ox1 as the file gives them
    below = [(0.4, 8.85), (0.4, 3.95), (0.04, 6.5), (0.64, 4.1), (0.92, 4.1)]
    height = sum(thickness for thickness, _ in below)
    permittivity = height / sum(thickness / er for thickness, er in below)
    assert close(metal2.bottom, height)
    assert close(metal2.permittivity_below, permittivity)
    print(f"stack: Metal2 {metal2.sheet_resistance} ohm/sq, {metal2.bottom:.3f} um up over "
          f"er {metal2.permittivity_below:.4f}, Via1 {via1.resistance} ohm per {via1.area} um^2 cut", flush=True)


def test_kit_stack_keeps_both_top_oxides():
    stack = kit.stack()
    names = [dielectric.name for dielectric in stack.dielectrics]
    assert names[0] == "Trench" and names[-1] == "air"
    assert names.count("oxTopMetal2") == 2

    # Stack both oxTopMetal2 lines above TopMetal2, which sits on oxTopMetal1
    under_top_metal2 = 0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8
    assert close(stack.conductor("TopMetal2").bottom, under_top_metal2)
    assert close(stack.dielectrics[-1].bottom, under_top_metal2 + 1.5 + 1.5 + 0.4)

    # List the metals bottom up as the technology LEF does
    metals = [name for name in stack.conductors if name not in ("Activ", "GatPoly")]
    assert metals == kit.routing_layers()
    print(f"stack: {len(names)} dielectrics with oxTopMetal2 twice, TopMetal2 {under_top_metal2:.2f} um up, "
          f"metals {' '.join(metals)}", flush=True)


def test_two_metal_heights():
    stack = kit.stack(TWO_METAL)
    assert [dielectric.name for dielectric in stack.dielectrics] == [
        "field", "premetal", "interlayer", "passivation", "air"]
    assert [dielectric.bottom for dielectric in stack.dielectrics] == pytest.approx([0.0, 0.5, 1.3, 2.3, 2.8])
    assert list(stack.conductors) == ["poly", "metal1", "metal2"]

    # Work out each bottom and its series permittivity
    expected = {
        "poly": (0.5, 2.5),
        "metal1": (0.5 + 0.8, 1.3 / (0.5 / 2.5 + 0.8 / 4.0)),
        "metal2": (0.5 + 0.8 + 1.0, 2.3 / (0.5 / 2.5 + 0.8 / 4.0 + 1.0 / 4.0)),
    }
    assert close(expected["metal1"][1], 3.25)
    for name, (bottom, permittivity) in expected.items():
        conductor = stack.conductor(name)
        assert close(conductor.bottom, bottom), name
        assert close(conductor.permittivity_below, permittivity), name

    # Check the values that the case file gives
    metal2 = stack.conductor("metal2")
    assert (metal2.thickness, metal2.sheet_resistance) == (0.5, 0.05)
    assert stack.via_between("metal2", "metal1") == kit.Via("via1", "metal1", "metal2", 0.04, 5.0)
    assert stack.via("contact").resistance == 20.0
    print(f"stack: {TWO_METAL.name} metal2 {metal2.bottom:.2f} um up over er {metal2.permittivity_below:.4f}",
          flush=True)


def test_unknown_layer_fails():
    stack = kit.stack(TWO_METAL)
    with pytest.raises(kit.KitError, match=f"{re.escape(str(TWO_METAL))}: the kit's parasitic file "
                                           "has no conductor Metal9"):
        stack.conductor("Metal9")
    with pytest.raises(kit.KitError, match="the kit's parasitic file has no via via9"):
        stack.via("via9")
    with pytest.raises(kit.KitError, match="the kit's parasitic file has no conductor Metal9"):
        stack.via_between("metal1", "Metal9")
    with pytest.raises(kit.KitError, match="the kit's parasitic file has no via between poly and metal2"):
        stack.via_between("poly", "metal2")
    print("stack: an unknown conductor or via, and two conductors with no via between, each fail", flush=True)


FIELD_LINE = "DIELECTRIC field        {THICKNESS=0.5  ER=2.5}\n"


@pytest.mark.parametrize("content,edit,message", [
    (None, None, ": cannot read the kit's parasitic file: no such file"),
    ("", None, ": the kit's parasitic file names no conductor"),
    ("$ no layers\n\n   $ only comments\nTECHNOLOGY = none\n", None,
     ": the kit's parasitic file names no conductor"),
    (TWO_METAL, ("RPSQ=0.1}", "RPSQ=0.08x}"), ":8: RPSQ of conductor metal1 is not a positive number: '0.08x'"),
    (TWO_METAL, ("THICKNESS=0.8 ", "THICKNESS=0 "), ":9: THICKNESS of dielectric premetal is not a positive number"),
    (TWO_METAL, ("ER=2.5", "ER=nan"), ":12: ER of dielectric field is not a positive number: 'nan'"),
    (TWO_METAL, ("AREA=0.04", ""), ":15: via via1 has no AREA"),
    (TWO_METAL, ("\tER=4.0", ""), ":7: dielectric interlayer has no ER"),
    (TWO_METAL, ("RPV=5}", "RPV=5 RPV=6}"), ":15: via via1 gives RPV twice"),
    (TWO_METAL, ("{THICKNESS=0.4  RPSQ=0.1}", "THICKNESS=0.4  RPSQ=0.1"), ":8: not an ITF layer line"),
    (TWO_METAL, ("DIELECTRIC premetal", "OXIDE premetal"), ":9: not an ITF layer line"),
    (TWO_METAL, ("RPSQ=0.05}", "RPSQ 0.05}"), ":6: not an ITF layer line"),
    (TWO_METAL, ("TO=metal2", "TO=metal3"), ":15: via via1 joins metal3, which is no conductor of the file"),
    (TWO_METAL, ("CONDUCTOR  poly", "CONDUCTOR  metal1"), ":10: conductor metal1 is listed again (first on line 8)"),
    (TWO_METAL, ("VIA contact", "VIA via1"), ":15: via via1 is listed again (first on line 14)"),
    (TWO_METAL, (FIELD_LINE, ""), ":10: conductor poly has no dielectric below it"),
], ids=["missing", "empty", "comments only", "garbled number", "zero thickness", "nan permittivity",
        "no area", "no permittivity", "repeated key", "no braces", "unknown keyword", "no equals",
        "via to unknown conductor", "repeated conductor", "repeated via", "no dielectric below"])
def test_bad_parasitic_file_fails(tmp_path, content, edit, message):
    path = tmp_path / "stack.itf"

    # Write the case, or an edit of the two-metal case
    if isinstance(content, Path):
        text = content.read_text()
        assert text.count(edit[0]) == 1, edit[0]
        path.write_text(text.replace(edit[0], edit[1]))
    elif content is not None:
        path.write_text(content)

    with pytest.raises(kit.KitError, match=re.escape(f"{path}{message}")):
        kit.stack(path)
    print(f"stack: a {'missing' if content is None else 'bad'} parasitic file fails: {path.name}{message}",
          flush=True)

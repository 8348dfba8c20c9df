"""Netlister tests."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from ditto_rung import corners, kit, sweep
from designs import POLARITY, variant
from ditto_rung.cli import main

KIT_MODELS = kit.MODELS
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rung_dac8.limits.toml"


def snapshot(folder: Path) -> dict[str, bytes]:
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir()) if p.is_file()}


def parse_value_um(text: str) -> float:
    match = re.fullmatch(r"(\d+(?:\.\d{1,6})?)u", text)
    assert match, f"size {text!r} is not a plain number in um"
    assert not (match.group(1).endswith("0") and "." in match.group(1)), f"trailing zero in {text!r}"
    return float(match.group(1))


def parse_spice(text: str) -> dict:
    """Name, ports, instances, comments and header of one subcircuit, read apart from the tool."""
    # Join continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subcircuit = None
    ended = False
    instances: dict[str, dict] = {}
    order: list[str] = []
    comments: list[str] = []
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue

        # Collect comments
        if stripped.startswith("*"):
            comments.append(stripped)
            continue

        # Open and close the subcircuit
        tokens = stripped.split()
        head = tokens[0].lower()
        if head == ".subckt":
            assert subcircuit is None, "more than one .subckt"
            subcircuit = {"name": tokens[1], "ports": tokens[2:]}
            continue
        if head == ".ends":
            assert subcircuit is not None and not ended
            assert tokens[1:] == [subcircuit["name"]], f".ends names {tokens[1:]}"
            ended = True
            continue

        # Accept only X instances of the form X d g s b model w= l= ng=
        assert subcircuit is not None and not ended, f"line outside the subcircuit: {stripped}"
        assert not head.startswith("."), f"control line in the subcircuit: {stripped}"
        assert head.startswith("x"), f"element other than an X instance: {stripped}"
        assert not any(t.lower().startswith("m=") for t in tokens), f"m= in {stripped}"
        nets, model, values = tokens[1:5], tokens[5], tokens[6:]
        assert len(tokens) == 9, f"expected X d g s b model w= l= ng=: {stripped}"
        parameters = dict(p.split("=", 1) for p in values)
        assert sorted(parameters) == ["l", "ng", "w"], f"parameters of {stripped}"

        # Record the instance
        name = tokens[0][1:]
        assert name not in instances, f"instance {name} twice"
        instances[name] = {
            "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3], "model": model,
            "w": parse_value_um(parameters["w"]), "l": parse_value_um(parameters["l"]),
            "ng": int(parameters["ng"]), "line": stripped,
        }
        order.append(name)

    assert subcircuit is not None and ended, "no complete subcircuit"
    return {**subcircuit, "instances": instances, "order": order, "comments": comments,
            "header": text.splitlines()[0]}


def build(folder: Path, polarity="nmos", bits=8, rows=1, dummies_per_end=2, **more):
    # Write a design variant, with the lines that its polarity changes
    folder.mkdir(parents=True, exist_ok=True)
    edits = {**POLARITY[polarity], "bits": bits, "rows": rows, "dummies_per_end": dummies_per_end, **more}
    source = variant(folder, **edits)

    # Size and netlist it
    report_path = folder / "build" / "ladder.json"
    spice = folder / "build" / "ladder.spice"
    assert main(["size", str(source), "-o", str(report_path)]) == 0
    assert main(["netlist", str(report_path), "-o", str(spice)]) == 0

    report = json.loads(report_path.read_text())
    text = spice.read_text()
    return report, text, parse_spice(text), report_path, spice


def node(i: int) -> str:
    return "iref" if i == 1 else f"n{i}"


def nets_of(instances: dict) -> dict[str, set[tuple[str, str]]]:
    nets: dict[str, set[tuple[str, str]]] = {}
    for name, instance in instances.items():
        for t in "dgsb":
            nets.setdefault(instance[t], set()).add((name, t))
    return nets


def drive(instances: dict, net: str, inputs: dict[str, int], polarity: str) -> str:
    """The net (vg or a rail) that the driver chain connects `net` to, for input levels."""
    # Take an input port at 1 as vdd and at 0 as vss
    if net in inputs:
        return "vdd" if inputs[net] else "vss"

    # Find the inverter that drives the net
    pair = [x for x in instances.values() if x["d"] == net]
    assert len(pair) == 2, f"{net} is not the output of one inverter: {pair}"
    assert pair[0]["g"] == pair[1]["g"]

    # Follow its input. Count vg as a logic 1 for NMOS units, where it sits well
    # above vss, and as a logic 0 for PMOS units, where it is at vss.
    level = drive(instances, pair[0]["g"], inputs, polarity)
    high = level == "vdd" or (level == "vg" and polarity == "nmos")
    on = next(x for x in pair if x["model"] == (KIT_MODELS["nmos"] if high else KIT_MODELS["pmos"]))
    return on["s"]


# Variants: polarity, bits, rows, dummies_per_end
VARIANTS = [
    ("nmos", 8, 1, 2),
    ("pmos", 8, 1, 2),
    ("nmos", 2, 1, 1),
    ("pmos", 12, 1, 0),
]


@pytest.fixture(scope="module", params=VARIANTS, ids=[f"{p}{b}b{r}r{d}d" for p, b, r, d in VARIANTS])
def built(request, tmp_path_factory):
    polarity, bits, rows, dummies_per_end = request.param
    folder = tmp_path_factory.mktemp(f"{polarity}{bits}")
    report, text, parsed, _, _ = build(folder, polarity, bits, rows, dummies_per_end)
    return {"polarity": polarity, "bits": bits, "rows": rows, "dummies_per_end": dummies_per_end,
            "report": report, "text": text, "parsed": parsed}


def test_counts_ports_and_format(built):
    polarity, n = built["polarity"], built["bits"]
    parsed, report = built["parsed"], built["report"]
    instances = parsed["instances"]

    # Check the name, ports and header
    assert parsed["name"] == report["cell"] == "rung_ladder8"
    assert parsed["ports"] == (["iref", "iout", "ioutb", "vg"] + [f"d{k}" for k in range(n)]
                               + ["vdd", "vss"])
    assert parsed["header"].startswith(f"* rung_ladder8, generated by ditto-rung netlist from ")
    assert parsed["header"].endswith("; do not edit")

    # Count the devices
    units = [k for k in instances if re.fullmatch(r"(series|leg|out|outb)\d+|term", k)]
    dummies = [k for k in instances if re.fullmatch(r"dummy\d+", k)]
    drivers = [k for k in instances if re.fullmatch(r"(first|second)\d+_[pn]", k)]
    assert len(units) == 4 * n + 1
    assert len(dummies) == 2 * built["dummies_per_end"] * built["rows"]
    assert len(drivers) == 4 * n
    assert len(instances) == len(units) + len(dummies) + len(drivers)
    assert len(instances) == len(report["devices"])

    # Check the group labels and their order
    labels = ["* series units", "* legs", "* switches", "* termination", "* dummies", "* drivers"]
    if not dummies:
        labels.remove("* dummies")
    assert [c for c in parsed["comments"] if c in labels] == labels

    # Check the sizes
    unit_model = KIT_MODELS[polarity]
    for k in units + dummies:
        x = instances[k]
        assert (x["model"], x["w"], x["l"], x["ng"]) == (
            unit_model, report["unit"]["w_um"], report["unit"]["l_um"],
            report["unit"]["fingers"]), k
    for k in drivers:
        x = instances[k]
        kind = "pmos" if k.endswith("_p") else "nmos"
        size = report["driver"][kind]
        assert (x["model"], x["w"], x["l"], x["ng"]) == (
            KIT_MODELS[kind], size["w_um"], size["l_um"], 1)

    # Reject m= and control lines
    code = [line for line in built["text"].lower().splitlines() if not line.startswith("*")]
    assert not any(re.search(r"(^|\s)m\s*=", line) for line in code)
    for bad in (".include", ".lib", ".param", ".model", ".option"):
        assert bad not in built["text"].lower()

    print(f"netlist {polarity} {n} bits: {len(units)} units, {len(dummies)} dummies, "
          f"{len(drivers)} driver devices, ports in order")


def test_r2r_topology(built):
    polarity, n = built["polarity"], built["bits"]
    instances = built["parsed"]["instances"]
    nets = nets_of(instances)
    rail = "vss" if polarity == "nmos" else "vdd"

    # Check each bit cell
    for i in range(1, n + 1):
        next_node = node(i + 1) if i < n else "nterm"
        series, leg = instances[f"series{i}"], instances[f"leg{i}"]
        out, outb = instances[f"out{i}"], instances[f"outb{i}"]
        assert (series["d"], series["g"], series["s"]) == (node(i), "vg", next_node)
        assert (leg["d"], leg["g"], leg["s"]) == (node(i), "vg", f"a{i}")
        assert (out["d"], out["s"]) == (f"a{i}", "iout")
        assert (outb["d"], outb["s"]) == (f"a{i}", "ioutb")

        # Check that node i holds only the series units on either side and the leg
        want = {(f"series{i}", "d"), (f"leg{i}", "d")}
        if i > 1:
            want.add((f"series{i - 1}", "s"))
        assert nets[node(i)] == want, (node(i), nets[node(i)])
        assert nets[f"a{i}"] == {(f"leg{i}", "s"), (f"out{i}", "d"), (f"outb{i}", "d")}

    # Check the termination and the outputs
    term = instances["term"]
    assert (term["d"], term["g"], term["s"]) == ("nterm", "vg", "ioutb")
    assert nets["nterm"] == {(f"series{n}", "s"), ("term", "d")}
    assert nets["iout"] == {(f"out{i}", "s") for i in range(1, n + 1)}
    assert nets["ioutb"] == {(f"outb{i}", "s") for i in range(1, n + 1)} | {("term", "s")}

    # Check the gates on vg, and the bulks and dummies on the off rail
    for k, x in instances.items():
        if re.fullmatch(r"(series|leg)\d+|term", k):
            assert x["g"] == "vg", k
        if re.fullmatch(r"(series|leg|out|outb)\d+|term", k):
            assert x["b"] == rail, k
        if k.startswith("dummy"):
            assert (x["d"], x["g"], x["s"], x["b"]) == (rail,) * 4, k
        if k.startswith(("first", "second")):
            assert x["b"] == ("vdd" if x["model"] == KIT_MODELS["pmos"] else "vss"), k

    print(f"netlist {polarity} {n} bits: R-2R chain iref..n{n} -> nterm -> ioutb, legs to a1..a{n}, "
          f"gates on vg, bulks on {rail}")


def test_switch_gates_driven_between_vg_and_off_rail(built):
    polarity, n = built["polarity"], built["bits"]
    instances = built["parsed"]["instances"]
    rail = "vss" if polarity == "nmos" else "vdd"
    on_model = KIT_MODELS["pmos"] if polarity == "nmos" else KIT_MODELS["nmos"]

    # Check that each switch gate is an inverter output between vg and the off rail
    switch_gates = set()
    for i in range(1, n + 1):
        for switch in (f"out{i}", f"outb{i}"):
            gate = instances[switch]["g"]
            assert gate not in built["parsed"]["ports"]
            switch_gates.add(gate)
            drivers = [x for x in instances.values() if x["d"] == gate]
            assert len(drivers) == 2, (switch, gate)
            models = sorted(x["model"] for x in drivers)
            assert models == [KIT_MODELS["nmos"], KIT_MODELS["pmos"]], (switch, models)
            assert drivers[0]["g"] == drivers[1]["g"], f"{gate}: not one inverter"
            on = next(x for x in drivers if x["model"] == on_model)
            off = next(x for x in drivers if x["model"] != on_model)
            assert on["s"] == "vg", (switch, on["line"])
            assert off["s"] == rail, (switch, off["line"])

    # Check that every driver device drives a switch gate
    for k, x in instances.items():
        if k.startswith(("first", "second")):
            assert x["d"] in switch_gates, k

    print(f"netlist {polarity} {n} bits: {2 * n} switch gates, each an inverter output "
          f"between vg and {rail}")


def test_bit_to_input_mapping(built):
    """Cell i follows d{n-i}, so cell 1 (the MSB) follows the top input."""
    polarity, n = built["polarity"], built["bits"]
    instances = built["parsed"]["instances"]
    rail = "vss" if polarity == "nmos" else "vdd"
    inputs = [f"d{k}" for k in range(n)]

    # Set one input at a time and follow every switch gate
    for k in range(n):
        levels = {d: int(d == f"d{k}") for d in inputs}
        for i in range(1, n + 1):
            g = drive(instances, instances[f"out{i}"]["g"], levels, polarity)
            gb = drive(instances, instances[f"outb{i}"]["g"], levels, polarity)
            if i == n - k:
                # Expect the iout switch on for the set bit
                assert (g, gb) == ("vg", rail), (k, i)
            else:
                # Expect the ioutb switch on for a clear bit
                assert (g, gb) == (rail, "vg"), (k, i)

    # Set every input
    ones = {d: 1 for d in inputs}
    for i in range(1, n + 1):
        assert drive(instances, f"g{i}", ones, polarity) == "vg"
    assert instances["first1_n"]["g"] == f"d{n - 1}"

    print(f"netlist {polarity} {n} bits: cell 1 (MSB) follows d{n - 1}, cell {n} follows d0; "
          "a set bit steers to iout")


def test_both_polarities_same_connections(tmp_path):
    """The two polarities differ only in models, bulks and driver sources."""
    _, _, a, _, _ = build(tmp_path / "n", "nmos")
    _, _, b, _, _ = build(tmp_path / "p", "pmos")

    # Compare the ladder connections
    assert a["order"] == b["order"]
    for k in a["order"]:
        if k.startswith(("series", "leg", "out", "term")):
            assert (a["instances"][k]["d"], a["instances"][k]["g"], a["instances"][k]["s"]) == (
                b["instances"][k]["d"], b["instances"][k]["g"], b["instances"][k]["s"]), k

    print("netlist nmos/pmos: same ladder connections, 33 units each")


def test_netlist_faults(tmp_path, capsys):
    report, _, _, report_path, _ = build(tmp_path / "ok")
    cases = []

    # Make a missing, a garbled and a wrong-typed report
    cases.append(("missing", tmp_path / "absent.json", "cannot read the sizing report: no such file"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(report_path.read_text()[:500])
    cases.append(("garbled", garbled, "not valid JSON"))
    array = tmp_path / "array.json"
    array.write_text("[1, 2]\n")
    cases.append(("array", array, "expected a JSON object, got an array"))

    # Drop the devices
    no_devices = tmp_path / "nodev.json"
    no_devices.write_text(json.dumps({k: v for k, v in report.items() if k != "devices"}))
    cases.append(("no devices", no_devices, "devices is missing"))

    # Garble a width
    bad_width = tmp_path / "badw.json"
    edited = json.loads(report_path.read_text())
    edited["devices"][5]["w_um"] = "x"
    bad_width.write_text(json.dumps(edited))
    cases.append(("bad width", bad_width, f'devices[5] ({edited["devices"][5]["name"]}): w_um: '
                                          'expected a number, got "x"'))

    # Use a model of another kit
    bad_model = tmp_path / "badmodel.json"
    edited = json.loads(report_path.read_text())
    edited["devices"][0]["model"] = "nfet_01v8"
    bad_model.write_text(json.dumps(edited))
    cases.append(("bad model", bad_model, 'model "nfet_01v8": expected "sg13_lv_nmos"'))

    # Break a net name
    bad_net = tmp_path / "badnet.json"
    edited = json.loads(report_path.read_text())
    edited["devices"][0]["d"] = "iref x"
    bad_net.write_text(json.dumps(edited))
    cases.append(("bad net", bad_net, 'd: "iref x" is not a valid net'))

    # Add a dangling port
    dangling = tmp_path / "dangling.json"
    edited = json.loads(report_path.read_text())
    edited["ports"].append("extra")
    dangling.write_text(json.dumps(edited))
    cases.append(("extra port", dangling, "ports: expected iref iout ioutb vg d0"))

    # Leave a port unconnected
    unconnected = tmp_path / "unconnected.json"
    edited = json.loads(report_path.read_text())
    for device in edited["devices"]:
        if device["g"] == "d0":
            device["g"] = "dx"
    unconnected.write_text(json.dumps(edited))
    cases.append(("unconnected port", unconnected, 'g is "dx", where the 8-bit nmos ladder has "d0"'))

    # Use a name twice
    twice = tmp_path / "twice.json"
    edited = json.loads(report_path.read_text())
    edited["devices"][1]["name"] = edited["devices"][0]["name"]
    twice.write_text(json.dumps(edited))
    cases.append(("name twice", twice, "the name is used twice"))

    # Run each case over a previous netlist
    seen = []
    for label, source, fragment in cases:
        out = tmp_path / f"out_{label.replace(' ', '_')}" / "ladder.spice"
        out.parent.mkdir()
        out.write_text("previous netlist\n")
        before = snapshot(out.parent)
        status = main(["netlist", str(source), "-o", str(out)])
        stderr = capsys.readouterr().err
        assert status == 2, (label, stderr)
        lines = stderr.strip().splitlines()
        assert len(lines) == 1, (label, stderr)
        assert f"ditto-rung netlist: {source}: " in lines[0], (label, lines[0])
        assert fragment in lines[0], (label, fragment, lines[0])
        assert snapshot(out.parent) == before, label
        seen.append(f"netlist fault ({label}): {lines[0]}")

    print("\n".join(seen))


def test_rerun_replaces_output_atomically(tmp_path):
    _, text, _, report_path, spice = build(tmp_path)

    # Spoil the output and run again
    spice.write_text("stale\n")
    assert main(["netlist", str(report_path), "-o", str(spice)]) == 0
    assert spice.read_text() == text
    assert sorted(p.name for p in spice.parent.iterdir()) == ["ladder.json", "ladder.spice"]

    print("netlist: a rerun replaces the output and leaves no temporary file")


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_ngspice_code_steering(tmp_path, polarity):
    """Smoke test at tt: each code's share of the current in iout is about code/256."""
    # Use a small Ir that the PMOS units carry too, and leave the linearity to signoff.
    # Leave the gate-line driver out, since it cannot reach its level with so little current.
    _, _, _, report_path, spice = build(tmp_path, polarity, ir_ua=5.0, no_gate=True)

    # Sweep the schematic at tt with the project's sweep
    specification = corners.read_specification(LIMITS)
    [result] = sweep.run(report_path, spice, specification, tmp_path / "runs", ["tt"])

    # Check the sense of the currents and each code's share
    codes = [0, 64, 128, 192, 255]
    sense = 1 if polarity == "nmos" else -1
    assert sense * result.iout[255] > 0 and sense * result.ioutb[0] > 0
    shares = []
    for code in codes:
        share = result.iout[code] / (result.iout[code] + result.ioutb[code])
        shares.append(round(share, 4))
        assert abs(share - code / 256) < 0.02, (code, share)

    print(f"ngspice {polarity}: iout share at codes {codes} = {shares}")

"""Ladder code sweep."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, ngspice, runs
from .corners import Corner, Specification, SpecificationError
from .design import DesignError
from .linearity import Linearity, SweepError, measure, misses, read_sweep
from .report import load_report

__all__ = [
    "CompareError",
    "CornerResult",
    "Difference",
    "compare",
    "deck",
    "read_table",
    "run",
    "summary_line",
]

# Name the files of one run folder
DECK = "sweep.cir"
DATA = "sweep.txt"
TABLE = "linearity.csv"

# Refuse a sweep whose outputs' sum moves by more than this share of Ir across the codes.
# When its stepping fails, ngspice may settle a code on a wrong operating point through
# its transient fallback and report no error, and that code's outputs then lose current.
# Gate current adds to the sum but hardly moves with the code, since the nodes stay put.
MOVED_SHARE = 0.01

# Refuse a sweep whose outputs' mean sum misses Ir by more than this share, which no
# ladder's gate current comes near
MISSED_SHARE = 0.1

# Solve the ladder with the reference and the driver at the ends and the middle of the code range.
# Newton's method does not carry the driver's loop from one code to the next, so a sweep of the
# whole circuit sends code after code back to gmin stepping, which left the currents up to 0.2 LSB
# off at the solver's relative tolerance and one code of 256 on a wrong operating point.
OPERATING_DECK = "operating.cir"
OPERATING_LOG = "operating.log"
OPERATING_RELTOL = 1e-6
OPERATING_POINT = re.compile(r"^driven_point\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
OPERATING_SHIFT = re.compile(r"^driven_shift\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)

# Refuse an operating point whose line misses the driver's hand model by more than this, which only
# a loop settled in the wrong state comes near
LINE_MISS_V = 0.05

# Name the vectors that the deck writes after the sweep variable
COLUMNS = ("i(viout)", "i(vioutb)")


class CompareError(DesignError):
    """A sweep table to compare is missing, garbled or unlike the other."""


@dataclass(frozen=True)
class Difference:
    """The largest code-by-code difference of INL and of DNL between two sweeps of one corner, in LSB."""

    corner: str
    inl: float
    inl_code: int
    dnl: float
    dnl_code: int


@dataclass(frozen=True)
class CornerResult:
    """The measured linearity of one corner, and its currents in A."""

    corner: Corner
    linearity: Linearity
    iout: tuple[float, ...]
    ioutb: tuple[float, ...]


@dataclass(frozen=True)
class Driven:
    """The gate line and Ir that the reference and the driver make at a few codes, in V and A."""

    codes: tuple[int, ...]
    lines: tuple[float, ...]
    currents: tuple[float, ...]

    @property
    def held(self) -> tuple[float, float]:
        """The line and Ir at the middle code, which the sweep holds."""
        k = len(self.codes) // 2
        return self.lines[k], self.currents[k]

    @property
    def spread(self) -> tuple[float, float]:
        """How far the line and Ir move over the codes."""
        return max(self.lines) - min(self.lines), max(self.currents) - min(self.currents)


def _bit_source(k: int, high: float) -> str:
    """A source that drives bit k of the swept code, rounding the sweep value first."""
    return (f"Bd{k} d{k} 0 V = {high:g} * (floor((v(code) + 0.25) / {1 << k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 << k}))")


def _header(title: str, corner: Corner, netlists) -> list[str]:
    """A deck's title, the corner's model libraries, its netlists and its temperature."""
    return [
        f"* {title}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".lib {kit.corner_library('cap')} cap_{corner.cap}",
        *(f".include {Path(path).resolve()}" for path in netlists),
        f".temp {corner.temp:g}",
        "",
    ]


def deck(report: dict, netlist: str | Path, corner: Corner, held: Driven | None = None) -> str:
    """The ngspice deck of one corner's sweep over every code.

    With held, the gate line and Ir come from the reference and the driver at mid-scale, in place
    of the sizing's line and the design's Ir.
    """
    bits, cell, polarity = report["bits"], report["cell"], report["polarity"]
    ir = report["ir_ua"] * 1e-6
    hold = report["v_hold"]
    last = (1 << bits) - 1
    nets = ["0" if port == "vss" else port for port in report["ports"]]

    # Hold the gate line at the sizing's potential for this corner, or at the driver's
    if held is None:
        volts = report["gate_line"]["volts"]
        if corner.name not in volts:
            raise SpecificationError(f"the sizing report gives no gate line potential at corner {corner.name} "
                                     f"(it gives {', '.join(volts)})")
        line = volts[corner.name]
    else:
        line, ir = held.held

    # Feed Ir in the units' sense
    sources = [f"Vvg vg 0 {line:.9g}", f"Iref 0 iref {ir:.9g}" if polarity == "nmos" else f"Iref iref 0 {ir:.9g}"]

    lines = [
        *_header(f"{cell} code sweep at {corner.name}", corner, [netlist]),
        "* Supply, gate line and reference current",
        f"Vdd vdd 0 {corner.vdd:g}",
        *sources,
        "",
        "* Outputs held at v_hold",
        f"Viout iout 0 {hold:g}",
        f"Vioutb ioutb 0 {hold:g}",
        "",
        "* Code inputs from the swept code",
        "Vcode code 0 0",
        *(_bit_source(k, corner.vdd) for k in range(bits)),
        "",
        f"X1 {' '.join(nets)} {cell}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        # Shunt every node with 1 Tohm, since the extracted ladder's first operating point
        # may defeat gmin and source stepping; the shunts draw below 0.01 LSB in all
        "option rshunt=1e12",
        f"dc vcode 0 {last} 1",
        f"wrdata {DATA} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _instance(name: str, section: dict, renamed: dict[str, str] | None = None) -> str:
    """One block of the report's sections, its ports on the nets of the same names or as renamed."""
    renamed = {"vss": "0", **(renamed or {})}
    nets = [renamed.get(port, port) for port in section["ports"]]
    return f"{name} {' '.join(nets)} {section['cell']}"


def driven_codes(bits: int) -> tuple[int, int, int]:
    last = (1 << bits) - 1
    return 0, (last + 1) // 2, last


def operating_deck(report: dict, netlist: str | Path, corner: Corner, blocks: tuple[Path, Path]) -> str:
    """The deck that solves the ladder with the reference and the driver at the driven codes.

    It prints one line `driven_point CODE LINE_V IR_A` for each code.
    """
    bits, cell = report["bits"], report["cell"]
    hold = report["v_hold"]
    nets = ["0" if port == "vss" else port for port in report["ports"]]
    lines = [
        *_header(f"{cell} with its reference and gate-line driver at {corner.name}", corner, [netlist, *blocks]),
        "* Supply, pd released, and Ir read on its way into node 1",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vpd pd 0 0",
        _instance("Xreference", report["reference"], {"iref": "iref_source"}),
        "Vir iref_source iref 0",
        _instance("Xgate", report["gate"]),
        "",
        "* Outputs held at v_hold",
        f"Viout iout 0 {hold:g}",
        f"Vioutb ioutb 0 {hold:g}",
        "",
        "* Code inputs",
        *(f"Vd{k} d{k} 0 0" for k in range(bits)),
        "",
        f"X1 {' '.join(nets)} {cell}",
        "",
        ".control",
        "option rshunt=1e12",
        f"option reltol={OPERATING_RELTOL:g}",
    ]
    # Solve mid-scale first, then give the other codes as shifts from it in uV and nA, since echo
    # prints six digits; the first operating point's plot is op1
    low, middle, high = driven_codes(bits)
    for code in (middle, low, high):
        lines += [f"alter vd{k} dc = {corner.vdd if code >> k & 1 else 0:g}" for k in range(bits)]
        lines.append("op")
        if code == middle:
            lines += ["let line = v(vg)", "let ir = i(vir)", f'echo "driven_point {code} $&line $&ir"']
        else:
            lines += ["let shift_line = (v(vg) - op1.line) * 1e6", "let shift_ir = (i(vir) - op1.ir) * 1e9",
                      f'echo "driven_shift {code} $&shift_line $&shift_ir"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_operating(path: Path, bits: int) -> Driven:
    """The driven points of an operating deck's log: mid-scale, and the shifts from it at the ends."""
    text = files.read_bytes(path).decode("utf-8", errors="replace")
    points, shifts = OPERATING_POINT.findall(text), OPERATING_SHIFT.findall(text)
    low, middle, high = driven_codes(bits)
    if [int(code) for code, _, _ in points] != [middle] or [int(code) for code, _, _ in shifts] != [low, high]:
        found = [code for code, _, _ in points + shifts]
        raise SweepError(f"{path}: the log holds driven points for codes {', '.join(found) or 'none'}, "
                         f"not {middle}, {low} and {high}")
    try:
        (_, line, current), = points
        line, current = float(line), float(current)
        moved = [(float(a) * 1e-6, float(b) * 1e-9) for _, a, b in shifts]
    except ValueError:
        raise SweepError(f"{path}: a driven point is not numeric") from None
    if not all(math.isfinite(v) for v in (line, current, *(v for pair in moved for v in pair))):
        raise SweepError(f"{path}: a driven point is not finite")
    (line_low, ir_low), (line_high, ir_high) = moved
    return Driven((low, middle, high), (line + line_low, line, line + line_high),
                  (current + ir_low, current, current + ir_high))


def check_operating(report: dict, corner: str, driven: Driven, path: Path) -> None:
    """Refuse operating points that miss the hand models by more than a settled loop can."""
    hand = report["gate"]["hand"].get(corner)
    if hand is None:
        raise SpecificationError(f"the sizing report gives no hand model of the driver at corner {corner}")
    level, ir = hand["level_v"], hand["ladder_ir_ua"] * 1e-6
    for code, line, current in zip(driven.codes, driven.lines, driven.currents):
        if abs(line - level) > LINE_MISS_V:
            raise SweepError(f"{path}: the line sits at {line:.4f} V at code {code}, {(line - level) * 1e3:+.1f} mV "
                             f"from the driver's hand model, so the loop settled on a wrong point")
        if abs(current - ir) > MISSED_SHARE * ir:
            raise SweepError(f"{path}: Ir is {current * 1e6:.3f} uA at code {code}, against {ir * 1e6:.3f} uA in "
                             f"the reference's hand model, so the reference settled on a wrong point")


def _check_current(report: dict, iout, ioutb, folder: Path, ir: float) -> None:
    """Refuse a sweep whose outputs do not add up to Ir at every code."""
    sense = -1.0 if report["polarity"] == "pmos" else 1.0
    sums = [sense * (a + b) for a, b in zip(iout, ioutb)]

    # Find the code farthest from the others
    middle = (max(sums) + min(sums)) / 2
    code = max(range(len(sums)), key=lambda k: abs(sums[k] - middle))
    moved = max(sums) - min(sums)
    if moved > MOVED_SHARE * ir:
        raise SweepError(f"the outputs' sum moves by {moved * 1e6:.3f} uA across the codes, farthest at "
                         f"code {code}, so ngspice settled on a wrong operating point (see {folder / ngspice.LOG})")

    # Check the mean against Ir
    missed = sum(sums) / len(sums) - ir
    if abs(missed) > MISSED_SHARE * ir:
        raise SweepError(f"the outputs miss Ir {ir * 1e6:g} uA by {missed * 1e6:+.3f} uA on average, "
                         f"so the ladder or the bench is wrong (see {folder / ngspice.LOG})")


def _check_netlist(netlist: Path, cell: str) -> None:
    if not netlist.is_file():
        raise DesignError(f"{netlist}: the netlist to sweep is missing")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s",
                     files.read_bytes(netlist).decode("utf-8", errors="replace"), re.I | re.M):
        raise DesignError(f"{netlist}: no subcircuit {cell}")


def _run_each(program: str, corners: list[Corner], folders: dict[str, Path], name: str, texts: dict[str, str],
              spiceinit: str, what: str, read) -> dict:
    """Run one deck a corner side by side, each in its folder, and read each run with read(corner, folder).

    A failed run or reading is reported as it comes, and all of them are refused together at the end.
    """
    started, found, failures = [], {}, []
    try:
        for corner in corners:
            folder = folders[corner.name]
            (folder / name).write_text(texts[corner.name])
            (folder / ".spiceinit").write_text(spiceinit)
            print(f"sweep: {corner.name}: {what} in {folder}", flush=True)
            started.append((corner, folder, ngspice.start(program, folder, name)))
        for corner, folder, process in started:
            try:
                ngspice.finish(corner.name, folder, process)
                found[corner.name] = read(corner, folder)
            except (SweepError, ngspice.RunError) as e:
                failures.append(f"{corner.name}: {e}")
                print(f"sweep: {corner.name}: failed: {e}", flush=True)
    finally:
        # Stop any run still going on the way out
        for _, _, process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    if failures:
        raise SweepError("; ".join(failures))
    return found


def run(report_path: str | Path, netlist: str | Path, specification: Specification,
        runs_folder: str | Path, names: list[str] | None = None,
        blocks: tuple[Path, Path] | None = None) -> list[CornerResult]:
    """Sweep every code at each named corner, one ngspice process a corner, and measure each.

    blocks names the netlists of the reference and the driver. The ladder is then first solved
    with both at the driven codes, and swept with the line and Ir that they make at mid-scale.
    """
    report = load_report(report_path)
    netlist = Path(netlist)
    _check_netlist(netlist, report["cell"])
    if blocks is not None:
        if "reference" not in report or "gate" not in report:
            raise DesignError(f"{report_path}: the report holds no reference or no gate-line driver")
        blocks = (Path(blocks[0]), Path(blocks[1]))
        for path, key in zip(blocks, ("reference", "gate")):
            _check_netlist(path, report[key]["cell"])
    program = ngspice.find()

    # Pick the corners
    known = {corner.name: corner for corner in specification.corners}
    for name in names or []:
        if name not in known:
            raise SpecificationError(f"corner {name} is not in the specification "
                                     f"(known: {', '.join(known)})")
    # Run a corner named twice once, since both would share its folder
    corners = [known[name] for name in dict.fromkeys(names)] if names else list(specification.corners)

    # Write the first decks before any run starts, so that a fault leaves no ngspice running
    names = [corner.name for corner in corners]
    if blocks is not None:
        first = {corner.name: operating_deck(report, netlist, corner, blocks) for corner in corners}
    else:
        first = {corner.name: deck(report, netlist, corner) for corner in corners}
    spiceinit = ngspice.spiceinit()
    folders = runs.prepare_all(runs_folder, names, "sweep")

    # Solve the ladder with the blocks first, where they make the line and Ir, and hold the sweep there
    held = {}
    texts = first
    if blocks is not None:
        def operating(corner: Corner, folder: Path) -> Driven:
            log = folder / OPERATING_LOG
            (folder / ngspice.LOG).replace(log)
            driven = read_operating(log, report["bits"])
            check_operating(report, corner.name, driven, log)
            line, ir = driven.held
            moved_line, moved_ir = driven.spread
            print(f"sweep: {corner.name}: line {line:.6f} V and Ir {ir * 1e6:.4f} uA at mid-scale, moving by "
                  f"{moved_line * 1e6:.2f} uV and {moved_ir * 1e9:.3f} nA over the codes", flush=True)
            return driven

        codes = ", ".join(map(str, driven_codes(report["bits"])))
        held = _run_each(program, corners, folders, OPERATING_DECK, first, spiceinit,
                         f"solving the ladder with the reference and the driver at codes {codes}", operating)
        texts = {corner.name: deck(report, netlist, corner, held[corner.name]) for corner in corners}

    # Sweep each corner, then read and measure it
    def measured(corner: Corner, folder: Path) -> CornerResult:
        table = read_sweep(folder / DATA, report["bits"], COLUMNS)
        iout = table[COLUMNS[0]]
        linearity = measure(iout)
        ir = held[corner.name].held[1] if corner.name in held else report["ir_ua"] * 1e-6
        _check_current(report, iout, table[COLUMNS[1]], folder, ir)
        result = CornerResult(corner, linearity, tuple(iout), tuple(table[COLUMNS[1]]))
        _write_table(folder / TABLE, result)
        return result

    found = _run_each(program, corners, folders, DECK, texts, spiceinit,
                      f"running {1 << report['bits']} codes", measured)
    return [found[name] for name in names]


def _write_table(path: Path, result: CornerResult) -> None:
    """Write each code's currents, INL and DNL as CSV."""
    rows = ["code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb"]
    for code, (iout, ioutb, inl) in enumerate(zip(result.iout, result.ioutb, result.linearity.inl)):
        dnl = f"{result.linearity.dnl[code - 1]:.6f}" if code else ""
        rows.append(f"{code},{iout * 1e6:.6f},{ioutb * 1e6:.6f},{inl:.6f},{dnl}")
    path.write_text("\n".join(rows) + "\n")


def summary_line(result: CornerResult, specification: Specification) -> str:
    """One line of a corner's INL, DNL and full scale, and the rows it misses."""
    linearity = result.linearity
    missed = misses(linearity, specification.inl_max, specification.dnl_max)
    verdict = "misses " + " and ".join(missed) if missed else "meets both rows"
    return (f"{result.corner.name:<8} INL {linearity.inl_worst:+.3f} LSB at code {linearity.inl_code:<3}  "
            f"DNL {linearity.dnl_worst:+.3f} LSB at code {linearity.dnl_code:<3}  "
            f"full scale {linearity.full_scale * 1e6:.3f} uA  {verdict}")


def read_table(path: str | Path) -> dict[int, tuple[float, float | None]]:
    """Each code's INL and DNL from a run folder's linearity.csv."""
    path = Path(path)
    try:
        lines = files.read_bytes(path).decode().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise CompareError(files.unreadable(path, "sweep table") if isinstance(e, OSError) else
                           f"{path}: not a text file") from None
    if not lines or lines[0].strip() != "code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb":
        raise CompareError(f"{path}: not a sweep table, whose first line names code,iout_ua,ioutb_ua,inl_lsb,dnl_lsb")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError
            code = int(fields[0])
            inl = float(fields[3])
            dnl = float(fields[4]) if fields[4] else None
        except ValueError:
            raise CompareError(f"{path}:{number}: cannot read {line!r}") from None
        if code in table or code != len(table) or (dnl is None) != (code == 0):
            raise CompareError(f"{path}:{number}: code {code} is out of order, repeated or lacks its DNL")
        table[code] = (inl, dnl)
    if len(table) < 2:
        raise CompareError(f"{path}: holds {len(table)} code{'' if len(table) == 1 else 's'}, too few for a sweep")
    return table


def compare(first: str | Path, second: str | Path, corner: str) -> Difference:
    """The largest INL and DNL differences between two sweep run folders of one corner."""
    one = read_table(Path(first) / TABLE)
    other = read_table(Path(second) / TABLE)
    if len(one) != len(other):
        raise CompareError(f"{first} holds {len(one)} codes and {second} {len(other)}")

    # Take the largest magnitude, and the lowest code of a tie
    inl = max(range(len(one)), key=lambda code: (abs(one[code][0] - other[code][0]), -code))
    dnl = max(range(1, len(one)), key=lambda code: (abs(one[code][1] - other[code][1]), -code))
    return Difference(corner, one[inl][0] - other[inl][0], inl, one[dnl][1] - other[dnl][1], dnl)

"""Ladder code sweep."""

from __future__ import annotations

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

# Give a sweep with the reference and the driver six times the safety limit, since Newton's method
# does not carry the driver's loop from one code to the next, and each code settles anew by gmin
# stepping, some 300 iterations on the extracted ladder. The outputs' sum check catches a code
# that settles on a wrong point.
DRIVEN_TIMEOUT = 6 * ngspice.TIMEOUT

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


def _bit_source(k: int, high: float) -> str:
    """A source that drives bit k of the swept code, rounding the sweep value first."""
    return (f"Bd{k} d{k} 0 V = {high:g} * (floor((v(code) + 0.25) / {1 << k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 << k}))")


def _instance(name: str, section: dict) -> str:
    """One block of the report's sections, its ports on the nets of the same names, pd released."""
    nets = ["0" if port == "vss" else port for port in section["ports"]]
    return f"{name} {' '.join(nets)} {section['cell']}"


def deck(report: dict, netlist: str | Path, corner: Corner, blocks: tuple[Path, Path] | None = None) -> str:
    """The ngspice deck of one corner's sweep over every code.

    With blocks, the netlists of the reference and the gate-line driver, those two make Ir and the
    gate line in place of the ideal sources.
    """
    bits, cell, polarity = report["bits"], report["cell"], report["polarity"]
    ir = report["ir_ua"] * 1e-6
    hold = report["v_hold"]
    last = (1 << bits) - 1
    nets = ["0" if port == "vss" else port for port in report["ports"]]

    if blocks is None:
        # Hold the gate line at the sizing's potential for this corner and feed Ir in the units' sense
        volts = report["gate_line"]["volts"]
        if corner.name not in volts:
            raise SpecificationError(f"the sizing report gives no gate line potential at corner {corner.name} "
                                     f"(it gives {', '.join(volts)})")
        sources = [f"Vvg vg 0 {volts[corner.name]:.6g}",
                   f"Iref 0 iref {ir:.9g}" if polarity == "nmos" else f"Iref iref 0 {ir:.9g}"]
        includes = []
    else:
        # Make Ir and the gate line with the reference and the driver, pd released
        if "reference" not in report or "gate" not in report:
            raise DesignError("the sizing report holds no reference or no gate-line driver to sweep with")
        sources = ["Vpd pd 0 0", _instance("Xreference", report["reference"]), _instance("Xgate", report["gate"])]
        includes = [f".include {Path(path).resolve()}" for path in blocks]

    lines = [
        f"* {cell} code sweep at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".lib {kit.corner_library('cap')} cap_{corner.cap}",
        f".include {Path(netlist).resolve()}",
        *includes,
        f".temp {corner.temp:g}",
        "",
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


def expected_sum(report: dict, corner: str, driven: bool) -> float:
    """The outputs' sum in A: the ideal Ir, or the reference's Ir and the replica's current from the hand models."""
    if not driven:
        return report["ir_ua"] * 1e-6
    hand = report["gate"]["hand"]
    if corner not in hand:
        raise SpecificationError(f"the sizing report gives no hand model of the driver at corner {corner}")
    return (hand[corner]["ladder_ir_ua"] + hand[corner]["replica_ua"]) * 1e-6


def _check_current(report: dict, iout, ioutb, folder: Path, corner: str, driven: bool) -> None:
    """Refuse a sweep whose outputs do not add up to the expected sum at every code."""
    ir = expected_sum(report, corner, driven)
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
        expected = (f"the hand models' Ir and replica current, {ir * 1e6:.3f} uA," if driven
                    else f"Ir {report['ir_ua']:g} uA")
        raise SweepError(f"the outputs miss {expected} by {missed * 1e6:+.3f} uA on average, "
                         f"so the ladder or the bench is wrong (see {folder / ngspice.LOG})")


def _check_netlist(netlist: Path, cell: str) -> None:
    if not netlist.is_file():
        raise DesignError(f"{netlist}: the netlist to sweep is missing")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s",
                     files.read_bytes(netlist).decode("utf-8", errors="replace"), re.I | re.M):
        raise DesignError(f"{netlist}: no subcircuit {cell}")


def run(report_path: str | Path, netlist: str | Path, specification: Specification,
        runs_folder: str | Path, names: list[str] | None = None,
        blocks: tuple[Path, Path] | None = None) -> list[CornerResult]:
    """Sweep every code at each named corner, one ngspice process a corner, and measure each.

    blocks names the netlists of the reference and the driver, to make Ir and the gate line with them.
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

    # Write every deck before any run starts, so that a fault leaves no ngspice running
    decks = [(corner, deck(report, netlist, corner, blocks)) for corner in corners]
    spiceinit = ngspice.spiceinit()
    folders = runs.prepare_all(runs_folder, [corner.name for corner in corners], "sweep")

    # Start one ngspice a corner, each in a run folder of its own
    started = []
    for corner, text in decks:
        folder = folders[corner.name]
        (folder / DECK).write_text(text)
        (folder / ".spiceinit").write_text(spiceinit)
        print(f"sweep: {corner.name}: running {1 << report['bits']} codes in {folder}", flush=True)
        started.append((corner, folder, ngspice.start(program, folder, DECK)))

    # Wait for each, then read and measure its sweep, and stop any run still going on the way out
    results, failures = [], []
    try:
        for corner, folder, process in started:
            try:
                ngspice.finish(corner.name, folder, process,
                               ngspice.TIMEOUT if blocks is None else DRIVEN_TIMEOUT)
                table = read_sweep(folder / DATA, report["bits"], COLUMNS)
                iout = table[COLUMNS[0]]
                linearity = measure(iout)
                _check_current(report, iout, table[COLUMNS[1]], folder, corner.name, blocks is not None)
            except (SweepError, ngspice.RunError) as e:
                failures.append(f"{corner.name}: {e}")
                print(f"sweep: {corner.name}: failed: {e}", flush=True)
                continue
            result = CornerResult(corner, linearity, tuple(iout), tuple(table[COLUMNS[1]]))
            _write_table(folder / TABLE, result)
            results.append(result)
    finally:
        for _, _, process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    if failures:
        raise SweepError("; ".join(failures))
    return results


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

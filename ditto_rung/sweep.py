"""Ladder code sweep."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import files, kit
from .design import DesignError
from .linearity import Linearity, SweepError, measure, misses, read_sweep
from .sizing import load_report

__all__ = [
    "SpecificationError",
    "Corner",
    "Specification",
    "CornerResult",
    "read_specification",
    "deck",
    "run",
    "summary_line",
]

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# Name the files of one run folder
DECK = "sweep.cir"
DATA = "sweep.txt"
LOG = "ngspice.log"
TABLE = "linearity.csv"

# Refuse a sweep whose outputs' sum moves by more than this share of Ir across the codes.
# When its stepping fails, ngspice may settle a code on a wrong operating point through
# its transient fallback and report no error, and that code's outputs then lose current.
# Gate current adds to the sum but hardly moves with the code, since the nodes stay put.
MOVED_SHARE = 0.01

# Refuse a sweep whose outputs' mean sum misses Ir by more than this share, which no
# ladder's gate current comes near
MISSED_SHARE = 0.1

# Name the vectors that the deck writes after the sweep variable
COLUMNS = ("i(viout)", "i(vioutb)")


class SpecificationError(DesignError):
    """The specification's corners or rows are missing or wrong."""


@dataclass(frozen=True)
class Corner:
    """One process, supply, temperature and passives corner."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Specification:
    """The corners, and the INL and DNL limits in LSB."""

    corners: tuple[Corner, ...]
    inl_max: float
    dnl_max: float


@dataclass(frozen=True)
class CornerResult:
    """The measured linearity of one corner, and its currents in A."""

    corner: Corner
    linearity: Linearity
    iout: tuple[float, ...]
    ioutb: tuple[float, ...]


def _number(table: dict, key: str, where: str, path: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{path}: {where}: {key} is not a number: {value!r}")
    return float(value)


def _read_toml(path: str) -> dict:
    try:
        return tomllib.loads(files.read_bytes(path).decode("utf-8"))
    except FileNotFoundError:
        raise SpecificationError(f"{path}: cannot read the limits: no such file") from None
    except OSError as e:
        raise SpecificationError(f"{path}: cannot read the limits: {e.strerror or e}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise SpecificationError(f"{path}: not valid TOML: {e}") from None


def read_corners(path: str | Path, data: dict | None = None) -> tuple[Corner, ...]:
    """Read the [[corner]] entries of a signoff limits or configuration file."""
    path = str(path)
    if data is None:
        data = _read_toml(path)

    # Read the corners
    corners = []
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecificationError(f"{path}: no [[corner]] entries")
    for index, entry in enumerate(entries, start=1):
        where = f"corner {index}"
        if not isinstance(entry, dict):
            raise SpecificationError(f"{path}: {where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise SpecificationError(f"{path}: {where}: name is not a plain word: {name!r}")
        where = f"corner {name}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise SpecificationError(f"{path}: {where}: process {process!r} is not one of "
                                     f"{', '.join(PROCESSES)}")
        vdd = _number(entry, "vdd", where, path)
        if not 0 < vdd <= kit.VDD_MAX:
            raise SpecificationError(f"{path}: {where}: vdd {vdd} V is out of range (0 to {kit.VDD_MAX} V)")
        temp = _number(entry, "temp", where, path)
        passives = []
        for key in ("res", "cap"):
            value = entry.get(key, "typ")
            if value not in PASSIVES:
                raise SpecificationError(f"{path}: {where}: {key} {value!r} is not one of "
                                         f"{', '.join(PASSIVES)}")
            passives.append(value)
        corners.append(Corner(name, process, vdd, temp, *passives))
    if len({corner.name for corner in corners}) != len(corners):
        raise SpecificationError(f"{path}: two corners share a name")
    return tuple(corners)


def read_specification(path: str | Path) -> Specification:
    """Read the corners and the inl and dnl rows of a signoff limits file."""
    path = str(path)
    data = _read_toml(path)
    corners = read_corners(path, data)

    # Read the linearity rows
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = []
    for name in ("inl", "dnl"):
        if name not in rows:
            raise SpecificationError(f"{path}: no [[spec]] row named {name}")
        limit = _number(rows[name], "max", f"row {name}", path)
        if limit <= 0:
            raise SpecificationError(f"{path}: row {name}: max {limit} is not positive")
        limits.append(limit)
    return Specification(corners, *limits)


def _bit_source(k: int, high: float) -> str:
    """A source that drives bit k of the swept code, rounding the sweep value first."""
    return (f"Bd{k} d{k} 0 V = {high:g} * (floor((v(code) + 0.25) / {1 << k}) "
            f"- 2 * floor((v(code) + 0.25) / {2 << k}))")


def deck(report: dict, netlist: str | Path, corner: Corner) -> str:
    """The ngspice deck of one corner's sweep over every code."""
    bits, cell, polarity = report["bits"], report["cell"], report["polarity"]
    ir = report["ir_ua"] * 1e-6
    hold = report["v_hold"]
    last = (1 << bits) - 1

    # Hold the gate line at the sizing's potential for this corner
    volts = report["gate_line"]["volts"]
    if corner.name not in volts:
        raise SpecificationError(f"the sizing report gives no gate line potential at corner {corner.name} "
                                 f"(it gives {', '.join(volts)})")
    gate = f"Vvg vg 0 {volts[corner.name]:.6g}"

    # Feed Ir in the units' sense
    reference = f"Iref 0 iref {ir:.9g}" if polarity == "nmos" else f"Iref iref 0 {ir:.9g}"
    nets = ["0" if port == "vss" else port for port in report["ports"]]

    lines = [
        f"* {cell} code sweep at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".lib {kit.corner_library('cap')} cap_{corner.cap}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        "* Supply, gate line and reference current",
        f"Vdd vdd 0 {corner.vdd:g}",
        gate,
        reference,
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


def _spiceinit() -> str:
    return "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in kit.osdi_models())


def _ngspice_fault(folder: Path, returncode: int) -> str | None:
    """ngspice's own account of a failed run, or None when it ran clean."""
    log = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        return errors[0]
    if returncode != 0:
        return f"ngspice exited with status {returncode}"
    return None


def _check_current(report: dict, iout, ioutb, folder: Path) -> None:
    """Refuse a sweep whose outputs do not add up to Ir at every code."""
    ir = report["ir_ua"] * 1e-6
    sense = -1.0 if report["polarity"] == "pmos" else 1.0
    sums = [sense * (a + b) for a, b in zip(iout, ioutb)]

    # Find the code farthest from the others
    middle = (max(sums) + min(sums)) / 2
    code = max(range(len(sums)), key=lambda k: abs(sums[k] - middle))
    moved = max(sums) - min(sums)
    if moved > MOVED_SHARE * ir:
        raise SweepError(f"the outputs' sum moves by {moved * 1e6:.3f} uA across the codes, farthest at "
                         f"code {code}, so ngspice settled on a wrong operating point (see {folder / LOG})")

    # Check the mean against Ir
    missed = sum(sums) / len(sums) - ir
    if abs(missed) > MISSED_SHARE * ir:
        raise SweepError(f"the outputs miss Ir {report['ir_ua']:g} uA by {missed * 1e6:+.3f} uA on average, "
                         f"so the ladder or the bench is wrong (see {folder / LOG})")


def run(report_path: str | Path, netlist: str | Path, specification: Specification,
        runs: str | Path, names: list[str] | None = None) -> list[CornerResult]:
    """Sweep every code at each named corner, one ngspice process a corner, and measure each."""
    report = load_report(report_path)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DesignError(f"{netlist}: the netlist to sweep is missing")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(report['cell'])}\s", netlist.read_text(errors="replace"),
                     re.I | re.M):
        raise DesignError(f"{netlist}: no subcircuit {report['cell']}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise kit.KitError("ngspice is not on PATH")

    # Pick the corners
    known = {corner.name: corner for corner in specification.corners}
    for name in names or []:
        if name not in known:
            raise SpecificationError(f"corner {name} is not in the specification "
                                     f"(known: {', '.join(known)})")
    # Run a corner named twice once, since both would share its folder
    corners = [known[name] for name in dict.fromkeys(names)] if names else list(specification.corners)

    # Write every deck before any run starts, so that a fault leaves no ngspice running
    decks = [(corner, deck(report, netlist, corner)) for corner in corners]

    # Start one ngspice a corner, each in a fresh folder
    started = []
    for corner, text in decks:
        folder = Path(runs) / corner.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / DECK).write_text(text)
        (folder / ".spiceinit").write_text(_spiceinit())
        print(f"sweep: {corner.name}: running {1 << report['bits']} codes in {folder}", flush=True)
        with open(folder / LOG, "w") as log:
            process = subprocess.Popen([ngspice, "-b", DECK], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        started.append((corner, folder, process))

    # Wait for each, then read and measure its sweep
    results, failures = [], []
    for corner, folder, process in started:
        returncode = process.wait()
        fault = _ngspice_fault(folder, returncode)
        try:
            if fault:
                raise SweepError(f"{folder / LOG}: {fault}")
            table = read_sweep(folder / DATA, report["bits"], COLUMNS)
            iout = table[COLUMNS[0]]
            linearity = measure(iout)
            _check_current(report, iout, table[COLUMNS[1]], folder)
        except SweepError as e:
            failures.append(f"{corner.name}: {e}")
            print(f"sweep: {corner.name}: failed: {e}", flush=True)
            continue
        result = CornerResult(corner, linearity, tuple(iout), tuple(table[COLUMNS[1]]))
        _write_table(folder / TABLE, result)
        results.append(result)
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

"""Reference device fit."""

from __future__ import annotations

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice, runs
from .corners import Corner
from .design import DesignError, number_field, read_text
from .output import write_atomic

__all__ = [
    "Geometry",
    "Ekv",
    "CornerFit",
    "ReferenceFit",
    "ReferenceFitError",
    "GENERATOR",
    "HEADER",
    "thermal_voltage",
    "ekv_gate",
    "ekv_current",
    "fit_ekv",
    "deck",
    "read_corner",
    "table_text",
    "run",
    "load",
]

GENERATOR = "ditto-rung reference-fit"
HEADER = "quantity,device,corner,bias_v,value"

# Step the diode sweeps in whole millivolts
GATE_MV = tuple(range(0, 1001, 5))
SOURCE_MV = tuple(range(0, 301, 50))

# Fit the diodes only where the reference's branches run
CURRENT_MIN = 0.1e-6
CURRENT_MAX = 50e-6

# Hold the drain this far past the source in the second sweep, near where the mirrors' outputs sit
DRAIN_HELD_V = 0.6

# Bias both resistors at the source resistor's potential
RESISTOR_LENGTHS_UM = (10.0, 40.0)
RESISTOR_V = 0.1

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CELSIUS = 273.15

DECK = "reference_fit.cir"
FILES = {"nmos": "nmos.txt", "pmos": "pmos.txt", "nmos_held": "nmos_held.txt", "pmos_held": "pmos_held.txt",
         "unit": "unit.txt", "unit_held": "unit_held.txt", "rppd": "rppd.txt"}
QUANTITIES = ("ekv_is_a", "ekv_vt0_v", "ekv_n", "ekv_sigma", "rppd_ohm_per_um", "rppd_end_ohm")

# Give the golden-section search over log IS a fixed count
SEARCH_STEPS = 80


class ReferenceFitError(DesignError):
    """The reference fit's deck output or table is missing or wrong."""


@dataclass(frozen=True)
class Geometry:
    """The devices that the fit characterises, as the design file sizes them."""

    nmos_w_um: float
    nmos_l_um: float
    nmos_fingers: int
    pmos_w_um: float
    pmos_l_um: float
    pmos_fingers: int
    resistor_w_um: float
    unit: tuple[float, float, int] | None = None

    def line(self) -> str:
        text = (f"nmos w={self.nmos_w_um:g} l={self.nmos_l_um:g} ng={self.nmos_fingers}; "
                f"pmos w={self.pmos_w_um:g} l={self.pmos_l_um:g} ng={self.pmos_fingers}; "
                f"rppd w={self.resistor_w_um:g}")
        if self.unit is not None:
            w, l, ng = self.unit
            text += f"; unit w={w:g} l={l:g} ng={ng}"
        return text


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (celsius + CELSIUS)


@dataclass(frozen=True)
class Ekv:
    """The EKV saturation law of one device, with the threshold lowered by the drain.

    I = IS ln^2(1 + exp((VG - VT0 + sigma VDS - n VS) / (2 n UT))), potentials above the bulk.
    """

    specific_a: float
    vt0_v: float
    slope: float
    ut_v: float
    dibl: float = 0.0

    def gate(self, current: float, source: float = 0.0, drain_source: float = 0.0) -> float:
        """The gate potential above the bulk that carries a current with the source at `source`."""
        return ekv_gate(current, source, self) - self.dibl * drain_source

    def diode(self, current: float, source: float = 0.0) -> float:
        """The gate potential of a diode-connected device, whose drain sits at its gate."""
        return (ekv_gate(current, source, self) + self.dibl * source) / (1 + self.dibl)

    def current(self, gate: float, source: float = 0.0, drain_source: float = 0.0) -> float:
        return ekv_current(gate + self.dibl * drain_source, source, self)

    def saturation(self, current: float) -> float:
        """The drain-source potential at which the device saturates, in moderate inversion too."""
        return 2 * self.ut_v * math.sqrt(current / self.specific_a + 0.25) + 3 * self.ut_v


def _inverse_log(current: float, specific: float) -> float:
    """2 ln(exp(sqrt(i)) - 1), the normalised pinch-off potential of a saturated device."""
    root = math.sqrt(current / specific)
    # Expand for large roots, where exp overflows long before the difference matters
    if root > 30:
        return 2 * (root + math.log1p(-math.exp(-root)))
    return 2 * math.log(math.expm1(root))


def ekv_gate(current: float, source: float, model: Ekv) -> float:
    if not current > 0:
        raise ReferenceFitError(f"the EKV gate potential needs a positive current, got {current:g} A")
    return model.vt0_v + model.slope * (source + model.ut_v * _inverse_log(current, model.specific_a))


def ekv_current(gate: float, source: float, model: Ekv) -> float:
    argument = (gate - model.vt0_v - model.slope * source) / (2 * model.slope * model.ut_v)
    softplus = argument + math.log1p(math.exp(-argument)) if argument > 0 else math.log1p(math.exp(argument))
    return model.specific_a * softplus ** 2


def fit_ekv(points: Sequence[tuple[float, float, float, float]], ut_v: float,
            window: tuple[float, float] = (CURRENT_MIN, CURRENT_MAX)) -> Ekv:
    """The EKV law that fits (gate, source, drain, current) points of a saturated device best in the gate potential.

    For a given IS the law is linear in VT0, sigma and n, so each trial IS solves those by
    least squares, and a golden-section search on log IS picks the trial with the least
    residual. Points whose current lies outside the window are left out.
    """
    usable = [point for point in points if window[0] <= point[3] <= window[1]]
    if len(usable) < 6:
        raise ReferenceFitError(f"only {len(usable)} points lie between {window[0]:g} and {window[1]:g} A, "
                                f"too few for an EKV fit")
    gates = np.array([g for g, _, _, _ in usable])
    sources = np.array([s for _, s, _, _ in usable])
    drains = np.array([d - s for _, s, d, _ in usable])
    currents = np.array([i for _, _, _, i in usable])
    if np.ptp(drains) < 0.05:
        raise ReferenceFitError("the points hold one drain potential, too few to fit the drain's pull on VT")

    def solve(log_specific: float) -> tuple[float, float, float, float]:
        specific = math.exp(log_specific)
        roots = np.sqrt(currents / specific)
        shape = np.where(roots > 30, 2 * roots, 2 * np.log(np.expm1(np.minimum(roots, 30))))
        columns = np.column_stack([np.ones_like(gates), -drains, sources + ut_v * shape])
        solution, *_ = np.linalg.lstsq(columns, gates, rcond=None)
        residual = float(np.sum((columns @ solution - gates) ** 2))
        return residual, float(solution[0]), float(solution[2]), float(solution[1])

    # Search log IS between 1 nA and 1 mA
    low, high = math.log(1e-9), math.log(1e-3)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = solve(a)[0], solve(b)[0]
    for _ in range(SEARCH_STEPS):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = solve(a)[0]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = solve(b)[0]
    best = (a + b) / 2
    _, vt0, slope, dibl = solve(best)
    if not 1.0 <= slope <= 2.5:
        raise ReferenceFitError(f"the EKV fit gives a slope factor of {slope:.3f}, outside 1 to 2.5")
    if not 0.0 <= dibl <= 0.2:
        raise ReferenceFitError(f"the EKV fit gives a drain pull of {dibl:.4f} V/V, outside 0 to 0.2")
    return Ekv(math.exp(best), vt0, slope, ut_v, dibl)


def _volts(millivolts: int) -> str:
    return f"{millivolts / 1000:g}"


def _sweep(millivolts: Sequence[int]) -> str:
    step = millivolts[1] - millivolts[0]
    return f"{_volts(millivolts[0])} {_volts(millivolts[-1])} {_volts(step)}"


def deck(corner: Corner, geometry: Geometry) -> str:
    """The single-device deck of one corner: one nmos, one pmos and one rppd width."""
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    n_size = f"w={geometry.nmos_w_um:g}u l={geometry.nmos_l_um:g}u ng={geometry.nmos_fingers}"
    p_size = f"w={geometry.pmos_w_um:g}u l={geometry.pmos_l_um:g}u ng={geometry.pmos_fingers}"
    lines = [
        f"* Reference device fit at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".lib {kit.corner_library('res')} res_{corner.res}",
        f".temp {corner.temp:g}",
        "",
        "* NMOS diode, gate potential above the bulk, source raised by VS",
        "Vsn sn 0 0",
        "Vgn gn 0 0",
        f"Xn gn gn sn 0 {nmos} {n_size}",
        "",
        "* NMOS with its drain held above the source",
        "Vsnh snh 0 0",
        "Vgnh gnh 0 0",
        f"Vdnh dnh snh {DRAIN_HELD_V:g}",
        f"Xnh dnh gnh snh 0 {nmos} {n_size}",
        "",
        "* PMOS diode mirrored about its bulk at 0 V",
        "Vsp 0 sp 0",
        "Vgp 0 gp 0",
        f"Xp gp gp sp 0 {pmos} {p_size}",
        "",
        "* PMOS with its drain held below the source",
        "Vsph 0 sph 0",
        "Vgph 0 gph 0",
        f"Vdph sph dph {DRAIN_HELD_V:g}",
        f"Xph dph gph sph 0 {pmos} {p_size}",
        "",
        *(_unit_lines(geometry.unit) if geometry.unit is not None else []),
        "* Source resistor at two lengths",
        *(f"Vr{k} r{k} 0 {RESISTOR_V:g}\nXr{k} r{k} 0 0 rppd w={geometry.resistor_w_um:g}u l={length:g}u"
          for k, length in enumerate(RESISTOR_LENGTHS_UM, start=1)),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc Vgn {_sweep(GATE_MV)} Vsn {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['nmos']} v(sn) i(vgn)",
        f"dc Vgnh {_sweep(GATE_MV)} Vsnh {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['nmos_held']} v(snh) i(vdnh)",
        f"dc Vgp {_sweep(GATE_MV)} Vsp {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['pmos']} v(sp) i(vgp)",
        f"dc Vgph {_sweep(GATE_MV)} Vsph {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['pmos_held']} v(sph) i(vdph)",
        *(_unit_sweeps() if geometry.unit is not None else []),
        f"dc Vr1 {RESISTOR_V:g} {RESISTOR_V:g} 1",
        f"wrdata {FILES['rppd']} i(vr1) i(vr2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _unit_lines(size: tuple[float, float, int]) -> list[str]:
    """The ladder's unit as a diode and with its drain held, for the gate-line driver's replica."""
    w, l, ng = size
    text = f"w={w:g}u l={l:g}u ng={ng}"
    return [
        "* Ladder unit diode, for the gate-line replica",
        "Vsu su 0 0",
        "Vgu gu 0 0",
        f"Xu gu gu su 0 {kit.model('nmos')} {text}",
        "",
        "* Ladder unit with its drain held above the source",
        "Vsuh suh 0 0",
        "Vguh guh 0 0",
        f"Vduh duh suh {DRAIN_HELD_V:g}",
        f"Xuh duh guh suh 0 {kit.model('nmos')} {text}",
        "",
    ]


def _unit_sweeps() -> list[str]:
    return [
        f"dc Vgu {_sweep(GATE_MV)} Vsu {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['unit']} v(su) i(vgu)",
        f"dc Vguh {_sweep(GATE_MV)} Vsuh {_sweep(SOURCE_MV)}",
        f"wrdata {FILES['unit_held']} v(suh) i(vduh)",
    ]


def _rows(path: Path, columns: tuple[str, ...], count: int) -> list[list[float]]:
    return ngspice.read_wrdata(path, columns, count, ReferenceFitError)


def _check(path: Path, row: int, name: str, found: float, expected: float) -> None:
    if abs(found - expected) > 1e-6:
        raise ReferenceFitError(f"{path}: row {row} holds {name} {found:g} V where the sweep is at {expected:g} V")


@dataclass(frozen=True)
class CornerFit:
    """The fitted figures of one corner."""

    corner: str
    temp: float
    vdd: float
    nmos: Ekv
    pmos: Ekv
    resistor_ohm_per_um: float
    resistor_end_ohm: float
    unit: Ekv | None = None

    def resistance(self, length_um: float) -> float:
        return self.resistor_ohm_per_um * length_um + self.resistor_end_ohm


def read_corner(folder: Path, corner: Corner, unit: bool = False) -> CornerFit:
    """Fit one corner's deck output, with the ladder's unit where the deck swept it."""
    ut = thermal_voltage(corner.temp)
    models = {}
    devices = (("nmos", 1.0), ("pmos", -1.0)) + ((("unit", 1.0),) if unit else ())
    for device, sign in devices:
        x = device[0]
        points = []
        for held in (False, True):
            name = f"{device}_held" if held else device
            path = folder / FILES[name]
            suffix = "h" if held else ""
            source_name = f"v(s{x}{suffix})"
            current_name = f"i(vd{x}h)" if held else f"i(vg{x})"
            table = _rows(path, ("v-sweep", source_name, current_name), len(GATE_MV) * len(SOURCE_MV))
            for k, source_mv in enumerate(SOURCE_MV):
                for j, gate_mv in enumerate(GATE_MV):
                    row = k * len(GATE_MV) + j
                    gate, source, current = table[row]
                    _check(path, row + 1, "the gate sweep", gate, gate_mv / 1000)
                    _check(path, row + 1, source_name, sign * source, source_mv / 1000)
                    gate_v, source_v = gate_mv / 1000, source_mv / 1000
                    drain_v = source_v + DRAIN_HELD_V if held else gate_v
                    # Take the drain current in its conducting sense
                    points.append((gate_v, source_v, drain_v, -current))
        models[device] = fit_ekv(points, ut)

    # Split the resistor into its length term and its two ends
    path = folder / FILES["rppd"]
    (_, first, second), = _rows(path, ("v-sweep", "i(vr1)", "i(vr2)"), 1)
    ohms = [RESISTOR_V / -current if current < 0 else math.nan for current in (first, second)]
    if not all(math.isfinite(ohm) and ohm > 0 for ohm in ohms):
        raise ReferenceFitError(f"{path}: a resistor carries no current in its sense")
    (l1, l2), (r1, r2) = RESISTOR_LENGTHS_UM, ohms
    per_um = (r2 - r1) / (l2 - l1)
    end = r1 - per_um * l1
    return CornerFit(corner.name, corner.temp, corner.vdd, models["nmos"], models["pmos"], per_um, end,
                     models.get("unit"))


def _number(value: float) -> str:
    return f"{value:.6g}"


def table_text(fits: Sequence[CornerFit], geometry: Geometry) -> str:
    lines = [
        f"# Reference device fit of {kit.model('nmos')}, {kit.model('pmos')} and rppd, {kit.NAME}",
        f"# Generated by `{GENERATOR}` from the kit's ngspice models. Do not edit this file.",
        f"# Geometry: {geometry.line()}",
        f"# Temperatures: {'; '.join(f'{c.corner} {c.temp:g}' for c in fits)}",
        f"# Supplies: {'; '.join(f'{c.corner} {c.vdd:g}' for c in fits)}",
        HEADER,
    ]
    for c in fits:
        for device, model in (("nmos", c.nmos), ("pmos", c.pmos), ("unit", c.unit)):
            if model is None:
                continue
            lines += [f"ekv_is_a,{device},{c.corner},,{_number(model.specific_a)}",
                      f"ekv_vt0_v,{device},{c.corner},,{_number(model.vt0_v)}",
                      f"ekv_n,{device},{c.corner},,{_number(model.slope)}",
                      f"ekv_sigma,{device},{c.corner},,{_number(model.dibl)}"]
        lines += [f"rppd_ohm_per_um,rppd,{c.corner},,{_number(c.resistor_ohm_per_um)}",
                  f"rppd_end_ohm,rppd,{c.corner},,{_number(c.resistor_end_ohm)}"]
    return "\n".join(lines) + "\n"


def run(corners: Sequence[Corner], geometry: Geometry, runs_folder: str | Path,
        output_path: str | Path) -> list[CornerFit]:
    """Run the deck at every corner, two at a time, fit each and write the table."""
    program = ngspice.find()

    # Write every corner's deck into a run folder of its own, the decks first so that a kit fault makes no folder
    decks = {corner.name: deck(corner, geometry) for corner in corners}
    spiceinit = ngspice.spiceinit()
    folders = runs.prepare_all(runs_folder, decks, "reference-fit")
    for name, folder in folders.items():
        (folder / DECK).write_text(decks[name])
        (folder / ".spiceinit").write_text(spiceinit)

    # Run the corners, and take an output that cannot be read as a fault of the run
    ngspice.run_folders(program, folders, DECK, lambda line: print(f"reference-fit: {line}", flush=True))

    # Fit and write
    try:
        fits = [read_corner(folders[corner.name], corner, geometry.unit is not None) for corner in corners]
    except ReferenceFitError as e:
        raise ngspice.RunError(str(e)) from None
    for c in fits:
        print(f"reference-fit: {c.corner}: nmos IS {c.nmos.specific_a * 1e6:.4g} uA, VT0 {c.nmos.vt0_v:.4g} V, "
              f"n {c.nmos.slope:.4g}, sigma {c.nmos.dibl:.4g}; pmos IS {c.pmos.specific_a * 1e6:.4g} uA, "
              f"sigma {c.pmos.dibl:.4g}; rppd "
              f"{c.resistor_ohm_per_um:.4g} ohm/um + {c.resistor_end_ohm:.4g} ohm", flush=True)
    write_atomic(output_path, table_text(fits, geometry))
    print(f"reference-fit: wrote {len(fits)} corners to {output_path}", flush=True)
    return fits


@dataclass(frozen=True)
class ReferenceFit:
    path: str
    geometry: str
    corners: dict[str, CornerFit]

    def corner(self, name: str) -> CornerFit:
        if name not in self.corners:
            raise ReferenceFitError(f"{self.path}: no corner {name} (known: {', '.join(self.corners)})")
        return self.corners[name]


def _field(text: str, name: str, where: str) -> float:
    return number_field(text, name, where, ReferenceFitError)


def load(path: str | Path) -> ReferenceFit:
    """Read a reference fit table written by run."""
    path = str(path)
    text = read_text(path, "reference fit table", ReferenceFitError)
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    geometry = next((line.split(":", 1)[1].strip() for line in comments if line.startswith("Geometry:")), None)
    found = {}
    for key in ("Temperatures", "Supplies"):
        line = next((line.split(":", 1)[1].strip() for line in comments if line.startswith(f"{key}:")), None)
        if line is None:
            raise ReferenceFitError(f"{path}: the {key} comment line is missing")
        values = {}
        for entry in line.split(";"):
            fields = entry.split()
            if len(fields) != 2:
                raise ReferenceFitError(f"{path}: the {key} line holds a garbled entry {entry.strip()!r}")
            values[fields[0]] = _field(fields[1], key.lower(), path)
        found[key] = values
    if geometry is None:
        raise ReferenceFitError(f"{path}: the Geometry comment line is missing")
    temps, supplies = found["Temperatures"], found["Supplies"]
    if set(temps) != set(supplies):
        raise ReferenceFitError(f"{path}: the Temperatures and Supplies lines name different corners")

    # Read the rows
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1] != HEADER:
        raise ReferenceFitError(f"{path}: the header line {HEADER} is missing")
    values: dict[str, dict[tuple[str, str], float]] = {}
    for number, line in lines[1:]:
        where = f"{path}: line {number}"
        fields = line.split(",")
        if len(fields) != 5:
            raise ReferenceFitError(f"{where}: {len(fields)} fields, not 5")
        quantity, device, corner, bias, value = fields
        if quantity not in QUANTITIES:
            raise ReferenceFitError(f"{where}: unknown quantity {quantity!r}")
        if corner not in temps:
            raise ReferenceFitError(f"{where}: corner {corner!r} has no temperature")
        number_value = _field(value, "value", where)
        if bias:
            raise ReferenceFitError(f"{where}: {quantity} takes no bias_v")
        entry = values.setdefault(corner, {})
        if (quantity, device) in entry:
            raise ReferenceFitError(f"{where}: a second {quantity} row for {device}")
        entry[(quantity, device)] = number_value

    # Build each corner, refusing a missing quantity. Require the unit's rows at every corner where the
    # geometry names a unit, and refuse them where it names none.
    has_unit = re.search(r"; unit w=", geometry) is not None
    corners = {}
    for corner, temp in temps.items():
        entry = values.get(corner, {})

        def get(quantity: str, device: str) -> float:
            if (quantity, device) not in entry:
                raise ReferenceFitError(f"{path}: corner {corner} has no {quantity} row for {device}")
            return entry[(quantity, device)]

        ut = thermal_voltage(temp)
        models = {device: Ekv(get("ekv_is_a", device), get("ekv_vt0_v", device), get("ekv_n", device), ut,
                              get("ekv_sigma", device))
                  for device in ("nmos", "pmos")}
        if not has_unit and any(device == "unit" for _, device in entry):
            raise ReferenceFitError(f"{path}: corner {corner} holds unit rows, but the Geometry line names no unit")
        if has_unit:
            models["unit"] = Ekv(get("ekv_is_a", "unit"), get("ekv_vt0_v", "unit"), get("ekv_n", "unit"), ut,
                                 get("ekv_sigma", "unit"))
        for device, model in models.items():
            if not (model.specific_a > 0 and model.slope > 0):
                raise ReferenceFitError(f"{path}: corner {corner}: the {device} EKV figures are not positive")
        corners[corner] = CornerFit(corner, temp, supplies[corner], models["nmos"], models["pmos"],
                                    get("rppd_ohm_per_um", "rppd"), get("rppd_end_ohm", "rppd"), models.get("unit"))
    if not corners:
        raise ReferenceFitError(f"{path}: the table holds no corner")
    return ReferenceFit(path, geometry, corners)


def geometry_matches(table: ReferenceFit, geometry: Geometry) -> bool:
    """Whether a table fits a geometry's devices. A table that also fits a unit serves a design without a driver."""
    found = re.sub(r"\s+", " ", table.geometry)
    if found == geometry.line():
        return True
    return geometry.unit is None and re.sub(r"; unit [^;]*$", "", found) == geometry.line()

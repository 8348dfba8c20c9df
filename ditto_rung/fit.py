"""Process fit."""

from __future__ import annotations

import bisect
import math
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from . import kit, ngspice, runs
from .corners import Corner, read_specification
from .design import POLARITIES, DesignError, number_field, read_text
from .output import write_atomic

__all__ = [
    "FitError",
    "Curves",
    "DeviceFit",
    "ProcessFit",
    "Mismatch",
    "DEFAULT_TABLE",
    "GENERATOR",
    "QUANTITIES",
    "deck",
    "read_outputs",
    "threshold_and_mobility",
    "table_rows",
    "table_text",
    "run",
    "load",
    "mismatch",
    "resistance_spread",
]

GENERATOR = "ditto-rung fit"
DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "designs" / "process_fit.csv"

# Size the reference device, one finger
WIDTH_UM = 10.0
LENGTH_UM = 10.0
FINGERS = 1

# Bias the linear region 10 mV across the channel
VDS = 0.01

# Step every sweep on a whole-millivolt grid so that rows match the deck exactly
VGS_MV = tuple(range(0, 1321, 5))
VSB_MV = tuple(range(0, 801, 100))
VOX_MV = tuple(range(400, 1401, 50))
RESISTANCE_MV = tuple(range(100, 1321, 20))

# Name the files of one run folder
DECK = "fit.cir"

# Name each polarity's sources, and the source node whose potential carries VSB
SOURCES = {
    "nmos": {"source": "sn", "vsb": "vsbn", "vgs": "vgsn", "vds": "vdsn", "vox": "voxn", "sign": 1},
    "pmos": {"source": "sp", "vsb": "vsbp", "vgs": "vgsp", "vds": "vdsp", "vox": "voxp", "sign": -1},
}

# Name the table's quantities in the order that the table lists them
QUANTITIES = ("threshold_v", "mu_cox_a_per_v2", "r_square_ohm", "gate_a_per_um2")
HEADER = "quantity,polarity,corner,vsb_v,bias_v,value"

# Take two grid values closer than this as equal, in V
SLACK = 1e-9

# Name the kit's mismatch files and the area law that they must hold
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_MODEL_FILE = "sg13g2_moslv_mod_mismatch.lib"
AREA_LAW = "/sqrt(m*l*w*1e12)"


class FitError(DesignError):
    """A deck output, the process fit table or the kit's mismatch file is missing or wrong."""


def _linear_file(polarity: str) -> str:
    return f"{polarity}_linear.txt"


def _gate_file(polarity: str) -> str:
    return f"{polarity}_gate.txt"


def _volts(millivolts: int) -> str:
    return f"{millivolts / 1000:g}"


def _sweep(millivolts: Sequence[int]) -> str:
    """An ngspice start, stop and step for a millivolt grid."""
    return f"{_volts(millivolts[0])} {_volts(millivolts[-1])} {_volts(millivolts[1] - millivolts[0])}"


def _linear_columns(polarity: str) -> tuple[str, ...]:
    names = SOURCES[polarity]
    return ("v-sweep", f"v({names['source']})", f"i({names['vds']})")


def _gate_columns(polarity: str) -> tuple[str, ...]:
    return ("v-sweep", f"i({SOURCES[polarity]['vox']})")


def deck(corner: Corner) -> str:
    """The characterisation deck of one corner, both polarities."""
    device = f"w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng={FINGERS}"
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    lines = [
        f"* Process fit of the reference devices at {corner.name}",
        f".lib {kit.corner_library('mos')} mos_{corner.process}",
        f".temp {corner.temp:g}",
        "",
        "* NMOS in the linear region, source at +VSB and drain above it",
        "Vsbn sn 0 0",
        "Vgsn gn sn 0",
        f"Vdsn dn sn {VDS:g}",
        f"Xlinn dn gn sn 0 {nmos} {device}",
        "",
        "* PMOS in the linear region, source at -VSB and drain below it",
        "Vsbp 0 sp 0",
        "Vgsp sp gp 0",
        f"Vdsp sp dp {VDS:g}",
        f"Xlinp dp gp sp 0 {pmos} {device}",
        "",
        "* Gate current with source, drain and bulk at 0 V",
        "Voxn gon 0 0",
        f"Xoxn 0 gon 0 0 {nmos} {device}",
        "Voxp 0 gop 0",
        f"Xoxp 0 gop 0 0 {pmos} {device}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for polarity in POLARITIES:
        names = SOURCES[polarity]
        lines += [
            f"dc {names['vgs']} {_sweep(VGS_MV)} {names['vsb']} {_sweep(VSB_MV)}",
            f"wrdata {_linear_file(polarity)} {' '.join(_linear_columns(polarity)[1:])}",
            f"dc {names['vox']} {_sweep(VOX_MV)}",
            f"wrdata {_gate_file(polarity)} {' '.join(_gate_columns(polarity)[1:])}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Curves:
    """One reference device's currents at one corner, in its conducting sense, in A.

    drain[k][j] is the drain current at VSB_MV[k] and |VGS| VGS_MV[j], and gate[j] the
    magnitude of the gate current at VOX_MV[j].
    """

    polarity: str
    corner: str
    drain: tuple[tuple[float, ...], ...]
    gate: tuple[float, ...]


def _check_grid(path: Path, row: int, name: str, found: float, millivolts: int) -> None:
    if abs(found - millivolts / 1000) > 1e-6:
        raise FitError(f"{path}: row {row} holds {name} {found:g} V where the sweep is at "
                       f"{_volts(millivolts)} V")


def _read_corner(folder: Path, polarity: str, corner: str) -> Curves:
    """One device's curves from a corner's run folder."""
    names = SOURCES[polarity]

    # Read the linear sweep, |VGS| inside VSB
    path = folder / _linear_file(polarity)
    table = ngspice.read_wrdata(path, _linear_columns(polarity), len(VGS_MV) * len(VSB_MV), FitError)
    drain = []
    for k, vsb in enumerate(VSB_MV):
        currents = []
        for j, vgs in enumerate(VGS_MV):
            row = k * len(VGS_MV) + j
            scale, source, current = table[row]
            _check_grid(path, row + 1, "|VGS|", scale, vgs)
            _check_grid(path, row + 1, f"v({names['source']})", source, names["sign"] * vsb)
            # Turn the source's current round, since the drain current leaves its positive end
            currents.append(-current)
        drain.append(tuple(currents))

    # Read the gate sweep
    path = folder / _gate_file(polarity)
    table = ngspice.read_wrdata(path, _gate_columns(polarity), len(VOX_MV), FitError)
    gate = []
    for row, (values, vox) in enumerate(zip(table, VOX_MV)):
        _check_grid(path, row + 1, "Vox", values[0], vox)
        gate.append(abs(values[1]))
    return Curves(polarity, corner, tuple(drain), tuple(gate))


def read_outputs(runs: str | Path, corners: Sequence[str]) -> dict[tuple[str, str], Curves]:
    """Both devices' curves at every named corner, keyed by (polarity, corner)."""
    runs = Path(runs)
    if not corners:
        raise FitError(f"{runs}: no corners to read")
    found = {}
    for corner in corners:
        folder = runs / corner
        if not folder.is_dir():
            raise FitError(f"{folder}: no deck output for corner {corner}")
        for polarity in POLARITIES:
            found[(polarity, corner)] = _read_corner(folder, polarity, corner)
    return found


def threshold_and_mobility(vgs: Sequence[float], currents: Sequence[float],
                           vds: float = VDS, aspect: float = WIDTH_UM / LENGTH_UM) -> tuple[float, float]:
    """VT by linear extrapolation at the largest transconductance, and µCox, of one linear sweep."""
    if len(vgs) != len(currents) or len(vgs) < 3:
        raise FitError(f"a sweep of {len(vgs)} gate voltages and {len(currents)} currents "
                       f"is too short for a transconductance")

    # Find the largest central-difference transconductance, the first one on a tie
    best, where = -math.inf, 0
    for j in range(1, len(vgs) - 1):
        gm = (currents[j + 1] - currents[j - 1]) / (vgs[j + 1] - vgs[j - 1])
        if gm > best:
            best, where = gm, j
    if not best > 0:
        raise FitError("the drain current never rises with the gate voltage")

    # Extrapolate the tangent to zero current
    threshold = vgs[where] - currents[where] / best - vds / 2
    return threshold, best / (aspect * vds)


def _number(value: float) -> str:
    return f"{value:.5g}"


def table_rows(curves: dict[tuple[str, str], Curves], corners: Sequence[str]) -> list[tuple[str, ...]]:
    """The table's rows, each (quantity, polarity, corner, vsb_v, bias_v, value) as text."""
    vgs = [mv / 1000 for mv in VGS_MV]
    thresholds: list[tuple[str, ...]] = []
    mobilities: list[tuple[str, ...]] = []
    resistances: list[tuple[str, ...]] = []
    densities: list[tuple[str, ...]] = []
    for polarity in POLARITIES:
        for corner in corners:
            device = curves[(polarity, corner)]
            for vsb, currents in zip(VSB_MV, device.drain):
                threshold, mobility = threshold_and_mobility(vgs, currents)
                thresholds.append(("threshold_v", polarity, corner, _volts(vsb), "", _number(threshold)))
                mobilities.append(("mu_cox_a_per_v2", polarity, corner, _volts(vsb), "", _number(mobility)))

                # List the resistance only above VT, where the conductance is close to linear in VGS
                for mv in RESISTANCE_MV:
                    current = currents[VGS_MV.index(mv)]
                    if mv / 1000 <= threshold or current <= 0:
                        continue
                    ohm = VDS / current * WIDTH_UM / LENGTH_UM
                    resistances.append(("r_square_ohm", polarity, corner, _volts(vsb), _volts(mv),
                                        _number(ohm)))

            for vox, current in zip(VOX_MV, device.gate):
                density = current / (WIDTH_UM * LENGTH_UM)
                densities.append(("gate_a_per_um2", polarity, corner, "", _volts(vox), _number(density)))
    return thresholds + mobilities + resistances + densities


def table_text(rows: list[tuple[str, ...]]) -> str:
    """The table file, its comment lines and then the CSV."""
    lines = [
        f"# Process fit of {kit.model('nmos')} and {kit.model('pmos')}, {kit.NAME}",
        f"# Generated by `{GENERATOR}` from the kit's ngspice models. Do not edit this file.",
        f"# Reference device W = {WIDTH_UM:g} um, L = {LENGTH_UM:g} um, ng = {FINGERS}, "
        f"|VDS| = {VDS * 1000:g} mV",
        HEADER,
        *(",".join(row) for row in rows),
    ]
    return "\n".join(lines) + "\n"


def run(limits_path: str | Path, runs_folder: str | Path, output_path: str | Path) -> list[str]:
    """Run the deck at every corner of the limits, write the table, and return the progress lines."""
    lines: list[str] = []

    def report(line: str) -> None:
        lines.append(line)
        print(f"fit: {line}", flush=True)

    specification = read_specification(limits_path)
    program = ngspice.find()

    # Write every corner's deck into a run folder of its own, the decks first so that a kit fault makes no folder
    decks = {corner.name: deck(corner) for corner in specification.corners}
    spiceinit = ngspice.spiceinit()
    folders = runs.prepare_all(runs_folder, decks, "fit")
    for name, folder in folders.items():
        (folder / DECK).write_text(decks[name])
        (folder / ".spiceinit").write_text(spiceinit)

    # Run the corners, and take an output that cannot be read as a fault of the run
    ngspice.run_folders(program, folders, DECK, report)

    # Fit each device and write the table
    names = list(folders)
    try:
        rows = table_rows(read_outputs(runs_folder, names), names)
    except FitError as e:
        raise ngspice.RunError(str(e)) from None
    for polarity in POLARITIES:
        for name in names:
            device = [row for row in rows if row[1] == polarity and row[2] == name]
            threshold = next(row[5] for row in device if row[0] == "threshold_v" and row[3] == "0")
            mobility = next(row[5] for row in device if row[0] == "mu_cox_a_per_v2" and row[3] == "0")
            report(f"{name}: {polarity} VT {threshold} V and uCox {mobility} A/V^2 at VSB 0")
    write_atomic(output_path, table_text(rows))
    report(f"wrote {len(rows)} rows to {output_path}")
    return lines


def _bracket(grid: Sequence[float], x: float) -> tuple[int, int, float] | None:
    """The grid indices around x and x's share of the way from the first to the second, or None outside."""
    if not math.isfinite(x) or x < grid[0] - SLACK or x > grid[-1] + SLACK:
        return None
    x = min(max(x, grid[0]), grid[-1])
    if len(grid) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_right(grid, x), 1), len(grid) - 1)
    lower = upper - 1
    share = (x - grid[lower]) / (grid[upper] - grid[lower])
    # Snap to a grid point so that a point on the grid needs no neighbour
    if share <= SLACK:
        return lower, lower, 0.0
    if share >= 1 - SLACK:
        return upper, upper, 0.0
    return lower, upper, share


@dataclass(frozen=True)
class DeviceFit:
    """The fitted figures of one polarity at one corner, each table sorted by its grid."""

    polarity: str
    corner: str
    thresholds: tuple[tuple[float, float], ...]
    mobilities: tuple[tuple[float, float], ...]
    resistances: tuple[tuple[float, float, float], ...]
    densities: tuple[tuple[float, float], ...]

    def _where(self) -> str:
        return f"{self.polarity} at {self.corner}"

    def _linear(self, table: tuple[tuple[float, float], ...], x: float, what: str) -> float:
        grid = [point for point, _ in table]
        found = _bracket(grid, x)
        if found is None:
            raise FitError(f"{self._where()}: {what} at VSB {x:g} V is outside the table's "
                           f"{grid[0]:g} to {grid[-1]:g} V")
        lower, upper, share = found
        return table[lower][1] + share * (table[upper][1] - table[lower][1])

    def threshold(self, vsb: float) -> float:
        """VT magnitude in V, linear in VSB."""
        return self._linear(self.thresholds, vsb, "the threshold")

    def mu_cox(self, vsb: float) -> float:
        """µCox in A/V^2, linear in VSB."""
        return self._linear(self.mobilities, vsb, "µCox")

    def resistance_per_square(self, vgs: float, vsb: float) -> float:
        """Linear-region resistance of one square in ohms, interpolating the conductance."""
        values = {(vsb_v, vgs_v): ohm for vsb_v, vgs_v, ohm in self.resistances}
        vsb_grid = sorted({vsb_v for vsb_v, _, _ in self.resistances})
        vgs_grid = sorted({vgs_v for _, vgs_v, _ in self.resistances})
        rows, columns = _bracket(vsb_grid, vsb), _bracket(vgs_grid, vgs)
        if rows is None or columns is None:
            raise FitError(f"{self._where()}: |VGS| {vgs:g} V and VSB {vsb:g} V are outside the "
                           f"resistance grid (|VGS| {vgs_grid[0]:g} to {vgs_grid[-1]:g} V, "
                           f"VSB {vsb_grid[0]:g} to {vsb_grid[-1]:g} V)")

        # Weigh the conductance of the grid points around the bias
        conductance = 0.0
        for k, vsb_weight in ((rows[0], 1 - rows[2]), (rows[1], rows[2])):
            for j, vgs_weight in ((columns[0], 1 - columns[2]), (columns[1], columns[2])):
                weight = vsb_weight * vgs_weight
                if weight == 0:
                    continue
                key = (vsb_grid[k], vgs_grid[j])
                if key not in values:
                    raise FitError(f"{self._where()}: the device does not conduct at |VGS| {key[1]:g} V "
                                   f"and VSB {key[0]:g} V, next to |VGS| {vgs:g} V and VSB {vsb:g} V")
                conductance += weight / values[key]
        return 1 / conductance

    def gate_density(self, oxide: float) -> float:
        """Gate current per area in A/um^2, log-linear in the oxide voltage."""
        grid = [vox for vox, _ in self.densities]
        if not math.isfinite(oxide) or oxide < 0:
            raise FitError(f"{self._where()}: the oxide voltage {oxide:g} V is not a positive potential")
        if oxide > grid[-1] + SLACK:
            raise FitError(f"{self._where()}: the oxide voltage {oxide:g} V is above the table's "
                           f"highest {grid[-1]:g} V")

        # Extrapolate below the table along its first two points
        if oxide < grid[0]:
            lower, upper = 0, 1
        else:
            lower, upper, _ = _bracket(grid, oxide)
            if lower == upper:
                return self.densities[lower][1]
        (x0, y0), (x1, y1) = self.densities[lower], self.densities[upper]
        slope = (math.log(y1) - math.log(y0)) / (x1 - x0)
        return math.exp(math.log(y0) + slope * (oxide - x0))


@dataclass(frozen=True)
class ProcessFit:
    """Every device of the process fit table."""

    path: str
    corners: tuple[str, ...]
    devices: tuple[DeviceFit, ...]

    def device(self, polarity: str, corner: str) -> DeviceFit:
        """The fit of one polarity at one corner."""
        if polarity not in POLARITIES:
            raise FitError(f"{self.path}: no polarity {polarity} (known: {', '.join(POLARITIES)})")
        if corner not in self.corners:
            raise FitError(f"{self.path}: no corner {corner} (known: {', '.join(self.corners)})")
        for device in self.devices:
            if device.polarity == polarity and device.corner == corner:
                return device
        raise FitError(f"{self.path}: no {polarity} at corner {corner}")


def load(path: str | Path = DEFAULT_TABLE) -> ProcessFit:
    """Read a process fit table written by run."""
    path = str(path)
    text = read_text(path, "process fit table", FitError)

    # Skip the comments, then expect the header
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1] != HEADER:
        raise FitError(f"{path}: the header line {HEADER} is missing")
    if len(lines) == 1:
        raise FitError(f"{path}: the table has no data rows")

    # Read each row
    found: dict[tuple[str, str], dict[str, dict]] = {}
    corners: list[str] = []
    for number, line in lines[1:]:
        where = f"{path}: line {number}"
        fields = line.split(",")
        if len(fields) != 6:
            raise FitError(f"{where}: {len(fields)} fields, not 6")
        quantity, polarity, corner, vsb_text, bias_text, value_text = fields
        if quantity not in QUANTITIES:
            raise FitError(f"{where}: unknown quantity {quantity!r} (known: {', '.join(QUANTITIES)})")
        if polarity not in POLARITIES:
            raise FitError(f"{where}: unknown polarity {polarity!r} (known: {', '.join(POLARITIES)})")
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise FitError(f"{where}: corner {corner!r} is not a plain word")

        # Read the biases that the quantity takes, and refuse the others
        vsb = bias = None
        if quantity == "gate_a_per_um2":
            if vsb_text:
                raise FitError(f"{where}: {quantity} takes no vsb_v")
        else:
            vsb = number_field(vsb_text, "vsb_v", where, FitError)
        if quantity in ("r_square_ohm", "gate_a_per_um2"):
            bias = number_field(bias_text, "bias_v", where, FitError)
        elif bias_text:
            raise FitError(f"{where}: {quantity} takes no bias_v")
        value = number_field(value_text, "value", where, FitError)
        if quantity != "threshold_v" and value <= 0:
            raise FitError(f"{where}: {quantity} {value_text} is not positive")

        # Refuse a second row of one point
        points = found.setdefault((polarity, corner), {}).setdefault(quantity, {})
        key = (vsb, bias)
        if key in points:
            raise FitError(f"{where}: a second {quantity} row for {polarity} at {corner}, "
                           f"vsb_v {vsb_text or '-'} and bias_v {bias_text or '-'}")
        points[key] = value
        if corner not in corners:
            corners.append(corner)

    # Require every polarity and quantity at every corner
    devices = []
    for corner in corners:
        for polarity in POLARITIES:
            quantities = found.get((polarity, corner))
            if not quantities:
                other = next(p for p in POLARITIES if (p, corner) in found)
                raise FitError(f"{path}: corner {corner} has {other} rows and no {polarity} rows")
            missing = [quantity for quantity in QUANTITIES if quantity not in quantities]
            if missing:
                raise FitError(f"{path}: {polarity} at corner {corner} has no {', '.join(missing)} rows")
            if len(quantities["gate_a_per_um2"]) < 2:
                raise FitError(f"{path}: {polarity} at corner {corner} has fewer than two "
                               f"gate_a_per_um2 rows to extrapolate from")
            devices.append(DeviceFit(
                polarity=polarity,
                corner=corner,
                thresholds=tuple(sorted((vsb, v) for (vsb, _), v in quantities["threshold_v"].items())),
                mobilities=tuple(sorted((vsb, v) for (vsb, _), v in quantities["mu_cox_a_per_v2"].items())),
                resistances=tuple(sorted((vsb, vgs, v)
                                         for (vsb, vgs), v in quantities["r_square_ohm"].items())),
                densities=tuple(sorted((vox, v) for (_, vox), v in quantities["gate_a_per_um2"].items())),
            ))
    return ProcessFit(path, tuple(corners), tuple(devices))


@dataclass(frozen=True)
class Mismatch:
    """The kit's mismatch coefficients of one polarity."""

    polarity: str
    threshold_v_um: float
    factor_um: float
    sigma_w_um: float
    sigma_l_um: float


# Read a SPICE number with its optional scale suffix
_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _parameters(path: Path, names: Sequence[str]) -> dict[str, float]:
    """The named .param values of a SPICE library."""
    text = read_text(path, "kit's mismatch parameters", FitError)

    # Collect each named parameter's text
    texts: dict[str, str] = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", line, re.I)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in texts:
            raise FitError(f"{path}: parameter {name} is set twice")
        texts[name] = match.group(2)

    # Convert each, refusing a missing, garbled or negative one
    values = {}
    for name in names:
        if name not in texts:
            raise FitError(f"{path}: no parameter {name}")
        number = _SPICE_NUMBER.fullmatch(texts[name])
        if number is None:
            raise FitError(f"{path}: parameter {name} is not a number: {texts[name]!r}")
        value = float(number.group(1)) * _SCALES.get((number.group(2) or "").lower(), 1.0)
        if value < 0:
            raise FitError(f"{path}: parameter {name} is negative: {texts[name]}")
        values[name] = value
    return values


def _check_area_law(path: Path, polarity: str) -> None:
    """Refuse a model file that does not spread the device's VT and factor over the root of its area."""
    text = read_text(path, "kit's mismatch model", FitError)
    model = kit.model(polarity)
    block = re.search(rf"^\s*\.subckt\s+{model}\s.*?^\s*\.ends\b", text, re.I | re.M | re.S)
    if block is None:
        raise FitError(f"{path}: no subcircuit {model}")

    # Require the area law in every delvto and factuo of the subcircuit, ignoring spaces
    body = re.sub(r"\s+", "", block.group(0).lower())
    prefix = f"sg13g2_lv_{polarity}"
    for parameter in ("delvto", "factuo"):
        expressions = re.findall(rf"{parameter}='([^']*)'", body)
        law = f"{prefix}_{parameter}_mm{AREA_LAW}"
        if not expressions or any(law not in expression for expression in expressions):
            raise FitError(f"{path}: {model} does not scale {parameter} by {prefix}_{parameter}_mm{AREA_LAW}")


def mismatch(polarity: str, path: str | Path | None = None) -> Mismatch:
    """The kit's mismatch coefficients of a polarity, checked against the model file beside path."""
    if polarity not in POLARITIES:
        raise FitError(f"no polarity {polarity} (known: {', '.join(POLARITIES)})")
    path = Path(path) if path is not None else kit.ngspice_folder() / "models" / MISMATCH_FILE
    prefix = f"sg13g2_lv_{polarity}"
    names = [f"{prefix}_{suffix}_mm" for suffix in ("delvto", "factuo", "dw", "dl")]
    values = _parameters(path, names)
    _check_area_law(path.parent / MISMATCH_MODEL_FILE, polarity)

    # Scale the sigmas of W and L from metres to um, since the kit sizes devices in metres
    return Mismatch(
        polarity=polarity,
        threshold_v_um=values[names[0]],
        factor_um=values[names[1]],
        sigma_w_um=values[names[2]] * 1e6,
        sigma_l_um=values[names[3]] * 1e6,
    )


def resistance_spread(m: Mismatch, w_um: float, l_um: float, overdrive: float) -> float:
    """One-sigma relative spread of a unit's linear-region resistance, W the total width."""
    for name, value in (("width", w_um), ("length", l_um), ("overdrive", overdrive)):
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"the {name} {value:g} is not positive")
    root_area = math.sqrt(w_um * l_um)
    return math.sqrt((m.threshold_v_um / root_area / overdrive) ** 2 + (m.factor_um / root_area) ** 2
                     + (m.sigma_w_um / w_um) ** 2 + (m.sigma_l_um / l_um) ** 2)

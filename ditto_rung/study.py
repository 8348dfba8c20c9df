"""Unit sizing study."""

from __future__ import annotations

import csv
import io
import itertools
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import design as design_module
from . import fit, layout, netlist, predict, runs, sizing, sweep
from .corners import read_specification
from .design import GATE_LINES, POLARITIES, Design, DesignError, read_toml, show, size_fault
from .linearity import SweepError
from .report import ReportError

__all__ = ["StudyError", "Study", "Run", "OUTPUTS", "read_study", "candidates", "run", "table", "markdown"]

# Name the table and the page that the command writes into its folder
OUTPUTS = ("study.csv", "study.md")

# Keys of one [[grid]] entry, and which are lists
GRID_KEYS = {
    "polarity": False,
    "gate_line": False,
    "units": True,
    "overdrive_v": True,
    "v_hold": True,
    "ir_ua": True,
}


class StudyError(DesignError):
    """A study file is missing, unreadable or wrong."""


@dataclass(frozen=True)
class Study:
    path: str
    design: Design
    candidates: tuple[predict.Candidate, ...]


@dataclass(frozen=True)
class Run:
    """One candidate's prediction, its tiler refusal if any, and its schematic sweep at each corner."""

    prediction: predict.Prediction | None
    error: str | None
    simulated: dict[str, sweep.CornerResult]
    refusal: str | None = None

    @property
    def eligible(self) -> bool:
        """Predicted and drawn, so that the pick may take it."""
        return self.prediction is not None and self.refusal is None


def _list(entry: dict, key: str, where: str, path: str) -> list:
    value = entry.get(key)
    if value is None:
        raise StudyError(f"{path}: {where}: {key} is missing")
    if GRID_KEYS[key]:
        if not isinstance(value, list) or not value:
            raise StudyError(f"{path}: {where}: {key} must be a non-empty array, got {show(value)}")
        return value
    return [value]


def _number(value, key: str, where: str, path: str, zero: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{path}: {where}: {key}: expected a number, got {show(value)}")
    if value < 0 or (value == 0 and not zero):
        raise StudyError(f"{path}: {where}: {key}: must be {'zero or more' if zero else 'positive'}, "
                         f"got {show(value)}")
    return float(value)


def _unit_text(unit: list) -> str:
    return "[" + ", ".join(show(value) for value in unit) + "]"


def read_study(path: str | Path) -> Study:
    """Read a study file: the base design, and a grid of candidates in each [[grid]] entry."""
    path = str(path)
    raw = read_toml(path, "study file")

    # Read the base design
    head = raw.get("study")
    if not isinstance(head, dict) or not isinstance(head.get("design"), str):
        raise StudyError(f"{path}: [study] design is missing")
    base = design_module.load(Path(path).resolve().parent / head["design"])
    unknown = set(raw) - {"study", "grid"}
    if unknown:
        raise StudyError(f"{path}: unknown table [{sorted(unknown)[0]}] (known: [study], [[grid]])")

    # Read every grid into candidates
    grids = raw.get("grid")
    if not isinstance(grids, list) or not grids:
        raise StudyError(f"{path}: no [[grid]] entries")
    found: list[predict.Candidate] = []
    for index, entry in enumerate(grids, start=1):
        where = f"grid {index}"
        if not isinstance(entry, dict):
            raise StudyError(f"{path}: {where} is not a table")
        for key in entry:
            if key not in GRID_KEYS:
                raise StudyError(f"{path}: {where}: unknown key {key} (known: {', '.join(GRID_KEYS)})")
        values = {key: _list(entry, key, where, path) for key in GRID_KEYS}
        polarity, line = values["polarity"][0], values["gate_line"][0]
        if polarity not in POLARITIES:
            raise StudyError(f"{path}: {where}: polarity {show(polarity)} is not one of {', '.join(POLARITIES)}")
        if line not in GATE_LINES:
            raise StudyError(f"{path}: {where}: gate_line {show(line)} is not one of {', '.join(GATE_LINES)}")
        if polarity == "pmos" and line != "rail":
            raise StudyError(f"{path}: {where}: gate_line: pmos units take their gates from the vss rail, "
                             "so only \"rail\" is supported")
        for unit, overdrive, hold, ir in itertools.product(values["units"], values["overdrive_v"],
                                                           values["v_hold"], values["ir_ua"]):
            if (not isinstance(unit, list) or len(unit) != 3 or isinstance(unit[2], bool)
                    or not isinstance(unit[2], int)):
                raise StudyError(f"{path}: {where}: units: each unit is [w_um, l_um, fingers], "
                                 f"got {_unit_text(unit) if isinstance(unit, list) else show(unit)}")
            w_um = _number(unit[0], "units", where, path)
            l_um = _number(unit[1], "units", where, path)
            fault = size_fault(design_module.kit.model(polarity), w_um, l_um, unit[2], unit=True)
            if fault:
                raise StudyError(f"{path}: {where}: unit {_unit_text(unit)}: {fault[0]}: {fault[1]}")
            found.append(predict.Candidate(
                polarity, w_um, l_um, unit[2], _number(ir, "ir_ua", where, path),
                _number(hold, "v_hold", where, path, zero=True), line, _number(overdrive, "overdrive_v", where, path)))
    if len({candidate.label for candidate in found}) != len(found):
        raise StudyError(f"{path}: two grid points give the same candidate")
    return Study(path, base, tuple(found))


def design_of(base: Design, candidate: predict.Candidate) -> Design:
    """The base design with a candidate's unit, gate line, Ir and v_hold."""
    ladder = replace(base.ladder, polarity=candidate.polarity, unit_w_um=candidate.unit_w_um,
                     unit_l_um=candidate.unit_l_um, fingers=candidate.fingers, ir_ua=candidate.ir_ua,
                     v_hold=candidate.v_hold, gate_line=candidate.gate_line,
                     overdrive_v=candidate.overdrive_v)

    # Drop the reference from PMOS units, which the design reader refuses it for
    reference = base.reference if candidate.polarity == "nmos" else None
    return replace(base, ladder=ladder, reference=reference)


def run(study: Study, folder: str | Path, simulate: bool = True) -> list[Run]:
    """Predict every candidate, and sweep the schematic ladder of each at every corner."""
    folder = Path(folder)
    base = study.design
    table = fit.load(base.fit)
    specification = read_specification(base.limits)
    done = []
    for number, candidate in enumerate(study.candidates, start=1):
        print(f"study: {number}/{len(study.candidates)}: {candidate.label}", flush=True)

        # Predict it, keeping a bias that leaves the fit as a finding
        try:
            prediction = predict.predict(candidate, base, table, specification)
        except (predict.PredictionError, fit.FitError) as e:
            print(f"study: {number}: not predicted: {e}", flush=True)
            done.append(Run(None, str(e), {}))
            continue
        if not simulate:
            done.append(Run(prediction, None, {}))
            continue

        # Size, netlist and sweep its schematic ladder
        place = runs.prepare(folder, f"candidate{number:02d}", "study")
        report = sizing.size(design_of(base, candidate), study.path)
        report_path = place / "sizing.json"
        report_path.write_text(sizing.to_json(report, report_path))
        netlist_path = place / "ladder.spice"
        netlist_path.write_text(netlist.render(report, str(report_path)))
        try:
            results = sweep.run(report_path, netlist_path, specification, place / "sweep")
        except SweepError as e:
            raise SweepError(f"candidate {number} ({candidate.label}): {e}") from None

        # Draw it, keeping the tiler's refusal as a finding
        refusal = None
        try:
            layout.run(report_path, place / "ladder.gds")
        except ReportError as e:
            refusal = str(e).removeprefix(f"{report_path}: ").split("tiler: ", 1)[-1]
            print(f"study: {number}: not drawn: {refusal}", flush=True)
        done.append(Run(prediction, None, {result.corner.name: result for result in results}, refusal))
    return done


COLUMNS = ("number", "candidate", "corner", "gate_line_v", "r_unit_ohm", "node1_v", "gate_na_msb",
           "dnl_predicted", "inl_predicted", "dnl_simulated", "inl_simulated", "simulated_over_predicted",
           "sigma_dnl", "hold_mv", "margin", "meets_every_budget", "drawn", "note")


def _ratio(simulated: float | None, predicted: float) -> str:
    if simulated is None:
        return ""
    return f"{simulated / predicted:.3f}" if predicted else "inf"


def table(study: Study, done: list[Run]) -> str:
    """Every run at every corner as CSV."""
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for number, (candidate, found) in enumerate(zip(study.candidates, done), start=1):
        if found.prediction is None:
            writer.writerow([number, candidate.label, *[""] * (len(COLUMNS) - 3), f"not predicted: {found.error}"])
            continue
        prediction = found.prediction
        for figures in prediction.corners:
            result = found.simulated.get(figures.corner)
            dnl = result.linearity.dnl_worst if result else None
            inl = result.linearity.inl_worst if result else None
            writer.writerow([
                number, candidate.label, figures.corner, f"{figures.gate_line_v:.4f}", f"{figures.r_unit:.1f}",
                f"{figures.node1_v:.4f}", f"{figures.gate_current[0] * 1e9:.4f}", f"{figures.dnl:.4f}",
                f"{figures.inl:.4f}", "" if dnl is None else f"{dnl:.4f}", "" if inl is None else f"{inl:.4f}",
                _ratio(dnl, figures.dnl), f"{figures.sigma_dnl:.4f}", f"{figures.hold_v * 1e3:.4f}",
                f"{prediction.margin:.4f}", prediction.met,
                "" if not found.simulated else ("no" if found.refusal else "yes"),
                found.refusal or "",
            ])
    return out.getvalue()


def _budget_text(check: predict.Check) -> str:
    """A budget and its figure in words, such as 'dnl at ff_hot, 0.533 LSB against at most 0.5 LSB'."""
    name, _, unit = check.name.partition(", ")
    unit = f" {unit}" if unit else ""
    sense = "at most" if check.at_most else "at least"
    return f"{name}, {check.figure:.3f}{unit} against {sense} {check.limit:g}{unit}"


def markdown(study: Study, done: list[Run], command: str) -> str:
    """The study's runs as Markdown tables, with the pick."""
    names = [corner.name for corner in read_specification(study.design.limits).corners]
    lines = [f"Made by `{command}`.", ""]

    # List the predicted and simulated linearity of each candidate
    head = ["#", "candidate"] + [f"DNL {name} pred / sim" for name in names] \
        + [f"INL {name} pred / sim" for name in names] + ["sigma DNL tt", "worst of 30 / 300", "hold mV",
                                                          "margin", "least margin"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for number, (candidate, found) in enumerate(zip(study.candidates, done), start=1):
        if found.prediction is None:
            lines.append(f"| {number} | {candidate.label} | not predicted: {found.error} |"
                         + " |" * (len(head) - 3))
            continue
        prediction = found.prediction
        cells = [str(number), candidate.label + (" (not drawn)" if found.refusal else "")]
        for kind in ("dnl", "inl"):
            for figures in prediction.corners:
                result = found.simulated.get(figures.corner)
                simulated = "" if result is None else \
                    f"{getattr(result.linearity, kind + '_worst'):+.3f}"
                cells.append(f"{getattr(figures, kind):+.3f} / {simulated}")
        spread = prediction.spread
        cells += [f"{spread.sigma_dnl:.3f}", f"{spread.worst[30]:.3f} / {spread.worst[300]:.3f}",
                  f"{min(f.hold_v for f in prediction.corners) * 1e3:.3f}", f"{prediction.margin:+.3f}",
                  prediction.worst.name]
        lines.append("| " + " | ".join(cells) + " |")

    # List the tiler's refusals
    refused = [(number, found.refusal) for number, found in enumerate(done, start=1) if found.refusal]
    if refused:
        lines += ["", "The tiler refused to draw these candidates:", ""]
        lines += [f"- {number}: {refusal}" for number, refusal in refused]

    # Name the candidates that meet on paper but that the tiler refused
    lines.append("")
    for number, found in enumerate(done, start=1):
        if found.prediction is not None and found.prediction.met and found.refusal:
            lines.append(f"Candidate {number} meets every budget with a margin of {found.prediction.margin:+.3f}, "
                         "but the tiler cannot draw it.")

    # Name the pick among the drawn candidates, or the best figure when none meets every budget
    predicted = [found.prediction for found in done if found.eligible]
    chosen = predict.pick(predicted)
    if chosen is not None:
        lines.append(f"Pick: {chosen.candidate.label}, margin {chosen.margin:+.3f}.")
    elif predicted:
        best = min(predicted, key=lambda p: (-p.margin, p.candidate.label))
        which = "drawn candidate" if any(found.simulated for found in done) else "candidate"
        lines.append(f"No {which} meets every budget. The largest margin is {best.margin:+.3f}, "
                     f"by {best.candidate.label}, limited by {_budget_text(best.worst)}.")
    else:
        lines.append("No candidate could be both predicted and drawn.")
    return "\n".join(lines) + "\n"

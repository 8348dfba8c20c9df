# Study layouts through sign-off

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import files, fit, floorplan, kit, predict, runs, sizing
from .corners import read_specification
from .design import DesignError
from .study import Study, design_of

__all__ = ["TABLE", "CHECKS", "PARALLEL", "NOT_CLEAN", "SignoffError", "Unit", "Outcome", "representatives",
           "configuration", "verdicts", "check", "run", "line", "markdown", "status"]

# Name the table that the command writes beside the run folders
TABLE = "layouts.md"

# Run these checks of signoff on every unit
CHECKS = ("drc", "lvs", "pex")

# Check this many units at once, and give each signoff run this many cores
PARALLEL = 2
SIGNOFF_CORES = 2

# Stop a hung step as a safety net only, since every step of a unit takes well under a minute
TIMEOUT = 1800

# Exit status of a step that refuses its input, such as a unit the tiler cannot draw
REFUSED = 2

# Exit status of a run whose units failed a check or were refused, as kit-lvs and rules give
NOT_CLEAN = 3

# Name the signoff folder inside each run folder
SIGNOFF_FOLDER = "signoff"

# Start the package's commands from the folder above the package, so that a copy runs its own code
PACKAGE_ROOT = Path(__file__).resolve().parent.parent


class SignoffError(Exception):
    """signoff ran but left no report that can be read."""


@dataclass(frozen=True)
class Unit:
    """One distinct ladder layout of a study, and the predicted candidate that stands for it."""

    polarity: str
    w_um: float
    l_um: float
    fingers: int
    number: int | None = None
    candidate: predict.Candidate | None = None

    @property
    def label(self) -> str:
        """A name for the unit's run folder and its signoff configuration."""
        return f"{self.polarity}_{self.w_um:g}x{self.l_um:g}x{self.fingers}"

    @property
    def text(self) -> str:
        return f"{self.polarity} {self.w_um:g}x{self.l_um:g} um in {self.fingers} fingers"


@dataclass
class Outcome:
    """What the tiler chose for one unit, its drawn size, and the verdict of each check."""

    unit: Unit
    cells: list[str] = field(default_factory=list)
    groups: int | None = None
    reach_um: float | None = None
    rule: str | None = None
    limit_um: float | None = None
    size_um: tuple[float, float] | None = None
    verdicts: dict[str, str] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)
    fault: bool = False

    @property
    def passed(self) -> bool:
        return not self.problems and all(self.verdicts.get(name) == "pass" for name in CHECKS)


def _key(candidate: predict.Candidate) -> tuple:
    return candidate.polarity, candidate.unit_w_um, candidate.unit_l_um, candidate.fingers


def representatives(study: Study, predictions: list[predict.Prediction | None]) -> list[Unit]:
    """One unit for each distinct layout in grid order, each with its predicted candidate of the largest margin.

    Equal margins go to the first label in sort order, as in the picker, so the grid's order never decides.
    """
    units: dict[tuple, Unit] = {}
    best: dict[tuple, predict.Prediction] = {}
    for number, (candidate, prediction) in enumerate(zip(study.candidates, predictions), start=1):
        key = _key(candidate)
        units.setdefault(key, Unit(*key))
        if prediction is None:
            continue
        rank = (-prediction.margin, candidate.label)
        if key not in best or rank < (-best[key].margin, best[key].candidate.label):
            best[key] = prediction
            units[key] = Unit(*key, number, candidate)
    return list(units.values())


def _shown(path: str | Path, root: Path) -> str:
    """A path as signoff reads it, relative to the root where it lies under it."""
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def configuration(name: str, limits: str | Path, cells: list[dict], root: Path) -> str:
    """A signoff configuration of the cells, each a dict of name, layout, schematic and optional extracted.

    signoff reads every path from the folder it runs in, the root.
    """
    lines = ["# Sign-off of one study unit, written by ditto-rung study-layouts",
             f"include = {json.dumps(_shown(limits, root))}", f"name = {json.dumps(name)}"]
    for cell in cells:
        lines += ["", "[[cell]]", f"name = {json.dumps(cell['name'])}"]
        lines += [f"{key} = {json.dumps(_shown(cell[key], root))}" for key in ("layout", "schematic", "extracted")
                  if key in cell]
        lines.append('parasitics = "rc"')
    return "\n".join(lines) + "\n"


def verdicts(report_path: str | Path, name: str) -> dict[str, str]:
    """The status of each check in a signoff report, refusing a report that is missing, garbled or short."""
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SignoffError(f"{path}: signoff wrote no report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise SignoffError(f"{path}: cannot read the signoff report: {e}") from None

    # Hold the report to this run's name and to every check
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise SignoffError(f"{path}: the signoff report holds no checks")
    if report.get("name") != name:
        raise SignoffError(f"{path}: the signoff report is of {report.get('name')!r}, not {name!r}")
    found = {}
    for check in CHECKS:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("status"), str):
            raise SignoffError(f"{path}: the signoff report has no status of {check}")
        found[check] = entry["status"]
    return found


def _misses(report_path: Path) -> list[str]:
    """Each item of the checks that did not pass, as 'check cell: text'."""
    report = json.loads(report_path.read_text())
    items = [(check, item if isinstance(item, dict) else {"text": item})
             for check in CHECKS for item in report["checks"][check].get("items") or []]
    return [f"{check} {item.get('name')}: {item.get('text')}" for check, item in items if item.get("status") != "pass"]


class _Stop(Exception):
    """The run is stopping, so no further step starts."""


class _Steps:
    """The commands of one run, each logged, and every running one stopped on the way out."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running: set[subprocess.Popen] = set()
        self.stopping = False

    def say(self, text: str) -> None:
        with self.lock:
            print(f"study-layouts: {text}", flush=True)

    def command(self, arguments: list[str], folder: Path, log: Path) -> tuple[int, str]:
        """Run one command into the folder's log, and return its exit status and the last line it printed on stderr."""
        environment = dict(os.environ)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PACKAGE_ROOT), os.environ.get("PYTHONPATH")]))

        # Start it unless the run is stopping, and log its command line
        with self.lock:
            if self.stopping:
                raise _Stop()
            with open(log, "a") as handle:
                handle.write("$ " + " ".join(arguments) + "\n")
            process = subprocess.Popen(arguments, cwd=_working_folder(), env=environment, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
            self.running.add(process)

        # Wait for it, and log what it printed
        try:
            out, error = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            out, error = process.communicate()
            error += f"\n{arguments[0]} ran past the {TIMEOUT} s safety limit"
        finally:
            with self.lock:
                self.running.discard(process)
        with open(log, "a") as handle:
            handle.write(out + error + f"(exit {process.returncode})\n\n")
        if self.stopping:
            raise _Stop()
        said = [text.strip() for text in error.splitlines() if text.strip()]
        return process.returncode, said[-1] if said else f"exit status {process.returncode}"

    def stop(self) -> None:
        with self.lock:
            self.stopping = True
            for process in self.running:
                if process.poll() is None:
                    process.terminate()


def _working_folder() -> Path:
    """The project's root where the package runs from a checkout, so that signoff finds its pending list there."""
    return PACKAGE_ROOT if (PACKAGE_ROOT / "pyproject.toml").is_file() else Path.cwd()


def _drawn_size(gds: Path, cell: str) -> tuple[float, float]:
    layout = files.read_layout(gds, DesignError)
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


def check(unit: Unit, folder: Path, study: Study, steps: _Steps, signoff: str) -> Outcome:
    """Size one unit's candidate, write and draw its cells, extract the ladder and sign off drc, lvs and pex."""
    outcome = Outcome(unit)
    folder = folder.resolve()
    log = folder / "steps.log"
    ditto = [sys.executable, "-m", "ditto_rung.cli"]
    steps.say(f"{unit.label}: sizing candidate {unit.number}, {unit.candidate.label}")

    # Size the candidate as the study does
    report_path = folder / "sizing.json"
    report = sizing.size(design_of(study.design, unit.candidate), study.path)
    report_path.write_text(sizing.to_json(report, report_path))
    report = json.loads(report_path.read_text())
    ladder = report["cell"]
    outcome.cells = [ladder] + ([report["reference"]["cell"]] if "reference" in report else [])

    # Take the tiler's finger groups and the reach of its body ties from the floorplan
    outcome.rule = floorplan.latch_up_rule(report)
    outcome.limit_um = kit.rule(outcome.rule)
    outcome.groups = floorplan.finger_groups(report)
    outcome.reach_um = floorplan.latch_up_reach(report, outcome.groups)[0]

    # Write and draw each cell, then extract the ladder
    commands = []
    for cell in outcome.cells:
        option = [] if cell == ladder else ["--cell", cell]
        commands += [["netlist", str(report_path), *option, "-o", str(folder / f"{cell}.spice")],
                     ["layout", str(report_path), *option, "-o", str(folder / f"{cell}.gds")]]
    extracted = folder / f"{ladder}.rc.spice"
    commands.append(["extract", str(folder / f"{ladder}.gds"), str(folder / f"{ladder}.spice"), "-o", str(extracted)])
    for arguments in commands:
        steps.say(f"{unit.label}: {arguments[0]} {Path(arguments[-1]).name}")
        code, said = steps.command(ditto + arguments, folder, log)
        if code != 0:
            outcome.problems.append(f"ditto-rung {arguments[0]} exited {code}: {said}")
            outcome.fault = code != REFUSED
            return outcome
    outcome.size_um = _drawn_size(folder / f"{ladder}.gds", ladder)

    # Sign off the cells under a name of the unit's own, into the run folder
    name = f"study_{unit.label}"
    config = folder / f"{name}.toml"
    cells = [{"name": cell, "layout": folder / f"{cell}.gds", "schematic": folder / f"{cell}.spice"}
             for cell in outcome.cells]
    cells[0]["extracted"] = extracted
    config.write_text(configuration(name, study.design.limits, cells, _working_folder()))
    out = folder / SIGNOFF_FOLDER
    steps.say(f"{unit.label}: signoff run {config.name} --only {','.join(CHECKS)}")
    code, _ = steps.command([signoff, "run", str(config), "--only", ",".join(CHECKS), "-j", str(SIGNOFF_CORES),
                             "--out", str(out)], folder, log)

    # Read the verdict of each check from signoff's report, where signoff ran
    try:
        if code not in (0, 1):
            raise SignoffError(f"{config}: signoff exited {code}; see {log}")
        outcome.verdicts = verdicts(out / "report.json", name)
    except SignoffError as e:
        outcome.problems.append(str(e))
        outcome.fault = True
        return outcome
    failed = [check for check, verdict in outcome.verdicts.items() if verdict != "pass"]
    if failed:
        outcome.problems += _misses(out / "report.json") or [f"{check} {outcome.verdicts[check]}" for check in failed]
        outcome.fault = any(outcome.verdicts[check] != "fail" for check in failed)
    return outcome


def _guarded(unit: Unit, folder: Path, study: Study, steps: _Steps, signoff: str) -> Outcome:
    """One unit's outcome, with a fault of its sizing or of its files kept as the unit's fault."""
    try:
        return check(unit, folder, study, steps, signoff)
    except (DesignError, kit.KitError, OSError) as e:
        return Outcome(unit, problems=[f"{type(e).__name__}: {e}"], fault=True)


def run(study: Study, folder: str | Path, jobs: int = PARALLEL) -> list[Outcome]:
    """Check one layout of each distinct unit of the study, jobs units at a time, in grid order."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise kit.KitError("signoff is not on PATH")

    # Predict every candidate to choose each unit's
    table = fit.load(study.design.fit)
    specification = read_specification(study.design.limits)
    predictions = []
    for candidate in study.candidates:
        try:
            predictions.append(predict.predict(candidate, study.design, table, specification))
        except (predict.PredictionError, fit.FitError):
            predictions.append(None)
    units = representatives(study, predictions)
    chosen = [unit for unit in units if unit.candidate is not None]
    print(f"study-layouts: {len(units)} distinct units in {len(study.candidates)} candidates, "
          f"{len(chosen)} of them predicted", flush=True)

    # Make every run folder, all checked before any is emptied
    folders = runs.prepare_all(folder, [unit.label for unit in chosen], "study-layouts")

    # Check the units, stopping every running step on the way out of a failure or a signal
    steps = _Steps()
    done: dict[Unit, Outcome] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {unit: pool.submit(_guarded, unit, folders[unit.label], study, steps, signoff) for unit in chosen}
        try:
            for unit, future in futures.items():
                done[unit] = future.result()
        except BaseException:
            steps.stop()
            for future in futures.values():
                future.cancel()
            raise
    return [done.get(unit) or Outcome(unit, problems=["no candidate of this unit could be predicted"])
            for unit in units]


def _verdict_words(outcome: Outcome) -> list[str]:
    return [outcome.verdicts.get(check, "not run") for check in CHECKS]


def _groups_text(outcome: Outcome) -> str:
    if outcome.groups is None:
        return ""
    plural = "s" if outcome.groups > 1 else ""
    return f"{outcome.groups} group{plural} of {outcome.unit.fingers // outcome.groups} fingers"


def _reach_text(outcome: Outcome) -> str:
    if outcome.reach_um is None:
        return ""
    return f"{outcome.reach_um:.3f} of {outcome.limit_um:g} ({outcome.rule.replace('_', '.')})"


def _size_text(outcome: Outcome) -> str:
    return "" if outcome.size_um is None else f"{outcome.size_um[0]:.2f} x {outcome.size_um[1]:.2f}"


def line(outcome: Outcome) -> str:
    """One line on a unit: its candidate, groups, tie reach, drawn size and verdicts."""
    unit = outcome.unit
    if unit.candidate is None:
        return f"{unit.text}: no candidate of this unit could be predicted, so none was drawn"
    parts = []
    if outcome.groups is not None:
        parts.append(f"{_groups_text(outcome)}, body ties reach {outcome.reach_um:.3f} um of "
                     f"{outcome.limit_um:g} um ({outcome.rule.replace('_', '.')})")
    if outcome.size_um is not None:
        parts.append(f"drawn {outcome.size_um[0]:.2f} um by {outcome.size_um[1]:.2f} um")
    parts += [f"{check} {word}" for check, word in zip(CHECKS, _verdict_words(outcome))]
    return f"{unit.text}, candidate {unit.number}: " + ", ".join(parts)


def markdown(outcomes: list[Outcome], command: str) -> str:
    """The units as a Markdown table, with every problem listed below it."""
    head = ["unit", "candidate", "cells", "finger groups", "body tie reach, um", "drawn, um", *CHECKS]
    lines = [f"Made by `{command}`.", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for outcome in outcomes:
        unit = outcome.unit
        candidate = "not predicted" if unit.candidate is None else f"{unit.number}: {unit.candidate.label}"
        cells = [unit.text, candidate, ", ".join(outcome.cells), _groups_text(outcome), _reach_text(outcome),
                 _size_text(outcome), *_verdict_words(outcome)]
        lines.append("| " + " | ".join(cells) + " |")

    # List what failed, unit by unit
    failed = [outcome for outcome in outcomes if outcome.unit.candidate is not None and not outcome.passed]
    if failed:
        lines += ["", "These units failed:", ""]
        lines += [f"- {outcome.unit.text}: {problem}" for outcome in failed for problem in outcome.problems]
    else:
        lines += ["", f"Every drawn unit passes {', '.join(CHECKS[:-1])} and {CHECKS[-1]}."]
    return "\n".join(lines) + "\n"


def status(outcomes: list[Outcome]) -> int:
    """0 when every drawn unit passes, 1 when a step or a check could not run, 3 when a unit failed or was refused."""
    drawn = [outcome for outcome in outcomes if outcome.unit.candidate is not None]
    if any(outcome.fault for outcome in drawn):
        return 1
    if not drawn or any(not outcome.passed for outcome in drawn):
        return NOT_CLEAN if drawn else 1
    return 0

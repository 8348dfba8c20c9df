"""Command line."""

from __future__ import annotations

import argparse
import signal
import sys
import time
from pathlib import Path

from . import files
from .design import DesignError
from .kit import KitError
from .linearity import SweepError
from .ngspice import RunError
from .output import OutputError, write_atomic

__all__ = ["main", "ArgumentError", "check_output"]


# Exit status of a kit LVS run that finds a mismatch or a rule measurement that finds a
# violation, and of a step stopped by a signal
NOT_CLEAN = 3
STOPPED = 130


class ArgumentError(Exception):
    """A command line argument is refused."""


def check_output(output: str, inputs: list[str]) -> None:
    """Note the inputs named on the command line, and refuse an output that is one of them or a folder.

    The write itself refuses an output that is any other file the command has read by then.
    """
    for source in inputs:
        files.note(source)
    files.refuse_overwrite(output)
    refuse_unmakeable(Path(output).parent, output)


def refuse_unmakeable(folder: Path, output: str) -> None:
    """Refuse an output whose folder cannot be made, before any long run."""
    for place in (folder, *folder.parents):
        if place.exists():
            if not place.is_dir():
                raise OutputError(f"cannot write {output}: {place} is a file, not a folder")
            return


def check_runs(runs: str, inputs: list[str]) -> None:
    """Note the inputs named on the command line, and refuse a run folder that holds one or the project."""
    for source in inputs:
        files.note(source)
    files.refuse_folder(runs, "run folder")


def _size(args: argparse.Namespace) -> int:
    from . import design, sizing

    check_output(args.output, [args.design])
    loaded = design.load(args.design)

    # Name the design file in a refusal that arises from another input or from the sizing
    try:
        report = sizing.size(loaded, args.design)
    except DesignError as e:
        if str(e).startswith(f"{args.design}: "):
            raise
        raise DesignError(f"{args.design}: {e}") from None
    write_atomic(args.output, sizing.to_json(report, args.output))
    return 0


def _netlist(args: argparse.Namespace) -> int:
    from . import netlist

    check_output(args.output, [args.report])
    text = netlist.netlist_from_report(args.report, args.view, args.cell)
    write_atomic(args.output, text)
    return 0


def _reference_fit(args: argparse.Namespace) -> int:
    from . import design, reference, reference_fit
    from .corners import read_corners, read_specification

    check_runs(args.runs, [args.design, *args.corners])
    loaded = design.load(args.design)
    if loaded.reference is None:
        raise ArgumentError(f"{args.design} has no [reference] table to fit")

    # Gather the specification's corners, then the extra ones, each name once
    corners = list(read_specification(loaded.limits).corners)
    for path in args.corners:
        for corner in read_corners(path):
            if any(corner.name == known.name for known in corners):
                raise ArgumentError(f"{path}: corner {corner.name} is already a corner of the fit")
            corners.append(corner)

    # Refuse an output on any file read so far, before the runs
    check_output(args.output, [args.design, *args.corners])
    reference_fit.run(corners, reference.design_geometry(loaded), args.runs, args.output)
    return 0


def _layout(args: argparse.Namespace) -> int:
    from . import layout

    # Refuse a target that KLayout would not write as a layout
    check_output(args.output, [args.sizing])
    if layout.layout_suffix(args.output) is None:
        raise ArgumentError(f"the layout {args.output} does not end in "
                            f"{', '.join(layout.SUFFIXES[:-1])} or {layout.SUFFIXES[-1]}")

    # Draw it, reporting a tool fault on one line
    try:
        layout.run(args.sizing, args.output, cell=args.cell)
    except layout.LayoutError as e:
        _complain(args.command, str(e))
        return 1
    return 0


def _extract(args: argparse.Namespace) -> int:
    from . import extract

    check_output(args.output, [args.gds, args.schematic])
    start = time.perf_counter()
    found = extract.extract(args.gds, args.schematic)
    command = "ditto-rung extract " + " ".join(args.argv)
    write_atomic(args.output, extract.render(found, command))
    print(f"extract: wrote {found.cell} to {args.output}, {len(found.fingers)} fingers, "
          f"{len(found.resistors)} resistors and {len(found.capacitors)} capacitors in "
          f"{time.perf_counter() - start:.2f} s")
    return 0


def _agreement(args: argparse.Namespace) -> int:
    import tempfile

    from . import agreement, extract, kit
    from .report import load_report

    # Refuse an output on an input, a missing input, and an own netlist that the timed runs would write
    # over another input
    inputs = {"sizing report": args.report, "layout": args.gds, "schematic": args.schematic,
              "Magic netlist": args.magic, "signoff configuration": args.config}
    if args.output:
        check_output(args.output, [*inputs.values(), args.own])
    for kind, path in inputs.items():
        if not Path(path).is_file():
            raise ArgumentError(files.unreadable(path, kind))
        if files.same_file(args.own, path):
            raise ArgumentError(f"the own netlist {args.own}, which the timed runs write, is the {kind} {path}")
    report = load_report(args.report)
    stack = kit.stack()

    # Check every input before the timed runs: the configuration through signoff, the layout and
    # schematic through one extraction, and both netlists through the figures taken from them
    try:
        agreement.check_configuration(args.config, report["cell"])
    except agreement.ToolError as e:
        _complain(args.command, str(e))
        return 1
    extract.extract(args.gds, args.schematic, stack)
    ladder = agreement.ladder_figures(args.own, args.magic, report["cell"], report["bits"])

    # Set the hand cases beside the own extractor
    width = agreement.bus_width(args.gds, report["cell"])
    with tempfile.TemporaryDirectory(prefix="ditto-rung-probe-") as scratch:
        hand = [agreement.wire(stack), agreement.bus(stack, width), agreement.via_stack(stack),
                agreement.plate(stack, scratch)]
    lines = ["| case | hand | own | difference |", "|---|---|---|---|"]
    lines += [f"| {f.label} | {f.reference:.4g} {f.unit} | {f.own:.4g} {f.unit} | {100 * f.error:+.2f} % |"
              for f in hand]

    # Time both extractors on the ladder, and set Magic's netlist beside the own one
    try:
        magic_time, own_time = agreement.timing(args.config, report["cell"], args.gds, args.schematic, args.own)
    except agreement.ToolError as e:
        _complain(args.command, str(e))
        return 1
    lines += ["", "| figure | Magic | own | difference |", "|---|---|---|---|"]
    lines += [f"| {f.label} | {f.reference:.4g} {f.unit} | {f.own:.4g} {f.unit} | {100 * f.error:+.1f} % |"
              for f in ladder]
    lines += ["", f"signoff extract took {magic_time:.2f} s and ditto-rung extract {own_time:.2f} s, "
                  f"the median of 3 runs each, a ratio of {magic_time / own_time:.2f}."]
    text = "\n".join(lines) + "\n"
    if args.output:
        write_atomic(args.output, text)
    print(text, end="")
    return 0


def _kit_lvs(args: argparse.Namespace) -> int:
    from . import kitlvs

    # Refuse a run folder that is an input, holds one or holds the project
    check_runs(args.runs, [args.gds, args.schematic])
    try:
        found = kitlvs.run(args.gds, args.schematic, args.cell, args.runs)
    except kitlvs.KitLvsError as e:
        _complain(args.command, str(e))
        return 1
    if found.clean:
        print(f"kit-lvs: {args.cell} matches its kit LVS view in the kit's KLayout LVS")
        return 0

    # List the mismatches and exit 3, which tells a finding from a fault
    print(f"kit-lvs: {args.cell} does not match its kit LVS view, {len(found.mismatches)} items:")
    for line in found.mismatches:
        print(f"  {line}")
    return NOT_CLEAN


def _resistors(args: argparse.Namespace) -> int:
    from . import resistors

    # Match the drawn rppd bodies with the report's resistors
    pairs = resistors.check(args.gds, args.report, args.cell)
    if not pairs:
        print(f"resistors: {args.cell} has no rppd resistor, in the report or in the layout")
    for entry, body in pairs:
        print(f"resistors: {resistors.describe(entry, body)}")
    return 0


def _rules(args: argparse.Namespace) -> int:
    from . import rules

    # Measure every rule, list the findings and write them where asked
    if args.output:
        check_output(args.output, [args.gds])
    found = rules.measure(args.gds, args.cell)
    print(f"rules: {found.cell} in {args.gds}, the worst margin of each rule")
    for finding in found.findings:
        print(f"rules: {finding.line()}")
    if args.output:
        write_atomic(args.output, rules.to_json(found, "ditto-rung rules " + " ".join(args.argv)))

    # Exit 3 on a violation, which tells a finding from a fault
    if found.violated:
        names = ", ".join(f"{finding.rule} on {finding.layer}" for finding in found.violated)
        print(f"rules: {found.cell} violates {len(found.violated)} of the rules: {names}")
        return NOT_CLEAN
    print(f"rules: {found.cell} holds every rule")
    return 0


def _sweep(args: argparse.Namespace) -> int:
    from . import sweep
    from .corners import read_specification

    # Sweep each corner, then list the results together
    check_runs(args.runs, [args.report, args.netlist, args.limits])
    specification = read_specification(args.limits)
    blocks = None
    if (args.reference is None) != (args.gate is None):
        raise ArgumentError("give --reference and --gate together, or neither")
    if args.reference is not None:
        blocks = (args.reference, args.gate)
    results = sweep.run(args.report, args.netlist, specification, args.runs, args.corner, blocks)
    print(f"sweep: {args.netlist}, INL against the end-point line and DNL, in LSB")
    for result in results:
        print(sweep.summary_line(result, specification))
    return 0


def _compare(args: argparse.Namespace) -> int:
    from . import sweep

    # Compare each corner that both run folders hold
    first, second = Path(args.first), Path(args.second)
    for folder in (first, second):
        if not folder.is_dir():
            raise DesignError(files.unreadable(folder, "sweep run folder"))
    corners = args.corner or sorted(p.name for p in first.iterdir() if (p / sweep.TABLE).is_file())
    if not corners:
        raise DesignError(f"{first}: holds no run folder with a {sweep.TABLE}")
    print(f"compare: {first} against {second}, the largest difference of each code, in LSB")
    for corner in corners:
        found = sweep.compare(first / corner, second / corner, corner)
        print(f"{corner:<8} INL {found.inl:+.3f} LSB at code {found.inl_code:<3}  "
              f"DNL {found.dnl:+.3f} LSB at code {found.dnl_code}")
    return 0


def _wiring(args: argparse.Namespace) -> int:
    from . import wiring
    from .corners import read_specification

    # Sweep the corner with each net's wiring alone, then rank the nets
    if args.output:
        check_output(args.output, [args.report, args.netlist, args.limits])
    check_runs(args.runs, [args.report, args.netlist, args.limits])
    specification = read_specification(args.limits)
    attribution = wiring.run(args.report, args.netlist, specification, args.runs, args.corner)
    print(f"wiring: {args.netlist} at {attribution.corner}, DNL at the major carry and its shift "
          f"from no wiring, in LSB")
    for line in wiring.table(attribution):
        print(line)
    if args.output:
        write_atomic(args.output, wiring.csv_text(attribution))
    return 0


def _lef(args: argparse.Namespace) -> int:
    from . import lef

    # Abstract the layout, reporting a missing klayout.db as a tool fault
    check_output(args.output, [args.gds, args.report])
    try:
        text = lef.abstract(args.gds, args.report)
    except lef.LefError as e:
        _complain(args.command, str(e))
        return 1
    write_atomic(args.output, text)
    return 0


def _profiles(args: argparse.Namespace) -> int:
    from . import profiles

    # Refuse an output that is a file, and either table on an input before writing the other
    if Path(args.output).is_file():
        raise ArgumentError(f"the output {args.output} is a file, not a folder")
    for name in profiles.OUTPUTS:
        check_output(str(Path(args.output) / name), [args.case])
    for line in profiles.write(args.case, args.output):
        print(f"profiles: {line}")
    return 0


def _fit(args: argparse.Namespace) -> int:
    from . import fit

    # Run the characterisation deck at every corner and write the table
    check_output(args.output, [args.limits])
    check_runs(args.runs, [args.limits])
    fit.run(args.limits, args.runs, args.output)
    return 0


def _study(args: argparse.Namespace) -> int:
    from . import layout, study

    # Refuse an output that is a file, an input or the project
    if Path(args.output).is_file():
        raise ArgumentError(f"the output {args.output} is a file, not a folder")
    check_runs(args.output, [args.study])
    refuse_unmakeable(Path(args.output), args.output)
    found = study.read_study(args.study)
    for name in study.OUTPUTS:
        files.refuse_overwrite(Path(args.output) / name)

    # Run it, reporting a tool fault of the tiler on one line
    try:
        runs = study.run(found, args.output, simulate=not args.predict_only)
    except layout.LayoutError as e:
        _complain(args.command, str(e))
        return 1

    # Write the runs as CSV and Markdown, naming the command that made them
    command = "ditto-rung study " + " ".join(args.argv)
    folder = Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    table_name, page_name = study.OUTPUTS
    write_atomic(str(folder / table_name), study.table(found, runs))
    text = study.markdown(found, runs, command)
    write_atomic(str(folder / page_name), text)
    print(text, end="")
    return 0


def _study_layouts(args: argparse.Namespace) -> int:
    from . import study, study_layouts

    # Refuse an output that is a file, an input or the project, and a count of no workers
    if args.jobs < 1:
        raise ArgumentError(f"--jobs must be 1 or more, got {args.jobs}")
    if Path(args.output).is_file():
        raise ArgumentError(f"the output {args.output} is a file, not a folder")
    check_runs(args.output, [args.study])
    refuse_unmakeable(Path(args.output), args.output)
    found = study.read_study(args.study)
    table = Path(args.output) / study_layouts.TABLE
    files.refuse_overwrite(table)

    # Check every unit, then list each on one line and write the table
    start = time.monotonic()
    outcomes = study_layouts.run(found, args.output, jobs=args.jobs)
    for outcome in outcomes:
        print(f"study-layouts: {study_layouts.line(outcome)}")
    Path(args.output).mkdir(parents=True, exist_ok=True)
    write_atomic(str(table), study_layouts.markdown(outcomes, "ditto-rung study-layouts " + " ".join(args.argv)))
    status = study_layouts.status(outcomes)
    passed = sum(outcome.passed for outcome in outcomes)
    print(f"study-layouts: {passed} of {len(outcomes)} units pass {', '.join(study_layouts.CHECKS)} in "
          f"{time.monotonic() - start:.0f} s; wrote {table}")
    return status


def _complain(command: str, message: str) -> None:
    """Print a message on one line of stderr."""
    print(f"ditto-rung {command}: {' '.join(message.split())}", file=sys.stderr)


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="ditto-rung",
        description="Size, netlist, lay out, abstract, sweep and model a MOS-only current-mode R-2R ladder DAC.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # Add the size command
    size = commands.add_parser("size", help="write the sizing report (JSON) of a design file (TOML)")
    size.add_argument("design", help="design file, e.g. designs/rung_ladder8.toml")
    size.add_argument("-o", "--output", required=True, help="sizing report to write (JSON)")
    size.set_defaults(func=_size)

    # Add the netlist command
    netlist = commands.add_parser("netlist", help="write the SPICE subcircuit of a sizing report")
    netlist.add_argument("report", help="sizing report (JSON) written by `ditto-rung size`")
    netlist.add_argument("-o", "--output", required=True, help="SPICE file to write")
    netlist.add_argument("--view", choices=("spice", "kit-lvs"), default="spice",
                         help="spice for simulation and signoff (default), or kit-lvs for the kit's KLayout LVS")
    netlist.add_argument("--cell", help="cell of the report to write (default: the ladder)")
    netlist.set_defaults(func=_netlist)

    # Add the layout command
    layout = commands.add_parser("layout", help="write the layout of a sizing report")
    layout.add_argument("sizing", help="sizing report (JSON) written by `ditto-rung size`")
    layout.add_argument("-o", "--output", required=True,
                        help="layout file to write (.gds, .gds2 or .oas, each also with .gz)")
    layout.add_argument("--cell", help="cell of the report to draw (default: the ladder)")
    layout.set_defaults(func=_layout)

    # Add the lef command
    lef = commands.add_parser("lef", help="write the LEF abstract of a layout")
    lef.add_argument("gds", help="layout written by `ditto-rung layout`")
    lef.add_argument("--report", required=True, help="sizing report (JSON) that names the cell and its ports")
    lef.add_argument("-o", "--output", required=True, help="LEF file to write")
    lef.set_defaults(func=_lef)

    # Add the extract command
    extract = commands.add_parser("extract", help="extract a layout's devices, wire R and C into a flat netlist")
    extract.add_argument("gds", help="layout written by `ditto-rung layout`")
    extract.add_argument("schematic", help="SPICE schematic that names the cell, its ports and its nets")
    extract.add_argument("-o", "--output", required=True, help="extracted SPICE netlist to write")
    extract.set_defaults(func=_extract)

    # Add the agreement command
    agreement = commands.add_parser("agreement", help="set the own extractor beside hand figures and Magic")
    agreement.add_argument("--report", required=True, help="sizing report (JSON) written by `ditto-rung size`")
    agreement.add_argument("--gds", required=True, help="the cell's layout")
    agreement.add_argument("--schematic", required=True, help="the cell's SPICE schematic")
    agreement.add_argument("--own", required=True, help="the own extracted netlist, rewritten by the timed runs")
    agreement.add_argument("--magic", required=True, help="the netlist that `signoff extract` writes")
    agreement.add_argument("--config", required=True, help="signoff configuration that lists the cell")
    agreement.add_argument("-o", "--output", help="Markdown tables to write")
    agreement.set_defaults(func=_agreement)

    # Add the kit-lvs command
    kit_lvs = commands.add_parser("kit-lvs", help="run the kit's KLayout LVS on a layout against its kit LVS view")
    kit_lvs.add_argument("gds", help="layout written by `ditto-rung layout`")
    kit_lvs.add_argument("--schematic", required=True,
                         help="kit LVS view written by `ditto-rung netlist --view kit-lvs`")
    kit_lvs.add_argument("--cell", required=True, help="top cell to compare")
    kit_lvs.add_argument("--runs", required=True, help="folder that gets one run folder, named after the cell")
    kit_lvs.set_defaults(func=_kit_lvs)

    # Add the resistors command
    resistors = commands.add_parser("resistors", help="check the drawn rppd bodies against a sizing report")
    resistors.add_argument("gds", help="layout that holds the cell")
    resistors.add_argument("--report", required=True, help="sizing report (JSON) written by `ditto-rung size`")
    resistors.add_argument("--cell", required=True, help="cell of the report and the layout, e.g. rung_bias")
    resistors.set_defaults(func=_resistors)

    # Add the rules command
    rules = commands.add_parser("rules", help="measure latch-up reach (LU.b) and the spacing beside wide lines")
    rules.add_argument("gds", help="layout that holds the cell")
    rules.add_argument("--cell", help="cell to measure (default: the layout's one top cell)")
    rules.add_argument("-o", "--output", help="findings to write (JSON)")
    rules.set_defaults(func=_rules)

    # Add the sweep command
    sweep = commands.add_parser("sweep", help="sweep every code of a ladder netlist at the specification's corners")
    sweep.add_argument("report", help="sizing report (JSON) written by `ditto-rung size`")
    sweep.add_argument("--netlist", required=True,
                       help="netlist holding the ladder subcircuit, e.g. from `signoff extract`")
    sweep.add_argument("--limits", required=True,
                       help="specification limits with the corners and the inl and dnl rows (TOML)")
    sweep.add_argument("--runs", required=True, help="folder that gets one run folder a corner")
    sweep.add_argument("--corner", action="append",
                       help="corner to sweep, repeatable (default: every corner of the limits)")
    sweep.add_argument("--reference", help="netlist of the reference, to make Ir with it (with --gate)")
    sweep.add_argument("--gate", help="netlist of the gate-line driver, to make the gate line with it "
                                      "(with --reference)")
    sweep.set_defaults(func=_sweep)

    # Add the sweep comparison
    compare = commands.add_parser("compare", help="compare two sweeps code by code, corner by corner")
    compare.add_argument("first", help="--runs folder of one sweep")
    compare.add_argument("second", help="--runs folder of the other sweep")
    compare.add_argument("--corner", action="append", help="corner to compare, repeatable (default: every "
                                                           "corner of the first folder)")
    compare.set_defaults(func=_compare)

    # Add the wiring command
    wiring = commands.add_parser("wiring", help="attribute the extracted ladder's DNL to the wiring of each net")
    wiring.add_argument("report", help="sizing report (JSON) written by `ditto-rung size`")
    wiring.add_argument("--netlist", required=True,
                        help="extracted netlist with wire resistors, from `signoff extract`")
    wiring.add_argument("--limits", required=True, help="specification limits with the corners (TOML)")
    wiring.add_argument("--corner", required=True, help="corner to sweep")
    wiring.add_argument("--runs", required=True, help="folder that gets one run folder a case")
    wiring.add_argument("-o", "--output", help="table to write (CSV)")
    wiring.set_defaults(func=_wiring)

    # Add the fit command
    fit = commands.add_parser("fit", help="fit the kit's MOS models at the specification's corners")
    fit.add_argument("--limits", required=True,
                     help="specification limits with the corners (TOML)")
    fit.add_argument("--runs", required=True, help="folder that gets one run folder a corner")
    fit.add_argument("-o", "--output", required=True, help="process fit table to write (CSV)")
    fit.set_defaults(func=_fit)

    # Add the reference fit command
    reference_fit = commands.add_parser("reference-fit",
                                        help="fit the reference's devices alone at every corner of a design")
    reference_fit.add_argument("design", help="design file (TOML) with a [reference] table")
    reference_fit.add_argument("--corners", action="append", default=[],
                               help="more corners to fit, from a signoff configuration (TOML); may repeat")
    reference_fit.add_argument("--runs", required=True, help="folder that gets one run folder a corner")
    reference_fit.add_argument("-o", "--output", required=True, help="reference fit table to write (CSV)")
    reference_fit.set_defaults(func=_reference_fit)

    # Add the study command
    study = commands.add_parser("study", help="predict and sweep each candidate of a sizing study")
    study.add_argument("study", help="study file (TOML), e.g. designs/sizing_study.toml")
    study.add_argument("-o", "--output", required=True,
                       help="folder that gets a run folder a candidate, study.csv and study.md")
    study.add_argument("--predict-only", action="store_true",
                       help="predict every candidate without sweeping its schematic")
    study.set_defaults(func=_study)

    # Add the study-layouts command
    layouts = commands.add_parser("study-layouts",
                                  help="draw one candidate of each distinct unit of a sizing study and sign off "
                                       "its drc, lvs and pex")
    layouts.add_argument("study", help="study file (TOML), e.g. designs/sizing_study.toml")
    layouts.add_argument("-o", "--output", required=True, help="folder that gets a run folder a unit and layouts.md")
    layouts.add_argument("--jobs", type=int, default=2, help="units to check at once (default 2)")
    layouts.set_defaults(func=_study_layouts)

    # Add the profiles command
    profiles = commands.add_parser("profiles", help="write the INL profiles of Fig. 5 of the characterisation paper")
    profiles.add_argument("case", help="profile case file (TOML), e.g. designs/paper_fig5.toml")
    profiles.add_argument("-o", "--output", required=True,
                          help="folder that gets fig5_profiles.csv and fig5_profiles.png")
    profiles.set_defaults(func=_profiles)

    return parser


class Stopped(BaseException):
    """The command was asked to stop by a termination signal."""


def _stop(number, frame) -> None:
    raise Stopped()


def main(argv: list[str] | None = None) -> int:
    """Run one command and return its exit status."""
    args = _parser().parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)[1:]

    # Turn a termination signal into an exception, so that a stopped step removes its temporary files
    before = signal.signal(signal.SIGTERM, _stop)
    try:
        with files.recording():
            return args.func(args)
    except (KeyboardInterrupt, Stopped):
        _complain(args.command, "stopped before the step was done; no output was written")
        return STOPPED
    except (ArgumentError, DesignError, files.ClobberError) as e:
        # Report an argument or input fault and exit 2
        _complain(args.command, str(e))
        return 2
    except (KitError, OutputError, SweepError, RunError) as e:
        # Report a kit, output or system fault and exit 1
        _complain(args.command, str(e))
        return 1
    except OSError as e:
        where = f"{e.filename}: " if e.filename else ""
        _complain(args.command, f"{where}{e.strerror or e}")
        return 1
    finally:
        signal.signal(signal.SIGTERM, before)


if __name__ == "__main__":
    sys.exit(main())

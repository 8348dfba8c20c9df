"""Command line."""

from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .design import DesignError

__all__ = ["main", "write_atomic", "OutputError"]


class OutputError(Exception):
    """An output file could not be written."""


def write_atomic(path: str | Path, text: str) -> None:
    """Write text to path through a temporary file and a rename."""
    path = Path(path)
    folder = path.parent

    # Open a temporary file beside the output
    try:
        folder.mkdir(parents=True, exist_ok=True)
        fd, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.", suffix=".tmp")
    except OSError as e:
        raise OutputError(f"cannot write {path}: {e.strerror or e}") from None

    try:
        # Write the text
        with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as f:
            f.write(text)

        # Set the usual mode, since mkstemp makes the file private
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)

        # Rename over the output
        os.replace(temporary, path)
    except BaseException as e:
        # Remove the temporary file on any failure
        try:
            os.unlink(temporary)
        except OSError:
            pass
        if isinstance(e, OSError):
            raise OutputError(f"cannot write {path}: {e.strerror or e}") from None
        raise


def _size(args: argparse.Namespace) -> int:
    from . import design, sizing

    loaded = design.load(args.design)
    report = sizing.size(loaded, args.design)
    write_atomic(args.output, sizing.to_json(report))
    return 0


def _netlist(args: argparse.Namespace) -> int:
    from . import netlist

    text = netlist.netlist_from_report(args.report)
    write_atomic(args.output, text)
    return 0


def _layout(args: argparse.Namespace) -> int:
    from . import sizing

    # Check the report first, so that a bad one exits 2 as for netlist
    sizing.load_report(args.sizing)

    # Import the layout step
    try:
        from . import layout
    except ModuleNotFoundError as e:
        if e.name != f"{__package__}.layout":
            raise
        print("ditto-rung layout: the layout module (ditto_rung.layout) is not installed",
              file=sys.stderr)
        return 1

    # Run it, turning its own failures into one line
    failure = getattr(layout, "LayoutError", None)
    try:
        status = layout.run(args.sizing, args.output)
    except Exception as e:
        if failure is None or not isinstance(e, failure) or isinstance(e, DesignError):
            raise
        print(f"ditto-rung layout: {' '.join(str(e).split())}", file=sys.stderr)
        return 1
    return status if isinstance(status, int) else 0


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="ditto-rung",
        description="Size, netlist and lay out a MOS-only current-mode R-2R ladder DAC.",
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
    netlist.set_defaults(func=_netlist)

    # Add the layout command
    layout = commands.add_parser("layout", help="write the GDS of a sizing report")
    layout.add_argument("sizing", help="sizing report (JSON) written by `ditto-rung size`")
    layout.add_argument("-o", "--output", required=True, help="GDS file to write")
    layout.set_defaults(func=_layout)

    return parser


def main(argv: list[str] | None = None) -> int:
    """Run one command and return its exit status."""
    args = _parser().parse_args(argv)
    try:
        return args.func(args)
    except DesignError as e:
        # Report an input fault on one line and exit 2
        message = " ".join(str(e).split())
        print(f"ditto-rung {args.command}: {message}", file=sys.stderr)
        return 2
    except OutputError as e:
        # Report an output or system fault and exit 1
        print(f"ditto-rung {args.command}: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        where = f"{e.filename}: " if e.filename else ""
        print(f"ditto-rung {args.command}: {where}{e.strerror or e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

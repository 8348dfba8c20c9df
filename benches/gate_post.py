"""Gate bench settling and level."""

import os
import sys
from pathlib import Path

from ditto_rung.benchfigures import (FigureError, cut_trace, gate_targets, line_settle_time, read_run_figures,
                                     read_trace, settle_time)

# Time both settlings from the midpoint of the pd edge to the end of the mid-scale window
TRACE = "gate_vg.txt"
EDGE_MIDPOINT_S = 1.001e-6
WINDOW_END_S = 5.9e-6

# Settle iout within half an LSB of its mid-scale current, an LSB being 1/128 of it
IOUT_BAND_FRACTION = 0.5 / 128

# Refuse a deck that holds the outputs away from the report's v_hold
HOLD_TOLERANCE_V = 1e-6


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: python3 benches/gate_post.py SIZING_REPORT (run by signoff with SIGNOFF_DIR set)",
              file=sys.stderr)
        return 2
    try:
        # Read the deck's figures and the report's targets
        folder = os.environ.get("SIGNOFF_DIR")
        figures = read_run_figures(folder, ["level_v", "iout_ua", "hold_v"])
        targets = gate_targets(sys.argv[1], os.environ.get("SIGNOFF_CORNER", ""))
        if abs(figures["hold_v"] - targets.v_hold) > HOLD_TOLERANCE_V:
            raise FigureError(f"the deck holds the outputs at {figures['hold_v']:g} V, the report at "
                              f"{targets.v_hold:g} V")

        # Time the line into its tolerance and iout into half an LSB
        path = Path(folder) / TRACE
        times, line = cut_trace(*read_trace(path, "vg_v"), WINDOW_END_S)
        settle_s = line_settle_time(times, line, figures["level_v"], targets.tolerance_mv * 1e-3, EDGE_MIDPOINT_S)
        times, iout = cut_trace(*read_trace(path, "iout_trace_ua"), WINDOW_END_S)
        iout_s = settle_time(times, iout, figures["iout_ua"], IOUT_BAND_FRACTION, EDGE_MIDPOINT_S)
    except FigureError as error:
        print(f"gate_post: {error}", file=sys.stderr)
        return 2

    # Print the figures, the level against the report's where it models this corner
    print(f"settle_us = {settle_s * 1e6:.4f}")
    print(f"iout_settle_us = {iout_s * 1e6:.4f}")
    print(f"tolerance_mv = {targets.tolerance_mv:.3f}")
    if targets.level_v is not None:
        print(f"level_err_mv = {(figures['level_v'] - targets.level_v) * 1e3:.3f}")
    if targets.line_v is not None:
        print(f"line_err_mv = {(figures['level_v'] - targets.line_v) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

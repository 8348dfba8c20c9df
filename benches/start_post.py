"""Start bench shares and settling time."""

import os
import sys
from pathlib import Path

from ditto_rung.benchfigures import (FigureError, cut_trace, read_run_figures, read_trace, settle_time,
                                     settled_shares)

# Name the cases by the figures that the deck prints for them
CASES = {
    "nodeset": "ir_nodeset_ua",
    "fast": "ir_fast_ua",
    "slow": "ir_slow_ua",
    "release": "ir_release_ua",
    "rerelease": "ir_rerelease_ua",
}
REFERENCE = "ir_ref_ua"

# Settle the first release within 0.2 % of the reference, from the release to 2.9 us
TRACE = "toggle_ir.txt"
COLUMN = "toggle_ua"
BAND_FRACTION = 0.002
RELEASE_S = 1e-6
WINDOW_END_S = 2.9e-6


def main() -> int:
    if len(sys.argv) != 1:
        print("usage: python3 benches/start_post.py (run by signoff with SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        # Read the deck's currents
        folder = os.environ.get("SIGNOFF_DIR")
        figures = read_run_figures(folder, [REFERENCE, *CASES.values()])
        reference = figures[REFERENCE]

        # Share each settled current
        shares = settled_shares(reference, {case: figures[name] for case, name in CASES.items()})

        # Time the first release
        times, values = read_trace(Path(folder) / TRACE, COLUMN)
        times, values = cut_trace(times, values, WINDOW_END_S)
        settle_s = settle_time(times, values, reference, BAND_FRACTION, RELEASE_S)
    except FigureError as error:
        print(f"start_post: {error}", file=sys.stderr)
        return 2

    # Print the figures
    for case, share in shares.shares.items():
        print(f"share_{case}_pct = {share:.4f}")
    print(f"settled_min_pct = {shares.least_pct:.4f}")
    print(f"least share: {shares.least_case}")
    print(f"ir_settle_ns = {settle_s * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

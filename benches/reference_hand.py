"""Reference hand model error."""

import os
import sys

from ditto_rung.benchfigures import FigureError, hand_error_pct, hand_prediction, hand_supply, read_run_figures

# Refuse a bench that holds iref or vdd away from the hand model's voltages
IREF_TOLERANCE_V = 1e-3
VDD_TOLERANCE_V = 1e-3


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: python3 benches/reference_hand.py SIZING_REPORT", file=sys.stderr)
        return 2
    try:
        # Read the deck's and the report's currents
        figures = read_run_figures(os.environ.get("SIGNOFF_DIR"), ["ir_ua", "iref_v"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        hand_ir_ua, hand_iref_v = hand_prediction(sys.argv[1], corner)

        # Hold both at the same iref voltage
        if abs(figures["iref_v"] - hand_iref_v) > IREF_TOLERANCE_V:
            raise FigureError(f"the deck holds iref at {figures['iref_v']:g} V but the hand model at "
                              f"{hand_iref_v:g} V, more than {IREF_TOLERANCE_V * 1e3:g} mV apart")

        # Refuse a run at another supply than the hand model's, such as one under --at vdd
        supply = os.environ.get("SIGNOFF_VDD", "")
        try:
            run_vdd = float(supply)
        except ValueError:
            raise FigureError(f"SIGNOFF_VDD is {supply!r}, not a supply in V") from None
        hand_vdd = hand_supply(sys.argv[1], corner)
        if abs(run_vdd - hand_vdd) > VDD_TOLERANCE_V:
            raise FigureError(f"the run is at vdd {run_vdd:g} V but the hand model at {corner} is at "
                              f"{hand_vdd:g} V")
        error_pct = hand_error_pct(figures["ir_ua"], hand_ir_ua)
    except FigureError as error:
        print(f"reference_hand: {error}", file=sys.stderr)
        return 2

    # Print the figures
    print(f"hand_err_pct = {error_pct:.4f}")
    print(f"hand_ir_ua = {hand_ir_ua:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

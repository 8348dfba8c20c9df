# Layout tiler

import json
import sys
from pathlib import Path

import pya

# Import the package from beside this script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ditto_rung import kit  # noqa: E402
from ditto_rung.canvas import TilerError  # noqa: E402
from ditto_rung.bias_placement import BiasPlacement  # noqa: E402
from ditto_rung.gate_placement import GatePlacement  # noqa: E402
from ditto_rung.ladder_placement import LadderPlacement  # noqa: E402


def placements(report):
    """Map each cell name that a report can be drawn as to its placement.

    A placement is made from the report and the layout, and its build() returns the drawn cell.
    """
    found = {report["cell"]: LadderPlacement}
    if "reference" in report:
        found[report["reference"]["cell"]] = BiasPlacement
    if "gate" in report:
        found[report["gate"]["cell"]] = GatePlacement
    return found


def main():
    # Read the paths given with -rd; the SG13_dev PCells load only when KLAYOUT_PATH names the kit's klayout folder
    report_path = globals().get("report")
    output_path = globals().get("output")
    if not report_path or not output_path:
        raise TilerError("give -rd report=SIZING.json -rd output=CELL.gds")
    with open(report_path) as handle:
        data = json.load(handle)

    # Pick the placement of the asked cell, the report's own by default
    name = globals().get("cell") or data["cell"]
    placement = placements(data).get(name)
    if placement is None:
        raise TilerError(f"no placement for cell {name}")

    # Draw and write it
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = placement(data, layout).build()

    # Leave the dates out of the GDS, so that one report always gives the same bytes
    options = pya.SaveLayoutOptions()
    options.set_format_from_filename(output_path)
    options.gds2_write_timestamps = False
    layout.write(output_path, options)
    print(f"tiler: wrote {cell.name} to {output_path}, "
          f"{cell.dbbox().width():.2f} um by {cell.dbbox().height():.2f} um")


# Exit 2 for a report the tiler cannot draw and 1 for a fault of the kit
try:
    main()
except TilerError as error:
    print(f"tiler: {error}", file=sys.stderr)
    sys.exit(2)
except kit.KitError as error:
    print(f"tiler: {error}", file=sys.stderr)
    sys.exit(1)

# ------------------------------------------------------------------------------
# meksc.load
# Load bench, output resistance at code 15.
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .calibrate import CalibrationError, ConverterBench, Unsettled, environment, print_points

CODE  = 15
LOADS = (10e-6, 30e-6)      # A


def load(bench, code=CODE, loads=LOADS):
    """Output at each load and the slope between the two, as (name, value)
    pairs. Both points continue one transient, the second preset from the
    first."""
    with bench.transient("load") as run:
        points = [bench.point(run, code, current) for current in loads]
    low, high = points
    found = [(f"vout_{current * 1e6:g}u", point.vout) for current, point in zip(loads, points)]
    found.append(("rout_kohm", (low.vout - high.vout) / (high.load - low.load) / 1e3))
    found.append(("simulated_us", round(bench.simulated * 1e6, 3)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.load",
                                     description="Output resistance at code 15 between 10 and 30 uA.")
    parser.add_argument("body", help="the converter deck, benches/converter.sp")
    args = parser.parse_args(argv)

    try:
        bench = ConverterBench(body=Path(args.body).resolve(strict=True),
                               header=Path(environment("SIGNOFF_HEADER")),
                               netlist=Path(environment("SIGNOFF_NETLIST")),
                               folder=Path(environment("SIGNOFF_DIR")),
                               vin=float(environment("SIGNOFF_VDD")),
                               corner=environment("SIGNOFF_CORNER"))
        found = load(bench)
    except Unsettled as error:
        # A converter that does not settle within the count has no output
        # resistance. The run itself went well, so the row is left without
        # its figure and fails, as the load deck's did before this command.
        print(f"load: {error}")
        print_points(bench.points)
        return 0
    except (CalibrationError, OSError, ValueError) as error:
        print(f"load: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value:.6g}")
    print_points(bench.points)
    return 0


if __name__ == "__main__":
    sys.exit(main())

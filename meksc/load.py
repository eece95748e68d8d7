# ------------------------------------------------------------------------------
# meksc.load
# Load bench, output resistance at code 15.
# ------------------------------------------------------------------------------

import argparse
import sys

from .calibrate import CalibrationError, Unsettled, print_points, retries, signoff_bench
from .spice import retried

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
    parser.add_argument("--kit", default="sky130", help="kit of the converter, sky130 by default")
    args = parser.parse_args(argv)

    benches = []

    def attempt(options, index):
        benches.append(signoff_bench(args.body, args.kit, options, index))
        return load(benches[-1])

    try:
        found, notes = retried(attempt, retries(args.kit), (CalibrationError,))
    except Unsettled as error:
        # A converter that does not settle within the count has no output
        # resistance. The run itself went well, so the row is left without
        # its figure and fails, as the load deck's did before this command.
        print(f"load: {error}")
        print_points(benches[-1].points)
        return 0
    except (CalibrationError, OSError, ValueError, KeyError) as error:
        print(f"load: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(f"note: {line}")
    print_points(benches[-1].points)
    return 0


if __name__ == "__main__":
    sys.exit(main())

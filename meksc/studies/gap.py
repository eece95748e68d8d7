# ------------------------------------------------------------------------------
# meksc.studies.gap
# Non-overlap gap at any corner, with or without mismatch.
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import FigureError, RunError, figures, run
from .corners import CornerError, corner, header, run_deck, write_init

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = ROOT / "benches" / "phases.sp"
CELLS   = (ROOT / "build/sky130/spice/meksc_tree_pump.spice",
           ROOT / "build/sky130/spice/meksc_reservoir.spice")
TIMEOUT = 600           # s, one run


class GapError(RuntimeError):
    pass


def gap(config, corner_name, sample, folder, cells=CELLS, body=BENCH):
    """gap_ns of the phases bench at one corner and sample."""
    folder = Path(folder) / (f"{corner_name}_sample{sample}" if sample else corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    write_init(folder)
    try:
        deck.write_text(run_deck(body, header(corner(config, corner_name), sample), cells))
        output = run(deck, TIMEOUT, log=folder / "run.log")
        return figures(output, ["gap_ns"])["gap_ns"]
    except (CornerError, RunError, FigureError) as error:
        raise GapError(f"{corner_name}, sample {sample}: {error}") from None


def gaps(config, corners, samples, folder, cells=CELLS, jobs=1):
    """{(corner, sample): gap_ns}, sample 0 being the corner without mismatch."""
    points = [(name, sample) for name in corners for sample in (0, *samples)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda point: gap(config, *point, folder, cells), points)
        return dict(zip(points, found))


def least(found):
    """The (corner, sample) of the smallest gap, the first on a tie."""
    if not found:
        raise GapError("no gap")
    return min(found, key=lambda point: found[point])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.gap",
                                     description="Non-overlap gap of the phases bench at corners and samples.")
    parser.add_argument("--config", default="signoff/tree_pump_sky130_ci.toml")
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at every corner")
    parser.add_argument("--cells", nargs="+", default=[str(path) for path in CELLS])
    parser.add_argument("--out", default="build/study/gap")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        found = gaps(args.config, args.corner.split(","), range(1, args.samples + 1), args.out,
                     args.cells, args.jobs)
        worst = least(found)
    except GapError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1
    for (name, sample), value in found.items():
        print(f"{name:<14}{'nominal' if sample == 0 else f'sample {sample}':<11}gap_ns = {value:.4f}")
    print(f"least gap_ns = {found[worst]:.4f} at {worst[0]}, "
          f"{'nominal' if worst[1] == 0 else f'sample {worst[1]}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

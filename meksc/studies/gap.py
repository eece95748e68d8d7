# ------------------------------------------------------------------------------
# meksc.studies.gap
# Non-overlap gap at any corner, with or without mismatch.
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..build import write_prelayout, write_supplies
from ..kits import KITS, as_kit
from ..phases import PhasesError, measure_retried
from .corners import CornerError, corner, header, write_init

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "phases.sp"
KIT   = "sky130"


class GapError(RuntimeError):
    pass


def cells(kit=KIT):
    """Schematic netlists of the converter and the reservoir that make builds for a kit."""
    return tuple(ROOT / "build" / kit / "spice" / f"{name}.spice" for name in ("meksc_tree_pump", "meksc_reservoir"))


def adapter(kit):
    return as_kit(kit, GapError)


def point_name(corner_name, sample):
    return f"{corner_name}, {'nominal' if sample == 0 else f'sample {sample}'}"


def gap(config, corner_name, sample, folder, netlists=None, body=BENCH, kit=KIT):
    """Least gap of the phases bench at one corner and sample, as meksc.phases
    measures it under signoff, with the pair of gates that sets it."""
    kit = adapter(kit)
    netlists = netlists or cells(kit.name)
    folder = Path(folder) / (f"{corner_name}_sample{sample}" if sample else corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        missing = [path for path in netlists if not Path(path).is_file()]
        if missing:
            raise GapError(f"{missing[0]}: no such netlist")
        write_init(folder, kit)

        # The header and cells files that signoff hands a bench command, with
        # the kit's bench parameters and options as the configurations include them
        includes = [write_supplies(kit, folder), write_prelayout(kit, folder)]
        model_header = folder / "header.spice"
        model_header.write_text(header(corner(config, corner_name), sample, kit=kit)
                                + "".join(f".include {path.resolve()}\n" for path in includes if path))
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {Path(path).resolve()}\n" for path in netlists))

        found, _ = measure_retried(Path(body).resolve(), model_header, netlist, folder, kit)
        return found
    except (CornerError, PhasesError, GapError) as error:
        raise GapError(f"{point_name(corner_name, sample)}: {error}") from None


def gaps(config, corners, samples, folder, netlists=None, jobs=1, kit=KIT, body=BENCH, failed=None):
    """{(corner, sample): gap}, sample 0 being the corner without mismatch.
    The first point that fails raises, unless a `failed` dict is given to
    collect every point's GapError while the others run on."""
    points = [(name, sample) for name in corners for sample in (0, *samples)]

    def one(point):
        try:
            return gap(config, *point, folder, netlists, body, kit)
        except GapError as error:
            if failed is None:
                raise
            failed[point] = error
            return None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(points, pool.map(one, points)))
    return {point: value for point, value in found.items() if value is not None}


def least(found):
    """The (corner, sample) of the smallest gap, the first on a tie."""
    if not found:
        raise GapError("no gap")
    return min(found, key=lambda point: found[point].ns)


def pair_text(pair):
    edge = "rising" if pair.edge == "rise" else "falling"
    return f"{pair.opening} off to {pair.closing} on, {edge} CLK edge"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.gap",
                                     description="Non-overlap gap of the phases bench at corners and samples.")
    parser.add_argument("--kit", default=KIT, help=f"kit of the netlists, {' or '.join(KITS)} (default {KIT})")
    parser.add_argument("--config", help="configuration that names the corners "
                                         "(default signoff/tree_pump_KIT_ci.toml)")
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at every corner")
    parser.add_argument("--cells", nargs="+", help="netlists of meksc_tree_pump and meksc_reservoir "
                                                   "(default build/KIT/spice)")
    parser.add_argument("--out", default="build/study/gap")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    config = args.config or f"signoff/tree_pump_{args.kit}_ci.toml"
    failed = {}
    try:
        found = gaps(config, args.corner.split(","), range(1, args.samples + 1), args.out,
                     args.cells, args.jobs, args.kit, failed=failed)
        worst = least(found) if found else None
    except GapError as error:
        print(f"gap: {error}", file=sys.stderr)
        return 1

    # A point that failed is listed in its place and fails the study, and the
    # least gap is then only that of the points that ran
    print(f"kit {args.kit}, {config}")
    for point in sorted({*found, *failed}, key=lambda point: (args.corner.split(",").index(point[0]), point[1])):
        name, sample = point
        where = f"{name:<14}{'nominal' if sample == 0 else f'sample {sample}':<11}"
        if point in failed:
            print(f"{where}failed, {str(failed[point]).splitlines()[0]}")
        else:
            print(f"{where}gap_ns = {found[point].ns:<9.4f}{pair_text(found[point].pair)}")
    if worst is not None:
        among = f", least of the {len(found)} points that ran" if failed else ""
        print(f"least gap_ns = {found[worst].ns:.4f} at {point_name(*worst)}, "
              f"{pair_text(found[worst].pair)}{among}")
    for point, error in failed.items():
        print(f"gap: {error}", file=sys.stderr)
    return 1 if failed or worst is None else 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.studies.settling
# Trim search against a full walk, points run on.
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ..calibrate import LOAD, TARGET, CalibrationError, ConverterBench, search
from .corners import ROOT, CornerError, corner, header, write_init

CONFIG    = ROOT / "signoff/tree_pump_sky130_ci.toml"
BODY      = ROOT / "benches/converter.sp"
NETLIST   = ROOT / "build/extracted/meksc_tree_pump.spice"
RESERVOIR = ROOT / "build/extracted/meksc_reservoir.spice"

STEP      = 9e-3        # V, one trim step at the calibrated code, plan 3.3
MOVED     = 1e-3        # V, Section 6.2 of the plan, a point may move no more
EXTRA     = 40e-6       # s, run on after each point
BITS      = 4

LINE      = re.compile(r"^(walk|search|long) ((?:\w+=\S+ ?)+)$")


class SettlingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench(corner_name, config, body, netlists, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = corner(config, corner_name)
    write_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["OMP_NUM_THREADS"] = "1"
    (folder / "header.spice").write_text(header(chosen))
    text = ""
    for path in netlists:
        if not Path(path).is_file():
            raise SettlingError(f"{path}: no such netlist")
        text += Path(path).read_text()
    (folder / "netlist.spice").write_text(text)
    return ConverterBench(body=Path(body).resolve(), header=folder / "header.spice",
                          netlist=folder / "netlist.spice", folder=folder, vin=chosen.vin, corner=corner_name)


def guess(converter):
    return lambda measured: converter.guess(TARGET, LOAD, 2 ** BITS - 1)


def walk(converter):
    """Every code at 20 uA along one transient, then the search on a run of
    its own, as the trim bench takes it."""
    lines, walked = [], {}
    with converter.transient("walk") as run:
        for code in range(2 ** BITS):
            point = converter.point(run, code, LOAD)
            walked[code] = round(point.vout, 6)
            lines.append(f"walk code={code} vout_20u={point.vout:.6f} blocks={point.blocks}")

    # The search predicts from its own points only, as the trim bench does
    spent = converter.simulated
    converter.points.clear()
    with converter.transient("search") as run:
        result = search(lambda code: converter.point(run, code, LOAD).vout, BITS, TARGET, guess(converter))
    lines.append(f"search code={result.code} vout_20u={result.value:.6f} points={len(result.measured)}")
    lines.append(f"walk code={nearest(walked)} chosen=1")
    return lines, spent + converter.simulated


def run_on(converter, extra=EXTRA):
    """The trim bench's points, each run on for `extra` seconds after it is
    taken, with the mean of the last block then."""
    lines = []

    def taken(run, point):
        run.advance(point.end + extra)
        last = run.mean(point.end + extra - converter.rule.block, point.end + extra)
        lines.append(f"long code={point.code} load_ua={point.load * 1e6:g} blocks={point.blocks} "
                     f"figure={point.vout:.6f} later={last:.6f} moved_mv={(last - point.vout) * 1e3:.3f}")

    with converter.transient("search") as run:
        def measure(code):
            point = converter.point(run, code, LOAD)
            taken(run, point)
            return point.vout
        result = search(measure, BITS, TARGET, guess(converter))
    with converter.transient("unloaded", damped=True) as run:
        taken(run, converter.point(run, result.code, 0.0))
    return lines, converter.simulated


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def nearest(walked, target=TARGET):
    return min(walked, key=lambda code: (abs(walked[code] - target), -code))


def parse(text, source="<case>"):
    """Rows of a study case as (kind, fields). Comment lines start with '#',
    and any other line that is not a row fails."""
    rows = []
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SettlingError(f"{source}:{index}: unreadable line {line[:40]!r}")
        fields = {}
        for pair in match.group(2).split():
            name, value = pair.split("=", 1)
            try:
                fields[name] = float(value)
            except ValueError:
                raise SettlingError(f"{source}:{index}: {name} is not a number: {value!r}") from None
        rows.append((match.group(1), fields))
    if not rows:
        raise SettlingError(f"{source}: no rows")
    return rows


def judge_walk(rows, step=STEP):
    """Message on the search against the walk, or SettlingError where the
    two pick codes more than one step apart in output."""
    walked = {int(fields["code"]): fields["vout_20u"] for kind, fields in rows
              if kind == "walk" and "vout_20u" in fields}
    searched = [fields for kind, fields in rows if kind == "search"]
    missing = sorted(set(range(2 ** BITS)) - set(walked))
    if missing:
        raise SettlingError(f"the walk has no code {', '.join(map(str, missing))}")
    if len(searched) != 1:
        raise SettlingError(f"{len(searched)} search rows, one expected")
    code, chosen = int(searched[0]["code"]), nearest(walked)
    apart = abs(walked[code] - walked[chosen])
    message = (f"search code {code} at {walked[code]:.4f} V, walk code {chosen} at {walked[chosen]:.4f} V, "
               f"{apart * 1e3:.2f} mV apart")
    # Printed to 1 uV, so a tenth of that absorbs the rounding
    if code != chosen and apart > step + 1e-7:
        raise SettlingError(message + f", over one step of {step * 1e3:g} mV")
    return message


def judge_long(rows, moved=MOVED):
    """Message on the points run on, or SettlingError where one moved by
    more than `moved` after it was taken."""
    long = [fields for kind, fields in rows if kind == "long"]
    if not long:
        raise SettlingError("no point was run on")
    worst = max(long, key=lambda fields: abs(fields["later"] - fields["figure"]))
    shift = worst["later"] - worst["figure"]
    message = (f"{len(long)} points, the most moved code {int(worst['code'])} at {worst['load_ua']:g} uA "
               f"by {shift * 1e3:+.3f} mV")
    if abs(shift) > moved + 1e-7:
        raise SettlingError(message + f", over {moved * 1e3:g} mV")
    return message


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.settling",
                                     description="Trim search against a full walk, or points run on.")
    parser.add_argument("study", choices=("walk", "long", "judge"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--body", default=str(BODY))
    parser.add_argument("--netlist", nargs="+", default=[str(NETLIST), str(RESERVOIR)])
    parser.add_argument("--out", default=str(ROOT / "build/study/settling"))
    parser.add_argument("--case", nargs="*", default=[], help="case files to judge")
    args = parser.parse_args(argv)

    if args.study == "judge":
        status = 0
        for path in args.case:
            try:
                rows = parse(Path(path).read_text(), path)
                kinds = {kind for kind, _ in rows}
                verdicts = ([judge_walk(rows)] if "search" in kinds else []) + \
                           ([judge_long(rows)] if "long" in kinds else [])
                if not verdicts:
                    raise SettlingError("neither a walk with its search nor points run on")
                for verdict in verdicts:
                    print(f"settling: pass, {path}: {verdict}")
            except (OSError, SettlingError) as error:
                print(f"settling: fail, {path}: {error}", file=sys.stderr)
                status = 1
        return status if args.case else 2

    start = time.monotonic()
    try:
        converter = bench(args.corner, args.config, args.body, args.netlist, Path(args.out) / args.study)
        lines, simulated = walk(converter) if args.study == "walk" else run_on(converter)
    except (CalibrationError, CornerError, SettlingError, OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    print(f"# written by meksc.studies.settling {args.study} at commit {revision()}, corner {args.corner}, "
          f"netlists {' '.join(Path(path).name for path in args.netlist)}")
    extra = f", and {EXTRA * 1e6:g} us run on after each" if args.study == "long" else ""
    print(f"# {seconds:.0f} s of one core for {simulated * 1e6:.1f} us of settled points{extra}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

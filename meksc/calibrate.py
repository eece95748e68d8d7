# ------------------------------------------------------------------------------
# meksc.calibrate
# Trim code search and the trim bench around it.
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .blocks.sizing import output_resistance, path_resistances, transfer_ohm_um
from .blocks.tree_pump import TreePumpParams
from .checks.voltage import VoltageError, check_run, report
from .kits import get_kit
from .spice import FigureError, RunError, figures, run

TARGET   = 1.50         # V, output at the calibration load
LOAD     = 20e-6        # A
VLOGIC   = 1.8          # V, logic supply of the benches
TIMEOUT  = 900          # s, one point, against the deck's own limit of sixteen blocks
SETTLED  = 1.2e-6       # s, end of the preset hold and one cycle after it
DROP     = 2e-3         # V, unloaded output under 3 VIN at tt

POINT_FIGURES = ("point_vout", "point_iin", "point_idd", "point_ripple", "point_blocks", "point_time")


class CalibrationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SearchResult:
    code:     int
    value:    float
    measured: dict
    note:     str = ""


def search(measure, bits=4, target=TARGET, guess=None):
    """Largest code whose output lies at or under the target, for an output
    that rises with the code. Ends on whichever of the two codes around the
    target lies nearer to it, and says so when the target is outside the
    range.

    Without a guess the search is a successive approximation, MSB first.
    With one, the middle code is measured, guess() then names a code from
    what was measured, and the search walks from there one code at a time.
    """
    if bits < 1:
        raise CalibrationError(f"search over {bits} bits")
    full = 2 ** bits - 1
    measured = {}

    def value(code):
        if code not in measured:
            try:
                result = float(measure(code))
            except (RunError, FigureError, TypeError, ValueError) as error:
                raise CalibrationError(f"code {code}: {error}") from None
            if not math.isfinite(result):
                raise CalibrationError(f"code {code}: the point gave {result}")
            measured[code] = result
        return measured[code]

    if guess is None:
        code = 0
        for bit in reversed(range(bits)):
            trial = code | (1 << bit)
            if value(trial) <= target:
                code = trial
    else:
        value(1 << (bits - 1))
        code = min(max(int(guess()), 0), full)
        if value(code) <= target:
            while code < full and value(code + 1) <= target:
                code += 1
        else:
            while code > 0 and value(code - 1) > target:
                code -= 1
            code = max(code - 1, 0)

    candidates = [code] + ([code + 1] if code < full else [])
    best = min(candidates, key=lambda candidate: (abs(value(candidate) - target), -candidate))

    notes = []
    if best == 0 and value(0) > target:
        notes.append(f"target {target:.3f} V is below the range, code 0 gives {value(0):.4f} V")
    if best == full and value(full) < target:
        notes.append(f"target {target:.3f} V is above the range, code {full} gives {value(full):.4f} V")
    ordered = sorted(measured)
    if any(measured[low] > measured[high] for low, high in zip(ordered, ordered[1:])):
        notes.append("the output fell with a rising code at "
                     + ", ".join(f"{code}: {measured[code]:.4f} V" for code in ordered))

    return SearchResult(best, value(best), dict(measured), "; ".join(notes))


# ------------------------------------------------------------------------------
# Bench points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    code:   int
    load:   float
    vout:   float
    iin:    float
    idd:    float
    ripple: float
    blocks: int
    time:   float
    folder: Path


@dataclass
class TrimBench:
    body:    Path
    header:  Path
    netlist: Path
    folder:  Path
    vin:     float
    corner:  str = "tt"
    kit:     str = "sky130"
    params:  TreePumpParams = field(default_factory=TreePumpParams)
    timeout: float = TIMEOUT
    points:  list = field(default_factory=list)

    def deck(self, code, load, preset, nodes):
        lines = Path(self.body).read_text().splitlines()
        head = [f".include {self.header}",
                f".include {self.netlist}",
                f".param code   = {code}",
                f".param load   = {load:g}",
                f".param preset = {preset:.4f}",
                f".param nodes  = {1 if nodes else 0}"]

        # The point whose node voltages are checked runs with the trapezoidal
        # rule damped. Undamped, it rings at the small logic nodes and reads
        # them 0.1 V past the rails, which gear at a 0.1 ns step does not show.
        # The currents come from the other points, undamped, since damping
        # moved IIN by 1.7 percent.
        if nodes:
            head.append(".option xmu=0.4")
        return "\n".join([lines[0], *head, *lines[1:]]) + "\n"

    def point(self, code, load, preset, nodes=False):
        folder = Path(self.folder) / f"point{len(self.points) + 1:02d}_code{code}_{load * 1e6:g}u"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(self.deck(code, load, preset, nodes))

        try:
            output = run(deck, self.timeout, log=folder / "run.log")
        except RunError as error:
            raise CalibrationError(str(error)) from None
        if "not settled" in output:
            raise CalibrationError(f"code {code} at {load * 1e6:g} uA: VOUT not settled, see {folder}")
        try:
            found = figures(output, POINT_FIGURES)
        except FigureError as error:
            raise CalibrationError(f"code {code} at {load * 1e6:g} uA: {error}") from None

        point = Point(code, load, found["point_vout"], found["point_iin"], found["point_idd"],
                      found["point_ripple"], int(found["point_blocks"]), found["point_time"], folder)
        self.points.append(point)
        return point

    def efficiency(self, point):
        """VOUT*IOUT / (VIN*IIN + VDD*IDD) of a point, in percent."""
        drawn = self.vin * point.iin + VLOGIC * point.idd
        if drawn <= 0:
            raise CalibrationError(f"code {point.code}: input power {drawn:g} W is not positive")
        return 100 * point.vout * point.load / drawn

    # --------------------------------------------------------------------------
    # Presets
    # --------------------------------------------------------------------------

    def resistance(self, code):
        """Hand output resistance at `code`, from the generator's switch
        widths and the kit's switch table and passives at this corner, or tt."""
        kit = get_kit(self.kit)
        params = self.params.resolved(kit)
        corner = self.corner if self.corner in kit.switch_ohm_um else "tt"
        table = transfer_ohm_um(kit, corner)
        capacitance = params.flying_farad(kit, code, kit.passives.get(corner, "typical"))
        return output_resistance(path_resistances(params.sizes, table), capacitance, params.frequency)

    def predict(self, code, load):
        """VOUT expected at `code`. The hand output resistance is scaled to
        the nearest point measured at this load, once there is one."""
        unloaded = 3 * self.vin - DROP
        if load == 0:
            return unloaded
        resistance = self.resistance(code)
        measured = [point for point in self.points if point.load == load]
        if measured:
            nearest = min(measured, key=lambda point: abs(point.code - code))
            resistance *= (unloaded - nearest.vout) / load / self.resistance(nearest.code)
        return unloaded - load * resistance


    def guess(self, target, load, full):
        """Code whose predicted output lies nearest the target."""
        return min(range(full + 1), key=lambda code: (abs(self.predict(code, load) - target), code))


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def trim(bench, process, bits=4, target=TARGET, load=LOAD):
    """Calibrated code and the trimmed figures as (name, value) pairs, the
    search's note, and the unloaded point that wrote its node voltages."""
    loaded = {}

    def measure(code):
        point = bench.point(code, load, bench.predict(code, load))
        loaded[code] = point
        return point.vout

    result = search(measure, bits, target, guess=lambda: bench.guess(target, load, 2 ** bits - 1))
    chosen = loaded[result.code]
    unloaded = bench.point(result.code, 0.0, bench.predict(result.code, 0.0), nodes=True)

    found = [
        ("code",           result.code),
        ("vout_nl",        unloaded.vout),
        ("vout_20u",       chosen.vout),
        ("eta_20u_pct",    bench.efficiency(chosen)),
        ("ripple_mv",      chosen.ripple * 1e3),
        ("rout_trim_kohm", (unloaded.vout - chosen.vout) / load / 1e3),
        ("iin_20u_ua",     chosen.iin * 1e6),
        ("idd_20u_ua",     chosen.idd * 1e6),
    ]

    # Range ends of the trim bank (design review R4). A cleared bank must not
    # leak at the fast hot corner, and a set bank must pass at the slow cold one.
    ends = {"ff": 0, "ss": 2 ** bits - 1}
    if process in ends:
        end = ends[process]
        point = loaded.get(end) or bench.point(end, load, bench.predict(end, load))
        found.append((f"vout_20u_code{end}", point.vout))

    found.append(("search_points", len(result.measured)))
    return found, result.note, unloaded


def voltages(bench, point):
    """Device voltage check of a point that wrote its node voltages. The
    check starts after the preset hold. The start from an operating point
    with VOUT forced is not a state of the converter, and the startup bench
    checks the start from empty."""
    try:
        result = check_run(point.folder / "run.sp", bench.netlist, point.folder / "nodes.raw",
                           get_kit(bench.kit), start=SETTLED)
    except VoltageError as error:
        raise CalibrationError(f"device voltage check: {error}") from None
    if result.passed:
        (point.folder / "nodes.raw").unlink()
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CalibrationError(f"{name} is not set, and the trim bench runs only under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.calibrate",
                                     description="Trim search and trimmed figures at one corner or sample.")
    parser.add_argument("body", help="the point deck, benches/trim.sp")
    parser.add_argument("--target", type=float, default=TARGET, help="V at 20 uA")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        bench = TrimBench(body=Path(args.body).resolve(strict=True),
                          header=Path(environment("SIGNOFF_HEADER")),
                          netlist=Path(environment("SIGNOFF_NETLIST")),
                          folder=folder,
                          vin=float(environment("SIGNOFF_VDD")),
                          corner=environment("SIGNOFF_CORNER"))
        found, note, unloaded = trim(bench, environment("SIGNOFF_PROCESS"), target=args.target)
        checked = voltages(bench, unloaded)
    except (CalibrationError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    if note:
        print(f"note: {note}")
    print("\n".join(report(checked)))

    # A device past its rating is judged by the device_voltage rows on
    # vdevice_max, so the trimmed figures of the run are kept with it
    return 0


if __name__ == "__main__":
    sys.exit(main())

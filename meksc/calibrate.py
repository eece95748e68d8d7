# ------------------------------------------------------------------------------
# meksc.calibrate
# Trim code search and the trim bench around it.
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from typing import Optional
from pathlib import Path

from .blocks.sizing import output_resistance, path_resistances, transfer_ohm_um
from .blocks.tree_pump import TreePumpParams, converter_params
from .checks.voltage import VoltageError, check_run, report
from .kits import get_kit
from .settle import RULE, TIMEOUT, NotSettled, Rule, SettleError, Transient, predicted_levels
from .spice import FigureError, RunError, retried

TARGET   = 1.50         # V, output at the calibration load
LOAD     = 20e-6        # A
NODES    = "nodes.raw"

# The loaded prediction scales the hand resistance from a source of 3 VIN
# less DROP, which gave codes 2 and 4 within 1 mV from code 3 on the
# extracted converter at tt. The unloaded output lies lower, by the charge
# that the wiring takes each cycle, 29.8 to 33.8 mV at the CI corners on the
# extracted converter of commit d60afbc. A kit may set its own pair, as
# bench_drops (loaded, unloaded) in its adapter.
DROP     = 2e-3         # V
UNLOADED = 30e-3        # V


class CalibrationError(RuntimeError):
    pass


class Unsettled(CalibrationError):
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
    """Code whose output lies nearest the target, for an output that rises
    with the code, and a note when the target is outside the range.

    The search keeps the highest code measured at or under the target and
    the lowest measured over it, and measures a code between the two until
    they are neighbours. guess(measured) names that code from what was
    measured so far. Without a guess, or where it names a code outside the
    bracket, the code is the one nearest it inside, or the middle. Every
    point narrows the bracket, so the search ends within 2^bits points
    whatever the guess or the output does.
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

    under, over = -1, full + 1
    while over - under > 1:
        if guess is None:
            code = (under + over + 1) // 2
        else:
            code = min(max(int(guess(dict(measured))), under + 1), over - 1)
        if value(code) <= target:
            under = code
        else:
            over = code

    candidates = [code for code in (under, over) if 0 <= code <= full]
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
# Bench
# ------------------------------------------------------------------------------

@dataclass
class ConverterBench:
    body:    Path
    header:  Path
    netlist: Path
    folder:  Path
    vin:     float
    corner:  str = "tt"
    kit:     str = "sky130"
    params:  Optional[TreePumpParams] = None
    options: str = ""
    rule:    Rule = RULE
    timeout: float = TIMEOUT
    points:  list = field(default_factory=list)

    def __post_init__(self):
        if self.params is None:
            self.params = converter_params(get_kit(self.kit))

    @property
    def logic(self):
        """Logic supply VDD of the kit, V."""
        return get_kit(self.kit).logic_supply

    def transient(self, name, damped=False):
        return Transient(body=self.body, header=self.header, netlist=self.netlist,
                         folder=Path(self.folder) / name, logic=self.logic, damped=damped,
                         options=self.options, rule=self.rule, timeout=self.timeout, name=name)

    def point(self, run, code, load):
        """Settled point of `run` at `code` and `load`, preset from the
        points settled before it."""
        vout = self.predict(code, load)
        try:
            point = run.point(code, load, predicted_levels(self.vin, vout, load, self.points))
        except NotSettled as error:
            raise Unsettled(str(error)) from None
        except SettleError as error:
            raise CalibrationError(str(error)) from None
        self.points.append(point)
        return point

    def settle(self, code, load, name=None):
        """One settled point in a run of its own."""
        with self.transient(name or f"code{code}_{load * 1e6:g}u") as run:
            return self.point(run, code, load)

    def efficiency(self, point):
        """VOUT*IOUT / (VIN*IIN + VDD*IDD) of a point, in percent."""
        drawn = self.vin * point.iin + self.logic * point.idd
        if drawn <= 0:
            raise CalibrationError(f"code {point.code}: input power {drawn:g} W is not positive")
        return 100 * point.vout * point.load / drawn

    @property
    def simulated(self):
        return sum(point.time for point in self.points)

    # --------------------------------------------------------------------------
    # Predictions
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
        """Mean VOUT expected at `code`. The hand output resistance is scaled
        to the settled point at this load nearest in code, once there is one."""
        drop, unloaded_drop = getattr(get_kit(self.kit), "bench_drops", (DROP, UNLOADED))
        if load == 0:
            return 3 * self.vin - unloaded_drop
        unloaded = 3 * self.vin - drop
        resistance = self.resistance(code)
        measured = [point for point in self.points if point.load == load]
        if measured:
            nearest = min(measured, key=lambda point: (abs(point.code - code), point.code))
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
    search's note, and the unloaded run that wrote its node voltages."""
    full = 2 ** bits - 1
    loaded = {}

    with bench.transient("search") as run:
        def measure(code):
            loaded[code] = bench.point(run, code, load)
            return loaded[code].vout

        result = search(measure, bits, target, guess=lambda measured: bench.guess(target, load, full))
        chosen = loaded[result.code]

        # Range ends of the trim bank (design review R4). A cleared bank must
        # not leak at the fast hot corner, and a set bank must pass at the
        # slow cold one.
        ends = {"ff": 0, "ss": full}
        end = ends.get(process)
        if end is not None and end not in loaded:
            loaded[end] = bench.point(run, end, load)

    with bench.transient("unloaded", damped=True) as checked:
        unloaded = bench.point(checked, result.code, 0.0)
        checked.write(NODES)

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
    if end is not None:
        found.append((f"vout_20u_code{end}", loaded[end].vout))
    found.append(("search_points", len(result.measured)))
    found.append(("simulated_us", round(bench.simulated * 1e6, 3)))
    return found, result.note, (checked, unloaded)


def voltages(bench, unloaded):
    """Report lines of the device voltage check of the unloaded run from its
    second block on. The first block holds the preset, which forces the
    flying nodes and is not a state of the converter, and the startup bench
    checks the start from empty."""
    run, point = unloaded
    raw = run.folder / NODES
    kit = get_kit(bench.kit)
    try:
        result = check_run(run.folder / f"{run.name}.sp", bench.netlist, raw, kit,
                           start=point.start + bench.rule.block)
        lines = report(result, kit)
    except VoltageError as error:
        raise CalibrationError(f"device voltage check: {error}") from None
    if result.passed:
        raw.unlink()
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_points(points):
    for point in points:
        print(f"point: code {point.code} at {point.load * 1e6:g} uA, {point.vout:.5f} V after {point.blocks} blocks")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CalibrationError(f"{name} is not set, and the bench runs only under signoff")
    return value


def signoff_bench(body, kit, options="", index=0):
    """Bench of a command run by signoff. A run after the first has a folder
    of its own, so the logs of the runs before it stay."""
    folder = Path(environment("SIGNOFF_DIR"))
    return ConverterBench(body=Path(body).resolve(strict=True),
                          header=Path(environment("SIGNOFF_HEADER")),
                          netlist=Path(environment("SIGNOFF_NETLIST")),
                          folder=folder / f"retry{index}" if index else folder,
                          vin=float(environment("SIGNOFF_VDD")),
                          corner=environment("SIGNOFF_CORNER"),
                          kit=kit, options=options)


def retries(kit):
    return getattr(get_kit(kit), "bench_retries", ())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.calibrate",
                                     description="Trim search and trimmed figures at one corner or sample.")
    parser.add_argument("body", help="the converter deck, benches/converter.sp")
    parser.add_argument("--target", type=float, default=TARGET, help="V at 20 uA")
    parser.add_argument("--kit", default="sky130", help="kit of the converter, sky130 by default")
    args = parser.parse_args(argv)

    def attempt(options, index):
        bench = signoff_bench(args.body, args.kit, options, index)
        found, note, unloaded = trim(bench, environment("SIGNOFF_PROCESS"), target=args.target)
        return bench, found, note, voltages(bench, unloaded)

    try:
        (bench, found, note, checked), notes = retried(attempt, retries(args.kit), (CalibrationError,))
    except (CalibrationError, OSError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for line in ([note] if note else []) + notes:
        print(f"note: {line}")
    print_points(bench.points)
    print("\n".join(checked))

    # A device past its rating is judged by the device_voltage rows on
    # vdevice_max, so the trimmed figures of the run are kept with it
    return 0


if __name__ == "__main__":
    sys.exit(main())

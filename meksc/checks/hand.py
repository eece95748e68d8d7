# ------------------------------------------------------------------------------
# meksc.checks.hand
# Sign-off figures at tt against hand calculations.
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from ..blocks.sizing import output_resistance, path_resistances, transfer_ohm_um
from ..blocks.tree_pump import converter_params
from ..kits import UnknownKit, get_kit
from ..spice import FigureError, figures
from ..studies.efficiency import GateError, in_bench
from ..studies.shield import ShieldError, shield_power

CORNER = "tt"
CODE   = 15         # the load bench's code
VIN    = 0.6        # V, at every CI corner
RATIO  = 3          # the tree pump's conversion ratio
LOAD   = 20e-6      # A, the trim bench's efficiency point

# The expression with the kit's switch table reads within this band of the
# load bench. A factor of 2 on the flying capacitance or the switch part, or
# a slope read with its sign swapped, falls outside it.
BAND   = (0.85, 1.15)

# The bench may not read under the slow-switching part by more than this
SLOW   = 0.95

# IIN carries RATIO x IOUT and the charge of the plate drivers, plate loads
# and bulk switches on top, so it may exceed the ideal by this share but
# never read under it
EXCESS = 0.05

# The ideal transfer with the measured IDD leaves out that charge, so its
# efficiency may stand above the bench's by this many points, never under it
POINTS = 3.0

# A bench that carries the bottom plates' shield capacitance draws the shield
# current from VIN too. The hand figure takes it at the full VIN swing, an
# upper bound, so IIN may stand on either side of it by SHIELDED, and the
# efficiency by POINTS.
SHIELDED = 0.05


class HandError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------

def hand_resistance(kit, params=None, corner=CORNER, code=CODE):
    """Slow-switching part 4/(C f) and the charge transfer expression with
    the kit's switch table, in ohm, at a corner and code."""
    params = (params or converter_params(kit)).resolved(kit)
    capacitance = params.flying_farad(kit, code, kit.passives.get(corner, "typical"))
    slow = 4 / (4 * capacitance * params.frequency)
    table = transfer_ohm_um(kit, corner)
    return slow, output_resistance(path_resistances(params.sizes, table), capacitance, params.frequency)


def judge_resistance(measured, slow, hand, band=BAND):
    """Lines of the comparison and whether it holds."""
    ratio = measured / hand
    lines = [f"hand: rout_kohm {measured / 1e3:.4f} against {hand / 1e3:.4f} from the expression "
             f"(slow part {slow / 1e3:.4f}), ratio {ratio:.4f}"]
    held = band[0] <= ratio <= band[1] and measured >= SLOW * slow
    if not band[0] <= ratio <= band[1]:
        lines.append(f"hand: fail, the ratio lies outside {band[0]:g} to {band[1]:g}")
    if measured < SLOW * slow:
        lines.append(f"hand: fail, the bench reads under {SLOW:g} of the slow-switching part")
    return held, lines


def read_figure(log, name):
    path = Path(log)
    if not path.is_file():
        raise HandError(f"{path}: no bench log")
    try:
        return figures(path.read_text(), [name])[name]
    except FigureError as error:
        raise HandError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Efficiency
# ------------------------------------------------------------------------------

def hand_efficiency(vout, idd, vdd, vin=VIN, load=LOAD, shield=0.0):
    """Efficiency in percent of an ideal RATIO x transfer from VIN with the
    shield current, in A, and the logic supply's measured current added."""
    return 100 * vout * load / (vin * (RATIO * load + shield) + vdd * idd)


def judge_efficiency(found, vdd, vin=VIN, load=LOAD, shield=0.0):
    """Lines of the comparison of the trim bench's point with the budget and
    whether it holds. `found` holds the bench's figures as it prints them,
    and `shield` the shield current in A of a bench that carries it."""
    vout, iin, idd, eta = (found["vout_20u"], found["iin_20u_ua"] * 1e-6, found["idd_20u_ua"] * 1e-6,
                           found["eta_20u_pct"])
    if not all(math.isfinite(value) for value in (vout, iin, idd, eta)) or vout <= 0 or iin <= 0 or idd < 0:
        raise HandError(f"VOUT {vout:g} V, IIN {iin:g} A, IDD {idd:g} A are not the figures of a running converter")
    # Ratios in uA, as the bench prints them, so that a limit is exact
    ideal = round((RATIO * load + shield) * 1e6, 9)
    ratio = found["iin_20u_ua"] / ideal
    hand  = hand_efficiency(vout, idd, vdd, vin, load, shield)
    source = f"{RATIO} x IOUT" + (f" and the shield's {shield * 1e6:.4f} uA" if shield else "")
    lines = [f"hand: iin_20u_ua {iin * 1e6:.4f} against {ideal:.4f} from {source}, ratio {ratio:.4f}",
             f"hand: eta_20u_pct {eta:.4f} against {hand:.4f} from the ideal transfer and IDD, "
             f"{hand - eta:+.4f} points"]
    ratios = (1 - SHIELDED, 1 + SHIELDED) if shield else (1, 1 + EXCESS)
    points = (-POINTS, POINTS) if shield else (0, POINTS)
    held = True
    if not ratios[0] <= ratio <= ratios[1]:
        lines.append(f"hand: fail, IIN lies outside {ratios[0]:g} to {ratios[1]:g} of {source}")
        held = False
    if not points[0] <= hand - eta <= points[1]:
        lines.append(f"hand: fail, the budget stands outside {points[0]:g} to {points[1]:g} points of the bench")
        held = False
    return held, lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check(kit, run, corner=CORNER):
    measured = read_figure(Path(run) / "spec" / "load" / corner / "command.log", "rout_kohm") * 1e3
    if measured <= 0:
        raise HandError(f"rout_kohm {measured / 1e3:g} at {corner} is not a resistance")
    slow, hand = hand_resistance(kit, corner=corner)
    return judge_resistance(measured, slow, hand)


def check_efficiency(kit, run, corner=CORNER):
    folder = Path(run) / "spec" / "trim" / corner
    found = {name: read_figure(folder / "command.log", name)
             for name in ("vout_20u", "iin_20u_ua", "idd_20u_ua", "eta_20u_pct")}
    try:
        shielded = in_bench(folder / "header.spice")
        shield = shield_power(kit, vin=VIN) / VIN if shielded else 0.0
    except (GateError, ShieldError) as error:
        raise HandError(str(error)) from None
    return judge_efficiency(found, kit.logic_supply, shield=shield)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.hand",
                                     description="Sign-off figures at tt against hand calculations.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/tree_pump_sg13g2_ci")
    parser.add_argument("--kit", default="sg13g2")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        held, lines = check(kit, args.run)
        efficient, more = check_efficiency(kit, args.run)
    except (HandError, UnknownKit, KeyError) as error:
        print(f"hand: error: {error}")
        return 2
    held, lines = held and efficient, lines + more
    print("\n".join(lines + ["hand: pass" if held else "hand: fail"]))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())

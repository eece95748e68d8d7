# ------------------------------------------------------------------------------
# meksc.studies.efficiency
# Efficiency gate of a schematic, shield line added.
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..blocks.tree_pump import converter_params
from ..kits import UnknownKit, get_kit
from ..spice import FigureError, figures
from ..build import PRELAYOUT
from .shield import ShieldError, shield_power

LOAD    = 20e-6                                 # A, output current of the trim bench
VIN     = 0.6                                   # V
FIGURES = ("vout_20u", "iin_20u_ua", "idd_20u_ua", "eta_20u_pct")

# The gate before the layout starts (plan 3.4), in percent at each CI corner
GATE = {"sg13g2": {"tt": 67.0, "ff_hot": 63.0}}


class GateError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:     str
    vout:     float     # V at 20 uA
    iin:      float     # A
    idd:      float     # A
    bench:    float     # percent, as the trim bench printed it
    shield:   float     # W, shield line of every unit
    logic:    float     # V, VDD
    limit:    float     # percent
    in_bench: bool = False      # the bench's cells carried the shield capacitance

    @property
    def drawn(self):
        """Input power of the schematic, W."""
        return VIN * self.iin + self.logic * self.idd

    @property
    def schematic(self):
        return 100 * self.vout * LOAD / self.drawn

    @property
    def gated(self):
        """Efficiency with the shield line in the input power, percent. A
        bench that carried the shield capacitance drew it already."""
        return 100 * self.vout * LOAD / (self.drawn + (0 if self.in_bench else self.shield))

    @property
    def met(self):
        return self.gated >= self.limit


def read_trim(log):
    """Figures of one trim bench run from its command log."""
    path = Path(log)
    if not path.is_file():
        raise GateError(f"{path}: no trim bench log")
    try:
        return figures(path.read_text(), list(FIGURES))
    except FigureError as error:
        raise GateError(f"{path}: {error}") from None


def in_bench(header):
    """Whether a trim run's header includes the pre-layout shield capacitance."""
    path = Path(header)
    if not path.is_file():
        raise GateError(f"{path}: no header of the trim run")
    return PRELAYOUT in path.read_text()


def corner(kit, name, found, shield, shielded=False):
    limits = GATE.get(kit.name)
    if limits is None or name not in limits:
        raise GateError(f"kit {kit.name} has no efficiency gate at {name}")
    figures = ("vout_20u", "iin_20u_ua", "idd_20u_ua", "eta_20u_pct")
    if not all(math.isfinite(found[figure]) for figure in figures):
        raise GateError(f"{name}: " + ", ".join(f"{figure} {found[figure]:g}" for figure in figures)
                        + " are not all finite")
    result = Corner(name, found["vout_20u"], found["iin_20u_ua"] * 1e-6, found["idd_20u_ua"] * 1e-6,
                    found["eta_20u_pct"], shield, kit.logic_supply, limits[name], shielded)
    if result.iin <= 0 or result.idd < 0 or result.vout <= 0:
        raise GateError(f"{name}: IIN {result.iin:g} A, IDD {result.idd:g} A, VOUT {result.vout:g} V "
                        "are not the figures of a running converter")

    # The bench's own efficiency and the one made here from its currents
    # must agree, or one of the two reads its figures wrongly
    if abs(result.schematic - result.bench) > 0.05:
        raise GateError(f"{name}: the bench printed {result.bench:.2f} percent, its currents give "
                        f"{result.schematic:.2f} percent")
    return result


def gate(kit, run, params=None):
    """The gate at each of its corners, from the trim logs of a sign-off run folder."""
    params = params or converter_params(kit)
    shield = shield_power(kit, params, vin=VIN)
    folders = {name: Path(run) / "spec" / "trim" / name for name in GATE.get(kit.name, {})}
    return [corner(kit, name, read_trim(folder / "command.log"), shield, in_bench(folder / "header.spice"))
            for name, folder in folders.items()]


def report(corners):
    lines = []
    for found in corners:
        verdict = "met" if found.met else "not met"
        if found.in_bench:
            lines.append(f"gate {found.name}: schematic {found.schematic:.2f} % with the shield line of "
                         f"{found.shield * 1e6:.3f} uW in the bench, against {found.limit:.0f} %, {verdict}")
        else:
            lines.append(f"gate {found.name}: schematic {found.schematic:.2f} %, shield line "
                         f"{found.shield * 1e6:.3f} uW, with the shield {found.gated:.2f} % against "
                         f"{found.limit:.0f} %, {verdict}")
    lines.append("gate: met" if all(found.met for found in corners) else "gate: not met")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.efficiency",
                                     description="Efficiency gate of a schematic with the shield line added.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/tree_pump_sg13g2_ci")
    parser.add_argument("--kit", default="sg13g2")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        corners = gate(kit, args.run)
    except (GateError, ShieldError, UnknownKit) as error:
        print(f"gate: error: {error}")
        return 2

    lines = report(corners)
    print("\n".join(lines))
    return 0 if lines[-1] == "gate: met" else 1


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.studies.sizing
# Sizing arithmetic of a kit's converter, as a datasheet section.
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from ..blocks.sizing import (output_resistance, path_budget, path_resistances, sizing_corners, switch_sizes,
                             transfer_ohm_um)
from ..blocks.tree_pump import converter_params
from ..kits import UnknownKit, get_kit

LOAD    = 20e-6         # A
WINDOW  = 1.55          # V, top of the trimmed output window
V0      = 1.79          # V, highest unloaded output of a good pump (plan 3.2)
TARGET  = 10.7e3        # ohm, schematic at the slow crossings, code 15 (plan 3.1)
DEVICES = ("s0", "s1", "s2", "up1", "down1", "up2", "down2")


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def crossings(kit):
    """Corners of the kit's switch table, sizing corners first."""
    sizing = sizing_corners(kit)
    return list(sizing) + [corner for corner in kit.switch_ohm_um
                           if corner not in sizing and corner in kit.passives]


def resistance(kit, params, corner, code):
    capacitance = params.flying_farad(kit, code, kit.passives[corner])
    found = path_resistances(params.sizes, transfer_ohm_um(kit, corner))
    return capacitance, output_resistance(found, capacitance, params.frequency)


def report(kit, params=None):
    """Lines of a datasheet section with every figure the sizing used."""
    params = params or converter_params(kit)
    derived = replace(params, sizes=None).resolved(kit)
    if derived.sizes != params.sizes:
        raise SizingError(f"kit {kit.name}: the named sizes differ from those the sizing gives, "
                          f"{params.sizes} against {derived.sizes}")
    bank, capacitor = params.capacitor.bank, params.capacitor
    full = capacitor.full_code

    lines = ["## 1 Units and bank", "",
             "Each of the four flying capacitors holds its main units and a binary bank of the same unit. "
             "The table below gives the counts of one capacitor and of the converter.", "",
             "| Quantity                          | One capacitor | Converter |",
             "|-----------------------------------|--------------:|----------:|",
             f"| Main units                        | {capacitor.main_units:13d} | {4 * capacitor.main_units:9d} |"]
    for bit in range(bank.bits):
        lines.append(f"| {f'Bank bit {bit}, units':33} | {bank.weight(bit):13d} | "
                     f"{4 * bank.weight(bit):9d} |")
    lines += [f"| Units at code 0                   | {capacitor.units(0):13d} | {4 * capacitor.units(0):9d} |",
              f"| Units at code {full}                  | {capacitor.units(full):13d} | "
              f"{4 * capacitor.units(full):9d} |",
              "", f"The unit is {capacitor.unit:g} um of MiM on a side.", ""]

    lines += ["## 2 Switches", "",
              f"The switches are sized at {', '.join(sizing_corners(kit))} for code {full} with an excess "
              f"of {params.excess:g} of the switch part over the slow-switching part, and the kit's transfer "
              f"factor of {kit.switch_transfer:g} on its switch table. Each width is the larger of the corners. "
              "The table below lists the path budget and the widths at each sizing corner.", "",
              "| Corner        | One C at 15 (pF)  | Charge (kOhm) | Transfer (kOhm) | Deliver (kOhm) | "
              + " | ".join(f"{device:>5}" for device in DEVICES) + " |",
              "|---------------|------------------:|--------------:|----------------:|---------------:|"
              + "|".join("------:" for _ in DEVICES) + "|"]
    for corner in sizing_corners(kit):
        capacitance = params.flying_farad(kit, full, kit.passives[corner])
        budget = path_budget(capacitance, params.frequency, params.excess)
        sizes = switch_sizes(kit, capacitance, params.frequency, params.excess, length=params.sizes.length,
                             corner=corner)
        lines.append(f"| {corner:13} | {capacitance * 1e12:17.2f} | {budget['charge'] / 1e3:13.3f} | "
                     f"{budget['transfer'] / 1e3:15.3f} | {budget['deliver'] / 1e3:14.3f} | "
                     + " | ".join(f"{sizes.width(device):5.2f}" for device in DEVICES) + " |")
    lines.append("| named sizes   |                   |               |                 |                | "
                 + " | ".join(f"{params.sizes.width(device):5.2f}" for device in DEVICES) + " |")
    lines += ["", f"Lengths are {params.sizes.length:g} um for the LV devices, "
              f"{params.sizes.length_of('nmos', 'high'):g} um for the HV NMOS and "
              f"{params.sizes.length_of('pmos', 'high'):g} um for the HV PMOS.", ""]

    lines += ["## 3 Output resistance", "",
              "The table below gives the charge transfer expression at code 15 and at code 0 at every corner of "
              f"the kit's switch table, against {TARGET / 1e3:g} kOhm at the sizing corners, and the output at "
              f"20 uA at code 0 from an unloaded {V0:g} V, which must stay under {WINDOW:g} V.", "",
              "| Corner        | Passives | Code 15 (kOhm) | Slow part (kOhm) | Code 0 (kOhm) | Code 0 at 20 uA (V) |",
              "|---------------|----------|---------------:|-----------------:|--------------:|--------------------:|"]
    for corner in crossings(kit):
        capacitance, strong = resistance(kit, params, corner, full)
        _, weak = resistance(kit, params, corner, 0)
        slow = 4 / (4 * capacitance * params.frequency)
        lines.append(f"| {corner:13} | {kit.passives[corner]:8} | {strong / 1e3:14.3f} | {slow / 1e3:16.3f} | "
                     f"{weak / 1e3:13.3f} | {V0 - LOAD * weak:19.3f} |")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.sizing",
                                     description="Sizing arithmetic of a kit's converter.")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--out", help="markdown file to write, printed when not given")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        lines = report(kit)
    except (SizingError, UnknownKit, KeyError) as error:
        print(f"sizing: error: {error}")
        return 2

    head = [f"<!-- Generated by meksc.studies.sizing --kit {kit.name}. -->",
            f"# {kit.name.upper()} converter sizing", ""]
    text = "\n".join(head + lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

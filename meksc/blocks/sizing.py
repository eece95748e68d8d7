# ------------------------------------------------------------------------------
# meksc.blocks.sizing
# Switch sizes from the charge-transfer expression.
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from typing import Optional


# Each branch has three charge paths. The first charges C1 from VIN, the
# second moves charge from C1 into C2 (the two in series), the third from C2
# into VOUT. Every path carries half the output charge once a period.

PATHS = {
    "charge":   ("s0", "down1"),
    "transfer": ("up1", "s1", "down2"),
    "deliver":  ("up2", "s2"),
}

ROLES = {"s0": "s0", "s1": "s1", "s2": "s2", "up1": "up", "up2": "up", "down1": "down", "down2": "down"}

# The slow crossing, ss at -40 C with the passives low, gives the least
# flying capacitance with the slowest switches
SIZING_CORNER = "ss_cold_low"


@dataclass(frozen=True)
class SwitchSizes:
    """Widths in um of the switches and bottom-plate drivers of one branch."""

    s0:     float
    s1:     float
    s2:     float
    up1:    float
    down1:  float
    up2:    float
    down2:  float
    bulk:   float = 0.84        # um, each well switch of S1 and S2
    length: float = 0.15        # um
    high_n: Optional[float] = None   # um, HV NMOS length where the kit has one
    high_p: Optional[float] = None   # um, HV PMOS length where the kit has one

    def width(self, device):
        return getattr(self, device)

    def length_of(self, kind, voltage):
        """Channel length of a device of kind nmos or pmos and class low or high."""
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"switch sizes: no device kind {kind!r}, expected nmos or pmos")
        if voltage not in ("low", "high"):
            raise ValueError(f"switch sizes: no device class {voltage!r}, expected low or high")
        if voltage == "high":
            found = self.high_n if kind == "nmos" else self.high_p
            if found is not None:
                return found
        return self.length


@dataclass(frozen=True)
class DriverSizes:
    """NMOS and PMOS widths in um of the final driver of each switch gate,
    where the gates swing to a drive rail above VDD."""

    s0_n: float = 0.6
    s0_p: float = 1.2
    s1_n: float = 0.6
    s1_p: float = 1.2
    s2_n: float = 0.6
    s2_p: float = 1.2

    def of(self, switch):
        return getattr(self, f"{switch}_n"), getattr(self, f"{switch}_p")


# ------------------------------------------------------------------------------
# Charge transfer
# ------------------------------------------------------------------------------

def cap_factor(period, tau_in, tau_out):
    """Output resistance of one flying capacitor over its slow-switching part.

    The capacitor charges through one path and discharges through another,
    each for half a period. Each half adds the plan's coth(T / (4 R C)) term
    of its own path, and the factor is their mean.
    """
    return (coth(period / (4 * tau_in)) + coth(period / (4 * tau_out))) / 2


def coth(x):
    return 1 / math.tanh(x)


def path_time_constants(resistance, capacitance):
    """Time constant of each path, from path resistances and one cap's value."""
    return {
        "charge":   resistance["charge"] * capacitance,
        "transfer": resistance["transfer"] * capacitance / 2,
        "deliver":  resistance["deliver"] * capacitance,
    }


def output_resistance(resistance, capacitance, frequency):
    """Rout of the two-branch pump, four equal capacitors of `capacitance`.

    Each capacitor carries half the output charge, so its slow-switching
    part is 1 / (4 C f) and the four add to 4 / (C_total f).
    """
    period = 1 / frequency
    tau = path_time_constants(resistance, capacitance)
    slow = 1 / (4 * capacitance * frequency)
    first  = slow * cap_factor(period, tau["charge"], tau["transfer"])
    second = slow * cap_factor(period, tau["transfer"], tau["deliver"])
    return 2 * (first + second)


def transfer_ohm_um(kit, corner):
    """Switch table of a corner as the switches carry a charge transfer."""
    return {role: value * kit.switch_transfer for role, value in kit.switch_ohm_um[corner].items()}


def path_resistances(sizes, ohm_um):
    """Series resistance of each charge path, from the widths and a role table."""
    return {path: sum(ohm_um[ROLES[device]] / sizes.width(device) for device in devices)
            for path, devices in PATHS.items()}


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def path_budget(capacitance, frequency, excess):
    """Path resistances that leave each capacitor at (1 + excess) of its slow part."""
    period = 1 / frequency
    tau = period / (2 * math.log((2 + excess) / excess))
    return {"charge": tau / capacitance, "transfer": 2 * tau / capacitance, "deliver": tau / capacitance}


def sizing_corners(kit):
    """Corners at which the switches are sized, the kit's own or SKY130's one."""
    return tuple(getattr(kit, "sizing_corners", (SIZING_CORNER,)))


def switch_sizes(kit, capacitance, frequency, excess, length=0.15, corner=SIZING_CORNER):
    """Widths that meet the path budget at one sizing corner.

    Within a path the resistance is shared in proportion to the square root
    of each role's ohm um times its gate energy, which gives the least gate
    energy for the path. A kit without gate energies weighs every role
    alike, which gives the least total width.
    """
    ohm_um = transfer_ohm_um(kit, corner)
    energy = getattr(kit, "gate_energy", None) or {}
    budget = path_budget(capacitance, frequency, excess)

    widths = {}
    for path, devices in PATHS.items():
        weights = {device: math.sqrt(ohm_um[ROLES[device]] * energy.get(ROLES[device], 1.0))
                   for device in devices}
        total = sum(weights.values())
        for device in devices:
            resistance = budget[path] * weights[device] / total
            widths[device] = device_width(kit, ohm_um[ROLES[device]], resistance)

    return SwitchSizes(length=length, **widths)


def device_width(kit, ohm_um, resistance):
    """Width for `resistance`, rounded up to 0.01 um and at least the kit's minimum."""
    return max(kit.min_width, math.ceil(100 * ohm_um / resistance) / 100)


def widest(sizes):
    """Sizes with each width the largest of the given sets, lengths of the first."""
    first = sizes[0]
    widths = {device: max(found.width(device) for found in sizes) for device in ROLES}
    return replace(first, **widths)

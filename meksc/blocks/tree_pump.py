# ------------------------------------------------------------------------------
# meksc.blocks.tree_pump
# Two-branch, two-stage tree charge pump generator.
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from typing import Optional

import hdl21 as h

from ..primitives.cell import build_params
from ..primitives.drive_rail import drive_rail
from ..primitives.flying_cap import flying_cap
from ..primitives.level_shifter import level_shifter
from ..primitives.params import (DriveRailParams, FlyingCapParams, LevelShifterParams, PhaseGeneratorParams,
                                 PlateDriverParams, TrimBankParams, gate)
from ..primitives.logic import gate_module
from ..primitives.phase_generator import phase_generator
from ..primitives.plate_driver import plate_driver
from .sizing import DriverSizes, SwitchSizes, sizing_corners, switch_sizes, widest


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Widths that switch_sizes gives at the slow crossing for 176 units and an
# excess of 0.08, kept by name so that a change of the capacitance or the
# switch table shows as a failing test instead of a silent resize
SIZES = SwitchSizes(
    s0    = 4.35,
    s1    = 14.89,
    s2    = 11.07,
    up1   = 5.21,
    down1 = 2.85,
    up2   = 6.30,
    down2 = 3.66,
)


@dataclass(frozen=True)
class TreePumpParams:
    """Converter meksc_tree_pump. Switch sizes are derived when sizes is None."""

    name:       str                   = "meksc_tree_pump"
    frequency:  float                 = 5e6      # Hz, pump clock
    excess:     float                 = 0.08     # switch part over the slow part, sizing corner
    plate_load: float                 = 1.8      # um, side of the PMOS load on each bottom plate
    array_cols: int                   = 22       # units along a row of a branch tile, half to each capacitor
    cap_rows:   int                   = 4        # unit rows of each capacitor
    capacitor:  FlyingCapParams       = field(default_factory=FlyingCapParams)
    phases:     PhaseGeneratorParams  = field(default_factory=PhaseGeneratorParams)
    shifter:    LevelShifterParams    = field(default_factory=LevelShifterParams)
    sizes:      Optional[SwitchSizes] = SIZES
    length:     float                 = 0.15     # um, LV devices, where sizes are derived
    high_n:     Optional[float]       = None     # um, HV NMOS, where sizes are derived
    high_p:     Optional[float]       = None     # um, HV PMOS, where sizes are derived
    rail:       DriveRailParams       = field(default_factory=DriveRailParams)
    drivers:    DriverSizes           = field(default_factory=DriverSizes)

    # TRIM is a bus, netlisted MSB first as TRIM_3 to TRIM_0
    ports = ("VIN", "VOUT", "VDD", "VSS", "CLK", "TRIM")

    def flying_farad(self, kit, code, passives="typical"):
        """Capacitance of one flying capacitor at a trim code."""
        unit = self.capacitor.unit
        return self.capacitor.units(code) * kit.mim_farad(unit, unit, passives)

    def check_drawable(self, kit):
        """Raise ValueError naming the first parameter that the layout cannot draw."""
        units = self.capacitor.main_units + self.capacitor.trim_units
        room = self.cap_rows * (self.array_cols // 2)
        if self.array_cols < 2:
            raise ValueError(f"{self.name}: array_cols = {self.array_cols}, at least 2 are needed")
        if self.cap_rows < 1:
            raise ValueError(f"{self.name}: cap_rows = {self.cap_rows}, at least 1 is needed")
        if self.capacitor.main_units > room:
            raise ValueError(f"{self.name}: capacitor.main_units = {self.capacitor.main_units} do not fit "
                             f"{self.cap_rows} rows of half of array_cols = {self.array_cols}")
        if units > room:
            raise ValueError(f"{self.name}: capacitor.bank.bits = {self.capacitor.trim_bits} gives "
                             f"{units} units, more than the {room} of {self.cap_rows} rows of half of "
                             f"array_cols = {self.array_cols}")
        sizes = self.resolved(kit).sizes
        for name, value in vars(sizes).items():
            if isinstance(value, float) and name != "length" and value < kit.min_width - 1e-9:
                raise ValueError(f"{self.name}: sizes.{name} = {value:g} um is under the kit's "
                                 f"least width of {kit.min_width:g} um")

    def resolved(self, kit):
        """These parameters with the switch sizes filled in for `kit`."""
        if self.sizes is not None:
            return self
        found = []
        for corner in sizing_corners(kit):
            strongest = self.flying_farad(kit, self.capacitor.full_code, kit.passives[corner])
            found.append(switch_sizes(kit, strongest, self.frequency, self.excess, length=self.length,
                                      corner=corner))
        sizes = widest(found)
        return replace(self, sizes=replace(sizes, high_n=self.high_n, high_p=self.high_p))


# ------------------------------------------------------------------------------
# Converter of each kit
# ------------------------------------------------------------------------------

# SG13G2 (plan 3.1, design review F1): a bank of 2, 4, 8 and 16 units over 10
# main units of 21 um for each capacitor, 160 units at code 15 and 40 at
# code 0. Stage switches and trim switches HV, plate drivers and logic LV.
SG13G2_SHIFTER = LevelShifterParams(
    name        = "meksc_level_shifter_hv",
    pull_down   = 2.0,
    load        = 0.3,
    load_length = 0.4,
    buffer_wn   = 0.3,
    buffer_wp   = 0.6,
    length      = 0.13,
    length_p    = 0.13,
    voltage     = "high",
    high_n      = 0.45,
    high_p      = 0.40,
)

# Only the plate drivers take the phases at VDD, so no complements are
# built. The gap is read at the stage switches after their level shifters
# and drivers, which lag the phases by about 4 ns at tt. Limiters of 4.0 and
# 1.6 um give a gap of 3.17 ns at tt and 3.98 ns at ff_hot on the
# schematic; four stages of 1.0 and 0.5 um gave 2.94 and 3.22 ns with twice
# the delay-stage nodes, each of which the clock charges every cycle.
SG13G2_PHASES = PhaseGeneratorParams(complements=False, limiter_n=4.0, limiter_p=1.6)

# Widths that switch_sizes gives at both slow crossings of SG13G2 for 160
# units, an excess of 0.26 and the kit's transfer factor, kept by name like
# SIZES. The schematic read 10.16 kOhm at ss_hot_bcs with them.
SIZES_SG13G2 = SwitchSizes(
    s0     = 3.62,
    s1     = 9.29,
    s2     = 11.92,
    up1    = 10.47,
    down1  = 3.13,
    up2    = 16.09,
    down2  = 3.31,
    length = 0.13,
    high_n = 0.45,
    high_p = 0.40,
)

SG13G2 = TreePumpParams(
    excess    = 0.26,
    length    = 0.13,
    high_n    = 0.45,
    high_p    = 0.40,
    capacitor = FlyingCapParams(main_units=10, bank=TrimBankParams(unit=21.0, tie_width=0.42, length=0.45,
                                                                   length_p=0.40, voltage="high")),
    shifter   = SG13G2_SHIFTER,
    phases    = SG13G2_PHASES,
    sizes     = SIZES_SG13G2,
)

CONVERTERS = {
    "sky130": TreePumpParams(),
    "sg13g2": SG13G2,
}


def converter_params(kit):
    """Parameters of the converter that `kit` builds."""
    if kit.name not in CONVERTERS:
        raise KeyError(f"no converter parameters for kit {kit.name}")
    return CONVERTERS[kit.name]


# ------------------------------------------------------------------------------
# Branch
# ------------------------------------------------------------------------------

BranchBuild = build_params(TreePumpParams)


@h.generator
def Branch(build: BranchBuild) -> h.Module:
    params, kit = build.params, build.kit
    sizes, bits = params.sizes, params.capacitor.trim_bits

    module = h.Module(name=f"{params.name}_branch")
    for port in ("VIN", "VOUT", "VDD", "VHI", "VSS"):
        module.add(h.Port(), name=port)
    module.EN  = h.Port(width=bits)
    module.ENB = h.Port(width=bits)

    # ON1 is high while C1's bottom plate is up and S1 conducts, ON2 in the
    # other half period; ON1B and ON2B are their complements for PMOS gates
    # driven at VDD
    for port in ("ON1", "ON1B", "ON2", "ON2B") if kit.drive_rail == "VDD" else ("ON1", "ON2"):
        module.add(h.Port(), name=port)

    def node(name):
        return module.add(h.Signal(), name=name)

    x1, x2 = node("X1"), node("X2")
    bottom1, bottom2 = node("B1"), node("B2")
    well1, well2 = node("W1"), node("W2")

    def nmos(width, voltage="low"):
        return kit.nmos(w=width, l=sizes.length_of("nmos", voltage), voltage=voltage)

    def pmos(width, voltage="low"):
        return kit.pmos(w=width, l=sizes.length_of("pmos", voltage), voltage=voltage)

    # Switch gates. Where VHI is VDD the phases drive them directly. Where
    # it is 2 VDD, each branch lifts its phases to VHI and drives its own
    # switch gates, so no net that swings to VHI leaves the branch.
    if kit.drive_rail == "VDD":
        gate_s0, gate_s1, gate_s2 = module.ON2, module.ON1B, module.ON2B
    else:
        gate_s0, gate_s1, gate_s2 = node("G0"), node("G1"), node("G2")
        high1, high1_bar, high2, high2_bar = node("H1"), node("H1B"), node("H2"), node("H2B")
        shifter = level_shifter(params.shifter, kit)
        rails = dict(VDD=module.VDD, VHI=module.VHI, VSS=module.VSS)
        module.add(shifter(IN=module.ON1, OUT=high1, OUTB=high1_bar, **rails), name="shift1")
        module.add(shifter(IN=module.ON2, OUT=high2, OUTB=high2_bar, **rails), name="shift2")

        # Final drivers on VHI, HV since they swing 2 VDD
        drive, high = params.drivers, dict(VDD=module.VHI, VSS=module.VSS)
        for name, source, target in (("s0", high2_bar, gate_s0), ("s1", high1, gate_s1),
                                     ("s2", high2, gate_s2)):
            wn, wp = drive.of(name)
            driver = gate_module(gate(1, wn, wp, sizes.length_of("nmos", "high"),
                                      length_p=sizes.length_of("pmos", "high"), voltage="high"), kit)
            module.add(driver(A=source, Y=target, **high), name=f"drive_{name}")

    # Power switches. S0 is HV because X1 reaches 2 VIN, 1.44 V at VIN =
    # 0.72 V, past the 1.32 V LV rating (design review S1); S1 and S2 because
    # X2 and VOUT reach 3 VIN and their gates swing to VHI.
    module.add(nmos(sizes.s0, "high")(d=x1, g=gate_s0, s=module.VIN, b=module.VSS), name="s0")
    module.add(pmos(sizes.s1, "high")(d=x2, g=gate_s1, s=x1, b=well1), name="s1")
    module.add(pmos(sizes.s2, "high")(d=module.VOUT, g=gate_s2, s=x2, b=well2), name="s2")

    # Wells of S1 and S2 follow the higher terminal, HV as S1 and S2
    bulk = pmos(sizes.bulk, "high")
    for well, low, high, prefix in ((well1, x1, x2, "well1"), (well2, x2, module.VOUT, "well2")):
        module.add(bulk(d=well, g=high, s=low, b=well), name=f"{prefix}_low")
        module.add(bulk(d=well, g=low, s=high, b=well), name=f"{prefix}_high")

    # Bottom-plate drivers, LV since their terminals stay within VIN and VDD
    driver1 = plate_driver(PlateDriverParams(name=f"{params.name}_driver1", up=sizes.up1,
                                             down=sizes.down1, length=sizes.length), kit)
    driver2 = plate_driver(PlateDriverParams(name=f"{params.name}_driver2", up=sizes.up2,
                                             down=sizes.down2, length=sizes.length), kit)
    module.add(driver1(OUT=bottom1, UP=module.ON1, DOWN=module.ON2, VIN=module.VIN, VSS=module.VSS),
               name="driver1")
    module.add(driver2(OUT=bottom2, UP=module.ON2, DOWN=module.ON1, VIN=module.VIN, VSS=module.VSS),
               name="driver2")

    # The bottom plates float through the non-overlap gap, and the falling
    # gate of a pull-down then drives its plate 0.2 V under VSS, past the
    # rating of the enable switches with their gates at VHI. A PMOS load to
    # VDD, in inversion over the plate's whole swing, holds that step to
    # about 60 mV.
    load = kit.pmos(w=params.plate_load, l=params.plate_load)
    for bottom, name in ((bottom1, "load1"), (bottom2, "load2")):
        module.add(load(d=module.VDD, g=bottom, s=module.VDD, b=module.VDD), name=name)

    # Flying capacitors
    capacitor = flying_cap(params.capacitor, kit)
    for top, bottom, name in ((x1, bottom1, "c1"), (x2, bottom2, "c2")):
        module.add(capacitor(TOP=top, BOT=bottom, EN=module.EN, ENB=module.ENB, VHI=module.VHI,
                             VSS=module.VSS), name=name)

    return module


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

TreePumpBuild = build_params(TreePumpParams)


@h.generator
def TreePump(build: TreePumpBuild) -> h.Module:
    params, kit = build.params, build.kit
    bits = params.capacitor.trim_bits

    module = h.Module(name=params.name)
    for port in ("VIN", "VOUT", "VDD", "VSS", "CLK"):
        module.add(h.Port(), name=port)
    module.TRIM = h.Port(width=bits)

    phase1, phase2 = module.add(h.Signal(), name="PH1"), module.add(h.Signal(), name="PH2")
    complements = {}
    if params.phases.complements:
        complements = dict(P1B=module.add(h.Signal(), name="PH1B"), P2B=module.add(h.Signal(), name="PH2B"))

    phases = phase_generator(params.phases, kit)
    module.add(phases(CLK=module.CLK, P1=phase1, P2=phase2, VDD=module.VDD, VSS=module.VSS, **complements),
               name="phases")

    # VHI is VDD on a kit whose drive rail is VDD, and 2 VDD from the doubler
    # on a kit whose PMOS switches need more to turn off
    if kit.drive_rail == "VDD":
        rail = module.VDD
    else:
        rail = module.add(h.Signal(), name="VHI")
        doubler = drive_rail(params.rail, kit)
        module.add(doubler(CLK=module.CLK, VHI=rail, VDD=module.VDD, VSS=module.VSS), name="rail")

    # TRIM is shifted once, statically, to the gate level of the trim switches
    enable     = module.add(h.Signal(width=bits), name="EN")
    enable_bar = module.add(h.Signal(width=bits), name="ENB")
    shifter    = level_shifter(params.shifter, kit)
    for bit in range(bits):
        module.add(shifter(IN=module.TRIM[bit], OUT=enable[bit], OUTB=enable_bar[bit], VDD=module.VDD,
                           VHI=rail, VSS=module.VSS), name=f"shift{bit}")

    # Branch A has C1 up in phase 1, branch B in phase 2
    branch = Branch(BranchBuild(params=params, kit=kit))
    branch.name = f"{params.name}_branch"
    common = dict(VIN=module.VIN, VOUT=module.VOUT, VDD=module.VDD, VHI=rail, VSS=module.VSS,
                  EN=enable, ENB=enable_bar)
    if kit.drive_rail == "VDD":
        first  = dict(ON1=phase1, ON1B=complements["P1B"], ON2=phase2, ON2B=complements["P2B"])
        second = dict(ON1=phase2, ON1B=complements["P2B"], ON2=phase1, ON2B=complements["P1B"])
    else:
        first, second = dict(ON1=phase1, ON2=phase2), dict(ON1=phase2, ON2=phase1)
    module.add(branch(**first, **common), name="a")
    module.add(branch(**second, **common), name="b")

    return module


# ------------------------------------------------------------------------------
# Switch gates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SwitchGate:
    """A gate net of the converter, as the phases bench probes it."""

    net:   str      # hierarchical name below the converter instance
    phase: int      # 1 or 2, the half period in which its devices conduct
    on:    str      # "high" for NMOS gates, "low" for PMOS gates
    rail:  str      # "VDD" or "VHI", the level the gate swings to
    branch: str = ""  # instance of the branch it drives, empty for a gate of both


def switch_gates(kit):
    """Every net that drives the gates of the power switches or plate drivers,
    after its last driver. Gates of opposite phases form the pairs whose
    non-overlap gap the phases bench measures."""
    if kit.drive_rail == "VDD":
        return (SwitchGate("ph1", 1, "high", "VDD"), SwitchGate("ph1b", 1, "low", "VDD"),
                SwitchGate("ph2", 2, "high", "VDD"), SwitchGate("ph2b", 2, "low", "VDD"))

    # Branch A has C1 up in phase 1, branch B in phase 2. The plate drivers
    # take the phases as they leave the phase generator, the stage switches
    # their branch's VHI drivers.
    found = [SwitchGate("ph1", 1, "high", "VDD"), SwitchGate("ph2", 2, "high", "VDD")]
    for branch, first, second in (("xa", 1, 2), ("xb", 2, 1)):
        found += [SwitchGate(f"{branch}.g1", first, "low", "VHI", branch),
                  SwitchGate(f"{branch}.g0", second, "high", "VHI", branch),
                  SwitchGate(f"{branch}.g2", second, "low", "VHI", branch)]
    return tuple(found)


def tree_pump(params: TreePumpParams, kit) -> h.Module:
    if kit.drive_rail not in ("VDD", "VHI"):
        raise NotImplementedError(f"{params.name}: kit {kit.name} needs the drive rail {kit.drive_rail}, "
                                  "which is not built")
    params = params.resolved(kit)
    module = TreePump(TreePumpBuild(params=params, kit=kit))
    module.name = params.name
    return module

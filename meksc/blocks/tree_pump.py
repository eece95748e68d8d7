# ------------------------------------------------------------------------------
# meksc.blocks.tree_pump
# Two-branch, two-stage tree charge pump generator.
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from typing import Optional

import hdl21 as h

from ..primitives.cell import build_params
from ..primitives.flying_cap import flying_cap
from ..primitives.level_shifter import level_shifter
from ..primitives.params import (FlyingCapParams, LevelShifterParams, PhaseGeneratorParams,
                                 PlateDriverParams)
from ..primitives.phase_generator import phase_generator
from ..primitives.plate_driver import plate_driver
from .sizing import SIZING_CORNER, SwitchSizes, switch_sizes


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
        strongest = self.flying_farad(kit, self.capacitor.full_code, kit.passives[SIZING_CORNER])
        return replace(self, sizes=switch_sizes(kit, strongest, self.frequency, self.excess))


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
    for port in ("ON1", "ON1B", "ON2", "ON2B"):
        module.add(h.Port(), name=port)

    def node(name):
        return module.add(h.Signal(), name=name)

    x1, x2 = node("X1"), node("X2")
    bottom1, bottom2 = node("B1"), node("B2")
    well1, well2 = node("W1"), node("W2")

    def nmos(width):
        return kit.nmos(w=width, l=sizes.length)

    def pmos(width):
        return kit.pmos(w=width, l=sizes.length)

    # Power switches
    module.add(nmos(sizes.s0)(d=x1, g=module.ON2, s=module.VIN, b=module.VSS), name="s0")
    module.add(pmos(sizes.s1)(d=x2, g=module.ON1B, s=x1, b=well1), name="s1")
    module.add(pmos(sizes.s2)(d=module.VOUT, g=module.ON2B, s=x2, b=well2), name="s2")

    # Wells of S1 and S2 follow the higher terminal
    bulk = pmos(sizes.bulk)
    for well, low, high, prefix in ((well1, x1, x2, "well1"), (well2, x2, module.VOUT, "well2")):
        module.add(bulk(d=well, g=high, s=low, b=well), name=f"{prefix}_low")
        module.add(bulk(d=well, g=low, s=high, b=well), name=f"{prefix}_high")

    # Bottom-plate drivers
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

    phase1, phase1_bar = module.add(h.Signal(), name="PH1"), module.add(h.Signal(), name="PH1B")
    phase2, phase2_bar = module.add(h.Signal(), name="PH2"), module.add(h.Signal(), name="PH2B")

    phases = phase_generator(params.phases, kit)
    module.add(phases(CLK=module.CLK, P1=phase1, P1B=phase1_bar, P2=phase2, P2B=phase2_bar,
                      VDD=module.VDD, VSS=module.VSS), name="phases")

    # TRIM is shifted once, statically, to the gate level of the trim switches.
    # VHI is VDD on a kit whose drive rail is VDD.
    rail       = module.VDD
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
    module.add(branch(ON1=phase1, ON1B=phase1_bar, ON2=phase2, ON2B=phase2_bar, **common), name="a")
    module.add(branch(ON1=phase2, ON1B=phase2_bar, ON2=phase1, ON2B=phase1_bar, **common), name="b")

    return module


def tree_pump(params: TreePumpParams, kit) -> h.Module:
    # The PMOS gates are driven from VDD, which holds only where VHI is VDD
    if kit.drive_rail != "VDD":
        raise NotImplementedError(f"{params.name}: kit {kit.name} needs the drive rail {kit.drive_rail}, "
                                  "which is not built")
    params = params.resolved(kit)
    module = TreePump(TreePumpBuild(params=params, kit=kit))
    module.name = params.name
    return module

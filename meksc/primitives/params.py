# ------------------------------------------------------------------------------
# meksc.primitives.params
# Parameters shared by generators and layout.
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field


# ------------------------------------------------------------------------------
# Complementary switch
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SwitchParams:
    """NMOS and PMOS in parallel between A and B, bulks tied to VSS and VDD."""

    name:      str   = "meksc_switch"
    finger_n:  float = 2.0      # um, one NMOS finger
    finger_p:  float = 2.0      # um, one PMOS finger
    fingers_n: int   = 2
    fingers_p: int   = 4
    length:    float = 0.15     # um

    @property
    def wn(self):
        return self.finger_n * self.fingers_n

    @property
    def wp(self):
        return self.finger_p * self.fingers_p

    ports = ("A", "B", "EN", "ENB", "VDD", "VSS")


# ------------------------------------------------------------------------------
# Unit-MiM array
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class MimArrayParams:
    """rows x cols units between TOP and BOT, a grounded dummy ring, li shield."""

    name:    str   = "meksc_mim_6x6"
    rows:    int   = 6
    cols:    int   = 6
    unit:    float = 18.1       # um, side of one unit, about 0.67 pF
    dummy:   float = 3.0        # um, width of a dummy ring unit

    @property
    def units(self):
        return self.rows * self.cols

    @property
    def dummies(self):
        return 2 * (self.rows + self.cols) + 4

    ports = ("TOP", "BOT", "VSS")


# ------------------------------------------------------------------------------
# Guard ring around a device group
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class GuardRingParams:
    """p+ tap ring to VSS and n-well ring to VDD, closed around one switch."""

    name:   str          = "meksc_guard_ring"
    group:  SwitchParams = field(default_factory=SwitchParams)
    tap:    float        = 0.5  # um, width of each ring's tap

    ports = ("A", "B", "EN", "ENB", "VDD", "VSS")


# ------------------------------------------------------------------------------
# Cells built for each kit
# ------------------------------------------------------------------------------

CELLS = {
    "meksc_switch":     SwitchParams(),
    "meksc_mim_6x6":    MimArrayParams(name="meksc_mim_6x6", rows=6, cols=6),
    "meksc_mim_12x12":  MimArrayParams(name="meksc_mim_12x12", rows=12, cols=12),
    "meksc_guard_ring": GuardRingParams(),
}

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
    voltage:   str   = "low"    # device class, "high" for a switch on X1 or X2

    @property
    def wn(self):
        return self.finger_n * self.fingers_n

    @property
    def wp(self):
        return self.finger_p * self.fingers_p

    ports = ("A", "B", "EN", "ENB", "VDD", "VSS")

    def __post_init__(self):
        if self.voltage not in ("low", "high"):
            raise ValueError(f"{self.name}: voltage must be low or high, got {self.voltage!r}")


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
# Logic gates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class GateParams:
    """Static CMOS gate in the VDD domain."""

    name:     str   = "meksc_inverter"
    inputs:   int   = 1         # 1 is an inverter, 2 a NAND
    wn:       float = 0.42      # um
    wp:       float = 0.84      # um
    length:   float = 0.15      # um, NMOS
    stack:    float = 0.0       # um, side of an NMOS load on each stack node, 0 for none
    length_p: float = 0.15      # um, PMOS
    voltage:  str   = "low"     # device class, "high" for a gate on VHI

    @property
    def ports(self):
        names = ("A", "B")[:self.inputs]
        return (*names, "Y", "VDD", "VSS")


def gate(inputs, wn, wp, length=0.15, stack=0.0, length_p=None, voltage="low"):
    """Gate parameters with a name made from the kind and sizes. The PMOS
    takes the NMOS length unless it is given its own."""
    kind = "inverter" if inputs == 1 else f"nand{inputs}"
    length_p = length if length_p is None else length_p
    sizes = (wn, wp, length) + ((stack,) if stack else ())
    size = "_".join(f"{value:g}".replace(".", "p") for value in sizes)
    if length_p != length:
        size += f"_lp{length_p:g}".replace(".", "p")
    if voltage != "low":
        size += f"_{voltage}"
    return GateParams(name=f"meksc_{kind}_{size}", inputs=inputs, wn=wn, wp=wp, length=length,
                      stack=stack, length_p=length_p, voltage=voltage)


# ------------------------------------------------------------------------------
# Non-overlapping two-phase generator
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DelayStageParams:
    """Inverter whose one output edge is slowed by a current-limiting device
    with a static gate, with MOS load capacitors on its output."""

    name:     str   = "meksc_delay_fall"
    slow:     str   = "fall"        # the output edge that is slowed
    width:    float = 0.42          # um, switching devices and the limiter
    limiter:  float = 5.0           # um, channel length of the limiter
    load:     float = 0.7           # um, side of each load capacitor
    length:   float = 0.15          # um, switching NMOS
    length_p: float = 0.15          # um, switching PMOS

    ports = ("A", "Y", "VDD", "VSS")

    def __post_init__(self):
        if self.slow not in ("fall", "rise"):
            raise ValueError(f"{self.name}: slow must be fall or rise, got {self.slow!r}")


@dataclass(frozen=True)
class PhaseGeneratorParams:
    """Cross-coupled NANDs, a delay chain in each feedback path, tapered drivers."""

    name:           str   = "meksc_phase_generator"
    logic_wn:       float = 0.42                 # um, input buffer and NANDs
    logic_wp:       float = 0.84
    # The SKY130 PMOS of 0.15 um leaks about 160 nA/um at ff and 125 C, and one
    # of 0.25 um about 0.03 nA/um, so no PMOS on VDD here is of minimum length
    logic_lp:       float = 0.25                 # um, PMOS length of every gate and stage
    clock_wn:       float = 1.26                 # um, second clock buffer, which drives the NANDs
    clock_wp:       float = 2.52
    nand_stack:     float = 1.0                  # um, side of the NMOS load on each NAND stack node
    delay_stages:   int   = 2                    # stages in each feedback chain
    delay_width:    float = 0.42                 # um
    limiter_n:      float = 3.0                  # um, limiter of the slow-falling stages
    limiter_p:      float = 1.2                  # um, limiter of the slow-rising stages
    delay_load:     float = 1.0                  # um, side of each load capacitor
    # The last stage stays at 1.0 um. On the branch tiles a wider one drew
    # more VDD current at ff_hot, through its predriver's slower edges, than
    # its faster phases saved.
    driver_wn:      tuple = (0.42, 1.0)          # um, driver stages after the first
    driver_wp:      tuple = (0.84, 1.0)
    complements:    bool  = True                 # P1B and P2B driven, for PMOS gates at VDD

    @property
    def ports(self):
        if self.complements:
            return ("CLK", "P1", "P1B", "P2", "P2B", "VDD", "VSS")
        return ("CLK", "P1", "P2", "VDD", "VSS")

    def __post_init__(self):
        # An odd chain inverts the feedback and holds both NANDs high
        if self.delay_stages < 0 or self.delay_stages % 2:
            raise ValueError(f"{self.name}: delay_stages must be even and not negative, "
                             f"got {self.delay_stages}")

    def delay_stage(self, slow):
        limiter = self.limiter_n if slow == "fall" else self.limiter_p
        return DelayStageParams(name=f"meksc_delay_{slow}", slow=slow, width=self.delay_width,
                                limiter=limiter, load=self.delay_load, length_p=self.logic_lp)


# ------------------------------------------------------------------------------
# Bottom-plate driver
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PlateDriverParams:
    """NMOS pull-up from VIN and NMOS pull-down to VSS on one bottom plate."""

    name:   str   = "meksc_plate_driver"
    up:     float = 2.0             # um
    down:   float = 2.0             # um
    length: float = 0.15            # um

    ports = ("OUT", "UP", "DOWN", "VIN", "VSS")


# ------------------------------------------------------------------------------
# Static level shifter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LevelShifterParams:
    """Cross-coupled shifter from the VDD domain to VHI, both polarities out."""

    name:      str   = "meksc_level_shifter"
    pull_down: float = 0.84         # um, NMOS driven from the VDD domain
    load:      float = 0.42         # um, cross-coupled PMOS on VHI
    buffer_wn: float = 0.42         # um, output inverters on VHI
    buffer_wp: float = 0.84
    length:    float = 0.15         # um, NMOS
    length_p:  float = 0.25         # um, PMOS
    voltage:   str   = "low"        # class of the devices on VHI
    high_n:    float = 0.15         # um, NMOS length on VHI
    high_p:    float = 0.25         # um, PMOS length of the outputs on VHI
    load_length: float = 0.25       # um, cross-coupled PMOS

    ports = ("IN", "OUT", "OUTB", "VDD", "VHI", "VSS")


# ------------------------------------------------------------------------------
# Trim bank and flying capacitor
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TrimBankParams:
    """Binary bank of unit MiMs, each bit switched on the bottom-plate side."""

    name:            str   = "meksc_trim_bank"
    bits:            int   = 4
    lsb_units:       int   = 2                     # units of bit 0, bit k holds lsb_units * 2^k
    unit:            float = MimArrayParams.unit   # um, side of one unit
    enable_per_unit: float = 0.3                   # um of enable switch for each unit
    tie_width:       float = 0.42                  # um, tie PMOS of each bit
    length:          float = 0.15                  # um
    voltage:         str   = "low"                 # class of the enable and tie switches
    length_p:        float = None                  # um, PMOS, the NMOS length when None

    def __post_init__(self):
        if self.bits < 1:
            raise ValueError(f"{self.name}: bits must be at least 1, got {self.bits}")
        if not isinstance(self.lsb_units, int) or self.lsb_units < 1:
            raise ValueError(f"{self.name}: lsb_units must be a whole number of at least 1, "
                             f"got {self.lsb_units!r}")

    @property
    def full_code(self):
        return 2 ** self.bits - 1

    @property
    def units(self):
        return self.lsb_units * self.full_code

    def weight(self, bit):
        """Units switched by TRIM bit `bit`."""
        return self.lsb_units * 2 ** bit

    ports = ("TOP", "BOT", "EN", "ENB", "VHI", "VSS")


@dataclass(frozen=True)
class FlyingCapParams:
    """Main units plus a binary bank of the same unit, switched on the bottom plate."""

    name:       str            = "meksc_flying_cap"
    main_units: int            = 14
    bank:       TrimBankParams = field(default_factory=TrimBankParams)

    @property
    def unit(self):
        return self.bank.unit

    @property
    def trim_bits(self):
        return self.bank.bits

    @property
    def trim_units(self):
        return self.bank.units

    @property
    def full_code(self):
        return self.bank.full_code

    def units(self, code):
        """Units in circuit at a trim code."""
        if not 0 <= code <= self.full_code:
            raise ValueError(f"{self.name}: code {code} outside 0 to {self.full_code}")
        return self.main_units + self.bank.lsb_units * code

    ports = ("TOP", "BOT", "EN", "ENB", "VHI", "VSS")


# ------------------------------------------------------------------------------
# Drive rail
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DriveRailParams:
    """Cross-coupled doubler that lifts VHI to 2 VDD, clocked by CLK."""

    name:         str   = "meksc_drive_rail"
    pump_side:    float = 36.0      # um, side of the MiM pump capacitor on each side
    hold_width:   float = 20.0      # um, MOS capacitor of the rail, one of hold_count
    hold_length:  float = 10.0      # um
    hold_count:   int   = 2
    switch_n:     float = 2.0       # um, cross-coupled NMOS from VDD
    switch_p:     float = 2.0       # um, cross-coupled PMOS to VHI
    start_width:  float = 0.6       # um, diode from VDD to each pumped node
    clock_wn:     float = 1.0       # um, inverters that drive the pump capacitors
    clock_wp:     float = 2.0
    clock_load:   float = 2.6       # um, side of the MiM from each pump clock to VSS
    length:       float = 0.13      # um, LV devices
    high_n:       float = 0.45      # um, HV NMOS
    high_p:       float = 0.40      # um, HV PMOS

    ports = ("CLK", "VHI", "VDD", "VSS")


# ------------------------------------------------------------------------------
# Output reservoir
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ReservoirParams:
    """NMOS gate capacitance with unit MiMs stacked above, VOUT to VSS."""

    name:       str   = "meksc_reservoir"
    mos_units:  int   = 27
    mos_width:  float = 20.0        # um
    mos_length: float = 20.0        # um
    mim_units:  int   = 24
    unit:       float = MimArrayParams.unit
    voltage:    str   = "high"      # the gate sits on VOUT

    ports = ("VOUT", "VSS")


# ------------------------------------------------------------------------------
# Cells built for each kit
# ------------------------------------------------------------------------------

def cells(kit):
    """The primitives of a kit, each from the same call with the kit's values."""
    low  = SwitchParams(length=kit.switch_length["low"])
    high = SwitchParams(name="meksc_switch_hv", length=kit.switch_length["high"], voltage="high")
    return {
        "meksc_switch":     low,
        "meksc_switch_hv":  high,
        "meksc_mim_6x6":    MimArrayParams(name="meksc_mim_6x6", rows=6, cols=6,
                                           unit=kit.mim_unit, dummy=kit.mim_dummy),
        "meksc_mim_12x12":  MimArrayParams(name="meksc_mim_12x12", rows=12, cols=12,
                                           unit=kit.mim_unit, dummy=kit.mim_dummy),
        "meksc_guard_ring": GuardRingParams(group=low),
    }

# ------------------------------------------------------------------------------
# meksc.kits.sky130
# SKY130 devices and layers for the generators.
# ------------------------------------------------------------------------------

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import fallback


# ------------------------------------------------------------------------------
# Device path
# ------------------------------------------------------------------------------

PATHS = ("pdk", "fallback")


def detect_path():
    """Return "pdk" when the sky130_hdl21 package imports, else "fallback"."""
    try:
        importlib.import_module("sky130_hdl21")
        importlib.import_module("sky130_hdl21.primitives")
    except ImportError:
        return "fallback"
    return "pdk"


DEFAULT_PATH = detect_path()


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "mim":       "sky130_fd_pr__cap_mim_m3_1",
}

# Every device of the block is 01v8 on SKY130 (plan 2.2), so the high class
# that SG13G2 needs on X1 and X2 is the same device here
CLASSES = {
    "nmos_low":  "nfet_01v8",
    "pmos_low":  "pfet_01v8",
    "nmos_high": "nfet_01v8",
    "pmos_high": "pfet_01v8",
    "mim":       "mim",
}

SWITCH_LENGTH = {"low": 0.15, "high": 0.15}

LOGIC_SUPPLY = 1.8               # V

# Unit capacitor of the arrays, side and dummy width in um, the pitch below
# the rules
MIM_UNIT  = 18.1
MIM_DUMMY = 3.0

# Output reservoir, nfet_01v8 gates under unit MiMs (plan 2.6)
RESERVOIR = {"mos_units": 27, "mos_width": 20.0, "mos_length": 20.0, "mim_units": 24, "unit": MIM_UNIT}

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
}

LABEL_PURPOSE = 5
PIN_PURPOSE   = 16
PURPOSES      = {"label": LABEL_PURPOSE, "pin": PIN_PURPOSE}

METALS = ("li1", "met1", "met2", "met3", "met4")

LABELS = {metal: (LAYERS[metal][0], LABEL_PURPOSE) for metal in METALS}
PINS   = {metal: (LAYERS[metal][0], PIN_PURPOSE) for metal in METALS}

# Layers by their part in a drawing. Drawings and checks name these roles and
# never a kit's layer.
ROLES = {
    "active":        "diff",
    "tap":           "tap",
    "poly":          "poly",
    "contact":       "licon1",
    "poly_contact":  "npc",
    "nwell":         "nwell",
    "pplus":         "psdm",
    "nplus":         "nsdm",
    "local":         "li1",
    "local_contact": "mcon",
    "metal1":        "met1",
    "via1":          "via",
    "metal2":        "met2",
    "via2":          "via2",
    "metal3":        "met3",
    "via3":          "via3",
    "metal4":        "met4",
    "via4":          "via4",
    "metal5":        "met5",
    "mim":           "capm",
    "mim_via":       "via3",
    "mim_bottom":    "met3",
    "mim_top":       "met4",
    "shield":        "li1",
}

# Drawing rules in um. They are not all the kit's minimum values. The drawings
# pass both DRC decks of signoff at these values, so change one only with a run.

RULES = {
    "sd_column":            0.33,
    "sd_enclose":           0.125,
    "poly_endcap":          0.13,
    "bar_gap":              0.2,
    "bar_height":           0.33,
    "bar_space":            0.6,
    "contact_in_poly":      0.05,
    "poly_contact_enclose": 0.1,
    "contact":              0.17,
    "contact_space":        0.17,
    "contact_in_active":    0.06,
    "tap_height":           0.41,
    "contact_in_tap":       0.12,
    "nwell_enclose":        0.18,
    "nwell_space":          0.6,
    "local_contact":        0.17,
    "local_contact_space":  0.19,
    "via1":                 0.15,
    "via1_space":           0.17,
    "via2":                 0.2,
    "via2_space":           0.2,
    "via3":                 0.2,
    "via3_space":           0.2,
    "mim_space":            0.84,
    "mim_in_bottom":        0.14,
    "mim_via_in_mim":       0.14,
    "plate_space":          1.2,
    "ring_tie":             1.0,
    "mim_via_field":        4.0,
    "ring_clear":           0.7,
    "plate_gap":            2.0,
    "via4":                 0.8,
    "via4_space":           0.8,
    "metal5_width":         1.6,
}


MIM_PITCH = round(MIM_UNIT + RULES["mim_space"], 6)


# Switch on-resistance times width, ohm um, by role and corner. Each role is
# biased as the switch conducts in the converter (gate at VDD, bulk as wired)
# with 10 mV across. From benches/hand/switch_resistance.sp, w = 10 um.

SWITCH_OHM_UM = {
    "tt":      {"s0": 1533, "s1":  7071, "s2": 3789, "up": 1371, "down": 761},
    "ss_cold": {"s0": 1572, "s1": 11169, "s2": 4218, "up": 1365, "down": 672},
    "ff_hot":  {"s0": 1752, "s1":  5277, "s2": 3422, "up": 1603, "down": 972},
}

# A switch carries the charge of a transfer with its source moving and far
# more than 10 mV across it, and reads about twice the table's resistance.
# With this factor the charge transfer expression read 1.4 to 1.9 percent
# over the schematic's load bench at ss_cold_low, for 172 units at 1.0, 1.4
# and 2.0 times one set of widths. It sizes the switches and reads high at
# the fast corners.
SWITCH_TRANSFER = 2.0

# The crossings pair the transistors of one CI corner with the other
# passives, which leave a switch unchanged
SWITCH_OHM_UM["ss_cold_low"] = SWITCH_OHM_UM["ss_cold"]
SWITCH_OHM_UM["ff_hot_high"] = SWITCH_OHM_UM["ff_hot"]

# Passives of each corner, as the sign-off configurations set res and cap

PASSIVES = {
    "tt":          "typical",
    "ss_cold":     "high",
    "ff_hot":      "low",
    "ss_cold_low": "low",
    "ff_hot_high": "high",
}

# MiM plate capacitance by passives corner, from the kit's model of
# sky130_fd_pr__cap_mim_m3_1 (camimc and cpmimc of the r+c corner files,
# and the met3 bias m3_dw)

MIM = {
    "low":     {"area": 1.778e-15, "perimeter": 0.03e-15},     # F/um2, F/um
    "typical": {"area": 2.0e-15,   "perimeter": 0.19e-15},
    "high":    {"area": 2.231e-15, "perimeter": 0.35e-15},
}
MIM_BIAS = -0.025               # um on each side length

MIN_WIDTH          = 0.42       # um, least device width the generators use
GATE_FARAD_PER_UM2 = 8.33e-15   # nfet_01v8 oxide, from its model's toxe of 4.148 nm

# Device voltage ratings, V, the largest voltage between any two terminals.
# meksc.checks.voltage holds every device of a bench to its model's rating,
# with the terminals in the netlist's order. A model in neither table fails
# the check.

MOS_TERMINALS = ("d", "g", "s", "b")
MOS_PAIRS     = ("gs", "gd", "gb", "ds", "db", "sb")

RATINGS = {
    "sky130_fd_pr__nfet_01v8": {"volts": 1.95, "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
    "sky130_fd_pr__pfet_01v8": {"volts": 1.95, "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
}

# Models the check passes over, each with its reason
UNRATED = {
    "sky130_fd_pr__cap_mim_m3_1": "the plan's ratings name the 01v8 MOS devices only",
}


# ------------------------------------------------------------------------------
# Ring check
# ------------------------------------------------------------------------------

# Connectivity of meksc.checks.rings, in roles. A derived layer is read left
# to right, & keeping the overlap and - taking away. mim_via is split in two
# because a via3 on capm also overlaps the met3 under it, and taken whole it
# would join the plates.

RING_CHECK = {
    "conductors": ("active", "tap", "poly", "contact", "local", "local_contact", "metal1", "via1",
                   "metal2", "via2", "metal3", "via3", "metal4", "mim"),
    "implants":   ("nwell", "nplus", "pplus"),
    "derived": {
        "source_drain": "active - poly",
        "ptap":         "tap & pplus",
        "ntap":         "tap & nplus",
        "plate_via":    "mim_via & mim",
        "metal_via":    "mim_via - mim",
    },
    "gate": "poly & active",
    "stack": (
        ("source_drain", "contact"), ("ptap", "contact"), ("ntap", "contact"),
        ("poly", "contact"), ("contact", "local"),
        ("local", "local_contact"), ("local_contact", "metal1"),
        ("metal1", "via1"), ("via1", "metal2"),
        ("metal2", "via2"), ("via2", "metal3"),
        ("metal3", "metal_via"), ("metal_via", "metal4"),
        ("mim", "plate_via"), ("plate_via", "metal4"),
    ),
    "mim":      "mim",
    "plate":    "mim_bottom",
    "labelled": ("local", "metal1", "metal2", "metal3", "metal4"),
}


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


# ------------------------------------------------------------------------------
# Adapter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sky130Kit:
    """SKY130 adapter. Equal adapters (same path) give the same generated modules."""

    path: str = DEFAULT_PATH
    name: str = field(default="sky130", init=False)

    devices  = DEVICES
    layers   = LAYERS
    purposes = PURPOSES
    labels   = LABELS
    pins     = PINS
    roles    = ROLES
    rules    = RULES

    netlist_unit = 1.0     # netlist number for one um, the models read um

    drawing            = "own"
    switch_length      = SWITCH_LENGTH
    logic_supply       = LOGIC_SUPPLY
    mim_unit           = MIM_UNIT
    mim_pitch          = MIM_PITCH
    mim_dummy          = MIM_DUMMY
    reservoir          = RESERVOIR

    switch_ohm_um      = SWITCH_OHM_UM
    switch_transfer    = SWITCH_TRANSFER
    passives           = PASSIVES
    min_width          = MIN_WIDTH
    gate_farad_per_um2 = GATE_FARAD_PER_UM2
    ratings            = RATINGS
    unrated            = UNRATED
    ring_check         = RING_CHECK
    drive_rail         = "VDD"      # PMOS gates turn off at VDD

    def mim_farad(self, w, l, passives="typical"):
        """Capacitance of one MiM of w x l um at a passives corner."""
        if passives not in MIM:
            raise KeyError(f"kit sky130: no MiM figures for passives {passives!r}, "
                           f"expected one of {', '.join(MIM)}")
        w, l = w + MIM_BIAS, l + MIM_BIAS
        return MIM[passives]["area"] * w * l + MIM[passives]["perimeter"] * 2 * (w + l)

    def models(self, process, pdk_root=None):
        """ngspice lines that load the kit's models of one process, and the
        compiled models to load first."""
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        return [f".lib {root / MODEL_LIBRARY} {process}"], []

    def __post_init__(self):
        if self.path not in PATHS:
            raise ValueError(f"kit sky130: unknown device path {self.path!r}, expected one of {', '.join(PATHS)}")
        if self.path == "pdk" and detect_path() != "pdk":
            raise ImportError("kit sky130: device path 'pdk' asked for, but sky130_hdl21 cannot be imported")

    def layer(self, name, purpose="drawing"):
        name = self.roles.get(name, name)
        tables = {"drawing": self.layers, "label": self.labels, "pin": self.pins}
        if purpose not in tables:
            raise KeyError(f"kit sky130: unknown layer purpose {purpose!r}")
        if name not in tables[purpose]:
            raise KeyError(f"kit sky130: no {purpose} layer {name!r}")
        return tables[purpose][name]

    # Devices

    def _class(self, kind, voltage):
        key = f"{kind}_{voltage}"
        if key not in CLASSES:
            raise KeyError(f"kit sky130: no {kind} of class {voltage!r}, expected low or high")
        return CLASSES[key]

    def model(self, kind, voltage="low"):
        """Model name of a device class."""
        return DEVICES[CLASSES[kind if kind == "mim" else f"{kind}_{voltage}"]]

    def tap(self, kind, w, l):
        """None, since the kit's taps are wires in its schematics."""
        if kind not in ("ptap", "ntap"):
            raise KeyError(f"kit sky130: no tap {kind!r}, expected ptap or ntap")
        return None

    def nmos(self, w, l, voltage="low"):
        self._class("nmos", voltage)
        if self.path == "pdk":
            import sky130_hdl21
            from sky130_hdl21 import primitives
            return primitives.NMOS_1p8V_STD(sky130_hdl21.Sky130MosParams(w=w, l=l, nf=1))
        return fallback.NFET_01V8(fallback.MosParams(w=w, l=l, nf=1))

    def pmos(self, w, l, voltage="low"):
        self._class("pmos", voltage)
        if self.path == "pdk":
            import sky130_hdl21
            from sky130_hdl21 import primitives
            return primitives.PMOS_1p8V_STD(sky130_hdl21.Sky130MosParams(w=w, l=l, nf=1))
        return fallback.PFET_01V8(fallback.MosParams(w=w, l=l, nf=1))

    def mim(self, w, l):
        """MiM capacitor call with plates p (top, capm) and n (bottom, met3)."""
        if self.path == "pdk":
            import sky130_hdl21
            from sky130_hdl21 import primitives
            return primitives.MIM_M3(sky130_hdl21.Sky130MimParams(w=w, l=l))
        return fallback.CAP_MIM_M3_1(fallback.MimParams(w=w, l=l))

    # Report

    def report(self):
        if self.path == "pdk":
            import sky130_hdl21
            version = getattr(sky130_hdl21, "__version__", None) or _distribution_version("sky130-hdl21")
            return f"kit sky130, devices from the Hdl21 PDK package sky130_hdl21 {version}"
        reason = "" if detect_path() == "pdk" else ", sky130_hdl21 cannot be imported"
        return f"kit sky130, devices from the fallback SPICE wrappers{reason}"


def _distribution_version(name):
    from importlib import metadata
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        return "(version unknown)"


Kit = Sky130Kit
KIT = Sky130Kit()

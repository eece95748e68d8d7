# ------------------------------------------------------------------------------
# meksc.kits.sg13g2
# IHP SG13G2 devices, layers and rules for the generators.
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
    """Return "pdk" when the ihp_hdl21 package imports, else "fallback"."""
    try:
        importlib.import_module("ihp_hdl21")
        importlib.import_module("ihp_hdl21.primitives")
    except ImportError:
        return "fallback"
    return "pdk"


DEFAULT_PATH = detect_path()


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Classes by the rating a device needs (plan 2.2). The LV class holds the
# bottom-plate drivers and the logic, the HV class every device on X1 or X2.
DEVICES = {
    "nmos_low":  "sg13_lv_nmos",
    "pmos_low":  "sg13_lv_pmos",
    "nmos_high": "sg13_hv_nmos",
    "pmos_high": "sg13_hv_pmos",
    "mim":       "cap_cmim",
    "ptap":      "ptap1",
    "ntap":      "ntap1",
}

# The tap PCells carry the labels that make the kit's LVS deck extract a
# tap device, with the area and edge of its diffusion, so each tap that a
# drawing places is a device of that size in the schematic too
TAP_SIZE = 0.78                  # um, least side of a ptap1

# Least drawn length of each class, um, from the PCells' Lmin
LEAST_LENGTH = {
    "nmos_low":  0.13,
    "pmos_low":  0.13,
    "nmos_high": 0.45,
    "pmos_high": 0.40,
}

# The switch takes one length for both devices of a class
SWITCH_LENGTH = {"low": 0.13, "high": 0.45}

MIN_WIDTH = 0.30                 # um, least finger the HV PCells take (Wmin)

# sg13_hv_nmos oxide, toxo 7.4256 nm of the model's parameter file
GATE_FARAD_PER_UM2 = 3.9 * 8.854e-18 / 7.4256e-3

LOGIC_SUPPLY = 1.2               # V

# Simulator options of the benches. Every node gets 1 TOhm to ground, since
# the converter's operating point met a singular matrix at a flying node
# that only off PSP devices reach; the shunts draw 2 pA a node. The
# trapezoidal rule, damped or not, stopped on a step too small at a phase
# generator clock node within a few ns of a clock edge, at a place that moved
# with any change of the netlist or the run. Tighter or looser abstol,
# vntol, chgtol, gmin, itl4, cshunt, KLU and the MiM arrays without their
# series resistance did not help. Gear's rule with a truncation error limit
# of 1 stopped in 3 of 18 bench runs, and at 7 in 5 of 9. The bottom plates'
# shield capacitance, which build/sg13g2/prelayout.sp adds to the benches,
# let a trim run through that had stopped under every setting.
BENCH_OPTIONS = "rshunt=1e12 trtol=1 method=gear"

# A bench command that still stops on a step too small runs again from the
# start with each of these added in turn. A slightly tighter reltol moves the
# steps, and the backward Euler rule takes about four times the points.
BENCH_RETRIES = ("reltol=8e-4", "maxord=1")

# Output under 3 VIN from which the benches predict a point, loaded and
# unloaded, V. The schematic with the shield capacitance of its bottom plates
# read 1.7815 V unloaded at tt and 1.7800 V at ff_cold_wcs, where the SKY130
# pair was set on the extracted converter.
BENCH_DROPS = (19e-3, 19e-3)

# Device voltage ratings, V, the largest voltage between any two terminals
MOS_TERMINALS = ("d", "g", "s", "b")
MOS_PAIRS     = ("gs", "gd", "gb", "ds", "db", "sb")

RATINGS = {
    "sg13_lv_nmos": {"volts": 1.32, "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
    "sg13_lv_pmos": {"volts": 1.32, "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
    "sg13_hv_nmos": {"volts": 3.6,  "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
    "sg13_hv_pmos": {"volts": 3.6,  "terminals": MOS_TERMINALS, "pairs": MOS_PAIRS},
}

UNRATED = {
    "cap_cmim": "the plan's ratings name the LV and HV MOS devices only",
    "ptap1":    "a substrate tie, the kit's resistor between a p+ diffusion and the substrate",
    "ntap1":    "a well tie, the kit's resistor between an n+ diffusion and its well",
}


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# Passives of each corner, as the sign-off configurations set cap
PASSIVES = {
    "tt":          "typical",
    "ss_cold":     "high",
    "ff_hot":      "low",
    "ss_cold_bcs": "low",
    "ss_hot_bcs":  "low",
    "ff_cold_wcs": "high",
    "ff_hot_wcs":  "high",
}

# cap_cmim of the kit's corner library: the area term is scaled by 0.9 at
# cap_bcs and 1.1 at cap_wcs, the edge term of cmim_core is not
MIM = {
    "low":     {"area": 0.9 * 1.5e-15, "perimeter": 40e-18},     # F/um2, F/um
    "typical": {"area": 1.5e-15,       "perimeter": 40e-18},
    "high":    {"area": 1.1 * 1.5e-15, "perimeter": 40e-18},
}

# Switch on-resistance times width, ohm um, by role and corner, as each role
# conducts in the converter with 10 mV across (S0 HV NMOS with its gate at
# VHI = 2.4 V, S1 and S2 HV PMOS of 0.4 um with their gates at 0 V, the LV
# plate drivers with their gates at VDD). From
# benches/hand/switch_resistance_sg13g2.sp, w = 10 um. The crossings take
# the transistors of their process and temperature.
SWITCH_OHM_UM = {
    "tt":          {"s0": 2607, "s1": 14412, "s2":  9100, "up": 3859, "down": 600},
    "ss_cold":     {"s0": 2212, "s1": 16570, "s2":  9579, "up": 7486, "down": 557},
    "ff_hot":      {"s0": 3335, "s1": 13348, "s2":  9106, "up": 2527, "down": 741},
    "ss_hot":      {"s0": 4099, "s1": 18196, "s2": 12133, "up": 4592, "down": 765},
    "ff_cold":     {"s0": 1795, "s1": 11238, "s2":  6956, "up": 3080, "down": 538},
}
SWITCH_OHM_UM["ss_cold_bcs"] = SWITCH_OHM_UM["ss_cold"]
SWITCH_OHM_UM["ss_hot_bcs"]  = SWITCH_OHM_UM["ss_hot"]
SWITCH_OHM_UM["ff_cold_wcs"] = SWITCH_OHM_UM["ff_cold"]
SWITCH_OHM_UM["ff_hot_wcs"]  = SWITCH_OHM_UM["ff_hot"]

# A switch carries a transfer with its source moving and reads more than
# the table's figure. The load bench at code 15 on the schematic sized with
# a factor of 2, as SKY130 measured, read 8.78 and 9.10 kOhm at ss_cold_bcs
# and ss_hot_bcs, which the charge transfer expression meets with 1.28 and
# 1.38. The larger, rounded up, sizes the switches.
SWITCH_TRANSFER = 1.4

# The HV switches lose conductance when hot and the LV pull-up when cold,
# so the switches are sized at both slow crossings (plan 3.1, design
# review F2)
SIZING_CORNERS = ("ss_cold_bcs", "ss_hot_bcs")

# Gate energy drawn each cycle for one um of switch width, fJ, from the gate
# charge of a device of 10 um taken through its swing (HV NMOS 1.69 fF/um and
# HV PMOS 1.27 fF/um over 2.4 V from VHI, LV NMOS 1.69 fF/um over 1.2 V).
# The sizing shares each path's resistance by these weights.
GATE_ENERGY = {"s0": 9.73, "s1": 7.32, "s2": 7.32, "up": 2.43, "down": 2.43}

# Unit capacitor of the arrays (plan 3.5, design review F3). The cmim PCell
# draws Metal5 0.6 um past the MIM, and Mn.f asks 0.6 um between wide
# plates, so the pitch is the unit and 1.8 um. A MIM under 2.4 um gets a
# TopMetal1 strap under TM1.a.
MIM_UNIT  = 21.0
MIM_PITCH = 22.8
MIM_DUMMY = 2.4

# Output reservoir, sg13_hv_nmos gates under unit MiMs (plan 2.6)
RESERVOIR = {"mos_units": 91, "mos_width": 20.0, "mos_length": 10.0, "mim_units": 36, "unit": MIM_UNIT}


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "MIM":         (36, 0),
    "Substrate":   (40, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "Vmim":        (129, 0),
}

LABEL_PURPOSE = 25
PIN_PURPOSE   = 2
PURPOSES      = {"label": LABEL_PURPOSE, "pin": PIN_PURPOSE}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

LABELS = {metal: (LAYERS[metal][0], LABEL_PURPOSE) for metal in METALS}
PINS   = {metal: (LAYERS[metal][0], PIN_PURPOSE) for metal in METALS}

# Layers by their part in a drawing. Drawings and checks name these roles and
# never a kit's layer.
ROLES = {
    "active":      "Activ",
    "poly":        "GatPoly",
    "contact":     "Cont",
    "nwell":       "NWell",
    "pplus":       "pSD",
    "nplus":       "nSD",
    "thick_oxide": "ThickGateOx",
    "metal1":      "Metal1",
    "via1":        "Via1",
    "metal2":      "Metal2",
    "via2":        "Via2",
    "metal3":      "Metal3",
    "via3":        "Via3",
    "metal4":      "Metal4",
    "via4":        "Via4",
    "metal5":      "Metal5",
    "top_via":     "TopVia1",
    "top_metal":   "TopMetal1",
    "mim":         "MIM",
    "mim_via":     "Vmim",
    "mim_bottom":  "Metal5",
    "mim_top":     "TopMetal1",
    "shield":      "Metal1",
}

# Cut rules of the stack, um: size, space, enclosure by the metal below and
# the metal above. Vias keep the 0.29 um that Vn.b1 asks in arrays of more
# than three rows and columns, so one rule serves every array.
CUTS = {
    "contact": {"size": 0.16, "space": 0.18, "below": 0.07, "above": 0.05},
    "via1":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "via2":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "via3":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "via4":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "top_via": {"size": 0.42, "space": 0.42, "below": 0.1,  "above": 0.42},
}

# Drawing rules in um. The drawings pass the kit's DRC deck at these values,
# so change one only with a run.
RULES = {
    "wide_space":      0.6,      # Mn.f, wide plates with a long run
    "tap_width":       1.0,      # ntap1 at 1 um for NBL.a
    "ptap_width":      0.78,
    "nwell_enclose":   0.31,     # NWell past the p+ of a pmos
    "ring_clear":      0.5,      # device group to its p+ ring
    "well_gap":        0.8,      # p+ ring to the n-well ring's well
    "mim_enclose":     0.6,      # Metal5 past MIM, as the PCell draws it
    "top_inset":       0.42,     # TopMetal1 inside a full unit, as the PCell draws it
    "top_overhang":    0.06,     # TopMetal1 past a narrow dummy, as the PCell draws it
    "ring_tie":        2.0,      # width of the dummy ring's plates
    "wide_metal":      30.0,     # Slt.c, widest metal outside a MIM with no slit
    "shield_gap":      1.0,      # between the shield's strips
    "bar_gap":         0.3,      # gate bar to the active area
    "bar_height":      0.36,
    "pad_width":       0.6,
    "column_clear":    0.3,      # last source and drain column to a gate pad
    "tap_space":       0.3,      # tap strip to a gate bar
    "tap_overhang":    0.3,      # tap strips past the devices
    "bus_height":      0.4,
    "bus_space":       0.3,
    "buried_reach":    1.3,      # NWell past an ntap1, so the grown nBuLay covers its own
    "tap_implant":     0.03,     # pSD of a ptap1 past its active area
    "via_overhang":    0.08,     # metal past a column where a via lands
    "ring_metal_inset": 0.16,    # ring metal inside the tap's edge
    "tie_width":       0.4,
    "tie_length":      0.8,
    "gate_space":      0.38,     # between two gates of a PCell, its contact column
    "gate_edge":       0.3,      # active past the outer gates, both ends together
    "row_space":       0.5,      # tap strip to the next row's active area
    "oxide_clear":     0.8,      # thick oxide rows to their ring
    "strap_height":    0.6,
    "island_gap":      0.6,      # last column to the output stack
}


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

# Sections of the kit's corner libraries for a plain ngspice run, by
# process, and the compiled models that the MOS devices need
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice"
MODEL_SECTIONS = {
    "tt": (("models/cornerMOSlv.lib", "mos_tt"), ("models/cornerMOShv.lib", "mos_tt"),
           ("models/cornerCAP.lib", "cap_typ"), ("models/cornerRES.lib", "res_typ")),
}
OSDI = ("osdi/psp103.osdi", "osdi/psp103_nqs.osdi")


# ------------------------------------------------------------------------------
# PCell library
# ------------------------------------------------------------------------------

PCELL_LIBRARY = "SG13_dev"


def pcell_paths(pdk_root=None):
    """Folders that put the kit's PCell library and its helpers in reach."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    return [root, root / "pycell4klayout-api/source/python"]


PCELL_PACKAGE = "sg13g2_pycell_lib"

# The kit's own KLayout LVS, under PDK_ROOT
LVS_RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"

# PCells by device class
PCELLS = {
    "nmos_low":  "nmos",
    "pmos_low":  "pmos",
    "nmos_high": "nmosHV",
    "pmos_high": "pmosHV",
    "mim":       "cmim",
    "ptap":      "ptap1",
    "ntap":      "ntap1",
}


# ------------------------------------------------------------------------------
# Ring check
# ------------------------------------------------------------------------------

# Connectivity of meksc.checks.rings, in roles. A derived layer is read left
# to right, & keeping the overlap and - taking away. Activ is both the
# device area and the tap, so the taps are told apart by pSD and NWell and
# taken out of the source and drain, as an n+ area that abuts a p+ tap
# forms a diode and no joint.

RING_CHECK = {
    "conductors": ("active", "poly", "contact", "metal1", "via1", "metal2", "via2", "metal3",
                   "via3", "metal4", "via4", "metal5", "top_via", "top_metal", "mim", "mim_via"),
    "implants":   ("nwell", "pplus"),
    "derived": {
        "ptap":         "active & pplus - nwell",
        "ntap":         "active & nwell - pplus",
        "source_drain": "active - poly - ptap - ntap",
        "plate_via":    "mim_via",
        "metal_via":    "top_via",
    },
    "gate": "poly & active",
    "stack": (
        ("source_drain", "contact"), ("ptap", "contact"), ("ntap", "contact"),
        ("poly", "contact"), ("contact", "metal1"),
        ("metal1", "via1"), ("via1", "metal2"),
        ("metal2", "via2"), ("via2", "metal3"),
        ("metal3", "via3"), ("via3", "metal4"),
        ("metal4", "via4"), ("via4", "metal5"),
        ("metal5", "metal_via"), ("metal_via", "top_metal"),
        ("mim", "plate_via"), ("plate_via", "top_metal"),
    ),
    "mim":      "mim",
    "plate":    "mim_bottom",
    "labelled": ("metal1", "metal2", "metal3", "metal4", "metal5", "top_metal"),
}


# ------------------------------------------------------------------------------
# Shield line
# ------------------------------------------------------------------------------

# Stack data of meksc.studies.shield, under PDK_ROOT. The typical
# interconnect stack gives the thickness and permittivity of every
# dielectric, and the typical variant "()" of Magic's extraction rules the
# edge term of one metal over another, read by each layer's Magic type.
# Metal1 and Metal5 lie 3.59 um apart through ox1 to ox4, all of
# permittivity 4.1, and a Metal5 edge over Metal1 adds 29.935 aF/um.
SHIELD_SOURCES = {
    "stack":   "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf",
    "rules":   "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech",
    "variant": "()",
    "types":   {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4",
                "Metal5": "allm5", "TopMetal1": "allm6"},
}


# ------------------------------------------------------------------------------
# Adapter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sg13g2Kit:
    """SG13G2 adapter. Equal adapters (same path) give the same generated modules."""

    path: str = DEFAULT_PATH
    name: str = field(default="sg13g2", init=False)

    devices  = DEVICES
    layers   = LAYERS
    purposes = PURPOSES
    labels   = LABELS
    pins     = PINS
    roles    = ROLES
    rules    = RULES
    cuts     = CUTS

    netlist_unit = 1e-6    # netlist number for one um, the models read metres

    drawing            = "pcell"
    pcells             = PCELLS
    pcell_library      = PCELL_LIBRARY
    pcell_package      = PCELL_PACKAGE
    lvs_runner         = LVS_RUNNER
    passives           = PASSIVES
    switch_ohm_um      = SWITCH_OHM_UM
    switch_transfer    = SWITCH_TRANSFER
    sizing_corners     = SIZING_CORNERS
    gate_energy        = GATE_ENERGY
    min_width          = MIN_WIDTH
    least_length       = LEAST_LENGTH
    switch_length      = SWITCH_LENGTH
    gate_farad_per_um2 = GATE_FARAD_PER_UM2
    logic_supply       = LOGIC_SUPPLY
    bench_options      = BENCH_OPTIONS
    bench_retries      = BENCH_RETRIES
    bench_drops        = BENCH_DROPS
    ratings            = RATINGS
    unrated            = UNRATED
    ring_check         = RING_CHECK
    shield_sources     = SHIELD_SOURCES
    mim_unit           = MIM_UNIT
    mim_pitch          = MIM_PITCH
    mim_dummy          = MIM_DUMMY
    reservoir          = RESERVOIR
    drive_rail         = "VHI"      # PMOS gates turn off at 2 VDD

    def __post_init__(self):
        if self.path not in PATHS:
            raise ValueError(f"kit sg13g2: unknown device path {self.path!r}, expected one of {', '.join(PATHS)}")
        if self.path == "pdk" and detect_path() != "pdk":
            raise ImportError("kit sg13g2: device path 'pdk' asked for, but ihp_hdl21 cannot be imported")

    def layer(self, name, purpose="drawing"):
        name = self.roles.get(name, name)
        tables = {"drawing": self.layers, "label": self.labels, "pin": self.pins}
        if purpose not in tables:
            raise KeyError(f"kit sg13g2: unknown layer purpose {purpose!r}")
        if name not in tables[purpose]:
            raise KeyError(f"kit sg13g2: no {purpose} layer {name!r}")
        return tables[purpose][name]

    def mim_farad(self, w, l, passives="typical"):
        """Capacitance of one cap_cmim of w x l um at a passives corner."""
        if passives not in MIM:
            raise KeyError(f"kit sg13g2: no MiM figures for passives {passives!r}, "
                           f"expected one of {', '.join(MIM)}")
        return MIM[passives]["area"] * w * l + MIM[passives]["perimeter"] * 2 * (w + l)

    def pcell_paths(self):
        return pcell_paths()

    def models(self, process, pdk_root=None):
        """ngspice lines that load the kit's models of one process, and the
        compiled models to load first."""
        if process not in MODEL_SECTIONS:
            raise KeyError(f"kit sg13g2: no model sections for process {process!r}")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MODEL_FOLDER
        lines = [f".lib {root / path} {section}" for path, section in MODEL_SECTIONS[process]]
        return lines, [str(root / path) for path in OSDI]

    # Devices, sizes in metres on the package path, since ihp-hdl21 writes the
    # number it is given and the models read metres

    def _mos(self, kind, w, l, voltage):
        key = f"{kind}_{voltage}"
        if key not in DEVICES:
            raise KeyError(f"kit sg13g2: no {kind} of class {voltage!r}, expected low or high")
        if self.path == "pdk":
            import ihp_hdl21
            from ihp_hdl21 import primitives
            module = {"nmos_low":  primitives.LV_NMOS, "pmos_low":  primitives.LV_PMOS,
                      "nmos_high": primitives.HV_NMOS, "pmos_high": primitives.HV_PMOS}[key]
            params = ihp_hdl21.IhpMosParams if voltage == "low" else ihp_hdl21.IhpMosHvParams
            return module(params(w=_metres(w), l=_metres(l), ng=1))
        return fallback.SG13G2[key](fallback.MetreMosParams(w=_metres(w), l=_metres(l), ng=1))

    def nmos(self, w, l, voltage="low"):
        return self._mos("nmos", w, l, voltage)

    def pmos(self, w, l, voltage="low"):
        return self._mos("pmos", w, l, voltage)

    def mim(self, w, l):
        """cap_cmim call with plates p (top, MIM) and n (bottom, Metal5)."""
        if self.path == "pdk":
            import ihp_hdl21
            from ihp_hdl21 import primitives
            return primitives.CAP_CMIM(ihp_hdl21.IhpCapParams(w=_metres(w), l=_metres(l)))
        return fallback.SG13G2["mim"](fallback.MetreMimParams(w=_metres(w), l=_metres(l)))

    def model(self, kind, voltage="low"):
        """Model name of a device class."""
        return DEVICES[kind if kind in ("mim", "ptap", "ntap") else f"{kind}_{voltage}"]

    def tap(self, kind, w, l):
        """Tap device call of w x l um with terminals tie (diffusion) and
        well, or None where the kit needs none in a schematic."""
        if kind not in ("ptap", "ntap"):
            raise KeyError(f"kit sg13g2: no tap {kind!r}, expected ptap or ntap")
        if min(w, l) < TAP_SIZE - 1e-9:
            raise ValueError(f"kit sg13g2: a {kind} of {w} x {l} um is under the least {TAP_SIZE} um")

        # The resistance of the kit's symbol, from the area and the edge
        area, perimeter = w * l * 1e-12, 2 * (w + l) * 1e-6
        ohms = 1 / (area / 9.8e-10 + perimeter / 9.8e-4)
        # A ring tap is written as the rectangle of its area and edge, whose
        # sides lie on no grid, so they are rounded to the attometre only
        return fallback.SG13G2_TAPS[kind](fallback.TapParams(R=round(ohms, 6), w=round(w * 1e-6, 18),
                                                             l=round(l * 1e-6, 18)))

    # Report

    def report(self):
        if self.path == "pdk":
            version = _distribution_version("ihp-hdl21")
            return f"kit sg13g2, devices from the Hdl21 PDK package ihp_hdl21 {version}"
        reason = "" if detect_path() == "pdk" else ", ihp_hdl21 cannot be imported"
        return f"kit sg13g2, devices from the fallback SPICE wrappers{reason}"


def _metres(um):
    # Rounded to the picometre, so that 0.45 um is written as 4.5e-07 and
    # not 4.500000000000001e-07
    return round(um * 1e-6, 12)


def _distribution_version(name):
    from importlib import metadata
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        return "(version unknown)"


Kit = Sg13g2Kit
KIT = Sg13g2Kit()

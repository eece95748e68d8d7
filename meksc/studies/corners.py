# ------------------------------------------------------------------------------
# meksc.studies.corners
# Model headers of the configurations' corners.
# ------------------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

KITS = ("sky130", "sg13g2")

# Files of the SKY130 combined models, in the order signoff's headers use
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")
PASSIVES    = {"typical": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}

# SG13G2 corner libraries and the section of each, in the order signoff's
# headers use. A mismatch sample takes each section's _mismatch twin, except
# the diodes, which have none.
SG13G2_FOLDER    = "ihp-sg13g2/libs.tech/ngspice"
SG13G2_LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"),
                    ("cornerMOShv.lib", "mos_{process}"),
                    ("cornerRES.lib",   "res_{res}"),
                    ("cornerCAP.lib",   "cap_{cap}"),
                    ("cornerHBT.lib",   "hbt_{hbt}"))
SG13G2_PASSIVES  = {"typical": "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}
SG13G2_BONDPAD   = "sg13g2_bondpad.lib"


# signoff starts ngspice with these settings. A study writes them into its
# run folder as .spiceinit, which ngspice reads from its working folder.
# Without numdgt a substituted time keeps six digits, which moved the gap at
# ff_hot by 39 ps. On SG13G2 signoff loads every compiled model of the kit
# instead of ngspice's HSPICE behaviour.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
KIT_INIT   = {"sky130": ("set ngbehavior=hsa",), "sg13g2": ()}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vin:     float
    temp:    float
    res:     str = "typical"
    cap:     str = "typical"
    hbt:     str = "typical"
    options: str = ""           # simulator options of the configuration's [spice] table


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def _tables(path, seen=()):
    """The configuration and every file it includes, read."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such configuration")
    if path.resolve() in seen:
        raise CornerError(f"{path}: included twice")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    tables = [data]
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        tables += _tables(ROOT / name, seen + (path.resolve(),))
    return tables


def corner(config, name):
    """Corner `name` of a configuration and the files it includes, with the
    simulator options that its [spice] table gives every run."""
    tables = _tables(config)
    found = [entry for data in tables for entry in data.get("corner", []) if entry.get("name") == name]
    if not found:
        raise CornerError(f"{config}: no corner {name}")
    options = [data["spice"]["options"] for data in tables if "options" in data.get("spice", {})]
    if len(options) > 1:
        raise CornerError(f"{config}: simulator options given more than once")
    entry = found[0]
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", "typical"), entry.get("cap", "typical"), entry.get("hbt", "typical"),
                      str(options[0]) if options else "")
    except KeyError as error:
        raise CornerError(f"{config}: corner {name} has no {error.args[0]}") from None


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def kit_name(kit):
    """Name of a kit given by name or adapter, one of the kits a study serves."""
    name = getattr(kit, "name", kit)
    if name not in KITS:
        raise CornerError(f"unknown kit {name!r}, expected one of {', '.join(KITS)}")
    return name


def header(corner, sample=0, pdk_root=None, kit="sky130"):
    """Model includes, temperature and VIN of a corner of the kit. Sample 0
    has no mismatch, and sample n draws mismatch with seed n, as signoff does."""
    if not isinstance(sample, int) or isinstance(sample, bool) or sample < 0:
        raise CornerError(f"sample must be a whole number of at least 0, got {sample!r}")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = {"sky130": _sky130_models, "sg13g2": _sg13g2_models}[kit_name(kit)]
    lines = [f"* {corner.name}, sample {sample}, written by meksc.studies.corners" if sample
             else f"* {corner.name}, written by meksc.studies.corners"]
    lines += models(corner, sample, pdk_root)
    lines += [f".option seed={max(sample, 1)} {corner.options}".rstrip(), f".temp {corner.temp:g}",
              f".param vdd={corner.vin:g}"]
    return "\n".join(lines) + "\n"


def _sky130_models(corner, sample, pdk_root):
    root = pdk_root / "sky130A/libs.tech/combined"
    if not root.is_dir():
        raise CornerError(f"no SKY130 models under {root}")
    for value in (corner.res, corner.cap):
        if value not in PASSIVES:
            raise CornerError(f"corner {corner.name}: passives {value!r} is not one of "
                              f"{', '.join(PASSIVES)}")
    res, cap = PASSIVES[corner.res][0], PASSIVES[corner.cap][0]
    rescap = f"res_{PASSIVES[corner.res][1]}__cap_{PASSIVES[corner.cap][1]}"

    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *(f"continuous/{name}.spice" for name in MODEL_FILES),
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise CornerError(f"corner {corner.name}: no model file {root / missing[0]}")

    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 1 if sample else 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return lines + [f".include {root / name}" for name in files]


def _sg13g2_models(corner, sample, pdk_root):
    root = pdk_root / SG13G2_FOLDER / "models"
    if not root.is_dir():
        raise CornerError(f"no SG13G2 models under {root}")
    parts = {"process": corner.process}
    for part in ("res", "cap", "hbt"):
        value = getattr(corner, part)
        if value not in SG13G2_PASSIVES:
            raise CornerError(f"corner {corner.name}: {part} {value!r} is not one of "
                              f"{', '.join(SG13G2_PASSIVES)}")
        parts[part] = SG13G2_PASSIVES[value]

    end = "_mismatch" if sample else ""
    chosen = [(name, section.format(**parts) + end) for name, section in SG13G2_LIBRARIES]
    chosen.append(("cornerDIO.lib", f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"))
    lines = []
    for name, section in chosen:
        library = root / name
        if not library.is_file():
            raise CornerError(f"corner {corner.name}: no model library {library}")
        if not re.search(rf"^\.lib\s+{section}\s*$", library.read_text(errors="replace"),
                         re.IGNORECASE | re.MULTILINE):
            raise CornerError(f"corner {corner.name}: {library} has no section {section}")
        lines.append(f".lib {library} {section}")
    if not (root / SG13G2_BONDPAD).is_file():
        raise CornerError(f"corner {corner.name}: no model file {root / SG13G2_BONDPAD}")
    return lines + [f".include {root / SG13G2_BONDPAD}"]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def write_init(folder, kit="sky130", pdk_root=None):
    """signoff's ngspice settings for the kit as the .spiceinit of a run folder."""
    name = kit_name(kit)
    lines = [*SPICE_INIT, *KIT_INIT[name]]
    if name == "sg13g2":
        compiled = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / SG13G2_FOLDER / "osdi"
        found = sorted(compiled.glob("*.osdi"))
        if not found:
            raise CornerError(f"no compiled SG13G2 models under {compiled}")
        lines += [f"osdi '{path}'" for path in found]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path

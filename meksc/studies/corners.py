# ------------------------------------------------------------------------------
# meksc.studies.corners
# Model headers of the configurations' corners.
# ------------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Files of the kit's combined models, in the order signoff's headers use
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")
PASSIVES    = {"typical": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


# signoff starts ngspice with these settings. A study writes them into its
# run folder as .spiceinit, which ngspice reads from its working folder.
# Without numdgt a substituted time keeps six digits, which moved the gap at
# ff_hot by 39 ps.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")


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


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def _entries(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such configuration")
    if path.resolve() in seen:
        raise CornerError(f"{path}: included twice")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = list(data.get("corner", []))
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        entries += _entries(ROOT / name, seen + (path.resolve(),))
    return entries


def corner(config, name):
    """Corner `name` of a configuration and the files it includes."""
    found = [entry for entry in _entries(config) if entry.get("name") == name]
    if not found:
        raise CornerError(f"{config}: no corner {name}")
    entry = found[0]
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", "typical"), entry.get("cap", "typical"))
    except KeyError as error:
        raise CornerError(f"{config}: corner {name} has no {error.args[0]}") from None


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def header(corner, sample=0, pdk_root=None):
    """Model includes, temperature and VIN of a SKY130 corner. Sample 0 has
    no mismatch, and sample n draws mismatch with seed n, as signoff does."""
    if not isinstance(sample, int) or sample < 0:
        raise CornerError(f"sample must be a whole number of at least 0, got {sample!r}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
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

    title = f"{corner.name}, sample {sample}" if sample else corner.name
    lines = [f"* {title}, written by meksc.studies.corners"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 1 if sample else 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {root / name}" for name in files]
    lines += [f".option seed={max(sample, 1)} klu", f".temp {corner.temp:g}", f".param vdd={corner.vin:g}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run decks
# ------------------------------------------------------------------------------

def run_deck(body, header_text, cells):
    """A bench deck with its title, the header and the cells' netlists before
    its body, as signoff composes a run."""
    lines = Path(body).read_text().splitlines()
    if not lines:
        raise CornerError(f"{body}: empty deck")
    for path in cells:
        if not Path(path).is_file():
            raise CornerError(f"{path}: no such netlist")
    includes = [f".include {Path(path).resolve()}" for path in cells]
    return "\n".join([lines[0], header_text.rstrip(), *includes, *lines[1:]]) + "\n"


def write_init(folder):
    """signoff's ngspice settings as the .spiceinit of a run folder."""
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(SPICE_INIT) + "\n")
    return path

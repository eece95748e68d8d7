# ------------------------------------------------------------------------------
# tests.kit_models
# One process section of the kit's model library.
# ------------------------------------------------------------------------------

import os
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY  = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


# A .lib line makes ngspice read the files of every section of the library,
# about 5 s a run, where the one section takes a fraction of a second. The
# section's own lines are copied unchanged, so a run prints the same figures.
def models(process):
    """Lines of section `process` of the kit's library, each .include made absolute."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"{LIBRARY}: no such model library")
    lines = LIBRARY.read_text().splitlines()
    try:
        start = lines.index(f".lib {process}")
        end   = lines.index(f".endl {process}", start)
    except ValueError:
        raise ValueError(f"{LIBRARY}: no section {process}") from None

    found = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".param":
            found.append(line)
        elif fields[0].lower() == ".include" and len(fields) == 2:
            found.append(f".include {LIBRARY.parent / fields[1]}")
        else:
            raise ValueError(f"{LIBRARY}: section {process} holds {line.strip()!r}, which cannot be copied")
    if not any(line.startswith(".include") for line in found):
        raise ValueError(f"{LIBRARY}: section {process} includes no model file")
    return found


# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------

SG13G2_MODELS    = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SG13G2_LIBRARIES = ("models/cornerMOSlv.lib", "models/cornerMOShv.lib")
SG13G2_COMPILED  = ("osdi/psp103.osdi", "osdi/psp103_nqs.osdi")


def sg13g2_models(process):
    """.lib lines of the LV and HV MOS sections of one process, and the lines
    of a .spiceinit that load their compiled models."""
    lines = []
    for name in SG13G2_LIBRARIES:
        library = SG13G2_MODELS / name
        if not library.is_file():
            raise FileNotFoundError(f"{library}: no such model library")
        sections = {line.split()[1].lower() for line in library.read_text().splitlines()
                    if line.lower().startswith(".lib ") and len(line.split()) == 2}
        if f"mos_{process}" not in sections:
            raise ValueError(f"{library}: no section mos_{process}")
        lines.append(f".lib {library} mos_{process}")

    init = []
    for name in SG13G2_COMPILED:
        compiled = SG13G2_MODELS / name
        if not compiled.is_file():
            raise FileNotFoundError(f"{compiled}: no such compiled model")
        init.append(f"osdi '{compiled}'")
    return lines, init

# ------------------------------------------------------------------------------
# meksc.build
# Netlists and layouts of a kit's cells.
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import hdl21 as h

from meksc.blocks.tree_pump import TreePumpParams, converter_params, tree_pump
from meksc.kits import KITS, get_kit
from meksc.primitives import params as cell_params
from meksc.primitives.guard_ring import guard_ring
from meksc.primitives.mim_array import mim_array
from meksc.primitives.params import GuardRingParams, MimArrayParams, ReservoirParams, SwitchParams
from meksc.primitives.reservoir import reservoir
from meksc.primitives.switch import switch


GENERATORS = {
    SwitchParams:    switch,
    MimArrayParams:  mim_array,
    GuardRingParams: guard_ring,
    TreePumpParams:  tree_pump,
    ReservoirParams: reservoir,
}

# Cells of a kit with a schematic and no layout yet, with the reason
SCHEMATICS = {
    "sg13g2": {"meksc_tree_pump": "the SG13G2 converter is held to its rows on the schematic "
                                  "before its layout starts"},
}

# Bench parameters of the kit, beside the cells
SUPPLIES = "supplies.sp"

# Shield capacitance of the flying bottom plates, for a kit whose converter
# is still a schematic. The kit's MiM model carries none, and without it the
# plates and their top plates floated together on a few fF, which stopped
# the SG13G2 benches on steps too small. The extraction gives it once the
# layout exists, and the file then goes.
PRELAYOUT = "prelayout.sp"

# Cells of the plan that a kit does not build yet, with the reason
NOT_YET = {}


def kit_cells(kit):
    """Every cell that `kit` builds, by name."""
    found = {
        **cell_params.cells(kit),
        "meksc_tree_pump": converter_params(kit),
        "meksc_reservoir": ReservoirParams(**kit.reservoir),
    }
    for name in NOT_YET.get(kit.name, {}):
        found.pop(name)
    return found


class BuildError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def module_for(params, kit):
    """Hdl21 module of one cell, from its parameters."""
    generator = GENERATORS.get(type(params))
    if generator is None:
        raise BuildError(f"no schematic generator for {type(params).__name__}")
    return generator(params, kit)


def select_cells(kit, names=None):
    known = kit_cells(kit)
    if not names:
        return known
    later = [name for name in names if name in NOT_YET.get(kit.name, {})]
    if later:
        reasons = "; ".join(f"{name}: {NOT_YET[kit.name][name]}" for name in later)
        raise BuildError(f"kit {kit.name} does not build {', '.join(later)} yet ({reasons})")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BuildError(f"unknown cell {', '.join(unknown)}, the cells are: {', '.join(known)}")
    return {name: known[name] for name in names}


def write_netlist(module, path):
    """Write `module` and the subcircuits below it as SPICE, atomically."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.parent / f".{path.name}.{os.getpid()}.partial"
    try:
        with open(staging, "x") as file:
            h.netlist(module, file, fmt="spice")
        os.replace(staging, path)
    except BaseException:
        staging.unlink(missing_ok=True)
        raise
    return path


def layout_drawer():
    import meksc.layout
    draw = getattr(meksc.layout, "draw", None)
    if draw is None:
        raise BuildError("meksc.layout has no draw function, no layout can be built")
    return draw


def write_layout(draw, kit, params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # The drawer may pick the stream format from the suffix, so the staged
    # file keeps the real name inside a hidden directory.
    staging = Path(tempfile.mkdtemp(prefix=f".{path.name}.", suffix=".partial", dir=path.parent))
    try:
        staged = staging / path.name
        draw(kit, params, staged)
        if not staged.is_file() or staged.stat().st_size == 0:
            raise BuildError(f"meksc.layout.draw wrote no GDS for {params.name}")
        os.replace(staged, path)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return path


def write_prelayout(kit, out):
    """The converter's bottom plates to the shield, for the benches of a kit
    whose converter has no layout yet, or None for a kit whose has."""
    from meksc.studies.shield import prelayout_lines

    if "meksc_tree_pump" not in SCHEMATICS.get(kit.name, {}):
        return None
    path = Path(out) / PRELAYOUT
    lines = [f"* Bottom plates of meksc_tree_pump as xdut to the shield, kit {kit.name}, written by",
             "* meksc.build from meksc.studies.shield until the converter's layout exists",
             *prelayout_lines(kit)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_supplies(kit, out):
    """Bench parameters of the kit, which the sign-off configurations include."""
    path = Path(out) / SUPPLIES
    lines = [f"* Supplies of kit {kit.name}, written by meksc.build from its adapter",
             f".param vlogic = {kit.logic_supply:g}"]
    if getattr(kit, "bench_options", ""):
        lines.append(f".option {kit.bench_options}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def outputs(out, name, kit):
    spice = Path(out) / "spice" / f"{name}.spice"
    if name in SCHEMATICS.get(kit.name, {}):
        return (spice,)
    return (spice, Path(out) / "gds" / f"{name}.gds")


def build(kit, out, cells=None, log=print):
    # Every cell and the supplies are written into a staging directory first.
    # Only when all of them are whole do they replace the old files; on a
    # failure the chosen cells' old files and the supplies are removed too, so
    # that no stale cell looks finished.
    out = Path(out)
    chosen = select_cells(kit, cells)

    log(f"kit:     {kit.name}")
    log(f"devices: {kit.report()}")
    for name, reason in NOT_YET.get(kit.name, {}).items():
        log(f"note:    {name} is not built on {kit.name} yet, {reason}")

    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".build.", suffix=".partial", dir=out))
    try:
        draw = layout_drawer()
        for name, params in chosen.items():
            spice, *gds = outputs(staging, name, kit)
            try:
                write_netlist(module_for(params, kit), spice)
                if name in SCHEMATICS.get(kit.name, {}):
                    log(f"note:    {name} has a schematic and no layout yet, {SCHEMATICS[kit.name][name]}")
                    continue
                write_layout(draw, kit, params, gds[0])
            except Exception as error:
                raise BuildError(f"cell {name}: {type(error).__name__}: {error}") from error

        moves = [(write_supplies(kit, staging), out / SUPPLIES)]
        prelayout = write_prelayout(kit, staging)
        if prelayout is not None:
            moves.append((prelayout, out / PRELAYOUT))
        for name in chosen:
            moves += zip(outputs(staging, name, kit), outputs(out, name, kit))

        written = []
        for staged, path in moves:
            path.parent.mkdir(parents=True, exist_ok=True)
            os.replace(staged, path)
            written.append(path)
            log(f"wrote    {path}")
        return written

    except BaseException:
        (out / SUPPLIES).unlink(missing_ok=True)
        (out / PRELAYOUT).unlink(missing_ok=True)
        for name in chosen:
            for path in outputs(out, name, kit):
                path.unlink(missing_ok=True)
        raise

    finally:
        shutil.rmtree(staging, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.build", description="Build the meksc cells for a kit.")
    parser.add_argument("--kit",   required=True, help=f"kit name, one of {', '.join(KITS)}")
    parser.add_argument("--out",   required=True, type=Path, help="output directory")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="cells to build, all by default")
    arguments = parser.parse_args(argv)

    try:
        kit = get_kit(arguments.kit)
        build(kit, arguments.out, arguments.cells)
    except Exception as error:
        print(f"build failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print("build complete")
    return 0


if __name__ == "__main__":
    sys.exit(main())

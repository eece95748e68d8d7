# ------------------------------------------------------------------------------
# meksc.checks.reservoir
# Reservoir capacitance by AC run against the hand figure.
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ..kits import UnknownKit, get_kit
from ..primitives.params import ReservoirParams

BIAS        = 1.5       # V on VOUT, the trimmed output
FREQUENCY   = 100e3     # Hz
TOLERANCE   = 0.10      # of the hand figure, either way
TIME_OUT    = 120       # s, one AC point takes under a second
CELL        = "meksc_reservoir"

FIGURE = re.compile(r"^\s*c\s*=\s*([-+0-9.eE]+)\s*$")


class ReservoirError(Exception):
    """The run could not give a capacitance."""


# ------------------------------------------------------------------------------
# Hand figure
# ------------------------------------------------------------------------------

def hand_farad(params, kit, passives="typical"):
    """Oxide capacitance of every gate and both plates of every unit MiM."""
    gates = params.mos_units * params.mos_width * params.mos_length * kit.gate_farad_per_um2
    plates = params.mim_units * kit.mim_farad(params.unit, params.unit, passives)
    return gates + plates


def judge(measured, hand, tolerance=TOLERANCE):
    """Findings against the hand figure, empty when within tolerance."""
    for name, value in (("measured", measured), ("hand", hand)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            return [f"{name} capacitance {value!r} is not a positive number"]
    ratio = measured / hand
    if abs(ratio - 1) > tolerance:
        return [f"{measured * 1e12:.2f} pF is {100 * (ratio - 1):+.1f} percent off the hand "
                f"figure of {hand * 1e12:.2f} pF, the limit is {100 * tolerance:.0f} percent"]
    return []


# ------------------------------------------------------------------------------
# AC run
# ------------------------------------------------------------------------------

def deck(netlist, kit, process="tt", bias=BIAS, frequency=FREQUENCY):
    models, compiled = kit.models(process)
    lines = [f"* {CELL} capacitance at {bias} V", *models, f".include {netlist}", ".temp 27",
             f"xdut vout 0 {CELL}", f"vout vout 0 dc {bias} ac 1",
             ".control", f"ac lin 1 {frequency} {frequency}",
             f"let c = -imag(i(vout)) / (2 * pi * {frequency})", "print c", "quit", ".endc", ".end"]
    init = [f"osdi '{path}'" for path in compiled]
    return "\n".join(lines) + "\n", "\n".join(init) + "\n"


def measure(netlist, kit, folder=None, process="tt"):
    """Capacitance in F of the reservoir netlist at the bias."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReservoirError(f"{netlist}: no such netlist")
    if shutil.which("ngspice") is None:
        raise ReservoirError("ngspice is not on PATH")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{CELL}\b", text, re.IGNORECASE | re.MULTILINE):
        raise ReservoirError(f"{netlist}: no subcircuit {CELL}")

    folder = Path(folder or tempfile.mkdtemp(prefix="meksc-reservoir-"))
    folder.mkdir(parents=True, exist_ok=True)
    body, init = deck(netlist.resolve(), kit, process)
    (folder / "reservoir.sp").write_text(body)
    (folder / ".spiceinit").write_text(init)

    # One thread, and the folder's own init file with its compiled models
    try:
        run = subprocess.run(["ngspice", "-b", "reservoir.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=TIME_OUT, env={"PATH": _path(), "OMP_NUM_THREADS": "1",
                                                               "HOME": str(folder)})
    except subprocess.TimeoutExpired:
        raise ReservoirError(f"ngspice took over {TIME_OUT} s") from None
    (folder / "reservoir.log").write_text(run.stdout + run.stderr)
    return parse(run.stdout + run.stderr, run.returncode)


def parse(output, returncode=0):
    values = [float(match.group(1)) for match in map(FIGURE.match, output.splitlines()) if match]
    if returncode != 0 or re.search(r"^\s*error\b", output, re.IGNORECASE | re.MULTILINE):
        raise ReservoirError(f"ngspice failed (exit {returncode})")
    if len(values) != 1:
        raise ReservoirError(f"ngspice printed {len(values)} capacitance lines, one was expected")
    return values[0]


def _path():
    import os
    return os.environ.get("PATH", "/usr/bin:/bin")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.reservoir",
                                     description="Reservoir capacitance against its hand figure.")
    parser.add_argument("netlist", help="extracted netlist of the reservoir")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        params = ReservoirParams(**kit.reservoir)
        hand = hand_farad(params, kit)
        measured = measure(args.netlist, kit, args.out)
    except (UnknownKit, ReservoirError, KeyError) as error:
        print(f"reservoir: error: {error}", file=sys.stderr)
        return 2

    findings = judge(measured, hand)
    print(f"reservoir: kit {kit.name}, c_pf={measured * 1e12:.3f} hand_pf={hand * 1e12:.3f} "
          f"ratio={measured / hand:.4f}")
    for finding in findings:
        print(f"reservoir: fail: {finding}")
    if findings:
        return 1
    print("reservoir: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.startup
# Start-up bench as a command, with retries and device voltages.
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .calibrate import CalibrationError, environment
from .checks.voltage import RAW, VoltageError, check_run, report
from .kits import UnknownKit, get_kit
from .spice import FigureError, RunError, figures, retried, run

DECK    = "run.sp"
LOG     = "run.log"
FIGURES = ("vout_end", "t90_us")
TIMEOUT = 3600          # s, one run of 20 us


class StartupError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def deck(body, header, netlist, options=""):
    """Run deck of the body, with the header, cells and any further options
    after its title."""
    lines = Path(body).read_text().rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise StartupError(f"{body} does not end in .end")
    head = [f".include {header}", f".include {netlist}"]
    if options:
        head.append(f".option {options}")
    return "\n".join([lines[0], *head, *lines[1:]]) + "\n"


def start(body, header, netlist, folder, kit, timeout=TIMEOUT, options=""):
    """Figures of one start-up run and the device voltage lines of its raw file."""
    for path in (body, header, netlist):
        if not Path(path).is_file():
            raise StartupError(f"{path}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text(deck(body, header, netlist, options))
    try:
        found = figures(run(path, timeout, log=folder / LOG), FIGURES)
        result = check_run(path, netlist, folder / RAW, kit)
    except (RunError, FigureError, VoltageError) as error:
        raise StartupError(str(error)) from None
    return found, result


def start_retried(body, header, netlist, folder, kit, timeout=TIMEOUT):
    """start() run again with each of the kit's retry options after a step
    too small, each in a folder of its own."""
    def attempt(options, index):
        return start(body, header, netlist, Path(folder) / f"retry{index}" if index else folder, kit,
                     timeout, options), index

    return retried(attempt, getattr(kit, "bench_retries", ()), (StartupError,))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.startup",
                                     description="Start from all nodes at 0 V, with the device voltages.")
    parser.add_argument("body", help="the start-up deck, benches/startup.sp")
    parser.add_argument("--kit", default="sky130", help="kit of the converter, sky130 by default")
    parser.add_argument("--remove", action="store_true", help="delete the raw file after a pass")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        folder = Path(environment("SIGNOFF_DIR"))
        ((found, result), index), notes = start_retried(body=Path(args.body).resolve(strict=True),
                                                        header=Path(environment("SIGNOFF_HEADER")),
                                                        netlist=Path(environment("SIGNOFF_NETLIST")),
                                                        folder=folder, kit=kit)
        lines = report(result, kit)
    except (StartupError, CalibrationError, UnknownKit, VoltageError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    for line in notes:
        print(f"note: {line}")
    print("\n".join(lines))

    # A device past its rating is judged by the device voltage rows, so the
    # figures stay and the raw file is kept for a look
    if result.passed and args.remove:
        (folder / f"retry{index}" if index else folder).joinpath(RAW).unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.checks.kit_lvs
# The SG13G2 kit's own KLayout LVS deck on one cell.
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kits import get_kit
from ..layout.drawing import read_cell


KIT        = get_kit("sg13g2")
RUNNER     = Path(KIT.lvs_runner)
RUN_ROOT   = Path("build/kit_lvs")

# Time-out of one run, from the count of flat shapes in the cell. A 12 x 12
# cmim array of 40,444 shapes ran in 5 s, and gets 322 s.
TIMEOUT_BASE      = 120.0        # s
TIMEOUT_PER_SHAPE = 0.005        # s

PASS, MISMATCH, CANNOT_RUN = 0, 1, 2

# Element letters the kit's SPICE reader takes for each device model. The
# reader takes a tap as a resistor between its tie and its well.
LETTERS  = {"mim": "C", "ptap": "R", "ntap": "R"}
ELEMENTS = {model: LETTERS.get(kind, "M") for kind, model in KIT.devices.items()}
TERMINALS = {"M": 4, "C": 2, "R": 2}

NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z]*$")

# KLayout's compare counts a match with warning as a match. It gives one to
# a net paired among equal candidates, as in a symmetric cell.
MATCHED = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}
MISSED  = {db.NetlistCrossReference.Mismatch, db.NetlistCrossReference.NoMatch,
           db.NetlistCrossReference.Skipped}

MATCH_PHRASE    = "Congratulations! Netlists match."
MISMATCH_PHRASE = "ERROR : Netlists don't match"


class KitLvsError(Exception):
    """The kit's LVS could not run on the cell, or left no result to read."""


@dataclass
class Verdict:
    cell:    str
    code:    int
    reason:  str = ""
    devices: int = 0
    nets:    int = 0

    @property
    def passed(self):
        return self.code == PASS

    def line(self):
        if self.passed:
            return f"kit_lvs: {self.cell} pass ({_count(self.devices, 'device')}, {_count(self.nets, 'net')})"
        return f"kit_lvs: {self.cell} fail: {self.reason}"


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


# ------------------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------------------

def runner(pdk_root=None):
    """Path of the kit's run_lvs.py under PDK_ROOT."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / RUNNER
    if not path.is_file():
        raise KitLvsError(f"the kit's LVS runner {path} is missing (PDK_ROOT={root})")
    return path


def _klayout():
    if shutil.which("klayout") is None:
        raise KitLvsError("klayout is not on PATH, and the kit's LVS runner calls it")


def _shape_count(gds, cell):
    layout, top = read_cell(str(gds), cell, KitLvsError)
    return sum(db.Region(top.begin_shapes_rec(index)).count() for index in layout.layer_indexes())


# ------------------------------------------------------------------------------
# Prepared netlist
# ------------------------------------------------------------------------------

def _logical(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _unquoted(parameter):
    key, _, value = parameter.partition("=")
    bare = value.strip("'\"")
    return f"{key}={bare}" if NUMBER.match(bare) else parameter


def prepare_netlist(source, target):
    """Write a copy of an Hdl21 netlist that the kit's SPICE reader takes,
    and return the count of device calls rewritten and left out.

    Hdl21 calls each kit device as a subcircuit (xname nets model params),
    which the reader keeps as an empty black box that simplify then purges,
    so the copy writes those calls as M, C or R elements. Quotes around
    plain numbers are dropped, since the reader's capacitor clean-up cuts a
    quoted value in half. Continuation lines are joined.

    The deck's RF MOS mapping purges the layout netlist, and with it every
    device whose terminals are all on one net (a dummy MiM tied to VSS), but
    it never purges the schematic. The copy leaves such devices out as a
    comment, so that both sides are compared alike.
    """
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitLvsError(f"{source}: unreadable netlist ({error})") from None

    written, rewritten, dropped = [], 0, 0
    for line in _logical(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            written.append(line)
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = [token for token in tokens if "=" in token]
        model = positional[-1].lower() if len(positional) > 1 else ""
        if model not in ELEMENTS:
            written.append(line)
            continue
        letter, nets = ELEMENTS[model], positional[1:-1]
        if len(nets) != TERMINALS[letter]:
            raise KitLvsError(f"{source}: {tokens[0]} calls {model} with {len(nets)} nets, "
                              f"the kit's device has {TERMINALS[letter]}")
        element = " ".join([letter + tokens[0], *nets, model, *map(_unquoted, parameters)])
        if len(set(nets)) == 1:
            written.append(f"* kit_lvs: all terminals on {nets[0]}, left out: {element}")
            dropped += 1
        else:
            written.append(element)
            rewritten += 1

    target.write_text("\n".join(written) + "\n")
    return rewritten, dropped


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _name(item):
    if item is None:
        return None
    if isinstance(item, db.Device):
        return f"{item.expanded_name()} ({item.device_class().name})"
    if isinstance(item, db.Pin):
        return item.name()
    if isinstance(item, db.SubCircuit):
        return item.expanded_name()
    if isinstance(item, db.Net):
        return item.expanded_name()
    return item.name


def _pair(kind, pair):
    layout, schematic = _name(pair.first()), _name(pair.second())
    if layout is None:
        return f"{kind} {schematic} of the netlist has no match in the layout"
    if schematic is None:
        return f"{kind} {layout} of the layout has no match in the netlist"
    if layout == schematic:
        return f"{kind} {layout} {pair.status().to_s().lower()}"
    return f"{kind} {layout} (layout) against {schematic} (netlist) {pair.status().to_s().lower()}"


def read_report(path, cell):
    """The verdict of the kit's .lvsdb on cell; raises KitLvsError when the
    report is missing, unreadable, holds no comparison or a status it does
    not know."""
    path = Path(path)
    if not path.is_file():
        raise KitLvsError(f"no report {path}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise KitLvsError(f"{path}: unreadable report ({str(error).splitlines()[0]})") from None

    xref = lvs.xref()
    if xref is None:
        raise KitLvsError(f"{path}: the report holds no comparison")

    # A layout cell with no device extracts as no circuit at all, and align
    # then flattens the schematic's top away, which leaves no pair
    circuits = list(xref.each_circuit_pair())
    if not circuits and lvs.netlist() is not None and lvs.netlist().circuit_by_name(cell) is None:
        return Verdict(cell, MISMATCH, f"the deck extracted no circuit {cell} from the layout, "
                                       f"so no circuit was compared")
    if not circuits:
        raise KitLvsError(f"{path}: the report holds no comparison")
    tops = [pair for pair in circuits if pair.first() is not None and pair.first().name.lower() == cell.lower()]
    if not tops:
        raise KitLvsError(f"{path}: the report has no layout circuit {cell}")

    # Devices and pins first, as they tell the cause better than nets. The
    # counts are of pairs after the deck combined parallel devices.
    misses, unknown = [], []
    devices = nets = 0
    for circuit in circuits:
        groups = (
            ("device",     xref.each_device_pair(circuit)),
            ("pin",        xref.each_pin_pair(circuit)),
            ("subcircuit", xref.each_subcircuit_pair(circuit)),
            ("net",        xref.each_net_pair(circuit)),
            ("circuit",    [circuit]),
        )
        for kind, pairs in groups:
            for pair in pairs:
                status = pair.status()
                if pair.first() is None or pair.second() is None or status in MISSED:
                    misses.append(_pair(kind, pair))
                elif status not in MATCHED:
                    unknown.append(f"{kind} {_name(pair.first())} has status {status.to_s()}")
                elif kind == "device":
                    devices += 1
                elif kind == "net":
                    nets += 1

    # Layout labels that name no schematic port, or one port on two nets,
    # match in the cross reference but not here
    top = lvs.netlist().circuit_by_name(tops[0].first().name)
    if top is not None and not lvs.flag_missing_ports(top):
        misses.append("top-level ports missing or mislabelled in the layout")
    misses += [entry.message for entry in lvs.each_log_entry() if entry.severity == db.LogEntryData.Error
               and entry.message not in misses]

    if misses:
        shown = "; ".join(misses[:3])
        more = f" and {len(misses) - 3} more" if len(misses) > 3 else ""
        return Verdict(cell, MISMATCH, f"{shown}{more}", devices, nets)
    if unknown:
        raise KitLvsError(f"{path}: {'; '.join(unknown[:3])}")
    return Verdict(cell, PASS, "", devices, nets)


def _log_verdict(path):
    """True when the deck's own log says match, False when it says mismatch."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise KitLvsError(f"no deck log {path}") from None
    if MISMATCH_PHRASE in text:
        return False
    if MATCH_PHRASE in text:
        return True
    raise KitLvsError(f"{path}: the deck's log gives no verdict")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def _clear(run_dir, names):
    for name in names:
        (run_dir / name).unlink(missing_ok=True)
    for stale in run_dir.glob("lvs_run_*.log"):
        stale.unlink()


def _last_error(text):
    lines = [line.strip() for line in text.splitlines() if "ERROR" in line or "Error" in line]
    return lines[-1] if lines else (text.strip().splitlines() or ["no output"])[-1]


def check(gds, netlist, cell, run_dir=None, timeout=None, pdk_root=None):
    """Run the kit's LVS on cell of gds against netlist in run_dir and
    return its Verdict; raises KitLvsError when it cannot run or judge."""
    gds, netlist = Path(gds), Path(netlist)
    run_dir = Path(run_dir) if run_dir else RUN_ROOT / cell
    if not gds.is_file():
        raise KitLvsError(f"no GDS {gds}")
    if not netlist.is_file():
        raise KitLvsError(f"no netlist {netlist}")
    script = runner(pdk_root)
    _klayout()
    shapes = _shape_count(gds, cell)
    limit = timeout if timeout is not None else TIMEOUT_BASE + TIMEOUT_PER_SHAPE * shapes

    # run_lvs.py names its outputs after the GDS file up to its first dot
    base = gds.name.split(".")[0]
    report, log = run_dir / f"{base}.lvsdb", run_dir / f"{base}.log"
    prepared = run_dir / f"{cell}.prepared.spice"

    # A report of an earlier run must never stand in for this one
    run_dir.mkdir(parents=True, exist_ok=True)
    _clear(run_dir, (report.name, log.name, f"{base}_extracted.cir", prepared.name, "run.log"))
    prepare_netlist(netlist, prepared)

    # The deck asks for no threads, so KLayout's LVS engine runs on one
    command = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={prepared.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=flat"]
    with open(run_dir / "run.log", "w") as output:
        process = subprocess.Popen(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise KitLvsError(f"the kit's LVS ran past its time-out of {limit:.0f} s") from None

    if status != 0:
        detail = _last_error((run_dir / "run.log").read_text(errors="replace"))
        raise KitLvsError(f"the kit's LVS exited with {status} ({detail})")

    verdict = read_report(report, cell)
    if verdict.passed and not _log_verdict(log):
        return Verdict(cell, MISMATCH, "the deck's log says the netlists do not match, its report shows no miss")
    return verdict


def run(gds, netlist, cell, run_dir=None, timeout=None):
    """Verdict of one cell with cannot-run folded in as a code 2 fail."""
    try:
        return check(gds, netlist, cell, run_dir, timeout)
    except KitLvsError as error:
        return Verdict(cell, CANNOT_RUN, str(error))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.kit_lvs",
                                     description="Run the SG13G2 kit's KLayout LVS deck on one cell.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--run-dir", help=f"folder of this run's files, {RUN_ROOT}/CELL unless given")
    parser.add_argument("--timeout", type=float, help="seconds, counted from the cell's shapes unless given")
    args = parser.parse_args(argv)

    started = time.monotonic()
    verdict = run(args.gds, args.netlist, args.cell, args.run_dir, args.timeout)
    print(verdict.line())
    print(f"kit_lvs: {args.cell} took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return verdict.code


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.spice
# Strict ngspice runs, stepped sessions and printed figures.
# ------------------------------------------------------------------------------

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

FIGURE  = re.compile(r"^(\w+) = (\S+)$")

# A transient that gives up on its step says so without either word, and a
# measure that follows then reads the points before it
TROUBLE = re.compile(r"error|warning|timestep too small|simulation aborted", re.IGNORECASE)

# BSIM range notices on the kit's own model cards, such as at ff and 125 C,
# and Pscbe2 of the 0.42 x 0.25 um PMOS bin at ss and -40 C
MODEL   = re.compile(r"^Warning: \w+ = \S+ is (negative|not positive|larger than|smaller than|too small|too large)")

# Steps of the operating point search that gave way to the next one. A search
# that fails in the end prints an error, which is still caught.
HOMOTOPY = re.compile(r"^Warning: (Dynamic gmin stepping|True gmin stepping|gmin stepping|source stepping) failed$")

# The first Newton step of an operating point on a node that only off
# devices reach, such as an SG13G2 flying node inside the PSP model. gmin
# stepping follows, and a search that fails in the end prints an error.
SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")

NOTICES = (MODEL, HOMOTOPY, SINGULAR)

# A transient that gave up on its step, which a bench may run again with
# other integration options
STEP    = re.compile(r"timestep too small", re.IGNORECASE)


class FigureError(RuntimeError):
    pass


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, timeout, log=None):
    """Output of `ngspice -b` on `deck`, run in the deck's folder. Both
    streams go to `log` when one is named, whether the run passed or not."""
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s on {deck}") from None
    except OSError as error:
        raise RunError(f"ngspice could not start on {deck}: {error}") from None
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        # A step too small leaves its error to what follows, so it is named first
        stopped = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines() if STEP.search(line)]
        raise RunError(f"ngspice failed on {deck}: {' '.join(stopped[:1] + [result.stderr[-400:]])}")

    # ngspice drops a bad instance line with only a warning and runs on
    trouble = _troubled((result.stdout + "\n" + result.stderr).splitlines())
    if trouble:
        raise RunError(f"ngspice complained on {deck}: {trouble[:3]}")
    return result.stdout


def _troubled(lines):
    return [line.strip() for line in lines
            if TROUBLE.search(line) and not any(notice.match(line.strip()) for notice in NOTICES)]


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

READY = "meksc-session-ready"


class Session:
    """ngspice in pipe mode on one deck, for a transient that a bench
    stops, alters and resumes. Every command's output is checked as a batch
    run's is, and the whole dialogue goes to the log."""

    def __init__(self, deck, timeout, log):
        self.deck    = Path(deck)
        self.timeout = timeout
        self.log     = open(log, "w")
        environment  = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1, env=environment)
        except OSError as error:
            self.log.close()
            raise RunError(f"ngspice could not start on {self.deck}: {error}") from None

        # A reader thread lets a stalled ngspice time out instead of blocking
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command("set num_threads = 1")
        except RunError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Output lines of one or more commands, after ngspice has run them."""
        try:
            self.process.stdin.write(f"{text}\necho {READY}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise RunError(f"ngspice stopped on {self.deck}: {error}") from None

        deadline = time.monotonic() + self.timeout
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                self.process.kill()
                self.close()
                raise RunError(f"ngspice ran past {self.timeout} s on {self.deck} at: {text.splitlines()[0]}") from None
            if line is None:
                self.close()
                raise RunError(f"ngspice ended on {self.deck} at: {text.splitlines()[0]}")
            self.log.write(line)
            if line.strip() == READY:
                break
            output.append(line.rstrip("\n"))
        self.log.flush()

        trouble = _troubled(output)
        if trouble:
            raise RunError(f"ngspice complained on {self.deck}: {trouble[:3]}")
        return output

    def figures(self, text, names):
        return figures("\n".join(self.command(text)), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ------------------------------------------------------------------------------
# Retries
# ------------------------------------------------------------------------------

def where(message):
    """' at T s on node N' of an ngspice step message, or what of it is there.
    sign-off voids a run whose output quotes ngspice's own words, so a note
    names only the time and node."""
    moment = re.search(r"time = (\S+?),", message)
    node   = re.search(r'trouble with node "([^"]+)"', message)
    return (f" at {moment.group(1)} s" if moment else "") + (f" on node {node.group(1)}" if node else "")


def retried(attempt, retries, errors=(RuntimeError,)):
    """Result of attempt(options, index) and the notes of the attempts that
    stopped on a step too small. The first attempt has no options, each one
    after it the next of `retries`. Any other error, or the last attempt's,
    is raised."""
    notes = []
    for index, options in enumerate(("", *retries)):
        try:
            return attempt(options, index), notes
        except errors as error:
            if index == len(retries) or not STEP.search(str(error)):
                raise
            notes.append(f"run {index + 1} ended early{where(str(error))} and ran again with "
                         f".option {retries[index]}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text, names):
    """Figures printed as a whole line 'name = number'. A missing, repeated or unreadable one raises."""
    found = {}

    # splitlines also splits on the bare CR that ends ngspice's progress
    # line, which otherwise shares a line with the next output
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FigureError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"figure {name} is not a number: {value!r}") from None

    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no figure {', '.join(missing)} in the output")
    return found

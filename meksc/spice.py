# ------------------------------------------------------------------------------
# meksc.spice
# Strict ngspice runs and their printed figures.
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FIGURE  = re.compile(r"^(\w+) = (\S+)$")
TROUBLE = re.compile(r"error|warning", re.IGNORECASE)

# BSIM range notices on the kit's own model cards, such as at ff and 125 C,
# and Pscbe2 of the 0.42 x 0.25 um PMOS bin at ss and -40 C
MODEL   = re.compile(r"^Warning: \w+ = \S+ is (negative|not positive|larger than|smaller than|too small|too large)")

# Steps of the operating point search that gave way to the next one. A search
# that fails in the end prints an error, which is still caught.
HOMOTOPY = re.compile(r"^Warning: (Dynamic gmin stepping|gmin stepping|source stepping) failed$")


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
        raise RunError(f"ngspice failed on {deck}: {result.stderr[-400:]}")

    # ngspice drops a bad instance line with only a warning and runs on
    trouble = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines()
               if TROUBLE.search(line) and not (MODEL.match(line.strip()) or HOMOTOPY.match(line.strip()))]
    if trouble:
        raise RunError(f"ngspice complained on {deck}: {trouble[:3]}")
    return result.stdout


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

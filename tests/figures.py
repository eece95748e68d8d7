# ------------------------------------------------------------------------------
# tests.figures
# Deck runs and their printed figures, read strictly.
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FIGURE  = re.compile(r"^(\w+) = (\S+)$")
TROUBLE = re.compile(r"error|warning", re.IGNORECASE)

# BSIM range notices on the kit's own model cards, such as at ff and 125 C
MODEL   = re.compile(r"^Warning: \w+ = \S+ is (negative|larger than|smaller than|too small|too large)")


class FigureError(RuntimeError):
    pass


class RunError(RuntimeError):
    pass


def run_deck(head, deck, folder, timeout):
    """Output of ngspice on `deck` with the lines `head` after its title line."""
    lines = Path(deck).read_text().splitlines()
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s on {path.name}") from None
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {path.name}: {result.stderr[-400:]}")

    # ngspice drops a bad instance line with only a warning and runs on
    trouble = [line.strip() for line in result.stderr.splitlines()
               if TROUBLE.search(line) and not MODEL.match(line.strip())]
    if trouble:
        raise RunError(f"ngspice complained on {path.name}: {trouble[:3]}")
    return result.stdout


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

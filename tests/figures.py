# ------------------------------------------------------------------------------
# tests.figures
# Figures that ngspice decks print, read strictly.
# ------------------------------------------------------------------------------

import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FigureError(RuntimeError):
    pass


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

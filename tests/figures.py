# ------------------------------------------------------------------------------
# tests.figures
# Deck runs and their printed figures, read strictly.
# ------------------------------------------------------------------------------

from pathlib import Path

from meksc.spice import MODEL, TROUBLE, FigureError, RunError, figures, run


def run_deck(head, deck, folder, timeout):
    """Output of ngspice on `deck` with the lines `head` after its title line."""
    lines = Path(deck).read_text().splitlines()
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")

    return run(path, timeout)

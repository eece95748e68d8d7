# ------------------------------------------------------------------------------
# tests.figures
# Deck runs and their printed figures, read strictly.
# ------------------------------------------------------------------------------

from pathlib import Path

from meksc.spice import MODEL, TROUBLE, FigureError, RunError, figures, run

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(head, deck, folder, timeout):
    """Output of ngspice on `deck` with the lines `head` after its title line."""
    lines = Path(deck).read_text().splitlines()
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")

    return run(path, timeout)


def stand_in_parts(tmp_path, **values):
    """Copy of the stand-in cells' ideal parts with some .param values replaced."""
    lines = []
    for line in (CASES / "stand_in_trim_parts.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == ".param" and fields[1] in values:
            line = f".param {fields[1]} = {values.pop(fields[1])}"
        lines.append(line)
    if values:
        raise KeyError(f"stand_in_trim_parts.spice has no .param {', '.join(values)}")
    parts = Path(tmp_path) / "parts.spice"
    parts.write_text("\n".join(lines) + "\n")
    return parts


def stand_in_bench(tmp_path, **values):
    """Converter bench on the stand-in cells, whose ideal parts in the header
    have some .param values replaced."""
    from meksc.calibrate import ConverterBench

    parts = stand_in_parts(tmp_path, **values)
    header = Path(tmp_path) / "header.spice"
    header.write_text(f".include {CASES / 'trim_stub_models.spice'}\n.include {parts}\n.param vdd=0.6\n")
    return ConverterBench(body=ROOT / "benches" / "converter.sp", header=header,
                          netlist=CASES / "stand_in_trim_cells.spice", folder=Path(tmp_path) / "run", vin=0.6)

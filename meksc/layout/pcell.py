# ------------------------------------------------------------------------------
# meksc.layout.pcell
# The kit's PCell library in klayout.db, and its cells.
# ------------------------------------------------------------------------------

import importlib
import os
import shutil
import sys
import tempfile

import klayout.db as db


class PCellError(RuntimeError):
    """The kit's PCells cannot be loaded or drawn."""


_loaded = {}

# The library warns on stderr for every PCell module when psutil, which it
# only uses to read the process chain, is missing
_QUIET = "Warning: Python package 'psutil' not found!"


def library(kit):
    """The kit's registered PCell library, loaded once per process."""
    if kit.pcell_library in _loaded:
        return _loaded[kit.pcell_library]

    paths = [str(path) for path in kit.pcell_paths()]
    missing = [path for path in paths if not os.path.isdir(path)]
    if missing:
        raise PCellError(f"kit {kit.name}: the PCell library needs {', '.join(missing)}, which is missing")

    # The library's package imports pya, which the klayout wheel provides
    try:
        importlib.import_module("pya")
    except ImportError as error:
        raise PCellError(f"kit {kit.name}: the PCell library imports pya, which cannot be imported ({error})") from None

    for path in reversed(paths):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The library writes each preprocessed PCell module under a fixed name in
    # the temporary folder, so two builds at once would read each other's
    # files. Each process therefore gets a folder of its own.
    private = tempfile.mkdtemp(prefix="meksc-pcells-")
    previous = tempfile.tempdir
    tempfile.tempdir = private

    # KLAYOUT selects the branch of the PCell code that KLayout itself runs
    os.environ.setdefault("KLAYOUT", "1")

    # KLayout's logger writes to the standard output, Python to the error
    # stream, so both are caught while the library loads
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {stream: os.dup(stream) for stream in (1, 2)}
    with tempfile.TemporaryFile(mode="w+") as captured:
        for stream in saved:
            os.dup2(captured.fileno(), stream)
        try:
            importlib.import_module(kit.pcell_package)
            failure = None
        except BaseException as error:
            failure = error
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for stream, copy in saved.items():
                os.dup2(copy, stream)
                os.close(copy)
            tempfile.tempdir = previous
            shutil.rmtree(private, ignore_errors=True)
        captured.seek(0)
        lines = [line for line in captured.read().splitlines() if line.strip() and line.strip() != _QUIET]

    if failure is not None:
        detail = "; ".join(lines[-3:])
        raise PCellError(f"kit {kit.name}: the PCell package {kit.pcell_package} does not load "
                         f"({type(failure).__name__}: {failure}){' ' + detail if detail else ''}") from None
    for line in lines:
        print(line, file=sys.stderr)

    found = db.Library.library_by_name(kit.pcell_library)
    if found is None:
        raise PCellError(f"kit {kit.name}: {kit.pcell_package} loaded, but registered no library {kit.pcell_library}")
    names = set(found.layout().pcell_names())
    absent = sorted(set(kit.pcells.values()) - names)
    if absent:
        raise PCellError(f"kit {kit.name}: library {kit.pcell_library} has no PCell {', '.join(absent)}")

    _loaded[kit.pcell_library] = found
    return found


def um(value):
    """A PCell length parameter, as the kit's CDF writes it."""
    return f"{round(value, 6):.12g}u"


def pcell(drawing, device, **parameters):
    """A cell of the kit's PCell for a device class ("nmos_high", "mim",
    "ptap"), in the drawing's layout."""
    library(drawing.kit)
    name = drawing.kit.pcells[device]
    cell = drawing.layout.create_cell(name, drawing.kit.pcell_library, parameters)
    if cell is None:
        raise PCellError(f"kit {drawing.kit.name}: PCell {name} did not draw with {parameters}")
    return cell

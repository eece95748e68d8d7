# ------------------------------------------------------------------------------
# tests.test_kit_names
# No kit layer or device named outside meksc.kits.
# ------------------------------------------------------------------------------

import ast
import io
import re
import tokenize
from pathlib import Path

import pytest

from meksc.kits import KITS, get_kit

PACKAGE = Path(__file__).resolve().parents[1] / "meksc"
WORD    = "A-Za-z0-9_"


# ------------------------------------------------------------------------------
# Scanner
# ------------------------------------------------------------------------------

class ScanError(Exception):
    pass


def model_names(model):
    """A model and the shorter names it goes by: without its library prefix,
    and each leading run of two or more of its parts (cap_mim of cap_mim_m3_1)."""
    parts = model.split("__")[-1].split("_")
    return {model} | {"_".join(parts[:count]) for count in range(2, len(parts) + 1)}


class Names:
    """Layer and model names of every adapter, as the scanner looks for them."""

    def __init__(self):
        layers, models, roles = set(), set(), set()
        for name in KITS:
            kit = get_kit(name)
            layers |= set(kit.layers)
            roles |= set(kit.roles)
            for model in kit.devices.values():
                models |= model_names(model)

        # A layer that is also a role stays allowed. So does one that is a
        # word of a role (via of mim_via) in prose, though not as a whole string.
        role_words = roles | {word for role in roles for word in role.split("_")}
        self.words = sorted((layers - role_words) | models, key=lambda name: (-len(name), name))
        self.strings = (layers - roles) | models
        if not self.words:
            raise ScanError("the adapters name no layer or model")
        self.pattern = re.compile(rf"(?<![{WORD}])({'|'.join(map(re.escape, self.words))})(?![{WORD}])")


NAMES = Names()


def _value(text):
    try:
        return ast.literal_eval(text)
    except (ValueError, SyntaxError):
        return None


def scan_file(path, names=NAMES):
    """Kit names in the string literals and comments of one file, as
    (line, name, where) in order; raises ScanError when it does not tokenize."""
    try:
        source = Path(path).read_text(encoding="utf-8")
        tokens = list(tokenize.generate_tokens(io.StringIO(source).readline))
    except (OSError, UnicodeDecodeError, SyntaxError, tokenize.TokenError) as error:
        raise ScanError(f"{path}: cannot scan ({error})") from None

    hits = []
    for token in tokens:
        if token.type not in (tokenize.STRING, tokenize.COMMENT):
            continue
        where = "comment" if token.type == tokenize.COMMENT else "string"
        for match in names.pattern.finditer(token.string):
            line = token.start[0] + token.string.count("\n", 0, match.start())
            hits.append((line, match.group(1), where))
        value = _value(token.string) if token.type == tokenize.STRING else None
        if isinstance(value, str) and value in names.strings and value not in names.words:
            hits.append((token.start[0], value, where))
    return hits


def package_files(root):
    """Python files under root, outside its kits folder; raises ScanError when there are none."""
    root = Path(root)
    files = sorted(path for path in root.rglob("*.py") if path.relative_to(root).parts[0] != "kits")
    if not files:
        raise ScanError(f"{root}: no Python files to scan")
    return files


def scan_tree(root, names=NAMES):
    """Hits of every file under root outside kits, as {relative path: hits}."""
    root = Path(root)
    found = {}
    for path in package_files(root):
        hits = scan_file(path, names)
        if hits:
            found[str(path.relative_to(root.parent))] = hits
    return found


def _report(path, hits):
    return "\n".join(f"{path}:{line}: {name} in a {where}" for line, name, where in hits)


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

# Files of other owners that named a kit when this test was written. Each
# entry goes once its file passes, which the strict mark reports.
MISSES = {}

FILES = [str(path.relative_to(PACKAGE.parent)) for path in package_files(PACKAGE)]


def _case(path):
    if path in MISSES:
        return pytest.param(path, id=path, marks=pytest.mark.xfail(strict=True, reason=MISSES[path]))
    return pytest.param(path, id=path)


def test_scan_covers_the_package():
    found = {str(path.relative_to(PACKAGE.parent)) for path in PACKAGE.rglob("*.py")}
    outside = {path for path in found if not path.startswith("meksc/kits/")}
    assert set(FILES) == outside
    assert "meksc/layout/drawing.py" in FILES
    assert not any(path.startswith("meksc/kits/") for path in FILES)


def test_misses_are_files_of_the_package():
    assert set(MISSES) <= set(FILES)


@pytest.mark.parametrize("path", [_case(path) for path in FILES])
def test_file_names_no_kit_layer_or_device(path):
    hits = scan_file(PACKAGE.parent / path)
    assert not hits, "kit names outside meksc/kits:\n" + _report(path, hits)


# ------------------------------------------------------------------------------
# Names from the adapters
# ------------------------------------------------------------------------------

def test_names_come_from_both_adapters():
    for name in ("met3", "li1", "capm", "licon1", "Metal3", "TopMetal1", "MIM", "Cont"):
        assert name in NAMES.words, name
    for name in ("nfet_01v8", "pfet_01v8", "cap_mim", "sky130_fd_pr__cap_mim_m3_1", "sg13_lv_nmos", "cap_cmim"):
        assert name in NAMES.words, name


def test_roles_are_not_kit_names():
    for role in ("metal3", "mim", "mim_bottom", "mim_top", "mim_via", "shield", "local", "via1", "via3",
                 "tap", "poly", "nwell"):
        assert role not in NAMES.words and role not in NAMES.strings, role


def test_the_word_via_is_prose_but_not_a_layer_string():
    assert "via" not in NAMES.words
    assert "via" in NAMES.strings


# ------------------------------------------------------------------------------
# Planted files
# ------------------------------------------------------------------------------

def _plant(root, relative, text):
    path = root / "meksc" / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_planted_layer_is_flagged(tmp_path):
    _plant(tmp_path, "layout/plate.py", 'def plate(drawing):\n    drawing.box("met3", 0, 0, 1, 1)\n')
    assert scan_tree(tmp_path / "meksc") == {"meksc/layout/plate.py": [(2, "met3", "string")]}


def test_planted_roles_pass(tmp_path):
    _plant(tmp_path, "layout/plate.py",
           '# bottom plate on metal3, a via stack onto metal2\n'
           'def plate(drawing):\n'
           '    """One MiM over its bottom plate."""\n'
           '    drawing.box("mim_bottom", 0, 0, 1, 1)\n'
           '    drawing.box("mim", 0, 0, 1, 1)\n'
           '    drawing.box("via3", 0, 0, 1, 1)\n'
           '    drawing.box("tap", 0, 0, 1, 1)\n'
           '    return ("metal3", 0.5, 0.5)\n')
    assert scan_tree(tmp_path / "meksc") == {}


def test_planted_comment_docstring_and_model_are_flagged(tmp_path):
    path = _plant(tmp_path, "layout/strap.py",
                  '# strap on met2\n'
                  'def strap():\n'
                  '    """Gate of the nfet_01v8,\n'
                  '    drawn on Metal5."""\n'
                  '    return "cap_mim" in "model"\n')
    assert scan_file(path) == [(1, "met2", "comment"), (3, "nfet_01v8", "string"),
                               (4, "Metal5", "string"), (5, "cap_mim", "string")]


def test_planted_via_layer_string_is_flagged(tmp_path):
    path = _plant(tmp_path, "layout/cut.py", 'def cut(drawing):\n    drawing.box("via", 0, 0, 1, 1)\n')
    assert scan_file(path) == [(2, "via", "string")]


def test_whole_words_only(tmp_path):
    path = _plant(tmp_path, "layout/words.py",
                  'NAMES = ("met31", "xmet3", "met3s", "met3_width", "metal3", "MiM", "Met3")\n'
                  'CLOSE = ("met3.", "(met3)", "met3 plate")\n')
    assert scan_file(path) == [(2, "met3", "string"), (2, "met3", "string"), (2, "met3", "string")]


def test_kits_folder_is_not_scanned(tmp_path):
    _plant(tmp_path, "kits/nokit.py", 'LAYERS = {"met3": (70, 20)}\n')
    _plant(tmp_path, "layout/plate.py", 'LAYER = "metal3"\n')
    assert scan_tree(tmp_path / "meksc") == {}


def test_garbled_file_fails(tmp_path):
    path = _plant(tmp_path, "layout/garbled.py", 'def plate():\n    """never closed\n')
    with pytest.raises(ScanError, match="cannot scan"):
        scan_file(path)
    with pytest.raises(ScanError, match="cannot scan"):
        scan_tree(tmp_path / "meksc")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ScanError, match="cannot scan"):
        scan_file(tmp_path / "meksc" / "absent.py")


def test_empty_tree_fails(tmp_path):
    (tmp_path / "meksc" / "kits").mkdir(parents=True)
    _plant(tmp_path, "kits/nokit.py", 'LAYERS = {}\n')
    with pytest.raises(ScanError, match="no Python files"):
        scan_tree(tmp_path / "meksc")

# ------------------------------------------------------------------------------
# tests.test_study
# Figure check of the crossings study target.
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES   = os.path.join(ROOT, "tests", "cases")
VIEWS   = ("schematic", "extracted")
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_low", "ff_hot_high")


def check(folder):
    return subprocess.run(["make", "--no-print-directory", "check-study-crossings", f"STUDY_OUT={folder}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def study(tmp_path, view=None, change=None):
    for name in VIEWS:
        target = tmp_path / f"crossings_{name}.txt"
        shutil.copy(os.path.join(CASES, f"study_crossings_{name}.txt"), target)
        if name == view:
            target.write_text("".join(line for line in target.read_text().splitlines(keepends=True)
                                      if not change(line)))
    return tmp_path


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_whole_study_passes(tmp_path):
    result = check(study(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr


# The first corner of one view and the last of the other
@pytest.mark.parametrize("view, corner", [("schematic", "tt"), ("extracted", "ff_hot_high")])
@pytest.mark.parametrize("bench, word", [("load", "rout_kohm"), ("trim", "calibrated code")])
def test_corner_without_a_figure_fails(tmp_path, view, corner, bench, word):
    result = check(study(tmp_path, view, lambda line: line.startswith(f"{bench} {corner}:")))
    assert result.returncode != 0
    assert f"no {word} at {corner} on the {view}" in result.stdout


def test_trim_line_without_its_output_fails(tmp_path):
    result = check(study(tmp_path, "schematic", lambda line: line.startswith("trim ss_cold_low:")))
    assert result.returncode != 0
    garbled = tmp_path / "crossings_schematic.txt"
    garbled.write_text(garbled.read_text() + "trim ss_cold_low: code=5, vout_nl=1.7561\n")
    result = check(tmp_path)
    assert result.returncode != 0
    assert "no calibrated code at ss_cold_low on the schematic" in result.stdout


def test_missing_study_fails(tmp_path):
    result = check(tmp_path)
    assert result.returncode != 0
    assert len([line for line in result.stdout.splitlines() if line.startswith("make: no ")]) == 2 * 2 * len(CORNERS)

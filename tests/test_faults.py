# ------------------------------------------------------------------------------
# tests.test_faults
# Fault patches apply to the current sources.
# ------------------------------------------------------------------------------

import os
import subprocess
import tomllib

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = [os.path.join(ROOT, "signoff", f"tree_pump_{kit}_ci.toml") for kit in ("sky130", "sg13g2")]

FAULTS = []
for config in CONFIGS:
    with open(config, "rb") as file:
        name = os.path.basename(config).removesuffix(".toml")
        FAULTS += [dict(fault, name=f"{name}:{fault['name']}") for fault in tomllib.load(file)["fault"]]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_deliberate(fault):
    with open(os.path.join(ROOT, fault["patch"])) as file:
        head = file.read(400)
    assert "deliberate test bug" in head.lower()


# A patch that no longer applies would make its fault fail in signoff, so the
# break shows here first with the rejected hunk.
@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies(fault):
    with open(os.path.join(ROOT, fault["patch"])) as file:
        result = subprocess.run(["patch", "-p1", "--dry-run", "--force"], stdin=file, cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_has_a_fault():
    listed = {os.path.normpath(fault["patch"]) for fault in FAULTS}
    found = {os.path.normpath(os.path.join("tests", "faults", name))
             for name in os.listdir(os.path.join(ROOT, "tests", "faults"))}
    assert found == listed

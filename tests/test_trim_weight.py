# ------------------------------------------------------------------------------
# tests.test_trim_weight
# Trim weight check on case and generated netlists.
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from meksc.build import SCHEMATICS, module_for, write_netlist
from meksc.checks.trim_weight import TrimWeightError, judge
from meksc.kits import get_kit
from meksc.primitives.params import TrimBankParams

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
UNIT  = TrimBankParams().unit
SMALL = "tw_pump"
PUMP  = "meksc_tree_pump"
PATHS = ("pdk", "fallback")


def case(name):
    return os.path.join(CASES, f"trim_weight_{name}.spice")


def failures(bits):
    return {bit.port: bit.findings for bit in bits if bit.findings}


def units(bits):
    return {bit.port: sorted(round(count, 6) for count in bit.plates.values()) for bit in bits}


def edited(source, path, change):
    with open(source) as file:
        text = file.read()
    changed = change(text)
    assert changed != text
    path.write_text(changed)
    return str(path)


# ------------------------------------------------------------------------------
# Case netlists
# ------------------------------------------------------------------------------

def test_good_bank_passes():
    bits = judge(case("good"), SMALL)
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [1, 1], "TRIM_1": [2, 2], "TRIM_2": [4, 4], "TRIM_3": [8, 8]}
    assert sorted(bits[3].plates) == ["xc1.P3", "xc2.P3"]


def test_reversed_bits_fail_and_are_named():
    found = failures(judge(case("reversed"), SMALL))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert found["TRIM_0"] == ["wrong trim weight, 8 units on 2 of 2 plates, expected 1 (the weight of TRIM_3)"]
    assert found["TRIM_3"] == ["wrong trim weight, 1 unit on 2 of 2 plates, expected 8 (the weight of TRIM_0)"]


def test_missing_unit_fails():
    bits = judge(case("missing_unit"), SMALL)
    assert failures(bits) == {"TRIM_0": ["wrong trim weight, 0 units on 1 of 2 plates, expected 1"]}
    assert bits[0].plates == {"xc1.P0": 1, "xc2.P0": 0}


# The short plate is the first one found in one case and the last in the other
@pytest.mark.parametrize("order", ["first", "last"])
def test_short_plate_fails_in_either_order(order):
    assert failures(judge(case(f"short_{order}"), SMALL)) == {
        "TRIM_2": ["wrong trim weight, 3 units on 1 of 2 plates, expected 4"]}


# Bit 0 or bit 3 switches one plate fewer than the other bits
@pytest.mark.parametrize("order, port", [("first", "TRIM_0"), ("last", "TRIM_3")])
def test_lost_plate_fails_in_either_order(order, port):
    assert failures(judge(case(f"plate_lost_{order}"), SMALL)) == {port: ["trim weight on 1 plate, expected 2"]}


def test_two_half_units_count_as_one():
    bits = judge(case("half_units"), SMALL)
    assert failures(bits) == {}
    assert bits[0].plates["xc1.P0"] == pytest.approx(1)


def test_unit_of_one_and_a_half_areas_is_garbled():
    assert failures(judge(case("wide_unit"), SMALL)) == {
        "TRIM_1": ["trim weight garbled, xc1.P1 holds 2.500 units, not a whole number"]}


# One unit counts as `ratio` units, bit 3 as 8 ratio
@pytest.mark.parametrize("ratio, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_whole_count_limit(ratio, passes):
    found = failures(judge(case("good"), SMALL, unit=UNIT / ratio ** 0.5))
    if passes:
        assert found == {}
    else:
        assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
        assert all(text[0].startswith("trim weight garbled") for text in found.values())


# Two bits on one plate each and two on two leave no most common count
def test_plate_counts_tied_names_every_bit(tmp_path):
    extra = "".join(f"xextra{bit}  P{bit}  TOP  BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15\n"
                    for bit in (0, 1))
    path = edited(case("good"), tmp_path / "tied.spice",
                  lambda text: text.replace(".ends tw_bank_a", f"{extra}.ends tw_bank_a"))
    assert failures(judge(path, SMALL)) == {
        "TRIM_0": ["trim weight on 1 plate, bits unequal"],
        "TRIM_1": ["trim weight on 1 plate, bits unequal"],
        "TRIM_2": ["trim weight on 2 plates, bits unequal"],
        "TRIM_3": ["trim weight on 2 plates, bits unequal"]}


def test_bit_without_shifter_has_no_plates(tmp_path):
    path = edited(case("good"), tmp_path / "unshifted.spice",
                  lambda text: re.sub(r"^xshift2 .*\n", "", text, flags=re.MULTILINE))
    assert failures(judge(path, SMALL)) == {"TRIM_2": ["no trim weight, no switched plate found"]}


def test_joined_control_nets_fail_both_bits(tmp_path):
    path = edited(case("good"), tmp_path / "joined.spice",
                  lambda text: re.sub(r"^(xshift1\s+TRIM_1\s+)EN_1", r"\1EN_0", text, flags=re.MULTILINE))
    assert failures(judge(path, SMALL)) == {
        "TRIM_0": ["trim weight shared, control nets joined to TRIM_1"],
        "TRIM_1": ["trim weight shared, control nets joined to TRIM_0",
                   "no trim weight, no switched plate found"]}


@pytest.mark.parametrize("plates, passes", [(2, True), (1, False), (3, False)])
def test_plates_asked_for(plates, passes):
    found = failures(judge(case("good"), SMALL, plates=plates))
    assert (found == {}) == passes
    if not passes:
        assert found["TRIM_2"] == [f"trim weight on 2 plates, expected {plates}"]


# ------------------------------------------------------------------------------
# Inputs the check cannot use
# ------------------------------------------------------------------------------

def test_garbled_netlist_raises():
    with pytest.raises(TrimWeightError, match="garbled netlist .*bad parameter 'l='"):
        judge(case("garbled"), SMALL)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(TrimWeightError, match="no such file"):
        judge(str(tmp_path / "absent.spice"), SMALL)


def test_missing_cell_raises():
    with pytest.raises(TrimWeightError, match="no cell named nocell"):
        judge(case("good"), "nocell")


def test_cell_without_trim_ports_raises():
    with pytest.raises(TrimWeightError, match="tw_shifter has no TRIM_k port"):
        judge(case("good"), "tw_shifter")


def test_gap_in_trim_ports_raises(tmp_path):
    path = edited(case("good"), tmp_path / "gap.spice", lambda text: text.replace("TRIM_1", "TRIM_4"))
    with pytest.raises(TrimWeightError, match="lacks TRIM_1 among"):
        judge(path, SMALL)


def test_missing_supply_port_raises(tmp_path):
    path = edited(case("good"), tmp_path / "supply.spice",
                  lambda text: text.replace(f".subckt {SMALL} VIN VOUT VDD", f".subckt {SMALL} VIN VOUT VDDA"))
    with pytest.raises(TrimWeightError, match="has no VDD port"):
        judge(path, SMALL)


@pytest.mark.parametrize("options", [dict(unit=0.0), dict(plates=0)])
def test_bad_option_raises(options):
    with pytest.raises(TrimWeightError):
        judge(case("good"), SMALL, **options)


# ------------------------------------------------------------------------------
# Netlists from the generator
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """Written SPICE of the converter and the reservoir for both device paths."""
    out = tmp_path_factory.mktemp("trim_weight")
    written = {}
    for path in PATHS:
        kit = get_kit("sky130", path=path)
        for name in ("meksc_tree_pump", "meksc_reservoir"):
            written[path, name] = str(write_netlist(module_for(SCHEMATICS[name], kit), out / path / f"{name}.spice"))
    return written


def bank_edited(text, change):
    """`text` with `change` applied to the trim bank's instances, not its ports."""
    match = re.search(r"^\.SUBCKT meksc_trim_bank\n\+[^\n]*\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert match
    return text[:match.start(1)] + change(match.group(1)) + text[match.end(1):]


@pytest.mark.parametrize("path", PATHS)
def test_generated_converter_passes(generated, path):
    bits = judge(generated[path, PUMP], PUMP)
    assert failures(bits) == {}
    assert units(bits) == {f"TRIM_{bit}": [2 ** bit] * 4 for bit in range(4)}


def test_generated_reversed_bank_fails(generated, tmp_path):
    def reverse(body):
        return re.sub(r"\b(ENB?)_(\d)\b", lambda match: f"{match.group(1)}_{3 - int(match.group(2))}", body)

    path = edited(generated["pdk", PUMP], tmp_path / "reversed.spice", lambda text: bank_edited(text, reverse))
    found = failures(judge(path, PUMP))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert found["TRIM_1"] == ["wrong trim weight, 4 units on 4 of 4 plates, expected 2 (the weight of TRIM_2)"]


def test_generated_missing_unit_fails(generated, tmp_path):
    def drop(body):
        return re.sub(r"^xunit3_7\n(\+.*\n)+", "", body, count=1, flags=re.MULTILINE)

    path = edited(generated["pdk", PUMP], tmp_path / "missing.spice", lambda text: bank_edited(text, drop))
    assert failures(judge(path, PUMP)) == {"TRIM_3": ["wrong trim weight, 7 units on 4 of 4 plates, expected 8"]}


def test_generated_reservoir_has_no_trim_ports(generated):
    with pytest.raises(TrimWeightError, match="meksc_reservoir has no TRIM_k port"):
        judge(generated["pdk", "meksc_reservoir"], "meksc_reservoir")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "meksc.checks.trim_weight", *args],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def test_cli_pass():
    result = run(case("good"), SMALL)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "trim_weight: TRIM_0 pass, 2 plates of 1 unit [xc1.P0 1, xc2.P0 1]"
    assert lines[-1] == "trim_weight: tw_pump pass (4 bits, 2 plates each)"
    assert len(lines) == 5

    # Sign-off takes the fault's text as caught only if a clean run never prints it
    assert "trim weight" not in result.stdout


def test_cli_fail_names_bits():
    result = run(case("reversed"), SMALL)
    assert result.returncode == 1
    assert result.stdout.count("wrong trim weight") == 4
    assert result.stdout.splitlines()[-1] == "trim_weight: tw_pump fail, trim weight of TRIM_0, TRIM_1, TRIM_2, TRIM_3"


def test_cli_unit_option():
    result = run(case("good"), SMALL, "--unit", f"{UNIT / 1.021 ** 0.5:.6f}")
    assert result.returncode == 1
    assert [line.split(",")[1] for line in result.stdout.splitlines()[:4]] == [" trim weight garbled"] * 4


@pytest.mark.parametrize("name, cell", [("absent", SMALL), ("garbled", SMALL), ("good", "nocell"),
                                        ("good", "tw_shifter")])
def test_cli_unusable_input_exits_2(name, cell):
    result = run(case(name), cell)
    assert result.returncode == 2
    assert result.stderr.startswith("trim_weight: error: trim weight check cannot run, ")
    assert result.stdout == ""

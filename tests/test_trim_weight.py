# ------------------------------------------------------------------------------
# tests.test_trim_weight
# Trim weight check on case and generated netlists.
# ------------------------------------------------------------------------------

import copy
import os
import re
import shutil
import subprocess
import sys

import pytest

from meksc.blocks.tree_pump import TreePumpParams, converter_params
from meksc.build import kit_cells, module_for, write_netlist
from meksc.checks.netlist import flatten, read_netlist, size
from meksc.checks.trim_weight import TrimWeightError, bank, judge
from meksc.kits import get_kit
from meksc.primitives.params import TrimBankParams

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BANK  = TrimBankParams()
UNIT  = BANK.unit
SMALL = "tw_pump"
PUMP  = "meksc_tree_pump"
PATHS = ("pdk", "fallback")


def case(name):
    return os.path.join(CASES, f"trim_weight_{name}.spice")


def extracted(name=None):
    return case("extracted" if name is None else f"extracted_{name}")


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

# The cases without lsb2 in their name hold banks of 1, 2, 4 and 8 units, so
# they are judged with a 1 unit LSB and not the generator's.

def test_good_bank_passes():
    bits = judge(case("good"), SMALL, lsb=1)
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [1, 1], "TRIM_1": [2, 2], "TRIM_2": [4, 4], "TRIM_3": [8, 8]}
    assert sorted(bits[3].plates) == ["xc1.P3", "xc2.P3"]


def test_reversed_bits_fail_and_are_named():
    found = failures(judge(case("reversed"), SMALL, lsb=1))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert found["TRIM_0"] == ["wrong trim weight, 8 units on 2 of 2 plates, expected 1 (the weight of TRIM_3)"]
    assert found["TRIM_3"] == ["wrong trim weight, 1 unit on 2 of 2 plates, expected 8 (the weight of TRIM_0)"]


def test_missing_unit_fails():
    bits = judge(case("missing_unit"), SMALL, lsb=1)
    assert failures(bits) == {"TRIM_0": ["wrong trim weight, 0 units on 1 of 2 plates, expected 1"]}
    assert bits[0].plates == {"xc1.P0": 1, "xc2.P0": 0}


# The short plate is the first one found in one case and the last in the other
@pytest.mark.parametrize("order", ["first", "last"])
def test_short_plate_fails_in_either_order(order):
    assert failures(judge(case(f"short_{order}"), SMALL, lsb=1)) == {
        "TRIM_2": ["wrong trim weight, 3 units on 1 of 2 plates, expected 4"]}


# Bit 0 or bit 3 switches one plate fewer than the other bits
@pytest.mark.parametrize("order, port", [("first", "TRIM_0"), ("last", "TRIM_3")])
def test_lost_plate_fails_in_either_order(order, port):
    assert failures(judge(case(f"plate_lost_{order}"), SMALL, lsb=1)) == {port: ["trim weight on 1 plate, expected 2"]}


def test_two_half_units_count_as_one():
    bits = judge(case("half_units"), SMALL, lsb=1)
    assert failures(bits) == {}
    assert bits[0].plates["xc1.P0"] == pytest.approx(1)


def test_unit_of_one_and_a_half_areas_is_garbled():
    assert failures(judge(case("wide_unit"), SMALL, lsb=1)) == {
        "TRIM_1": ["trim weight garbled, xc1.P1 holds 2.500 units, not a whole number"]}


# One unit counts as `ratio` units, bit 3 as 8 ratio
@pytest.mark.parametrize("ratio, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_whole_count_limit(ratio, passes):
    found = failures(judge(case("good"), SMALL, unit=UNIT / ratio ** 0.5, lsb=1))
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
    assert failures(judge(path, SMALL, lsb=1)) == {
        "TRIM_0": ["trim weight on 1 plate, bits unequal"],
        "TRIM_1": ["trim weight on 1 plate, bits unequal"],
        "TRIM_2": ["trim weight on 2 plates, bits unequal"],
        "TRIM_3": ["trim weight on 2 plates, bits unequal"]}


def test_bit_without_shifter_has_no_plates(tmp_path):
    path = edited(case("good"), tmp_path / "unshifted.spice",
                  lambda text: re.sub(r"^xshift2 .*\n", "", text, flags=re.MULTILINE))
    assert failures(judge(path, SMALL, lsb=1)) == {"TRIM_2": ["no trim weight, no switched plate found"]}


def test_joined_control_nets_fail_both_bits(tmp_path):
    path = edited(case("good"), tmp_path / "joined.spice",
                  lambda text: re.sub(r"^(xshift1\s+TRIM_1\s+)EN_1", r"\1EN_0", text, flags=re.MULTILINE))
    assert failures(judge(path, SMALL, lsb=1)) == {
        "TRIM_0": ["trim weight shared, control nets joined to TRIM_1"],
        "TRIM_1": ["trim weight shared, control nets joined to TRIM_0",
                   "no trim weight, no switched plate found"]}


@pytest.mark.parametrize("plates, passes", [(2, True), (1, False), (3, False)])
def test_plates_asked_for(plates, passes):
    found = failures(judge(case("good"), SMALL, plates=plates, lsb=1))
    assert (found == {}) == passes
    if not passes:
        assert found["TRIM_2"] == [f"trim weight on 2 plates, expected {plates}"]


# ------------------------------------------------------------------------------
# Case netlists with a 2 unit LSB
# ------------------------------------------------------------------------------

def test_lsb2_good_bank_passes_with_the_default_lsb():
    bits = judge(case("lsb2_good"), SMALL)
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [2, 2], "TRIM_1": [4, 4], "TRIM_2": [8, 8], "TRIM_3": [16, 16]}


def one_unit_off(bank, bit, step):
    """The good 2 unit bank with one unit more or less on bit `bit` of one bank."""
    def change(text):
        lines = text.splitlines(keepends=True)
        start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt tw_bank_{bank} "))
        end = lines.index(f".ends tw_bank_{bank}\n", start)
        last = max(index for index in range(start, end) if lines[index].startswith(f"xunit{bit}_"))
        if step > 0:
            lines.insert(last + 1, lines[last].replace(f"xunit{bit}_", f"xunit{bit}_extra", 1))
        else:
            del lines[last]
        return "".join(lines)
    return change


# One plate a unit past its weight, in the first bank or the last, over and
# under for every bit
@pytest.mark.parametrize("bank, plate, bit, step", [
    ("a", "xc1.P0", 0, +1), ("b", "xc2.P0", 0, -1),
    ("b", "xc2.P1", 1, +1), ("a", "xc1.P1", 1, -1),
    ("a", "xc1.P2", 2, +1), ("b", "xc2.P2", 2, -1),
    ("b", "xc2.P3", 3, +1), ("a", "xc1.P3", 3, -1),
])
def test_lsb2_plate_a_unit_off_fails(tmp_path, bank, plate, bit, step):
    expected = 2 * 2 ** bit
    count = expected + step
    path = edited(case("lsb2_good"), tmp_path / "off.spice", one_unit_off(bank, bit, step))
    bits = judge(path, SMALL)
    noun = "unit" if count == 1 else "units"
    assert failures(bits) == {f"TRIM_{bit}": [f"wrong trim weight, {count} {noun} on 1 of 2 plates, expected {expected}"]}
    assert bits[bit].plates[plate] == pytest.approx(count)


def test_lsb1_bank_fails_every_bit_with_the_default_lsb():
    assert failures(judge(case("good"), SMALL)) == {
        "TRIM_0": ["wrong trim weight, 1 unit on 2 of 2 plates, expected 2"],
        "TRIM_1": ["wrong trim weight, 2 units on 2 of 2 plates, expected 4 (the weight of TRIM_0)"],
        "TRIM_2": ["wrong trim weight, 4 units on 2 of 2 plates, expected 8 (the weight of TRIM_1)"],
        "TRIM_3": ["wrong trim weight, 8 units on 2 of 2 plates, expected 16 (the weight of TRIM_2)"]}


def test_lsb2_bank_fails_every_bit_with_a_1_unit_lsb():
    assert failures(judge(case("lsb2_good"), SMALL, lsb=1)) == {
        "TRIM_0": ["wrong trim weight, 2 units on 2 of 2 plates, expected 1 (the weight of TRIM_1)"],
        "TRIM_1": ["wrong trim weight, 4 units on 2 of 2 plates, expected 2 (the weight of TRIM_2)"],
        "TRIM_2": ["wrong trim weight, 8 units on 2 of 2 plates, expected 4 (the weight of TRIM_3)"],
        "TRIM_3": ["wrong trim weight, 16 units on 2 of 2 plates, expected 8"]}


def test_lsb2_reversed_bits_fail_and_are_named():
    assert failures(judge(case("lsb2_reversed"), SMALL)) == {
        "TRIM_0": ["wrong trim weight, 16 units on 2 of 2 plates, expected 2 (the weight of TRIM_3)"],
        "TRIM_1": ["wrong trim weight, 8 units on 2 of 2 plates, expected 4 (the weight of TRIM_2)"],
        "TRIM_2": ["wrong trim weight, 4 units on 2 of 2 plates, expected 8 (the weight of TRIM_1)"],
        "TRIM_3": ["wrong trim weight, 2 units on 2 of 2 plates, expected 16 (the weight of TRIM_0)"]}


# ------------------------------------------------------------------------------
# Case netlists in extracted form
# ------------------------------------------------------------------------------

UNIT_FARAD = get_kit("sky130").mim_farad(UNIT, UNIT)
CUT        = "wrong trim weight, 2 units on 1 of 2 plates, expected 4 (the weight of TRIM_1)"


def added(text, lines):
    return text.replace(".ends tw_pump", "".join(f"{line}\n" for line in lines) + ".ends tw_pump")


def turned(text):
    """The pump's lines in reverse order, each R line with its nets swapped."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt tw_pump "))
    end = lines.index(".ends tw_pump")
    body = [re.sub(r"^(R\S+) (\S+) (\S+)", r"\1 \3 \2", line) for line in reversed(lines[start + 1:end])]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


# The units of bit 1 and bit 2 lie on two pieces of the plate, which an R line joins
def test_extracted_bank_passes():
    bits = judge(extracted(), SMALL, lsb=1)
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [1, 1], "TRIM_1": [2, 2], "TRIM_2": [4, 4]}
    assert sorted(bits[2].plates) == ["xc1_P2", "xc2_P2"]
    with open(extracted()) as file:
        assert re.search(r"^Rw33 xc1_P2 xc1_P2__t1 ", file.read(), re.MULTILINE)


# Without Rw33 or Rw38 the units on the second piece are cut off their plate
@pytest.mark.parametrize("order, plate", [("first", "xc1_P2"), ("last", "xc2_P2")])
def test_extracted_cut_plate_fails_in_either_order(order, plate):
    bits = judge(extracted(f"cut_{order}"), SMALL, lsb=1)
    assert failures(bits) == {"TRIM_2": [CUT]}
    assert bits[2].plates[plate] == 2


@pytest.mark.parametrize("name", [None, "cut_first", "cut_last"], ids=["good", "cut_first", "cut_last"])
def test_extracted_result_does_not_hang_on_line_order(tmp_path, name):
    path = edited(extracted(name), tmp_path / "turned.spice", turned)
    forward, backward = judge(extracted(name), SMALL, lsb=1), judge(path, SMALL, lsb=1)
    assert [(bit.plates, bit.findings) for bit in forward] == [(bit.plates, bit.findings) for bit in backward]


# Cw0 of the case lies across the unit of xc1_P0 with the capacitance of one unit
def test_extracted_unit_sized_c_lines_are_not_units(tmp_path):
    with open(extracted()) as file:
        assert re.search(r"^Cw0 X1__t1 xc1_P0 (\S+)$", file.read(), re.MULTILINE).group(1) == f"{UNIT_FARAD:.3g}"
    more = [f"Cunit{bank}{bit} X{bank}__t1 xc{bank}_P{bit} {UNIT_FARAD:.6g}" for bank in (1, 2) for bit in range(3)]
    path = edited(extracted(), tmp_path / "unit_c.spice", lambda text: added(text, more))
    bits = judge(path, SMALL, lsb=1)
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [1, 1], "TRIM_1": [2, 2], "TRIM_2": [4, 4]}


def test_extracted_c_line_across_a_cut_does_not_join(tmp_path):
    path = edited(extracted("cut_first"), tmp_path / "bridged.spice",
                  lambda text: added(text, [f"Cbridge xc1_P2 xc1_P2__t1 {UNIT_FARAD:.6g}"]))
    assert failures(judge(path, SMALL, lsb=1)) == {"TRIM_2": [CUT]}


# After joining, a unit from one piece of a plate to another holds no charge
def test_extracted_unit_within_one_plate_is_not_counted(tmp_path):
    path = edited(extracted(), tmp_path / "within.spice",
                  lambda text: added(text, ["X99 xc1_P1 xc1_P1__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1"]))
    bits = judge(path, SMALL, lsb=1)
    assert failures(bits) == {}
    assert bits[1].plates["xc1_P1"] == 2


# Magic as signoff runs it writes no m or mult, but a device that has one counts for as many
@pytest.mark.parametrize("key", ["m", "mult"])
def test_extracted_multiplier_counts_units(tmp_path, key):
    def merge(text):
        text = re.sub(r"^X33 X1__t1 xc1_P2__t1 .*\n", "", text, flags=re.MULTILINE)
        return re.sub(r"^(X32 X1__t1 xc1_P2__t1 .*)$", rf"\1 {key}=2", text, flags=re.MULTILINE)

    path = edited(extracted(), tmp_path / "merged.spice", merge)
    bits = judge(path, SMALL, lsb=1)
    assert failures(bits) == {}
    assert bits[2].plates["xc1_P2"] == 4


# The shifters then hang from pieces that are no supply
def test_extracted_supply_pieces_without_their_wires_fail(tmp_path):
    path = edited(extracted(), tmp_path / "supply.spice",
                  lambda text: re.sub(r"^Rw\d+ (VDD|VSS) \1__t0 .*\n", "", text, flags=re.MULTILINE))
    found = failures(judge(path, SMALL, lsb=1))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2"]
    assert all("no switched plate found" in text[-1] for text in found.values())


# ------------------------------------------------------------------------------
# Converter in extracted form
# ------------------------------------------------------------------------------

def extracted_form(path, cell, cut=None):
    """`cell` flat in the form of signoff extract, each device terminal on a
    piece of its own that an R line joins to its net, and a C line of one unit
    on every net. `cut` names a device whose pieces are left unjoined."""
    subcircuits = read_netlist(path)
    lines = [f".subckt {cell} {' '.join(subcircuits[cell].ports)}"]
    resistors, nets = [], set()
    for index, device in enumerate(flatten(subcircuits, cell)):
        pieces = []
        for terminal, net in enumerate(device.nets):
            net = net.replace(".", "_")
            pieces.append(f"{net}__d{index}t{terminal}")
            nets.add(net)
            if device.path != cut:
                resistors.append((net, pieces[-1]))
        w, l = size(device)
        lines.append(f"X{index} {' '.join(pieces)} {device.model} w={w:g} l={l:g}")
    lines += [f"Rw{index} {net} {piece} 1.25" for index, (net, piece) in enumerate(resistors)]
    lines += [f"Cw{index} {net} VSS {UNIT_FARAD:.6g}" for index, net in enumerate(sorted(nets - {"VSS"}))]
    return "\n".join(lines + [f".ends {cell}", ""])


def test_extracted_form_of_the_converter_passes(generated, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(extracted_form(generated["pdk", PUMP], PUMP))
    bits = judge(str(path), PUMP)
    assert failures(bits) == {}
    assert units(bits) == {f"TRIM_{bit}": [BANK.weight(bit)] * 4 for bit in range(4)}
    assert all("_" in plate and "." not in plate for bit in bits for plate in bit.plates)


def test_extracted_form_of_the_converter_with_a_unit_cut_off_fails(generated, tmp_path):
    devices = flatten(read_netlist(generated["pdk", PUMP]), PUMP)
    unit = next(device.path for device in devices if re.search(r"\.xunit3_7$", device.path))
    path = tmp_path / "cut.spice"
    path.write_text(extracted_form(generated["pdk", PUMP], PUMP, cut=unit))
    assert failures(judge(str(path), PUMP)) == {
        "TRIM_3": ["wrong trim weight, 15 units on 1 of 4 plates, expected 16"]}


# ------------------------------------------------------------------------------
# Inputs the check cannot use
# ------------------------------------------------------------------------------

def test_garbled_netlist_raises():
    with pytest.raises(TrimWeightError, match="garbled netlist .*bad parameter 'l='"):
        judge(case("garbled"), SMALL)


def test_garbled_extracted_netlist_raises():
    with pytest.raises(TrimWeightError, match="garbled netlist .*:95: Rw33 is not a name, two nets and a value"):
        judge(extracted("garbled"), SMALL)


@pytest.mark.parametrize("old, new", [
    ("Rw33 xc1_P2 xc1_P2__t1 0.861", "Rw33 xc1_P2 xc1_P2__t1 -0.861"),
    ("Cw0 X1__t1 xc1_P0 6.67e-13",   "Cw0 X1__t1 xc1_P0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1"),
    ("Rw33 xc1_P2 xc1_P2__t1 0.861", "Rw33 xc1_P2 xc1_P2__t1 0.861 0.861"),
], ids=["negative_r", "c_with_a_model", "r_with_two_values"])
def test_garbled_extracted_line_raises(tmp_path, old, new):
    path = edited(extracted(), tmp_path / "garbled.spice", lambda text: text.replace(old, new))
    with pytest.raises(TrimWeightError, match="garbled netlist"):
        judge(path, SMALL)


def test_extracted_unit_without_a_length_raises(tmp_path):
    path = edited(extracted(), tmp_path / "no_length.spice",
                  lambda text: re.sub(r"^(X32 X1__t1 xc1_P2__t1 \S+) l=18.1", r"\1", text, flags=re.MULTILINE))
    with pytest.raises(TrimWeightError, match="X32: no MiM size"):
        judge(path, SMALL)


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


@pytest.mark.parametrize("options", [dict(unit=0.0), dict(plates=0), dict(lsb=0), dict(lsb=-2), dict(lsb=1.5),
                                     dict(lsb=float("nan")), dict(lsb=float("inf"))])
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
            written[path, name] = str(write_netlist(module_for(kit_cells(kit)[name], kit), out / path / f"{name}.spice"))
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
    assert units(bits) == {"TRIM_0": [2] * 4, "TRIM_1": [4] * 4, "TRIM_2": [8] * 4, "TRIM_3": [16] * 4}


def test_default_lsb_is_the_converters(generated):
    lsb = TreePumpParams().capacitor.bank.lsb_units
    assert TrimBankParams().lsb_units == lsb == 2
    assert [bit.weight for bit in judge(generated["pdk", PUMP], PUMP)] == [lsb * 2 ** bit for bit in range(4)]


def test_generated_reversed_bank_fails(generated, tmp_path):
    def reverse(body):
        return re.sub(r"\b(ENB?)_(\d)\b", lambda match: f"{match.group(1)}_{3 - int(match.group(2))}", body)

    path = edited(generated["pdk", PUMP], tmp_path / "reversed.spice", lambda text: bank_edited(text, reverse))
    found = failures(judge(path, PUMP))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert found["TRIM_1"] == ["wrong trim weight, 8 units on 4 of 4 plates, expected 4 (the weight of TRIM_2)"]


def test_generated_missing_unit_fails(generated, tmp_path):
    def drop(body):
        return re.sub(r"^xunit3_7\n(\+.*\n)+", "", body, count=1, flags=re.MULTILINE)

    path = edited(generated["pdk", PUMP], tmp_path / "missing.spice", lambda text: bank_edited(text, drop))
    assert failures(judge(path, PUMP)) == {"TRIM_3": ["wrong trim weight, 15 units on 4 of 4 plates, expected 16"]}


def test_generated_reservoir_has_no_trim_ports(generated):
    with pytest.raises(TrimWeightError, match="meksc_reservoir has no TRIM_k port"):
        judge(generated["pdk", "meksc_reservoir"], "meksc_reservoir")


# ------------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------------

def in_sg13g2(text):
    """A case netlist with the SKY130 models swapped for SG13G2 ones, the
    enable PMOS of the high class, and its sizes in metres as SG13G2 writes
    them. Its units stay 18.1 um on a side."""
    sky130, sg13g2 = get_kit("sky130"), get_kit("sg13g2")
    for kind, voltage in (("nmos", "low"), ("pmos", "high"), ("mim", "low")):
        text = text.replace(sky130.model(kind, voltage), sg13g2.model(kind, voltage))
    return re.sub(r"\b([wl])=([\d.]+)\b", r"\1=\2u", text)


def test_sg13g2_models_are_judged_with_their_kit(tmp_path):
    path = edited(case("good"), tmp_path / "sg13g2.spice", in_sg13g2)
    bits = judge(path, SMALL, unit=UNIT, lsb=1, kit="sg13g2")
    assert failures(bits) == {}
    assert units(bits) == {"TRIM_0": [1, 1], "TRIM_1": [2, 2], "TRIM_2": [4, 4], "TRIM_3": [8, 8]}


def test_sg13g2_models_under_the_sky130_kit_switch_nothing(tmp_path):
    path = edited(case("good"), tmp_path / "sg13g2.spice", in_sg13g2)
    found = failures(judge(path, SMALL, lsb=1))
    assert found == {f"TRIM_{bit}": ["no trim weight, no switched plate found"] for bit in range(4)}


def test_unknown_kit_raises():
    with pytest.raises(TrimWeightError, match="unknown kit 'nokit'"):
        judge(case("good"), SMALL, lsb=1, kit="nokit")


def test_default_bank_is_the_kits_converters():
    assert (bank("sky130").unit, bank("sky130").lsb_units) == (18.1, 2)
    assert (bank("sg13g2").unit, bank("sg13g2").lsb_units) == (21.0, 2)
    assert bank("sg13g2") == converter_params(get_kit("sg13g2")).capacitor.bank


# ------------------------------------------------------------------------------
# SG13G2 converter
# ------------------------------------------------------------------------------

REVERSED = os.path.join(ROOT, "tests", "faults", "trim_weights_reversed.patch")
BUILD    = ("import sys; from meksc.kits import get_kit; from meksc import build as b; k = get_kit('sg13g2'); "
            "b.write_netlist(b.module_for(b.kit_cells(k)['meksc_tree_pump'], k), sys.argv[1])")
SG13G2   = {f"TRIM_{bit}": [2 * 2 ** bit] * 4 for bit in range(4)}


def stand_in(**changes):
    """The SG13G2 adapter with some of its attributes changed."""
    kit = copy.copy(get_kit("sg13g2"))
    for name, value in changes.items():
        object.__setattr__(kit, name, value)
    return kit


@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    """The SG13G2 converter as built, and as built by a copy of meksc with
    the fault patch that reverses the trim weights."""
    out = tmp_path_factory.mktemp("trim_weight_sg13g2")
    kit = get_kit("sg13g2")
    built = str(write_netlist(module_for(kit_cells(kit)[PUMP], kit), out / "built" / f"{PUMP}.spice"))

    copied = out / "copy"
    shutil.copytree(os.path.join(ROOT, "meksc"), copied / "meksc", ignore=shutil.ignore_patterns("__pycache__"))
    with open(REVERSED) as file:
        patched = subprocess.run(["patch", "-p1", "--force"], stdin=file, cwd=copied,
                                 capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # The copy goes first on the path, ahead of the installed meksc
    reversed_path = out / "reversed" / f"{PUMP}.spice"
    result = subprocess.run([sys.executable, "-c", BUILD, str(reversed_path)], capture_output=True, text=True,
                            cwd=copied, env=dict(os.environ, PYTHONPATH=str(copied)), timeout=300)
    assert result.returncode == 0, result.stderr
    return {"built": built, "reversed": str(reversed_path)}


def test_sg13g2_converter_passes(sg13g2):
    bits = judge(sg13g2["built"], PUMP, kit="sg13g2")
    assert failures(bits) == {}
    assert units(bits) == SG13G2


def test_sg13g2_reversed_weights_fail_on_every_bit(sg13g2):
    found = failures(judge(sg13g2["reversed"], PUMP, kit="sg13g2"))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert all(len(text) == 1 and text[0].startswith("wrong trim weight") for text in found.values())
    assert found["TRIM_0"] == ["wrong trim weight, 16 units on 4 of 4 plates, expected 2 (the weight of TRIM_3)"]
    assert found["TRIM_3"] == ["wrong trim weight, 2 units on 4 of 4 plates, expected 16 (the weight of TRIM_0)"]


def test_sg13g2_unit_side_in_metres_fails(sg13g2):
    found = failures(judge(sg13g2["built"], PUMP, unit=21e-6, kit="sg13g2"))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert all(text[0].startswith("wrong trim weight") for text in found.values())


# The SKY130 side on the SG13G2 converter reads each unit as 1.346
def test_sg13g2_with_the_sky130_side_is_garbled(sg13g2):
    found = failures(judge(sg13g2["built"], PUMP, unit=UNIT, kit="sg13g2"))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert all(text.startswith("trim weight garbled") for texts in found.values() for text in texts)


# One unit counts as `ratio` units, bit 3 as 16 ratio
@pytest.mark.parametrize("ratio, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_sg13g2_whole_count_limit(sg13g2, ratio, passes):
    found = failures(judge(sg13g2["built"], PUMP, unit=21.0 / ratio ** 0.5, kit="sg13g2"))
    if passes:
        assert found == {}
    else:
        assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
        assert all(text[0].startswith("trim weight garbled") for text in found.values())


# Sizes in metres read as um, the check's reading before it took the
# kit's netlist unit
def test_sg13g2_sizes_read_as_um_are_garbled(sg13g2):
    found = failures(judge(sg13g2["built"], PUMP, kit=stand_in(netlist_unit=1.0)))
    assert sorted(found) == ["TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3"]
    assert all(re.fullmatch(r"trim weight garbled, \S+ holds 0\.000 units, not a whole number", text)
               for texts in found.values() for text in texts)


def test_sg13g2_unit_of_one_and_a_half_areas_is_garbled(sg13g2, tmp_path):
    path = edited(sg13g2["built"], tmp_path / "wide.spice",
                  lambda text: bank_edited(text, lambda body: re.sub(
                      r"^(xunit0_0\n\+[^\n]*\n\+[^\n]*\n\+ )w='0.000021'", r"\1w='0.0000315'", body,
                      flags=re.MULTILINE)))
    found = failures(judge(path, PUMP, kit="sg13g2"))
    assert list(found) == ["TRIM_0"]
    assert found["TRIM_0"][0] == "trim weight garbled, xa.xc1.xbank.plate0 holds 2.500 units, not a whole number"
    assert len(found["TRIM_0"]) == 4


def test_sg13g2_under_the_sky130_kit_switches_nothing(sg13g2):
    found = failures(judge(sg13g2["built"], PUMP))
    assert found == {f"TRIM_{bit}": ["no trim weight, no switched plate found"] for bit in range(4)}


@pytest.mark.parametrize("options", [dict(), dict(unit=21.0, lsb=2)], ids=["defaults", "given"])
def test_sg13g2_netlist_with_an_unknown_kit_raises(sg13g2, options):
    with pytest.raises(TrimWeightError, match="unknown kit 'nokit'"):
        judge(sg13g2["built"], PUMP, kit="nokit", **options)


def test_kit_without_a_converter_needs_unit_and_lsb(sg13g2):
    kit = stand_in(name="nokit")
    with pytest.raises(TrimWeightError, match="no converter parameters for kit nokit"):
        judge(sg13g2["built"], PUMP, kit=kit)
    with pytest.raises(TrimWeightError, match="no converter parameters for kit nokit"):
        judge(sg13g2["built"], PUMP, unit=21.0, kit=kit)
    assert failures(judge(sg13g2["built"], PUMP, unit=21.0, lsb=2, kit=kit)) == {}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "meksc.checks.trim_weight", *args],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


@pytest.fixture(scope="module")
def cli():
    """Command line runs by their arguments, each made once for the module."""
    runs = {}

    def call(*args):
        if args not in runs:
            runs[args] = run(*args)
        return runs[args]

    return call


def test_cli_pass(cli):
    result = cli(case("good"), SMALL, "--lsb", "1")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "trim_weight: TRIM_0 pass, 2 plates of 1 unit [xc1.P0 1, xc2.P0 1]"
    assert lines[-1] == "trim_weight: tw_pump pass (4 bits, 2 plates each)"
    assert len(lines) == 5

    # Sign-off takes the fault's text as caught only if a clean run never prints it
    assert "trim weight" not in result.stdout


def test_cli_fail_names_bits():
    result = run(case("reversed"), SMALL, "--lsb", "1")
    assert result.returncode == 1
    assert result.stdout.count("wrong trim weight") == 4
    assert result.stdout.splitlines()[-1] == "trim_weight: tw_pump fail, trim weight of TRIM_0, TRIM_1, TRIM_2, TRIM_3"


def test_cli_unit_option():
    result = run(case("good"), SMALL, "--lsb", "1", "--unit", f"{UNIT / 1.021 ** 0.5:.6f}")
    assert result.returncode == 1
    assert [line.split(",")[1] for line in result.stdout.splitlines()[:4]] == [" trim weight garbled"] * 4


def test_cli_extracted_pass_and_cut():
    passed = run(extracted(), SMALL, "--lsb", "1")
    assert passed.returncode == 0
    assert passed.stdout.splitlines()[-1] == "trim_weight: tw_pump pass (3 bits, 2 plates each)"

    cut = run(extracted("cut_first"), SMALL, "--lsb", "1")
    assert cut.returncode == 1
    assert f"TRIM_2 fail, {CUT} [xc1_P2 2, xc2_P2 4]" in cut.stdout


def test_cli_lsb_option(cli):
    assert cli(case("lsb2_good"), SMALL).returncode == 0
    assert cli(case("lsb2_good"), SMALL, "--lsb", "1").returncode == 1
    assert cli(case("good"), SMALL, "--lsb", "1").returncode == 0


def test_cli_lsb_zero_exits_2():
    result = run(case("lsb2_good"), SMALL, "--lsb", "0")
    assert result.returncode == 2
    assert "0 units for bit 0 asked for" in result.stderr
    assert result.stdout == ""


def test_cli_kit_option(tmp_path):
    path = edited(case("good"), tmp_path / "sg13g2.spice", in_sg13g2)
    assert run(path, SMALL, "--lsb", "1", "--unit", f"{UNIT:g}", "--kit", "sg13g2").returncode == 0
    assert run(path, SMALL, "--lsb", "1").returncode == 1


def test_cli_sg13g2_converter(sg13g2):
    passed = run(sg13g2["built"], PUMP, "--kit", "sg13g2")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == f"trim_weight: {PUMP} pass (4 bits, 4 plates each)"
    assert "trim weight" not in passed.stdout

    reversed_run = run(sg13g2["reversed"], PUMP, "--kit", "sg13g2")
    assert reversed_run.returncode == 1
    assert reversed_run.stdout.count("wrong trim weight") == 4
    assert reversed_run.stdout.splitlines()[-1] == f"trim_weight: {PUMP} fail, trim weight of TRIM_0, TRIM_1, TRIM_2, TRIM_3"

    metres = run(sg13g2["built"], PUMP, "--kit", "sg13g2", "--unit", "21e-6")
    assert metres.returncode == 1
    assert metres.stdout.count("wrong trim weight") == 4


def test_cli_unknown_kit_exits_2():
    result = run(case("good"), SMALL, "--lsb", "1", "--kit", "nokit")
    assert result.returncode == 2
    assert result.stderr.startswith("trim_weight: error: trim weight check cannot run, unknown kit 'nokit'")
    assert result.stdout == ""


@pytest.mark.parametrize("name, cell", [("absent", SMALL), ("garbled", SMALL), ("good", "nocell"),
                                        ("good", "tw_shifter"), ("extracted_garbled", SMALL)])
def test_cli_unusable_input_exits_2(name, cell):
    result = run(case(name), cell)
    assert result.returncode == 2
    assert result.stderr.startswith("trim_weight: error: trim weight check cannot run, ")
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Make target
# ------------------------------------------------------------------------------

# The existing stamp stands, so make does not reinstall the environment here
def make_check_trim(netlist, *variables):
    return subprocess.run(["make", "--no-print-directory", "-o", ".venv/meksc.stamp", "check-trim",
                           f"TRIM_NETLIST={netlist}", *variables], capture_output=True, text=True, cwd=ROOT,
                          timeout=120)


def doubled(text):
    """Every MiM line twice, each copy named with a b."""
    return re.sub(r"^(X\S+)( .* sky130_fd_pr__cap_mim_m3_1 .*)$", r"\1\2\n\1b\2", text, flags=re.MULTILINE)


# Make passes no --lsb, so the extracted case is doubled to the generator's LSB
@pytest.mark.parametrize("name, status", [(None, 0), ("cut_first", 2)], ids=["extracted", "cut_first"])
def test_make_checks_the_netlist_it_is_given(tmp_path, name, status):
    path = edited(extracted(name), tmp_path / f"{PUMP}.spice", lambda text: doubled(text).replace(SMALL, PUMP))
    result = make_check_trim(path)
    assert result.returncode == status, result.stdout + result.stderr
    assert "xc1_P2" in result.stdout
    if status == 0:
        assert result.stdout.splitlines()[-1] == f"trim_weight: {PUMP} pass (3 bits, 2 plates each)"


def test_make_fails_on_a_missing_netlist(tmp_path):
    result = make_check_trim(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


# A netlist given to make is judged with the models of the first kit in KITS
def test_make_checks_a_given_netlist_with_the_first_kit(sg13g2):
    passed = make_check_trim(sg13g2["built"], "KITS=sg13g2")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == f"trim_weight: {PUMP} pass (4 bits, 4 plates each)"

    reversed_run = make_check_trim(sg13g2["reversed"], "KITS=sg13g2")
    assert reversed_run.returncode == 2
    assert reversed_run.stdout.count("wrong trim weight") == 4

    # Under SKY130, the first by default, the SG13G2 models switch nothing
    assert make_check_trim(sg13g2["built"]).returncode == 2

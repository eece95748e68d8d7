# ------------------------------------------------------------------------------
# tests.test_device_voltage
# Device voltage check on small cases and on the converter.
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meksc.checks.voltage import VoltageError, by_class, check_run, parse_deck, read_deck, read_raw, report
from meksc.kits import get_kit

from figures import run_deck
from kit_models import models

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
SPICE    = ROOT / "build" / "sky130" / "spice"
HAND     = ROOT / "benches" / "hand" / "device_voltage.sp"

KIT      = get_kit("sky130")
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8"
MIM      = "sky130_fd_pr__cap_mim_m3_1"
RATING   = 1.95                         # V, both 01v8 MOS devices

DECK     = CASES / "voltage_deck.sp"
CELLS    = CASES / "voltage_cells.spice"
REVERSED = CASES / "voltage_cells_reversed.spice"
UNDER    = CASES / "voltage_under.raw.txt"
OVER     = CASES / "voltage_over.raw.txt"

EXTRACTED      = CASES / "voltage_extracted_cells.spice"
PIECES_UNDER   = CASES / "voltage_pieces_under.raw.txt"
PIECES_OVER    = CASES / "voltage_pieces_over.raw.txt"
PIECES_MISSING = CASES / "voltage_pieces_missing.raw.txt"


# ------------------------------------------------------------------------------
# Kit tables
# ------------------------------------------------------------------------------

def test_kit_rates_the_01v8_devices():
    assert {model: rating["volts"] for model, rating in KIT.ratings.items()} == {NFET: RATING, PFET: RATING}
    for rating in KIT.ratings.values():
        assert rating["terminals"] == ("d", "g", "s", "b")
        assert sorted(rating["pairs"]) == sorted(("gs", "gd", "gb", "ds", "db", "sb"))
    assert list(KIT.unrated) == [MIM]
    assert "01v8 MOS devices only" in KIT.unrated[MIM]


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def test_just_under_the_rating_passes():
    result = check_run(DECK, CELLS, UNDER, KIT)
    assert result.passed
    assert (result.worst.device, result.worst.pair) == ("xdut.xm1", "ds")
    assert result.worst.volts == pytest.approx(1.949)
    assert result.worst.time == pytest.approx(1e-6)
    assert result.checked == 3
    assert result.unrated == {MIM: 1}


def test_just_past_the_rating_fails():
    result = check_run(DECK, CELLS, OVER, KIT)
    assert not result.passed
    assert [stress.device for stress in result.over] == ["xdut.xm1"]
    assert result.worst.volts == pytest.approx(1.951)


def test_exactly_at_the_rating_passes(tmp_path):
    raw = tmp_path / "voltages.raw"
    raw.write_text(UNDER.read_text().replace("\t1.949000000000000e+00", "\t1.950000000000000e+00"))
    result = check_run(DECK, CELLS, raw, KIT)
    assert result.worst.volts == RATING
    assert result.passed


# The stress of the over case sits at 1 us
def test_start_after_the_stress_passes():
    assert check_run(DECK, CELLS, OVER, KIT, start=1.5e-6).passed
    assert not check_run(DECK, CELLS, OVER, KIT, start=1.0e-6).passed


def test_start_past_the_last_point_fails():
    with pytest.raises(VoltageError, match="ends before"):
        check_run(DECK, CELLS, OVER, KIT, start=3e-6)


@pytest.mark.parametrize("raw", [UNDER, OVER], ids=["under", "over"])
def test_worst_is_the_same_in_both_orders(raw):
    forward, backward = check_run(DECK, CELLS, raw, KIT), check_run(DECK, REVERSED, raw, KIT)
    assert forward.worst == backward.worst
    assert forward.worst.device == "xdut.xm1"
    assert forward.over == backward.over
    assert forward.stresses == backward.stresses

    # xm2 sees the mid node on its gate, less than xm1
    lesser = forward.stresses["xdut.xm2"]
    assert (lesser.pair, lesser.volts) == ("gs", pytest.approx(1.2))


def test_deck_reader_keeps_only_top_level_x_lines():
    instances = read_deck(DECK)
    assert [instance.name for instance in instances] == ["xdut", "xguard"]
    assert instances[0].nets == ("high", "low", "0") and instances[0].model == "voltage_pair"
    assert instances[1].params == {"w": "1", "l": "0.15"}


# ------------------------------------------------------------------------------
# Extracted cells, whose device terminals sit on pieces NET__n
# ------------------------------------------------------------------------------

def reversed_cell(source, target):
    """`source` with the lines of its subcircuit in the reverse order."""
    lines = source.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    target.write_text("\n".join(lines[:start + 1] + lines[end - 1:start:-1] + lines[end:]) + "\n")
    return target


# The drain piece reaches 1.947 V and the source piece -1 mV
def test_pieces_just_under_the_rating_pass():
    result = check_run(DECK, EXTRACTED, PIECES_UNDER, KIT)
    assert result.passed
    assert (result.worst.device, result.worst.pair) == ("xdut.X0", "ds")
    assert result.worst.volts == pytest.approx(1.948)
    assert result.checked == 3
    assert result.unrated == {MIM: 1}


# HIGH stays at 1.940 V while its piece on the drain of X0 reaches 1.951 V
def test_piece_past_the_rating_fails_while_its_net_is_under():
    result = check_run(DECK, EXTRACTED, PIECES_OVER, KIT)
    assert not result.passed
    assert [stress.device for stress in result.over] == ["xdut.X0"]
    assert result.worst.volts == pytest.approx(1.951)


@pytest.mark.parametrize("raw", [PIECES_UNDER, PIECES_OVER], ids=["under", "over"])
def test_worst_piece_is_the_same_in_both_orders(tmp_path, raw):
    forward = check_run(DECK, EXTRACTED, raw, KIT)
    backward = check_run(DECK, reversed_cell(EXTRACTED, tmp_path / "reversed.spice"), raw, KIT)
    assert forward.worst == backward.worst
    assert forward.over == backward.over
    assert forward.stresses == backward.stresses


def test_missing_piece_vector_fails():
    with pytest.raises(VoltageError, match=r"no vector for 1 device nets .*: xdut\.vss__t1\. Of these, 1 are "
                                           r"pieces of extracted nets, such as xdut\.vss__t1 of net vss in xdut"):
        check_run(DECK, EXTRACTED, PIECES_MISSING, KIT)


def test_garbled_extracted_line_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED.read_text().replace("Rw4 VSS VSS__t1 2.37", "Rw4 VSS VSS__t1"))
    with pytest.raises(VoltageError, match="Rw4 is not a name, two nets and a value"):
        check_run(DECK, cells, PIECES_UNDER, KIT)


@pytest.fixture(scope="module")
def pieces_written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("voltage_pieces")
    shutil.copy(CASES / "voltage_pieces.sp", folder)
    result = subprocess.run(["ngspice", "-b", "voltage_pieces.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr[-400:]
    return folder / "voltage_pieces.raw"


# ngspice names the pieces as the check looks them up. HIGH__t0 sits 10 ohm
# down a 2020 ohm divider from HIGH at 1.9 V.
def test_pieces_read_from_an_ngspice_raw_file(pieces_written):
    result = check_run(CASES / "voltage_pieces.sp", EXTRACTED, pieces_written, KIT)
    assert result.passed and result.checked == 2
    assert (result.worst.device, result.worst.pair) == ("xdut.X0", "db")
    assert result.worst.volts == pytest.approx(1.9 * 2010 / 2020, abs=1e-4)
    assert result.stresses["xdut.X1"].volts == pytest.approx(1.9 * 1010 / 2020, abs=1e-4)


def test_command_fails_on_a_missing_piece(tmp_path):
    shutil.copy(DECK, tmp_path / "run.sp")
    shutil.copy(EXTRACTED, tmp_path / "cells.spice")
    shutil.copy(PIECES_MISSING, tmp_path / "voltages.raw")
    result = _command([], tmp_path)
    assert result.returncode == 2
    assert "pieces of extracted nets" in result.stdout
    assert "voltage: pass" not in result.stdout


# ------------------------------------------------------------------------------
# Both raw formats from ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("voltage_binary")
    shutil.copy(CASES / "voltage_binary.sp", folder)
    result = subprocess.run(["ngspice", "-b", "voltage_binary.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr[-400:]
    return folder


def test_binary_and_ascii_raw_agree(written):
    binary = check_run(CASES / "voltage_binary.sp", CELLS, written / "voltage_binary.raw", KIT)
    text = check_run(CASES / "voltage_binary.sp", CELLS, written / "voltage_ascii.raw", KIT)
    assert (written / "voltage_binary.raw").read_bytes().count(b"Binary:\n") == 1

    assert binary.passed and binary.checked == 2
    assert (binary.worst.device, binary.worst.pair) == ("xdut.xm1", "ds")
    assert binary.worst.volts == pytest.approx(1.9)
    assert binary.worst.time == pytest.approx(1e-6, rel=1e-3)
    assert binary.stresses["xdut.xm2"].volts == pytest.approx(0.95)

    assert binary.stresses.keys() == text.stresses.keys()
    for path, stress in binary.stresses.items():
        assert text.stresses[path].volts == pytest.approx(stress.volts, abs=1e-12)


@pytest.mark.parametrize("damage", ["cut", "extra"])
def test_damaged_binary_raw_fails(written, tmp_path, damage):
    data = (written / "voltage_binary.raw").read_bytes()
    data = data[:-8] if damage == "cut" else data + b"\x00" * 8
    raw = tmp_path / "voltages.raw"
    raw.write_bytes(data)
    with pytest.raises(VoltageError, match="binary data"):
        read_raw(raw)


# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path):
    with pytest.raises(VoltageError, match="no such file"):
        check_run(DECK, CELLS, tmp_path / "voltages.raw", KIT)


def test_garbled_raw_fails():
    with pytest.raises(VoltageError, match="not a number"):
        check_run(DECK, CELLS, CASES / "voltage_garbled.raw.txt", KIT)


def test_missing_vector_fails():
    with pytest.raises(VoltageError, match="no vector for 1 device nets.*xdut.mid"):
        check_run(DECK, CELLS, CASES / "voltage_missing.raw.txt", KIT)


def test_unknown_model_fails():
    with pytest.raises(VoltageError, match="no rating in kit sky130 for sky130_fd_pr__nfet_g5v0d10v5"):
        check_run(DECK, CASES / "voltage_unknown_cells.spice", UNDER, KIT)


def test_garbled_x_line_fails():
    with pytest.raises(VoltageError, match="after the parameters"):
        check_run(CASES / "voltage_garbled_deck.sp", CELLS, UNDER, KIT)


@pytest.mark.parametrize("line", ["x1", "xdut high 'low 0 voltage_pair", "xdut high low 0 voltage_pair w="])
def test_unreadable_x_lines_fail(line):
    with pytest.raises(VoltageError):
        parse_deck(f"title\n{line}\n.end\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _folder(tmp_path, raw):
    shutil.copy(DECK, tmp_path / "run.sp")
    shutil.copy(CELLS, tmp_path / "cells.spice")
    if raw is not None:
        shutil.copy(raw, tmp_path / "voltages.raw")
    return tmp_path


def _command(arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "meksc.checks.voltage", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_passes_and_prints_figures(tmp_path):
    result = _command([], _folder(tmp_path, UNDER))
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "vdevice_max = 1.949" in lines
    assert "devices_checked = 3" in lines
    assert "devices_over = 0" in lines
    assert any("xdut.xm1" in line and " ds " in line for line in lines)


# The SKY130 sign-off reads these lines, so the class figures come in
# beside them and change none
@pytest.mark.parametrize("raw, volts, tail", [
    (UNDER, "1.949", ["devices_over = 0", "vdevice_at_us = 1.000",
                      f"voltage: worst pair ds of xdut.xm1 ({NFET}), 1.949 V at 1.000 us, rated 1.95 V",
                      f"voltage: 1 devices of {MIM} not rated",
                      "voltage: pass"]),
    (OVER,  "1.951", ["devices_over = 1", "vdevice_at_us = 1.000",
                      f"voltage: worst pair ds of xdut.xm1 ({NFET}), 1.951 V at 1.000 us, rated 1.95 V",
                      f"voltage: 1 devices of {MIM} not rated",
                      "voltage: fail, xdut.xm1 pair ds reaches 1.951 V, rated 1.95 V",
                      "voltage: fail, 1 devices past their rating"]),
], ids=["under", "over"])
def test_sky130_report_keeps_its_lines(raw, volts, tail):
    lines = report(check_run(DECK, CELLS, raw, KIT), KIT)
    assert lines == [f"vdevice_max = {volts}", "vdevice_rating = 1.950",
                     f"vdevice_low = {volts}0", f"vdevice_high = {volts}0",
                     "devices_checked = 3", *tail]


def test_command_reports_a_device_over_its_rating(tmp_path):
    result = _command(["--remove"], _folder(tmp_path, OVER))
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "vdevice_rating = 1.950" in lines
    assert any(line.startswith("vdevice_max = ") and float(line.split("=")[1]) > 1.95 for line in lines)
    assert any(line.startswith("voltage: fail") for line in lines)
    assert list(tmp_path.rglob("*.raw"))


@pytest.mark.parametrize("raw, arguments, status", [
    (None,  [],                  2),
    (UNDER, ["--kit", "nokit"],  2),
], ids=["no_raw", "nokit"])
def test_command_fails(tmp_path, raw, arguments, status):
    result = _command(arguments, _folder(tmp_path, raw))
    assert result.returncode == status, result.stdout


def test_command_without_a_folder_fails():
    result = _command([])
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stdout


# ------------------------------------------------------------------------------
# Converter against the hand figure of 3 VIN
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def converter(tmp_path_factory):
    """Check of the unloaded converter at tt, code 0, VOUT preset 10 mV under 3 VIN."""
    runs = {}

    def run(vin):
        if vin not in runs:
            folder = tmp_path_factory.mktemp(f"converter_{round(vin * 1000)}mv")
            cells = folder / "cells.spice"
            cells.write_text((SPICE / "meksc_tree_pump.spice").read_text() + "\n"
                             + (SPICE / "meksc_reservoir.spice").read_text())
            head = [*models("tt"), ".temp 27", f".param vdd = {vin}",
                    f".param vout_start = {3 * vin - 0.01:.3f}", ".include cells.spice"]
            run_deck(head, HAND, folder, 120)
            runs[vin] = check_run(folder / HAND.name, cells, folder / "device_voltage.raw", KIT)
        return runs[vin]

    return run


@pytest.mark.parametrize("vin, low, high", [(0.72, 2.0, 2.2), (0.6, 1.7, 1.9)])
def test_output_node_against_hand(converter, vin, low, high):
    # The reservoir's gate sits on VOUT, its other terminals on ground
    stress = converter(vin).stresses["xres.xmos0"]
    assert stress.pair == "gs"
    assert low < stress.volts < high, f"{stress.volts:.3f} V, hand {3 * vin:.2f} V"


@pytest.mark.xfail(strict=True, reason="the n-well W2 of the output switch xs2 rises above VOUT and its "
                                       "gate dips below ground, so the worst pair is about 2.29 V at "
                                       "VIN = 0.72 V, over the 2.0 to 2.2 V window around 3 VIN")
def test_worst_pair_against_hand(converter):
    worst = converter(0.72).worst
    assert 2.0 < worst.volts < 2.2, f"{worst.device} {worst.pair} {worst.volts:.3f} V, hand 2.16 V"


def test_check_fails_at_0p72(converter):
    result = converter(0.72)
    assert not result.passed
    assert result.worst.volts > RATING
    assert result.checked > 100


@pytest.mark.xfail(strict=True, reason="known miss R5: no bottom-plate clamp, X2 and VOUT reach 3 VIN at VIN = 0.72 V")
def test_converter_within_rating_at_0p72(converter):
    assert converter(0.72).passed


def test_converter_within_rating_at_0p6(converter):
    result = converter(0.6)
    assert result.passed, f"{result.worst.device} {result.worst.pair} {result.worst.volts:.3f} V"

    # The logic swings rail to rail at VDD = 1.8 V
    assert 1.8 <= result.worst.volts < RATING


# ------------------------------------------------------------------------------
# SG13G2 ratings, 1.32 V on the low class and 3.6 V on the high class
# ------------------------------------------------------------------------------

SG13G2 = get_kit("sg13g2")


def _sg13g2_case(folder, high, nmos="sg13_lv_nmos"):
    """The small case on SG13G2 devices, with xm1 of the given model and
    HIGH at `high` volts at 1 us."""
    models = {NFET: "sg13_lv_nmos", PFET: "sg13_lv_pmos", MIM: "cap_cmim"}
    cells = CELLS.read_text()
    for old, new in models.items():
        cells = cells.replace(old, new)
    cells = cells.replace("xm1 HIGH LOW VSS VSS sg13_lv_nmos", f"xm1 HIGH LOW VSS VSS {nmos}")
    deck = DECK.read_text().replace(NFET, "sg13_lv_nmos")
    raw = UNDER.read_text().replace("\t1.949000000000000e+00", f"\t{high:.15e}")
    paths = folder / "deck.sp", folder / "cells.spice", folder / "voltages.raw"
    for path, text in zip(paths, (deck, cells, raw)):
        path.write_text(text)
    return check_run(*paths, SG13G2)


def test_sg13g2_rates_both_classes():
    volts = {model: rating["volts"] for model, rating in SG13G2.ratings.items()}
    assert volts == {"sg13_lv_nmos": 1.32, "sg13_lv_pmos": 1.32, "sg13_hv_nmos": 3.6, "sg13_hv_pmos": 3.6}
    assert list(SG13G2.unrated) == ["cap_cmim", "ptap1", "ntap1"]
    assert "LV and HV MOS devices only" in SG13G2.unrated["cap_cmim"]


# The kit models its taps as two-terminal resistors that tie the substrate
# and the wells to the rails, so they carry no MOS rating
def test_sg13g2_taps_are_unrated_ties():
    assert "substrate tie" in SG13G2.unrated["ptap1"]
    assert "well tie" in SG13G2.unrated["ntap1"]
    assert not {"ptap1", "ntap1"} & set(SG13G2.ratings)


@pytest.mark.parametrize("high, nmos, passes", [
    (1.319, "sg13_lv_nmos", True),
    (1.321, "sg13_lv_nmos", False),
    (3.599, "sg13_hv_nmos", True),
    (3.601, "sg13_hv_nmos", False),
    (1.5,   "sg13_hv_nmos", True),
    (1.5,   "sg13_lv_nmos", False),
])
def test_sg13g2_limits(tmp_path, high, nmos, passes):
    result = _sg13g2_case(tmp_path, high, nmos)
    assert result.passed is passes
    assert (result.worst.device, result.worst.pair) == ("xdut.xm1", "ds")
    assert result.worst.volts == pytest.approx(high)
    assert result.unrated == {"cap_cmim": 1}


def test_sky130_model_fails_under_the_sg13g2_kit(tmp_path):
    with pytest.raises(VoltageError, match="no rating in kit sg13g2"):
        _sg13g2_case(tmp_path, 1.0, NFET)


# ------------------------------------------------------------------------------
# SG13G2 class figures
# ------------------------------------------------------------------------------

LV_NMOS, LV_PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def _sg13g2_folder(folder, xm1, xm2, xguard, high, mid=1.2, cells=CELLS, raw=UNDER):
    """Run folder of the small case on SG13G2 devices, with HIGH at `high`
    and the mid node at `mid` volts at 1 us. xm1 sees HIGH, xm2 the mid
    node and xguard LOW, 0.3 V."""
    text = cells.read_text().replace(NFET, xm1).replace(PFET, xm2).replace(MIM, "cap_cmim")
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(DECK.read_text().replace(NFET, xguard))
    if raw is not None:
        values = raw.read_text().replace("\t1.949000000000000e+00", f"\t{high:.15e}")
        values = values.replace("\t1.200000000000000e+00", f"\t{mid:.15e}")
        (folder / "voltages.raw").write_text(values)
    return folder


def _sg13g2_check(folder, *models, **values):
    folder = _sg13g2_folder(folder, *models, **values)
    return check_run(folder / "run.sp", folder / "cells.spice", folder / "voltages.raw", SG13G2)


def _figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}


@pytest.mark.parametrize("high, passes", [(1.31, True), (1.33, False)])
def test_sg13g2_low_class_at_its_rating(tmp_path, high, passes):
    result = _sg13g2_check(tmp_path, LV_NMOS, HV_PMOS, LV_NMOS, high=high)
    assert result.passed is passes
    assert [stress.device for stress in result.over] == ([] if passes else ["xdut.xm1"])
    assert result.stresses["xdut.xm1"].rating == 1.32

    figures = _figures(report(result, SG13G2))
    assert figures["vdevice_low"] == pytest.approx(high)
    assert figures["vdevice_high"] == pytest.approx(1.2)


@pytest.mark.parametrize("high, passes", [(3.59, True), (3.61, False)])
def test_sg13g2_high_class_at_its_rating(tmp_path, high, passes):
    result = _sg13g2_check(tmp_path, HV_NMOS, LV_PMOS, LV_NMOS, high=high, mid=1.2)
    assert result.passed is passes
    assert [stress.device for stress in result.over] == ([] if passes else ["xdut.xm1"])
    assert result.stresses["xdut.xm1"].rating == 3.6

    figures = _figures(report(result, SG13G2))
    assert figures["vdevice_high"] == pytest.approx(high)
    assert figures["vdevice_low"] == pytest.approx(1.2)


# 2.0 V is past the LV rating and well under the HV one
def test_sg13g2_high_class_is_not_held_to_the_low_rating(tmp_path):
    high = _sg13g2_check(tmp_path, HV_NMOS, LV_PMOS, LV_NMOS, high=2.0)
    assert high.passed
    assert high.worst.rating == 3.6

    low = _sg13g2_check(tmp_path, LV_NMOS, HV_PMOS, HV_NMOS, high=2.0)
    assert not low.passed
    assert [stress.device for stress in low.over] == ["xdut.xm1"]


@pytest.mark.parametrize("cells", [CELLS, REVERSED], ids=["forward", "reversed"])
@pytest.mark.parametrize("name, models, high, mid, device", [
    ("low",  (LV_NMOS, LV_PMOS, HV_NMOS), 1.25, 0.9,  "xdut.xm1"),
    ("low",  (LV_NMOS, LV_PMOS, HV_NMOS), 0.9,  1.25, "xdut.xm2"),
    ("high", (HV_NMOS, HV_PMOS, LV_NMOS), 3.0,  2.0,  "xdut.xm1"),
    ("high", (HV_NMOS, HV_PMOS, LV_NMOS), 2.0,  3.0,  "xdut.xm2"),
], ids=["low_xm1", "low_xm2", "high_xm1", "high_xm2"])
def test_sg13g2_class_figure_is_the_largest(tmp_path, cells, name, models, high, mid, device):
    result = _sg13g2_check(tmp_path, *models, high=high, mid=mid, cells=cells)
    worst = by_class(result, SG13G2)
    assert worst[name].device == device
    assert worst[name].volts == pytest.approx(max(high, mid))

    # xguard alone holds the other class, at LOW
    other = "high" if name == "low" else "low"
    assert (worst[other].device, worst[other].volts) == ("xguard", pytest.approx(0.3))

    figures = _figures(report(result, SG13G2))
    assert figures[f"vdevice_{name}"] == pytest.approx(max(high, mid))
    assert figures["vdevice_max"] == pytest.approx(max(high, mid))


@pytest.mark.parametrize("models, missing", [
    ((LV_NMOS, LV_PMOS, LV_NMOS), "high"),
    ((HV_NMOS, HV_PMOS, HV_NMOS), "low"),
])
def test_sg13g2_run_without_a_class_fails(tmp_path, models, missing):
    result = _sg13g2_check(tmp_path, *models, high=1.0)
    with pytest.raises(VoltageError, match=f"no device of the {missing} class"):
        report(result, SG13G2)

    command = _command(["--kit", "sg13g2"], tmp_path)
    assert command.returncode == 2
    assert f"no device of the {missing} class" in command.stdout
    assert "vdevice_" not in command.stdout


def test_sg13g2_command_prints_both_classes(tmp_path):
    _sg13g2_folder(tmp_path, HV_NMOS, LV_PMOS, LV_NMOS, high=3.0, mid=1.1)
    result = _command(["--kit", "sg13g2", "--remove"], tmp_path)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "vdevice_low = 1.1000" in lines
    assert "vdevice_high = 3.0000" in lines
    assert "voltage: pass" in lines
    assert not (tmp_path / "voltages.raw").exists()


@pytest.mark.parametrize("raw, message", [
    (None,                               "no such file"),
    (CASES / "voltage_garbled.raw.txt",  "not a number"),
], ids=["missing", "garbled"])
def test_sg13g2_command_fails_on_a_bad_raw_file(tmp_path, raw, message):
    _sg13g2_folder(tmp_path, HV_NMOS, LV_PMOS, LV_NMOS, high=1.0, raw=raw)
    result = _command(["--kit", "sg13g2"], tmp_path)
    assert result.returncode == 2
    assert message in result.stdout
    assert "vdevice_" not in result.stdout

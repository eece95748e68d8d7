# ------------------------------------------------------------------------------
# tests.test_sizing
# Charge-transfer expression and switch sizing of the converter.
# ------------------------------------------------------------------------------

import math
from dataclasses import fields
from types import SimpleNamespace

import pytest

from meksc.blocks.sizing import (SIZING_CORNER, cap_factor, device_width, output_resistance,
                                 path_budget, path_resistances, switch_sizes, transfer_ohm_um)
from meksc.blocks.tree_pump import SIZES, TreePumpParams
from meksc.kits import get_kit
from meksc.primitives.params import FlyingCapParams, TrimBankParams

KIT       = get_kit("sky130", path="fallback")
FREQUENCY = 5e6                     # Hz
PERIOD    = 1 / FREQUENCY
EXCESS    = 0.02
FLYING    = TreePumpParams().flying_farad(KIT, TreePumpParams().capacitor.full_code)

ROLES   = ("s0", "s1", "s2", "up", "down")
DEVICES = ("s0", "s1", "s2", "up1", "down1", "up2", "down2")


def widths(sizes):
    return {field.name: getattr(sizes, field.name) for field in fields(sizes) if field.name != "length"}


def coth(x):
    return math.cosh(x) / math.sinh(x)


# ------------------------------------------------------------------------------
# Charge transfer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.05 * PERIOD, 0.2 * PERIOD, PERIOD, 5 * PERIOD])
def test_cap_factor_equal_time_constants(tau):
    assert cap_factor(PERIOD, tau, tau) == pytest.approx(coth(PERIOD / (4 * tau)), rel=1e-12)


# Each half period adds its own coth term, so unequal paths give their mean
@pytest.mark.parametrize("tau_in, tau_out", [(0.1, 0.4), (0.25, 2.0), (0.05, 10.0)])
def test_cap_factor_unequal_time_constants(tau_in, tau_out):
    tau_in, tau_out = tau_in * PERIOD, tau_out * PERIOD
    mean = (coth(PERIOD / (4 * tau_in)) + coth(PERIOD / (4 * tau_out))) / 2
    assert cap_factor(PERIOD, tau_in, tau_out) == pytest.approx(mean, rel=1e-12)
    assert cap_factor(PERIOD, tau_out, tau_in) == pytest.approx(mean, rel=1e-12)


def test_cap_factor_limits():
    assert cap_factor(PERIOD, 1e-3 * PERIOD, 1e-3 * PERIOD) == pytest.approx(1, abs=1e-12)

    taus = [0.1 * PERIOD, 0.3 * PERIOD, PERIOD, 3 * PERIOD, 30 * PERIOD]
    factors = [cap_factor(PERIOD, tau, tau) for tau in taus]
    assert factors == sorted(factors) and len(set(factors)) == len(factors)

    # With tau far above the period the factor approaches 4 tau / T
    assert factors[-1] == pytest.approx(4 * taus[-1] / PERIOD, rel=1e-3)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("excess", [0.005, 0.02, 0.1, 1.0])
@pytest.mark.parametrize("capacitance", [1e-12, FLYING])
def test_path_budget_inverts(capacitance, excess):
    budget = path_budget(capacitance, FREQUENCY, excess)
    total = 4 * capacitance
    expected = 4 / (total * FREQUENCY) * (1 + excess)
    assert output_resistance(budget, capacitance, FREQUENCY) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("capacitance, excess", [
    (FLYING, EXCESS),
    (FLYING, 1e6),
    (1e-18,  EXCESS),
])
def test_no_width_below_minimum(capacitance, excess):
    sizes = switch_sizes(KIT, capacitance, FREQUENCY, excess)
    assert min(widths(sizes).values()) >= KIT.min_width


@pytest.mark.parametrize("capacitance, excess", [(FLYING, 1e6), (1e-18, EXCESS)])
def test_weak_budget_gives_the_floor(capacitance, excess):
    sizes = switch_sizes(KIT, capacitance, FREQUENCY, excess)
    assert all(widths(sizes)[device] == KIT.min_width for device in DEVICES)


def test_half_the_resistance_doubles_the_widths():
    # The budget goes as 1 / ln((2 + e) / e), so squaring that ratio halves it
    ratio = (2 + EXCESS) / EXCESS
    tighter = 2 / (ratio ** 2 - 1)

    loose, tight = path_budget(FLYING, FREQUENCY, EXCESS), path_budget(FLYING, FREQUENCY, tighter)
    assert all(tight[path] == pytest.approx(loose[path] / 2, rel=1e-9) for path in loose)

    before = widths(switch_sizes(KIT, FLYING, FREQUENCY, EXCESS))
    after  = widths(switch_sizes(KIT, FLYING, FREQUENCY, tighter))
    for device in DEVICES:
        assert before[device] > KIT.min_width, device
        assert after[device] > before[device], device
        assert after[device] == pytest.approx(2 * before[device], abs=0.01 + 1e-9), device


@pytest.mark.parametrize("ohm_um, resistance, width", [
    (1000, 400,   2.5),
    (1000, 300,   3.34),
    (1000, 333.4, 3.0),
    (1000, 1e6,   KIT.min_width),
])
def test_device_width_rounds_up(ohm_um, resistance, width):
    found = device_width(KIT, ohm_um, resistance)
    assert found == pytest.approx(width, abs=1e-12)
    assert round(100 * found) == pytest.approx(100 * found, abs=1e-9)


@pytest.mark.parametrize("capacitance, excess", [(FLYING, EXCESS), (FLYING, 0.001), (1e-12, 0.1)])
def test_sized_paths_meet_the_budget(capacitance, excess):
    sizes = switch_sizes(KIT, capacitance, FREQUENCY, excess)
    budget = path_budget(capacitance, FREQUENCY, excess)
    found = path_resistances(sizes, transfer_ohm_um(KIT, SIZING_CORNER))
    assert set(found) == set(budget)
    assert all(found[path] <= budget[path] * (1 + 1e-12) for path in budget)


# ------------------------------------------------------------------------------
# Missing table entries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("role", ROLES)
def test_missing_role_raises(role):
    table = {key: value for key, value in KIT.switch_ohm_um[SIZING_CORNER].items() if key != role}
    sizes = switch_sizes(KIT, FLYING, FREQUENCY, EXCESS)
    with pytest.raises(KeyError):
        path_resistances(sizes, table)

    stub = SimpleNamespace(min_width=KIT.min_width, switch_ohm_um={SIZING_CORNER: table},
                           switch_transfer=KIT.switch_transfer)
    with pytest.raises(KeyError):
        switch_sizes(stub, FLYING, FREQUENCY, EXCESS)


def test_missing_corner_raises():
    stub = SimpleNamespace(min_width=KIT.min_width, switch_ohm_um={"tt": KIT.switch_ohm_um["tt"]},
                           switch_transfer=KIT.switch_transfer)
    with pytest.raises(KeyError):
        switch_sizes(stub, FLYING, FREQUENCY, EXCESS)


# ------------------------------------------------------------------------------
# Sizing corner and named sizes
# ------------------------------------------------------------------------------

def test_sizing_corner_is_the_slow_crossing():
    assert SIZING_CORNER == "ss_cold_low"
    assert KIT.passives[SIZING_CORNER] == "low"
    assert KIT.switch_ohm_um[SIZING_CORNER] == KIT.switch_ohm_um["ss_cold"]


def test_named_sizes_are_those_of_the_sizing_code():
    params = TreePumpParams()
    assert params.sizes == SIZES
    strongest = params.flying_farad(KIT, params.capacitor.full_code, KIT.passives[SIZING_CORNER])
    assert switch_sizes(KIT, strongest, params.frequency, params.excess) == SIZES


def test_derived_sizes_follow_the_capacitance():
    params = TreePumpParams(sizes=None).resolved(KIT)
    assert params.sizes == SIZES

    halved = TreePumpParams(sizes=None, capacitor=FlyingCapParams(main_units=7, bank=TrimBankParams(lsb_units=1)))
    smaller = halved.resolved(KIT).sizes
    assert all(getattr(smaller, device) < getattr(SIZES, device) for device in DEVICES)


def test_transfer_table_doubles_the_switch_table():
    for corner in ("tt", SIZING_CORNER):
        table = transfer_ohm_um(KIT, corner)
        assert table == {role: 2.0 * value for role, value in KIT.switch_ohm_um[corner].items()}


# The kit's unit of 18.1 um reads 0.583, 0.667 and 0.756 pF, a ratio of 1.29
# from the low to the high passives
@pytest.mark.parametrize("passives, farad", [("low", 0.583e-12), ("typical", 0.667e-12), ("high", 0.756e-12)])
def test_unit_capacitance_by_passives(passives, farad):
    assert KIT.mim_farad(18.1, 18.1, passives) == pytest.approx(farad, rel=0.005)


def test_unknown_passives_raise():
    with pytest.raises(KeyError, match="no MiM figures"):
        KIT.mim_farad(18.1, 18.1, "slow")


def test_crossing_resistance_meets_its_budget_by_hand():
    # Plan 3.1: at most 9.7 kOhm on the schematic at the slow crossing, code 15
    params = TreePumpParams()
    strongest = params.flying_farad(KIT, params.capacitor.full_code, "low")
    hand = output_resistance(path_resistances(SIZES, transfer_ohm_um(KIT, SIZING_CORNER)), strongest,
                             params.frequency)
    assert 4 / (4 * strongest * params.frequency) < hand < 9.7e3


# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

def test_unit_counts_of_the_bank():
    capacitor = TreePumpParams().capacitor
    assert (capacitor.main_units, capacitor.bank.lsb_units) == (14, 2)
    assert [capacitor.bank.weight(bit) for bit in range(4)] == [2, 4, 8, 16]
    assert 4 * capacitor.units(0) == 56 and 4 * capacitor.units(15) == 176


@pytest.mark.parametrize("code", [-1, 16])
def test_code_past_the_bank_raises(code):
    with pytest.raises(ValueError, match="outside 0 to 15"):
        TreePumpParams().capacitor.units(code)


@pytest.mark.parametrize("lsb", [0, -2, 1.5])
def test_bad_lsb_units_raise(lsb):
    with pytest.raises(ValueError, match="lsb_units"):
        TrimBankParams(lsb_units=lsb)

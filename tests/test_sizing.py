# ------------------------------------------------------------------------------
# tests.test_sizing
# Charge-transfer expression and switch sizing of the converter.
# ------------------------------------------------------------------------------

import math
from dataclasses import fields
from types import SimpleNamespace

import pytest

from meksc.blocks.sizing import (PATHS, SIZING_CORNER, SwitchSizes, cap_factor, device_width,
                                 output_resistance, path_budget, path_resistances, sizing_corners,
                                 switch_sizes, transfer_ohm_um, widest)
from meksc.blocks.tree_pump import SIZES, TreePumpParams, converter_params
from meksc.kits import get_kit
from meksc.primitives.params import FlyingCapParams, TrimBankParams

KIT       = get_kit("sky130", path="fallback")
FREQUENCY = 5e6                     # Hz
PERIOD    = 1 / FREQUENCY
EXCESS    = 0.02
FLYING    = TreePumpParams().flying_farad(KIT, TreePumpParams().capacitor.full_code)

ROLES   = ("s0", "s1", "s2", "up", "down")
DEVICES = ("s0", "s1", "s2", "up1", "down1", "up2", "down2")


LENGTHS = ("length", "high_n", "high_p")


def widths(sizes):
    return {field.name: getattr(sizes, field.name) for field in fields(sizes) if field.name not in LENGTHS}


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


# ------------------------------------------------------------------------------
# Sizing corners
# ------------------------------------------------------------------------------

def test_kit_without_sizing_corners_takes_the_slow_crossing():
    assert not hasattr(KIT, "sizing_corners")
    assert sizing_corners(KIT) == (SIZING_CORNER,)


def test_kit_with_sizing_corners_takes_its_own():
    assert sizing_corners(get_kit("sg13g2")) == ("ss_cold_bcs", "ss_hot_bcs")
    stub = SimpleNamespace(sizing_corners=["ss_hot_bcs", "ss_cold_bcs"])
    assert sizing_corners(stub) == ("ss_hot_bcs", "ss_cold_bcs")


# ------------------------------------------------------------------------------
# Weights of a path
# ------------------------------------------------------------------------------

# A stand-in kit whose charge path holds S0 at four times the ohm um of the
# pull-down. A transfer factor of one leaves the table as it is.
HAND_TABLE = {"s0": 4000.0, "down": 1000.0, "s1": 2000.0, "s2": 2000.0, "up": 1000.0}


def hand_kit(energy=None):
    kit = SimpleNamespace(min_width=0.1, switch_ohm_um={SIZING_CORNER: HAND_TABLE}, switch_transfer=1.0)
    if energy is not None:
        kit.gate_energy = energy
    return kit


def hand_widths(kit, weights):
    """Widths of the charge path by hand, each device taking the share of the
    path budget that its weight gives it."""
    budget = path_budget(FLYING, FREQUENCY, EXCESS)["charge"]
    total = sum(weights.values())
    return {device: device_width(kit, HAND_TABLE[role], budget * weights[device] / total)
            for device, role in (("s0", "s0"), ("down1", "down"))}


def test_without_gate_energy_each_role_weighs_by_the_root_of_its_ohm_um():
    kit = hand_kit()
    sizes = switch_sizes(kit, FLYING, FREQUENCY, EXCESS)

    # sqrt(4000) against sqrt(1000), so S0 is twice as wide as the pull-down
    hand = hand_widths(kit, {"s0": math.sqrt(4000), "down1": math.sqrt(1000)})
    assert (sizes.s0, sizes.down1) == pytest.approx((hand["s0"], hand["down1"]), abs=1e-12)
    assert sizes.down1 > 2 and sizes.s0 / sizes.down1 == pytest.approx(2, rel=5e-3)


# Gate energies of 1 and 4 give both devices the same weight of sqrt(4000),
# so each takes half the budget and S0 is four times as wide. The other way
# round S0 weighs four times the pull-down and both come out the same width.
@pytest.mark.parametrize("energy, ratio", [({"s0": 1.0, "down": 4.0}, 4.0), ({"s0": 4.0, "down": 1.0}, 1.0)],
                         ids=["pull_down_costly", "s0_costly"])
def test_gate_energy_weighs_by_the_root_of_ohm_um_times_energy(energy, ratio):
    kit = hand_kit(energy)
    sizes = switch_sizes(kit, FLYING, FREQUENCY, EXCESS)

    hand = hand_widths(kit, {"s0": math.sqrt(4000 * energy["s0"]), "down1": math.sqrt(1000 * energy["down"])})
    assert (sizes.s0, sizes.down1) == pytest.approx((hand["s0"], hand["down1"]), abs=1e-12)
    assert sizes.s0 / sizes.down1 == pytest.approx(ratio, rel=5e-3)

    # The deliver path holds neither role, and its roles without an energy
    # weigh one, as without the table
    plain = switch_sizes(hand_kit(), FLYING, FREQUENCY, EXCESS)
    for device in PATHS["deliver"]:
        assert sizes.width(device) == plain.width(device), device


def test_gate_energy_leaves_each_path_within_its_budget():
    kit = hand_kit({"s0": 1.0, "down": 4.0, "s1": 3.0, "s2": 0.5, "up": 2.0})
    sizes = switch_sizes(kit, FLYING, FREQUENCY, EXCESS)
    budget = path_budget(FLYING, FREQUENCY, EXCESS)
    found = path_resistances(sizes, transfer_ohm_um(kit, SIZING_CORNER))
    assert all(budget[path] * 0.99 < found[path] <= budget[path] * (1 + 1e-12) for path in budget)


def test_sg13g2_charge_path_follows_its_gate_energy():
    kit = get_kit("sg13g2")
    corner = "ss_cold_bcs"
    sizes = switch_sizes(kit, FLYING, FREQUENCY, EXCESS, length=0.13, corner=corner)
    table, energy = kit.switch_ohm_um[corner], kit.gate_energy
    hand = math.sqrt(table["s0"] / table["down"]) * math.sqrt(energy["down"] / energy["s0"])
    assert sizes.length == 0.13
    assert sizes.s0 / sizes.down1 == pytest.approx(hand, rel=5e-3)


# ------------------------------------------------------------------------------
# Widest of several sizings
# ------------------------------------------------------------------------------

FIRST  = SwitchSizes(s0=1.0, s1=5.0, s2=2.0, up1=7.0, down1=0.5, up2=3.0, down2=4.0, bulk=0.84, length=0.13,
                     high_n=0.45, high_p=0.4)
SECOND = SwitchSizes(s0=3.0, s1=2.0, s2=2.5, up1=1.0, down1=0.9, up2=3.0, down2=1.5, bulk=1.0, length=0.15)
WIDEST = {"s0": 3.0, "s1": 5.0, "s2": 2.5, "up1": 7.0, "down1": 0.9, "up2": 3.0, "down2": 4.0}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["first_second", "second_first"])
def test_widest_takes_each_largest_width_in_either_order(order):
    found = widest(list(order))
    assert {device: found.width(device) for device in WIDEST} == WIDEST

    # Well switches and lengths are those of the first
    first = order[0]
    assert (found.bulk, found.length, found.high_n, found.high_p) == \
        (first.bulk, first.length, first.high_n, first.high_p)


def test_widest_of_one_is_itself():
    assert widest([FIRST]) == FIRST


def test_widest_of_none_fails():
    with pytest.raises(IndexError):
        widest([])


def test_sg13g2_sizes_are_the_widest_of_its_corners():
    kit = get_kit("sg13g2")
    params = converter_params(kit)
    each = [switch_sizes(kit, params.flying_farad(kit, params.capacitor.full_code, kit.passives[corner]),
                         params.frequency, params.excess, length=params.length, corner=corner)
            for corner in kit.sizing_corners]
    resolved = params.resolved(kit).sizes
    assert widths(resolved) == widths(widest(each))
    assert (resolved.length, resolved.high_n, resolved.high_p) == (0.13, 0.45, 0.40)

    # Each corner sets at least one width, or the second corner sizes nothing
    for index, sizes in enumerate(each):
        assert any(resolved.width(device) == sizes.width(device) > each[1 - index].width(device)
                   for device in WIDEST), kit.sizing_corners[index]


# ------------------------------------------------------------------------------
# Lengths by device class
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_low_class_takes_the_length(kind):
    assert FIRST.length_of(kind, "low") == 0.13
    assert SECOND.length_of(kind, "low") == 0.15


@pytest.mark.parametrize("kind, length", [("nmos", 0.45), ("pmos", 0.4)])
def test_high_class_takes_its_own_length(kind, length):
    assert FIRST.length_of(kind, "high") == length


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_high_class_without_its_length_takes_the_length(kind):
    assert SECOND.length_of(kind, "high") == 0.15


@pytest.mark.parametrize("high_n, high_p, kind, length", [
    (0.45, None, "nmos", 0.45),
    (0.45, None, "pmos", 0.15),
    (None, 0.4,  "nmos", 0.15),
    (None, 0.4,  "pmos", 0.4),
])
def test_high_class_with_one_length_set(high_n, high_p, kind, length):
    sizes = SwitchSizes(s0=1, s1=1, s2=1, up1=1, down1=1, up2=1, down2=1, high_n=high_n, high_p=high_p)
    assert sizes.length_of(kind, "high") == length


@pytest.mark.parametrize("high_n, high_p, kind, voltage, length", [
    (None, None, "nmos", "low",  0.15),
    (None, None, "pmos", "low",  0.15),
    (None, None, "nmos", "high", 0.15),
    (None, None, "pmos", "high", 0.15),
    (0.45, None, "nmos", "low",  0.15),
    (0.45, None, "pmos", "low",  0.15),
    (0.45, None, "nmos", "high", 0.45),
    (0.45, None, "pmos", "high", 0.15),
    (None, 0.4,  "nmos", "low",  0.15),
    (None, 0.4,  "pmos", "low",  0.15),
    (None, 0.4,  "nmos", "high", 0.15),
    (None, 0.4,  "pmos", "high", 0.4),
    (0.45, 0.4,  "nmos", "low",  0.15),
    (0.45, 0.4,  "pmos", "low",  0.15),
    (0.45, 0.4,  "nmos", "high", 0.45),
    (0.45, 0.4,  "pmos", "high", 0.4),
])
def test_every_class_gives_its_length(high_n, high_p, kind, voltage, length):
    sizes = SwitchSizes(s0=1, s1=1, s2=1, up1=1, down1=1, up2=1, down2=1, high_n=high_n, high_p=high_p)
    assert sizes.length_of(kind, voltage) == length


@pytest.mark.parametrize("kind", ["NMOS", "nfet", "pmos ", "mim", "", None])
@pytest.mark.parametrize("voltage", ["low", "high"])
def test_misspelt_kind_fails(kind, voltage):
    with pytest.raises(ValueError, match="no device kind"):
        FIRST.length_of(kind, voltage)


@pytest.mark.parametrize("voltage", ["HIGH", "hv", "medium", "high ", "", None])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_misspelt_class_fails(kind, voltage):
    with pytest.raises(ValueError, match="no device class"):
        FIRST.length_of(kind, voltage)

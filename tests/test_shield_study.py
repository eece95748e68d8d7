# ------------------------------------------------------------------------------
# tests.test_shield_study
# Shield line of the SG13G2 flying units from the kit's stack.
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from meksc.blocks.tree_pump import converter_params
from meksc.kits import get_kit
from meksc.primitives.params import cells
from meksc.studies.shield import (EPSILON, ShieldError, agrees, area_farad, flying_units, main, read_stack,
                                  shield_power, sources, unit, unit_farad)

KIT       = get_kit("sg13g2")
CASES     = Path(__file__).resolve().parent / "cases"
EXTRACTED = CASES / "mim_6x6_sg13g2_capacitors.spice"
GROUND    = ("VSS", "untied_substrate")


def capacitors(path):
    """{(net, net): F} of the C lines of a netlist."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"[Cc]\w*", words[0]):
            if len(words) != 4:
                raise ValueError(f"{path}: unparsed line {line!r}")
            found[tuple(words[1:3])] = float(words[3])
    if not found:
        raise ValueError(f"{path}: no capacitor lines")
    return found


def without(tmp_path, pattern):
    """The kit's stack with the lines that match `pattern` taken out."""
    stack, _, _ = sources(KIT)
    kept = [line for line in stack.read_text().splitlines() if not re.search(pattern, line)]
    path = tmp_path / "stack.itf"
    path.write_text("\n".join(kept) + "\n")
    return path


# ------------------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------------------

def test_parallel_plate_by_hand():
    # Metal1 top to Metal5 bottom: 0.92 - 0.42 of ox1 and 1.03 of ox2 to ox4,
    # all of permittivity 4.1; the plate is 21 um of MiM and 0.6 um a side
    height = 0.92 - 0.42 + 3 * 1.03
    plate = (21.0 + 2 * 0.6) ** 2
    found = unit(KIT)
    assert found.height == pytest.approx(3.59, abs=1e-9)
    assert found.area_part == pytest.approx(plate * 4.1 * EPSILON / height, rel=1e-9)


def test_unit_adds_the_edge_term():
    found = unit(KIT)
    assert found.farad == pytest.approx(found.area_part + 4 * 22.2 * 29.935e-18, rel=1e-9)


@pytest.mark.parametrize("pattern, message", [(r"CONDUCTOR\s+Metal5\b", "no conductor Metal5"),
                                              (r"CONDUCTOR\s+Metal1\b", "no conductor Metal1"),
                                              (r"DIELECTRIC\s+ox3\b", "conductor Metal3 of 0.49 um lies in 0 um")])
def test_missing_layer_fails(tmp_path, pattern, message):
    with pytest.raises(ShieldError, match=message):
        unit_farad(KIT, stack=without(tmp_path, pattern))


def test_garbled_layer_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text("DIELECTRIC ox1 {THICKNESS=0.92}\n")
    with pytest.raises(ShieldError, match="without its thickness or permittivity"):
        read_stack(path)


def test_missing_stack_fails(tmp_path):
    with pytest.raises(ShieldError, match="No such file"):
        unit_farad(KIT, stack=tmp_path / "none.itf")


def test_missing_edge_term_fails(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text("variants ()\n defaultoverlap allm5 metal5 allm1 metal1 10.000\n")
    with pytest.raises(ShieldError, match="0 edge terms"):
        unit_farad(KIT, rules=path)


def test_layer_without_magic_type_fails():
    plate = KIT.roles["mim_bottom"]

    class Kit(type(KIT)):
        shield_sources = {**KIT.shield_sources, "types": {plate: KIT.shield_sources["types"][plate]}}

    with pytest.raises(ShieldError, match=f"no Magic type for {KIT.roles['shield']}, the shield layer"):
        unit_farad(Kit(path=KIT.path))


def test_shield_under_plate_fails():
    layers = read_stack(sources(KIT)[0])
    with pytest.raises(ShieldError, match="does not stand above"):
        area_farad(layers, "Metal5", "Metal1")


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nominal():
    return shield_power(KIT)


def test_converter_has_160_units():
    assert flying_units(KIT, converter_params(KIT)) == 160


def test_power_by_hand(nominal):
    assert nominal == pytest.approx(160 * unit_farad(KIT) * 0.6 ** 2 * 5e6, rel=1e-12)


def test_twice_the_units_twice_the_power(nominal):
    # 50 main units and the bank's 30 give 80 units a capacitor, twice 40
    params = converter_params(KIT)
    params = dataclasses.replace(params, capacitor=dataclasses.replace(params.capacitor, main_units=50))
    assert shield_power(KIT, params) == pytest.approx(2 * nominal, rel=1e-12)


@pytest.mark.parametrize("vin, frequency", [(0.0, 5e6), (0.6, -5e6)])
def test_no_swing_fails(vin, frequency):
    with pytest.raises(ShieldError, match="shield line at"):
        shield_power(KIT, vin=vin, frequency=frequency)


# ------------------------------------------------------------------------------
# Against the extracted array
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("estimate, extracted", [(2.0, 1.0), (1.0, 2.0)])
def test_factor_of_two_agrees(estimate, extracted):
    assert agrees(estimate, extracted) == estimate / extracted


@pytest.mark.parametrize("estimate, extracted", [(2.001, 1.0), (1.0, 2.001)])
def test_past_a_factor_of_two_fails(estimate, extracted):
    with pytest.raises(ShieldError, match="outside 1/2 to 2"):
        agrees(estimate, extracted)


def _per_unit(pairs):
    array = cells(KIT)["meksc_mim_6x6"]
    found = capacitors(EXTRACTED)
    return sum(found.get(pair, 0.0) + found.get(pair[::-1], 0.0) for pair in pairs) / array.units


def test_bottom_plate_against_extraction():
    # BOT to VSS and to the substrate, the shield line of the drawn 6 x 6
    per_unit = _per_unit([("BOT", net) for net in GROUND])
    assert per_unit == pytest.approx((233.25e-15 + 4.87459e-15) / 36, rel=1e-9)
    agrees(unit_farad(KIT), per_unit)


@pytest.mark.xfail(strict=True, reason="the 1,186 fF of wiring that the CI sign-off extracted for "
                   "meksc_mim_6x6 is 32.9 fF a unit against 7.64 fF, 4.3 times; 799 fF of it is VSS to "
                   "the substrate under the ring and shield, 109 fF BOT to TOP and 39 fF TOP to VSS, and "
                   "only the 238 fF from BOT to ground is the shield line")
def test_unit_against_all_wiring_of_the_array():
    pairs = [(first, second) for first, second in capacitors(EXTRACTED)]
    agrees(unit_farad(KIT), _per_unit(pairs))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_the_line(capsys):
    assert main(["--kit", "sg13g2"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^flying units\s+160$", printed, re.M)
    assert re.search(r"^shield line\s+\d+\.\d{3} uW$", printed, re.M)


def test_command_with_unknown_kit_fails(capsys):
    assert main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_kit_without_stack_data_fails():
    with pytest.raises(ShieldError, match="no stack data"):
        unit_farad(get_kit("sky130"))


# ------------------------------------------------------------------------------
# Pre-layout capacitance of the bottom plates
# ------------------------------------------------------------------------------

def test_bottom_plates_hold_every_unit_by_bit():
    from meksc.studies.shield import bottom_plates
    plates = bottom_plates(KIT, converter_params(KIT))
    assert sum(plates.values()) == 160
    for branch in ("xa", "xb"):
        for capacitor, bottom in (("xc1", "B1"), ("xc2", "B2")):
            assert plates[f"{branch}.{bottom}"] == 10
            assert [plates[f"{branch}.{capacitor}.xbank.plate{bit}"] for bit in range(4)] == [2, 4, 8, 16]


def test_prelayout_lines_sum_to_the_shield_of_160_units():
    from meksc.studies.shield import prelayout_lines, unit_farad
    lines = prelayout_lines(KIT)
    assert len(lines) == 20
    total = sum(float(line.split()[-1]) for line in lines)
    assert total == pytest.approx(160 * unit_farad(KIT), rel=1e-5)
    assert total == pytest.approx(1.2227e-12, rel=1e-3)


def test_prelayout_nodes_are_nets_of_the_built_schematic():
    from meksc.checks.netlist import flatten_with_parasitics, read_netlist
    from meksc.studies.shield import prelayout_lines
    netlist = Path(__file__).resolve().parents[1] / "build" / "sg13g2" / "spice" / "meksc_tree_pump.spice"
    devices, _ = flatten_with_parasitics(read_netlist(netlist), "meksc_tree_pump")
    nets = {net.lower() for device in devices for net in device.nets}
    for line in prelayout_lines(KIT):
        assert line.split()[1].removeprefix("xdut.") in nets, line


def test_kit_with_a_drawn_converter_writes_no_prelayout(tmp_path):
    from meksc.build import write_prelayout
    assert write_prelayout(get_kit("sky130"), tmp_path) is None
    path = write_prelayout(KIT, tmp_path)
    assert path.name == "prelayout.sp" and len(path.read_text().splitlines()) == 22

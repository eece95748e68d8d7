# ------------------------------------------------------------------------------
# tests.test_sizing_study
# Sizing arithmetic report of the SG13G2 switches.
# ------------------------------------------------------------------------------

import dataclasses
import math

import pytest

from meksc.blocks.tree_pump import converter_params
from meksc.kits import get_kit
from meksc.studies.sizing import DEVICES, SizingError, crossings, main, report

KIT = get_kit("sg13g2")


def table(lines, header):
    """Rows of the table whose header holds `header`, cells by the first one."""
    start = next(index for index, line in enumerate(lines) if line.startswith("|") and header in line)
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


def with_sizes(**widths):
    params = converter_params(KIT)
    return dataclasses.replace(params, sizes=dataclasses.replace(params.sizes, **widths))


@pytest.fixture(scope="module")
def nominal():
    return report(KIT)


# ------------------------------------------------------------------------------
# Against hand
# ------------------------------------------------------------------------------

def test_units_by_hand(nominal):
    # 10 main units and a bank of 2, 4, 8 and 16 units
    rows = table(nominal, "Quantity")
    assert rows["Units at code 0"] == ["10", "40"]
    assert rows["Units at code 15"] == [f"{10 + 2 + 4 + 8 + 16}", "160"]


def test_budget_and_slow_part_by_hand(nominal):
    # One capacitor at ss_hot_bcs, low passives: 40 units of 0.9 x 1.5 fF/um2
    # x 441 um2 and 40 aF/um x 84 um, 23.9484 pF. The excess of 0.26 gives a
    # time constant of 200 ns / (2 ln(2.26 / 0.26)) = 46.24 ns each half.
    capacitance = 40 * (0.9 * 1.5e-15 * 21 ** 2 + 40e-18 * 84)
    assert capacitance == pytest.approx(23.9484e-12, rel=1e-9)
    tau = 200e-9 / (2 * math.log(2.26 / 0.26))

    row = table(nominal, "Charge (kOhm)")["ss_hot_bcs"]
    assert float(row[0]) == pytest.approx(capacitance * 1e12, abs=0.005)
    assert float(row[1]) == pytest.approx(tau / capacitance / 1e3, abs=0.0005)
    assert float(row[1]) == pytest.approx(1.931, abs=0.0005)
    assert float(row[2]) == pytest.approx(2 * tau / capacitance / 1e3, abs=0.0005)

    # 4 / (C f) of the four capacitors at 5 MHz
    row = table(nominal, "Passives")["ss_hot_bcs"]
    assert float(row[2]) == pytest.approx(4 / (4 * capacitance * 5e6) / 1e3, abs=0.0005)
    assert float(row[2]) == pytest.approx(8.351, abs=0.0005)
    assert float(row[4]) == pytest.approx(1.79 - 20e-6 * float(row[3]) * 1e3, abs=0.0005)


def test_s0_width_by_hand(nominal):
    # At ss_hot_bcs S0 takes 4099 x 1.4 ohm um and 9.73 fJ/um, DOWN1 765 x 1.4
    # and 2.43; the charge path of 1931 ohm is shared by the root of their
    # products, and the width is rounded up to 0.01 um
    s0, down = 4099 * 1.4, 765 * 1.4
    share = math.sqrt(s0 * 9.73) / (math.sqrt(s0 * 9.73) + math.sqrt(down * 2.43))
    budget = 200e-9 / (2 * math.log(2.26 / 0.26)) / 23.9484e-12
    width = math.ceil(100 * s0 / (budget * share)) / 100
    assert width == 3.62
    assert table(nominal, "Charge (kOhm)")["ss_hot_bcs"][4] == "3.62"


# ------------------------------------------------------------------------------
# Widest of the sizing corners
# ------------------------------------------------------------------------------

def _widths(lines):
    rows = table(lines, "Charge (kOhm)")
    return {name: [float(value) for value in cells[-len(DEVICES):]] for name, cells in rows.items()}


def test_named_sizes_are_the_widest(nominal):
    rows = _widths(nominal)
    cold, hot, named = rows["ss_cold_bcs"], rows["ss_hot_bcs"], rows["named sizes"]
    assert named == [max(pair) for pair in zip(cold, hot)]

    # UP1 and UP2 are set cold, the HV switches and pull-downs hot
    assert [DEVICES[index] for index, pair in enumerate(zip(cold, hot)) if pair[0] > pair[1]] == ["up1", "up2"]
    assert all(pair[1] > pair[0] for device, pair in zip(DEVICES, zip(cold, hot)) if device not in ("up1", "up2"))


def test_corner_order_leaves_the_widths():
    class Kit(type(KIT)):
        sizing_corners = tuple(reversed(KIT.sizing_corners))

    lines = report(Kit(path=KIT.path))
    rows = _widths(lines)
    assert list(rows) == ["ss_hot_bcs", "ss_cold_bcs", "named sizes"]
    assert rows == _widths(report(KIT))
    assert crossings(Kit(path=KIT.path))[:2] == ["ss_hot_bcs", "ss_cold_bcs"]


@pytest.mark.parametrize("device, width", [("s0", 3.61), ("s0", 3.63), ("up1", 10.46), ("up1", 10.48)])
def test_named_sizes_off_the_sizing_fail(device, width):
    with pytest.raises(SizingError, match="named sizes differ"):
        report(KIT, with_sizes(**{device: width}))


def test_crossings_need_passives():
    # ss_hot and ff_cold have switch figures but no sign-off passives
    assert crossings(KIT) == ["ss_cold_bcs", "ss_hot_bcs", "tt", "ss_cold", "ff_hot", "ff_cold_wcs",
                              "ff_hot_wcs"]


# ------------------------------------------------------------------------------
# Missing and garbled kit figures
# ------------------------------------------------------------------------------

def test_sizing_corner_without_passives_fails():
    class Kit(type(KIT)):
        passives = {name: value for name, value in KIT.passives.items() if name != "ss_hot_bcs"}

    with pytest.raises(KeyError, match="ss_hot_bcs"):
        report(Kit(path=KIT.path))


def test_switch_table_without_a_role_fails():
    class Kit(type(KIT)):
        switch_ohm_um = {**KIT.switch_ohm_um,
                         "tt": {role: value for role, value in KIT.switch_ohm_um["tt"].items() if role != "up"}}

    with pytest.raises(KeyError, match="up"):
        report(Kit(path=KIT.path))


def test_unknown_passives_fail():
    class Kit(type(KIT)):
        passives = {**KIT.passives, "tt": "nominal"}

    with pytest.raises(KeyError, match="no MiM figures for passives 'nominal'"):
        report(Kit(path=KIT.path))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_design_meets_its_target_and_window(nominal):
    rows = table(nominal, "Passives")
    for corner in KIT.sizing_corners:
        assert float(rows[corner][1]) < 10.7
    assert all(float(cells[4]) < 1.55 for cells in rows.values())


def test_table_rows_align_with_their_header(nominal):
    bars = None
    for line in nominal:
        if not line.startswith("|"):
            bars = None
            continue
        found = [index for index, letter in enumerate(line) if letter == "|"]
        bars = bars or found
        assert found == bars, line


def test_command_writes_the_document(tmp_path):
    out = tmp_path / "sizing.md"
    assert main(["--kit", "sg13g2", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[:2] == ["<!-- Generated by meksc.studies.sizing --kit sg13g2. -->", "# SG13G2 converter sizing"]
    assert [line for line in lines if line.startswith("## ")] == ["## 1 Units and bank", "## 2 Switches",
                                                                   "## 3 Output resistance"]


def test_command_with_unknown_kit_errs(capsys):
    assert main(["--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().out


def test_command_with_sizes_off_errs(monkeypatch, capsys):
    monkeypatch.setattr("meksc.studies.sizing.converter_params", lambda kit: with_sizes(s0=3.61))
    assert main(["--kit", "sg13g2"]) == 2
    assert "sizing: error: kit sg13g2: the named sizes differ" in capsys.readouterr().out

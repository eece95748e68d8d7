# ------------------------------------------------------------------------------
# tests.test_efficiency_gate
# Efficiency gate of the SG13G2 schematic, shield line added.
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from meksc.kits import get_kit
from meksc.studies.efficiency import Corner, GateError, corner, gate, main, read_trim, report

KIT    = get_kit("sg13g2")
LOAD   = 20e-6      # A
SHIELD = 3e-6       # W, a round stand-in for the shield line


def figures(vout, iin, idd, eta=None):
    """Trim figures of one point, the bench's efficiency made from its currents
    unless given."""
    if eta is None:
        eta = 100 * vout * LOAD / (0.6 * iin * 1e-6 + 1.2 * idd * 1e-6)
    return {"vout_20u": vout, "iin_20u_ua": iin, "idd_20u_ua": idd, "eta_20u_pct": eta}


def log(found):
    lines = ["code = 9", "vout_nl = 1.78124"] + [f"{name} = {value:.6g}" for name, value in found.items()]
    return "\n".join(lines + ["search_points = 4", "point: code 9 at 20 uA, 1.50012 V after 5 blocks"]) + "\n"


def run_folder(tmp_path, corners, header="* header\n.include build/sg13g2/supplies.sp\n"):
    """A sign-off run folder with a trim log of text and a header at each
    named corner."""
    for name, text in corners.items():
        folder = tmp_path / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
        if header is not None:
            (folder / "header.spice").write_text(header)
    return tmp_path


def stand_in(name, gated, limit):
    return Corner(name, gated * 45e-6 / (100 * LOAD), 60e-6, 5e-6, 0.0, 3e-6, 1.2, limit)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# 60 uA from 0.6 V, 5 uA from 1.2 V and 3 uW of shield line take 45 uW, so
# VOUT sets the efficiency with the shield on its own
@pytest.mark.parametrize("name, vout, met", [("tt",     1.5075,   True),
                                             ("tt",     1.507275, False),
                                             ("ff_hot", 1.4175,   True),
                                             ("ff_hot", 1.417275, False)])
def test_limit_of_each_corner(name, vout, met):
    found = corner(KIT, name, figures(vout, 60.0, 5.0), SHIELD)
    assert found.limit == {"tt": 67.0, "ff_hot": 63.0}[name]
    assert found.gated == pytest.approx(found.limit - (0 if met else 0.01), abs=1e-9)
    assert found.met is met

    # Currents given in A read the limit itself, where uA times 1e-6 lands a
    # few parts in 1e16 over it
    exact = dataclasses.replace(found, iin=60e-6, idd=5e-6)
    assert (exact.gated == found.limit) is met
    assert exact.met is met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_corner_short_fails_the_gate(order):
    values = [67.87, 59.76]
    corners = [stand_in("tt", values[order[0]], 67.0), stand_in("ff_hot", values[order[1]], 63.0)]
    lines = report(corners)
    assert lines[-1] == "gate: not met"
    short = "tt" if order == (1, 0) else "ff_hot"
    assert [line.split(":")[0] for line in lines if line.endswith("not met")] == [f"gate {short}", "gate"]


def test_both_corners_met_pass():
    assert report([stand_in("tt", 67.87, 67.0), stand_in("ff_hot", 64.0, 63.0)])[-1] == "gate: met"


def test_corner_without_a_gate_fails():
    with pytest.raises(GateError, match="no efficiency gate at ss_cold"):
        corner(KIT, "ss_cold", figures(1.5, 60.0, 5.0), SHIELD)


# ------------------------------------------------------------------------------
# Bench against its currents
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_bench_within_its_rounding_agrees(offset):
    eta = figures(1.5, 60.0, 5.0)["eta_20u_pct"] + offset
    corner(KIT, "tt", figures(1.5, 60.0, 5.0, eta), SHIELD)


@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_bench_off_its_currents_fails(offset):
    eta = figures(1.5, 60.0, 5.0)["eta_20u_pct"] + offset
    with pytest.raises(GateError, match="the bench printed"):
        corner(KIT, "tt", figures(1.5, 60.0, 5.0, eta), SHIELD)


@pytest.mark.parametrize("vout, iin, idd", [(1.5, 0.0, 5.0), (1.5, -60.0, 5.0), (1.5, 60.0, -0.1),
                                            (-1.5, 60.0, 5.0)])
def test_figures_of_no_running_converter_fail(vout, iin, idd):
    with pytest.raises(GateError, match="not the figures of a running converter"):
        corner(KIT, "tt", figures(vout, iin, idd, eta=0.0), SHIELD)


# ------------------------------------------------------------------------------
# Against hand
# ------------------------------------------------------------------------------

def test_efficiency_by_hand():
    # 0.6 V x 62 uA + 1.2 V x 5 uA = 37.2 + 6.0 = 43.2 uW drawn, 45.4 uW with
    # 2.2 uW of shield line, for 1.5 V x 20 uA = 30 uW out
    found = corner(KIT, "tt", figures(1.5, 62.0, 5.0), 2.2e-6)
    assert found.schematic == pytest.approx(100 * 30 / 43.2, abs=1e-3)
    assert found.gated == pytest.approx(100 * 30 / 45.4, abs=1e-3)
    assert found.gated == pytest.approx(66.079, abs=1e-3)


def test_gate_takes_the_shield_line_by_hand(tmp_path):
    # 160 units of 7.642 fF each swing by 0.6 V at 5 MHz
    text = log(figures(1.5, 60.0, 5.0))
    found = gate(KIT, run_folder(tmp_path, {"tt": text, "ff_hot": text}))
    assert [item.name for item in found] == ["tt", "ff_hot"]
    for item in found:
        assert item.shield == pytest.approx(160 * 7.642e-15 * 0.6 ** 2 * 5e6, rel=1e-3)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(GateError, match="no trim bench log"):
        read_trim(tmp_path / "command.log")


@pytest.mark.parametrize("text, message", [
    ("vout_20u = 1.5\niin_20u_ua = 6O.0\nidd_20u_ua = 5\neta_20u_pct = 71.4286\n", "not a number"),
    ("vout_20u = 1.5\niin_20u_ua = 60\niin_20u_ua = 60\nidd_20u_ua = 5\neta_20u_pct = 71.4286\n",
     "printed twice"),
    ("trim: ngspice complained on search.sp: ['simulation aborted']\n", "no figure vout_20u"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(GateError, match=message):
        read_trim(path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_passes_a_met_gate(tmp_path, capsys):
    text = log(figures(1.5, 60.0, 5.0))
    assert main([str(run_folder(tmp_path, {"tt": text, "ff_hot": text}))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "gate: met"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_command_fails_a_short_corner(tmp_path, capsys, order):
    # 67.87 % and 59.76 % with the shield line
    texts = [log(figures(1.5, 60.0, 5.0)), log(figures(1.5, 70.0, 5.0))]
    run = run_folder(tmp_path, {"tt": texts[order[0]], "ff_hot": texts[order[1]]})
    assert main([str(run)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "gate: not met"


def test_command_without_a_corner_log_errs(tmp_path, capsys):
    run = run_folder(tmp_path, {"tt": log(figures(1.5, 60.0, 5.0))})
    assert main([str(run)]) == 2
    assert "ff_hot/command.log: no trim bench log" in capsys.readouterr().out


def test_command_with_unknown_kit_errs(tmp_path, capsys):
    assert main([str(tmp_path), "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().out


@pytest.mark.parametrize("vout, iin, eta", [
    ("1.5", "nan", "71.4286"),
    ("inf", "60", "inf"),
])
def test_command_never_passes_figures_not_finite(tmp_path, vout, iin, eta):
    text = f"vout_20u = {vout}\niin_20u_ua = {iin}\nidd_20u_ua = 5\neta_20u_pct = {eta}\n"
    assert main([str(run_folder(tmp_path, {"tt": text, "ff_hot": text}))]) != 0


# ------------------------------------------------------------------------------
# Shield capacitance in the bench
# ------------------------------------------------------------------------------

SHIELDED = "* header\n.include build/sg13g2/supplies.sp\n.include build/sg13g2/prelayout.sp\n"


def trim_text(vout, iin, idd):
    eta = 100 * vout * 20e-6 / (0.6 * iin * 1e-6 + 1.2 * idd * 1e-6)
    return f"vout_20u = {vout}\niin_20u_ua = {iin}\nidd_20u_ua = {idd}\neta_20u_pct = {eta:.6f}\n"


def test_shield_in_the_bench_is_not_added_again(tmp_path):
    # 1.5 V at 20 uA against 0.6 V x 63.668 uA and 1.2 V x 5 uA is 30 uW of
    # 44.2008 uW, 67.872 percent, with the shield's 3.668 uA already in IIN
    text = trim_text(1.5, 63.668, 5.0)
    corners = gate(get_kit("sg13g2"), run_folder(tmp_path, {"tt": text, "ff_hot": text}, SHIELDED))
    assert all(found.in_bench for found in corners)
    assert corners[0].gated == pytest.approx(67.872, abs=1e-3)
    assert corners[0].gated == pytest.approx(corners[0].schematic, rel=1e-12)
    assert "in the bench" in report(corners)[0]


def test_shield_added_where_the_bench_had_none(tmp_path):
    text = trim_text(1.5, 60.0, 5.0)
    corners = gate(get_kit("sg13g2"), run_folder(tmp_path, {"tt": text, "ff_hot": text}))
    assert not any(found.in_bench for found in corners)
    assert corners[0].gated < corners[0].schematic - 3


def test_run_without_its_header_fails(tmp_path):
    text = trim_text(1.5, 60.0, 5.0)
    with pytest.raises(GateError, match="no header of the trim run"):
        gate(get_kit("sg13g2"), run_folder(tmp_path, {"tt": text, "ff_hot": text}, header=None))

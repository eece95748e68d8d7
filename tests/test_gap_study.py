# ------------------------------------------------------------------------------
# tests.test_gap_study
# Gap study and the schematic gap at ff_hot under mismatch.
# ------------------------------------------------------------------------------

import os

import pytest

from meksc.studies.corners import CornerError, corner, header
from meksc.studies.gap import CELLS, GapError, gap, gaps, least

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "tree_pump_sky130_ci.toml")
ROW    = 1.0            # ns, nonoverlap_gap
TYPICAL = (2.5, 4.0)    # ns, the chain's sizing at tt (plan 3.7)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_gap_in_either_order(order):
    points = [(("tt", 0), 3.1), (("ff_hot", 2), 1.2), (("ss_cold", 0), 3.6)]
    found = dict(points[index] for index in order)
    assert least(found) == ("ff_hot", 2)


def test_no_gap_fails():
    with pytest.raises(GapError, match="no gap"):
        least({})


def test_bench_that_prints_no_gap_fails(tmp_path):
    body = tmp_path / "silent.sp"
    body.write_text("* prints nothing\nvone one 0 1\nrone one 0 1k\n.control\nop\necho done\n.endc\n.end\n")
    with pytest.raises(GapError, match="no figure gap_ns"):
        gap(CONFIG, "tt", 0, tmp_path, cells=CELLS, body=body)


def test_missing_cells_fail(tmp_path):
    with pytest.raises(GapError, match="no such netlist"):
        gap(CONFIG, "tt", 0, tmp_path, cells=[tmp_path / "none.spice"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(GapError, match="no corner nokit_hot"):
        gap(CONFIG, "nokit_hot", 0, tmp_path)


def test_header_draws_mismatch_only_for_a_sample():
    typical = corner(CONFIG, "ff_hot")
    assert ".param MC_MM_SWITCH=0" in header(typical) and ".option seed=1 klu" in header(typical)
    assert ".param MC_MM_SWITCH=1" in header(typical, 3) and ".option seed=3 klu" in header(typical, 3)
    with pytest.raises(CornerError, match="whole number"):
        header(typical, -1)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def test_schematic_gap_holds_at_ff_hot_under_mismatch(tmp_path):
    found = gaps(CONFIG, ["ff_hot"], range(1, 4), tmp_path, jobs=2)
    assert len(found) == 4
    assert all(value >= ROW for value in found.values()), found


def test_delay_chain_is_sized_for_about_3_ns_at_tt(tmp_path):
    value = gap(CONFIG, "tt", 0, tmp_path)
    assert TYPICAL[0] <= value <= TYPICAL[1]

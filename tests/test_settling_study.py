# ------------------------------------------------------------------------------
# tests.test_settling_study
# Search against the walk, and points run on.
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from meksc.studies import settling
from meksc.studies.settling import SettlingError, judge_long, judge_walk, parse

CASES = Path(__file__).parent / "cases"


def walk_rows(search_code, step=0.009, base=1.47):
    lines = [f"walk code={code} vout_20u={base + step * code:.6f} blocks=3" for code in range(16)]
    lines.append(f"search code={search_code} vout_20u={base + step * search_code:.6f} points=2")
    return parse("\n".join(lines))


def long_rows(*moved_mv):
    return parse("\n".join(f"long code={3 + index} load_ua=20 blocks=4 figure=1.5 later={1.5 + moved * 1e-3:.6f} "
                           f"moved_mv={moved:.3f}" for index, moved in enumerate(moved_mv)))


# ------------------------------------------------------------------------------
# Committed runs
# ------------------------------------------------------------------------------

def test_committed_walk_agrees_with_the_search():
    rows = parse((CASES / "study_walk_tt.txt").read_text())
    assert "search code" in judge_walk(rows)


def test_committed_points_moved_less_than_1_mV_when_run_on():
    rows = parse((CASES / "study_long_tt.txt").read_text())
    assert judge_long(rows).startswith(f"{len([kind for kind, _ in rows if kind == 'long'])} points")


def test_judge_command_on_the_committed_runs(capsys):
    cases = [str(CASES / "study_walk_tt.txt"), str(CASES / "study_long_tt.txt")]
    assert settling.main(["judge", "--case", *cases]) == 0
    assert capsys.readouterr().out.count("settling: pass") == 2


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

def test_same_code_passes():
    # 1.47 + 3 x 9 mV = 1.497 V is the nearest to 1.50 V
    assert "search code 3" in judge_walk(walk_rows(3))


def test_neighbour_within_one_step_passes():
    assert judge_walk(walk_rows(4, step=0.009))


def test_neighbour_just_past_one_step_fails():
    with pytest.raises(SettlingError, match="over one step"):
        judge_walk(walk_rows(4, step=0.0091))


@pytest.mark.parametrize("search_code", [1, 5])
def test_two_steps_off_fails_either_side(search_code):
    with pytest.raises(SettlingError, match="over one step"):
        judge_walk(walk_rows(search_code))


def test_walk_missing_a_code_fails():
    rows = [row for row in walk_rows(3) if not (row[0] == "walk" and row[1]["code"] == 9)]
    with pytest.raises(SettlingError, match="no code 9"):
        judge_walk(rows)


def test_walk_without_its_search_fails():
    with pytest.raises(SettlingError, match="0 search rows"):
        judge_walk([row for row in walk_rows(3) if row[0] != "search"])


# ------------------------------------------------------------------------------
# Points run on
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("moved", [(0.999,), (-0.999,), (0.2, -0.999), (-0.999, 0.2)])
def test_moves_just_under_1_mV_pass(moved):
    assert judge_long(long_rows(*moved))


@pytest.mark.parametrize("moved", [(1.001,), (-1.001,), (0.2, -1.001), (-1.001, 0.2)])
def test_moves_just_over_1_mV_fail_in_either_order(moved):
    with pytest.raises(SettlingError, match="over 1 mV"):
        judge_long(long_rows(*moved))


def test_no_point_run_on_fails():
    with pytest.raises(SettlingError, match="no point was run on"):
        judge_long(walk_rows(3))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    ("walk code=3 vout_20u=1.5.0", "not a number"),
    ("walk code=3 and more", "unreadable line"),
    ("# only a comment\n", "no rows"),
])
def test_garbled_case_fails(text, words):
    with pytest.raises(SettlingError, match=words):
        parse(text)


def test_judge_command_fails_on_a_missing_case(tmp_path, capsys):
    assert settling.main(["judge", "--case", str(tmp_path / "absent.txt")]) == 1
    assert "settling: fail" in capsys.readouterr().err


def test_judge_command_without_a_case_fails():
    assert settling.main(["judge"]) == 2

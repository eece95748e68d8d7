# ------------------------------------------------------------------------------
# tests.test_spice
# Notices that a strict ngspice run passes over.
# ------------------------------------------------------------------------------

import os

import pytest

from meksc.spice import SINGULAR, TROUBLE, RunError, Session, _troubled, figures, retried, run

SINGULAR_LINE = "Warning: singular matrix:  check node n.xdut.xb.xs0.nsg13_hv_nmos#SI"


# A stand-in ngspice that prints its deck and exits 0, so that each case
# reaches the same reading of the output as a real run
@pytest.fixture
def printing_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$2"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")

    def printed(text):
        deck = tmp_path / "printed.sp"
        deck.write_text(text)
        return run(deck, 30)
    return printed


# ------------------------------------------------------------------------------
# Singular matrix notice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    SINGULAR_LINE,
    "Warning: singular matrix: check node n.xdut.xa.xs0.nsg13_hv_nmos#SI",
    "  " + SINGULAR_LINE + "  ",
], ids=["two_spaces", "one_space", "padded"])
def test_singular_notice_is_passed_over(line, printing_ngspice):
    assert TROUBLE.search(line) and SINGULAR.match(line.strip())
    assert _troubled([line]) == []
    output = printing_ngspice(f"gap_ns = 1.5\n{line}\n")
    assert figures(output, ["gap_ns"]) == {"gap_ns": 1.5}


@pytest.mark.parametrize("line", [
    SINGULAR_LINE + " again",
    "Warning: singular matrix:  check node",
    "Warning: singular matrix:  check node n.xdut.xb.xs0 n.xdut.xb.xs1",
    "Warning: singular matrix  check node n.xdut.xb.xs0.nsg13_hv_nmos#SI",
    "Error: singular matrix:  check node n.xdut.xb.xs0.nsg13_hv_nmos#SI",
    "Note " + SINGULAR_LINE,
    "Warning: timestep too small; time = 1e-07, timestep = 1.25e-20: trouble with node xdut.xphases.first",
    "Error: measure  rise_on_ph1  when(WHEN) : out of interval",
], ids=["trailing_word", "no_node", "two_nodes", "no_colon", "error", "leading_word", "other_warning",
        "error_line"])
def test_line_past_the_notice_fails(line, printing_ngspice):
    assert not SINGULAR.match(line.strip())
    assert _troubled([line]) == [line.strip()]
    with pytest.raises(RunError, match="ngspice complained"):
        printing_ngspice(f"gap_ns = 1.5\n{SINGULAR_LINE}\n{line}\n")


# ------------------------------------------------------------------------------
# Transient that gives up
# ------------------------------------------------------------------------------

TOO_SMALL = ('doAnalyses: TRAN:  Timestep too small; time = 8.05e-07, timestep = 6.25e-21: '
             'trouble with node "xdut.xphases.first"')
ABORTED   = "simulation aborted"


# A stand-in ngspice that answers each echo command of a session with its
# text, so that a session reads what a real one would print. In batch mode
# it prints its deck like the one above.
@pytest.fixture
def echoing_session(tmp_path, monkeypatch):
    folder = tmp_path / "session_bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\n'
                       'if [ "$1" = "-b" ]; then cat "$2"; exit 0; fi\n'
                       'while IFS= read -r line; do\n'
                       '    case "$line" in\n'
                       '        "echo "*) printf "%s\\n" "${line#echo }" ;;\n'
                       '        quit) exit 0 ;;\n'
                       '    esac\n'
                       'done\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    deck = tmp_path / "session.sp"
    deck.write_text("* session\n.end\n")
    with Session(deck, 30, tmp_path / "session.log") as session:
        yield session


@pytest.mark.parametrize("lines", [[TOO_SMALL, ABORTED], [TOO_SMALL], [ABORTED], ["  Simulation Aborted  "]],
                         ids=["both", "too_small", "aborted", "padded_capitals"])
def test_transient_that_gave_up_fails_a_run(lines, printing_ngspice):
    assert _troubled(lines) == [line.strip() for line in lines]

    # The measure before the stop still prints, from the points up to it
    with pytest.raises(RunError, match="ngspice complained"):
        printing_ngspice("gap_ns = 1.5\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("line", [TOO_SMALL, ABORTED], ids=["too_small", "aborted"])
def test_transient_that_gave_up_fails_a_session_command(line, echoing_session):
    assert echoing_session.command("echo gap_ns = 1.5") == ["gap_ns = 1.5"]
    with pytest.raises(RunError, match="ngspice complained"):
        echoing_session.figures(f"echo gap_ns = 1.5\necho {line}", ["gap_ns"])


@pytest.mark.parametrize("line", ["timestep = 5e-09", "smallest timestep = 6.25e-21", "simulation = 8e-06"],
                         ids=["figure", "prose", "simulation"])
def test_other_timestep_lines_pass(line, printing_ngspice, echoing_session):
    assert _troubled([line]) == []
    assert figures(printing_ngspice(f"gap_ns = 1.5\n{line}\n"), ["gap_ns"]) == {"gap_ns": 1.5}
    assert echoing_session.figures(f"echo gap_ns = 1.5\necho {line}", ["gap_ns"]) == {"gap_ns": 1.5}


# ------------------------------------------------------------------------------
# Retries after a step too small
# ------------------------------------------------------------------------------

RETRIES = ("trtol=1", "trtol=1 maxord=1")


def attempts(*outcomes):
    """An attempt that raises or returns each outcome in turn, and the
    options it was called with."""
    called = []

    def attempt(options, index):
        called.append((options, index))
        outcome = outcomes[index]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return attempt, called


def test_first_run_that_passes_is_not_run_again():
    attempt, called = attempts("first")
    assert retried(attempt, RETRIES) == ("first", [])
    assert called == [("", 0)]


def test_run_that_stopped_runs_again_with_the_next_options():
    attempt, called = attempts(RunError(TOO_SMALL), RunError(TOO_SMALL), "third")
    found, notes = retried(attempt, RETRIES)
    assert found == "third"
    assert called == [("", 0), ("trtol=1", 1), ("trtol=1 maxord=1", 2)]
    assert notes == [
        "run 1 ended early at 8.05e-07 s on node xdut.xphases.first and ran again with .option trtol=1",
        "run 2 ended early at 8.05e-07 s on node xdut.xphases.first and ran again with .option trtol=1 maxord=1"]
    assert not any(TROUBLE.search(note) or "too small" in note for note in notes)


def test_last_run_that_stopped_raises():
    attempt, called = attempts(*(RunError(TOO_SMALL),) * 3)
    with pytest.raises(RunError, match="Timestep too small"):
        retried(attempt, RETRIES)
    assert len(called) == 3


def test_other_error_is_not_run_again():
    attempt, called = attempts(RunError("ngspice complained: Error: measure out of interval"), "second")
    with pytest.raises(RunError, match="out of interval"):
        retried(attempt, RETRIES)
    assert called == [("", 0)]


def test_error_outside_the_given_kinds_passes_through():
    attempt, called = attempts(KeyError("timestep too small"), "second")
    with pytest.raises(KeyError):
        retried(attempt, RETRIES, (RunError,))
    assert called == [("", 0)]


def test_kit_without_retries_runs_once():
    attempt, called = attempts(RunError(TOO_SMALL), "second")
    with pytest.raises(RunError):
        retried(attempt, ())
    assert called == [("", 0)]


# A stand-in ngspice that prints a step too small and a later error, and fails
def test_failed_run_names_its_step_first(tmp_path, monkeypatch):
    folder = tmp_path / "failing_bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f'#!/bin/sh\necho \'{TOO_SMALL}\'\necho "Error: RHS invalid" >&2\nexit 1\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    deck = tmp_path / "failing.sp"
    deck.write_text("* failing\n.end\n")
    with pytest.raises(RunError) as caught:
        run(deck, 30)
    assert "Timestep too small" in str(caught.value) and "RHS invalid" in str(caught.value)
    assert retried(lambda options, index: index if index else run(deck, 30), RETRIES[:1])[0] == 1

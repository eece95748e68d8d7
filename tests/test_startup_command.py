# ------------------------------------------------------------------------------
# tests.test_startup_command
# Start-up command deck, retries and failures.
# ------------------------------------------------------------------------------

import os

import pytest

from meksc import startup
from meksc.kits import get_kit
from meksc.startup import StartupError, deck, main, start, start_retried

BODY = "* start-up body\n.param code = 0\n.control\ntran 5n 20u uic\n.endc\n.end\n"

TOO_SMALL = ('doAnalyses: TRAN:  Timestep too small; time = 5.1041e-06, timestep = 6.25e-21: '
             'trouble with node "xdut.xphases.clock"')


def files(tmp_path, body=BODY):
    paths = {name: tmp_path / name for name in ("startup.sp", "header.spice", "cells.spice")}
    paths["startup.sp"].write_text(body)
    paths["header.spice"].write_text("* header\n.param vdd = 0.6\n")
    paths["cells.spice"].write_text("* cells\n")
    return paths


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_puts_header_cells_and_options_after_the_title(tmp_path):
    paths = files(tmp_path)
    lines = deck(paths["startup.sp"], paths["header.spice"], paths["cells.spice"], "trtol=1").splitlines()
    assert lines[:4] == ["* start-up body", f".include {paths['header.spice']}",
                         f".include {paths['cells.spice']}", ".option trtol=1"]
    assert lines[-1] == ".end"


def test_deck_without_options_has_no_option_line(tmp_path):
    paths = files(tmp_path)
    assert ".option" not in deck(paths["startup.sp"], paths["header.spice"], paths["cells.spice"])


def test_body_without_end_fails(tmp_path):
    paths = files(tmp_path, body="* start-up body\n.param code = 0\n")
    with pytest.raises(StartupError, match="does not end in .end"):
        deck(paths["startup.sp"], paths["header.spice"], paths["cells.spice"])


def test_missing_input_fails(tmp_path):
    paths = files(tmp_path)
    paths["cells.spice"].unlink()
    with pytest.raises(StartupError, match="no such file"):
        start(paths["startup.sp"], paths["header.spice"], paths["cells.spice"], tmp_path / "run",
              get_kit("sg13g2"))


# ------------------------------------------------------------------------------
# Retries
# ------------------------------------------------------------------------------

def test_run_that_stopped_runs_again_in_a_folder_of_its_own(tmp_path, monkeypatch):
    called = []

    def stand_in(body, header, netlist, folder, kit, timeout, options):
        called.append((folder, options))
        if not options:
            raise StartupError(f"ngspice failed on run.sp: {TOO_SMALL}")
        return {"vout_end": 1.78, "t90_us": 8.7}, None

    monkeypatch.setattr(startup, "start", stand_in)
    paths = files(tmp_path)
    ((found, _), index), notes = start_retried(paths["startup.sp"], paths["header.spice"], paths["cells.spice"],
                                               tmp_path / "run", get_kit("sg13g2"))
    assert found["vout_end"] == 1.78 and index == 1
    assert called == [(tmp_path / "run", ""), (tmp_path / "run" / "retry1", "reltol=8e-4")]
    assert notes == ["run 1 ended early at 5.1041e-06 s on node xdut.xphases.clock and ran again with "
                     ".option reltol=8e-4"]


def test_kit_without_retries_fails_on_the_first_stop(tmp_path, monkeypatch):
    def stand_in(*arguments):
        raise StartupError(f"ngspice failed on run.sp: {TOO_SMALL}")

    monkeypatch.setattr(startup, "start", stand_in)
    paths = files(tmp_path)
    with pytest.raises(StartupError, match="Timestep too small"):
        start_retried(paths["startup.sp"], paths["header.spice"], paths["cells.spice"], tmp_path / "run",
                      get_kit("sky130"))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([str(files(tmp_path)["startup.sp"]), "--kit", "sg13g2"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_of_unknown_kit_fails(tmp_path, capsys):
    assert main([str(files(tmp_path)["startup.sp"]), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_command_with_garbled_run_fails(tmp_path, monkeypatch, capsys):
    # A stand-in ngspice whose output lacks t90_us
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\necho "vout_end = 1.78"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    paths = files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(paths["header.spice"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(paths["cells.spice"]))
    assert main([str(paths["startup.sp"]), "--kit", "sg13g2"]) == 1
    assert "no figure t90_us" in capsys.readouterr().err

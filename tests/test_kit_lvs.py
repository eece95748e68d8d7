# ------------------------------------------------------------------------------
# tests.test_kit_lvs
# The SG13G2 kit's LVS deck on small drawn cells.
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import hdl21 as h
import klayout.db as db
import pytest

from meksc.build import write_netlist
from meksc.checks.kit_lvs import (CANNOT_RUN, MISMATCH, PASS, RUNNER, KitLvsError,
                                  prepare_netlist, read_report, run)
from meksc.kits import get_kit
from meksc.layout.drawing import Drawing
from meksc.layout.pcell import pcell

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "kit_lvs_garbled.lvsdb")

KIT  = get_kit("sg13g2")
CELL = "kit_lvs_mim"
UNIT = 21.0          # um, cmim side


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def _netlist(path):
    module = h.Module(name=CELL)
    module.add(h.Port(), name="TOP")
    module.add(h.Port(), name="BOT")
    module.add(KIT.mim(UNIT, UNIT)(p=module.TOP, n=module.BOT), name="unit")
    return str(write_netlist(module, path))


def _layout(path, short=False, labels=("TOP", "BOT")):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, CELL, KIT)
    cmim = pcell(drawing, "mim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    drawing.cell.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans()))

    # top plate on TopMetal1, bottom plate on the PCell's Metal5 rim
    if "TOP" in labels:
        drawing.label("top_metal", "TOP", UNIT / 2, UNIT / 2)
    if "BOT" in labels:
        drawing.label("metal5", "BOT", -0.3, UNIT / 2)

    # plates shorted through a TopVia1 left of the MIM
    if short:
        drawing.box("metal5", -5.0, 8.0, -0.3, 13.0)
        drawing.box("top_metal", -5.0, 8.0, 5.0, 13.0)
        drawing.box("top_via", -4.0, 10.0, -3.58, 10.42)

    layout.write(str(path))
    return str(path)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_lvs")
    return {
        "netlist":  _netlist(folder / f"{CELL}.spice"),
        "good":     _layout(folder / f"{CELL}.gds"),
        "short":    _layout(folder / f"{CELL}_short.gds", short=True),
        "unlabelled": _layout(folder / f"{CELL}_unlabelled.gds", labels=("TOP",)),
        "folder":   folder,
    }


@pytest.fixture(scope="module")
def good_run(cases):
    run_dir = cases["folder"] / "run_good"
    return run(cases["good"], cases["netlist"], CELL, run_dir), run_dir


def _stub_kit(tmp_path, body):
    script = tmp_path / "pdk" / RUNNER
    script.parent.mkdir(parents=True)
    script.write_text(body)
    return str(tmp_path / "pdk")


# ------------------------------------------------------------------------------
# Runs of the kit's deck
# ------------------------------------------------------------------------------

def test_matching_cell_passes(cases, good_run):
    verdict, run_dir = good_run
    assert verdict.code == PASS, verdict.line()
    assert (verdict.devices, verdict.nets) == (1, 2)
    assert verdict.line() == f"kit_lvs: {CELL} pass (1 device, 2 nets)"
    assert (run_dir / f"{CELL}.lvsdb").is_file()


def test_input_netlist_is_not_edited(cases, good_run):
    text = open(cases["netlist"]).read()
    assert "xunit" in text and "cap_cmim" in text
    assert "Cxunit TOP BOT cap_cmim w=0.000021 l=0.000021 m=1" in (good_run[1] / f"{CELL}.prepared.spice").read_text()


def test_shorted_plates_fail(cases):
    run_dir = cases["folder"] / "run_short"
    done = subprocess.run([sys.executable, "-m", "meksc.checks.kit_lvs", cases["short"], cases["netlist"], CELL,
                           "--run-dir", str(run_dir)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == MISMATCH, done.stdout + done.stderr
    assert done.stdout.startswith(f"kit_lvs: {CELL} fail: ")


def test_missing_port_label_fails(cases):
    # The cross reference marks this pin pair as a match with one side empty
    verdict = run(cases["unlabelled"], cases["netlist"], CELL, cases["folder"] / "run_unlabelled")
    assert verdict.code == MISMATCH
    assert "pin BOT of the netlist has no match in the layout" in verdict.reason


# ------------------------------------------------------------------------------
# Inputs and tools
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["gds", "netlist"])
def test_missing_input_fails(cases, tmp_path, missing):
    gds = str(tmp_path / "none.gds") if missing == "gds" else cases["good"]
    netlist = str(tmp_path / "none.spice") if missing == "netlist" else cases["netlist"]
    done = subprocess.run([sys.executable, "-m", "meksc.checks.kit_lvs", gds, netlist, CELL,
                           "--run-dir", str(tmp_path / "run")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == CANNOT_RUN
    assert done.stdout.strip() == f"kit_lvs: {CELL} fail: no {'GDS' if missing == 'gds' else 'netlist'} " \
                                  f"{gds if missing == 'gds' else netlist}"


def test_missing_cell_fails(cases, tmp_path):
    verdict = run(cases["good"], cases["netlist"], "nocell", tmp_path / "run")
    assert verdict.code == CANNOT_RUN and "no cell named nocell" in verdict.reason


def test_missing_runner_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    verdict = run(cases["good"], cases["netlist"], CELL, tmp_path / "run")
    assert verdict.code == CANNOT_RUN and "run_lvs.py" in verdict.reason and "is missing" in verdict.reason


def test_missing_klayout_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    verdict = run(cases["good"], cases["netlist"], CELL, tmp_path / "run")
    assert verdict.code == CANNOT_RUN and "klayout is not on PATH" in verdict.reason


def test_crash_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", _stub_kit(tmp_path, "import sys\nprint('ERROR: stub crash')\nsys.exit(3)\n"))
    verdict = run(cases["good"], cases["netlist"], CELL, tmp_path / "run")
    assert verdict.code == CANNOT_RUN and "exited with 3" in verdict.reason


def test_time_out_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", _stub_kit(tmp_path, "import time\ntime.sleep(30)\n"))
    verdict = run(cases["good"], cases["netlist"], CELL, tmp_path / "run", timeout=1.0)
    assert verdict.code == CANNOT_RUN and "time-out of 1 s" in verdict.reason


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_left_by_an_earlier_run_is_not_read(cases, good_run, tmp_path, monkeypatch):
    # The stub exits cleanly and writes nothing, over a passing report
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / f"{CELL}.lvsdb").write_bytes((good_run[1] / f"{CELL}.lvsdb").read_bytes())
    (run_dir / f"{CELL}.log").write_bytes((good_run[1] / f"{CELL}.log").read_bytes())
    monkeypatch.setenv("PDK_ROOT", _stub_kit(tmp_path, "pass\n"))
    verdict = run(cases["good"], cases["netlist"], CELL, run_dir)
    assert verdict.code == CANNOT_RUN and verdict.reason.startswith("no report ")


@pytest.mark.parametrize("log, code", [
    ("INFO : Congratulations! Netlists match.\n", PASS),
    ("ERROR : Netlists don't match\n",            MISMATCH),
    ("LVS Total Run time 1.2 seconds\n",          CANNOT_RUN),
])
def test_passing_report_needs_the_deck_log_to_agree(cases, good_run, tmp_path, monkeypatch, log, code):
    # The stub writes the passing report of the real run beside the given log
    report = good_run[1] / f"{CELL}.lvsdb"
    body = ("import shutil, sys\n"
            "run_dir = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
            f"shutil.copy({str(report)!r}, run_dir + '/{CELL}.lvsdb')\n"
            f"open(run_dir + '/{CELL}.log', 'w').write({log!r})\n")
    monkeypatch.setenv("PDK_ROOT", _stub_kit(tmp_path, body))
    verdict = run(cases["good"], cases["netlist"], CELL, tmp_path / "run")
    assert verdict.code == code, verdict.line()


def test_garbled_gds_fails(cases, tmp_path):
    verdict = run(os.path.join(ROOT, "tests", "cases", "garbled_gds.txt"), cases["netlist"], CELL, tmp_path / "run")
    assert verdict.code == CANNOT_RUN and "unreadable GDS" in verdict.reason


def test_missing_report_fails(tmp_path):
    with pytest.raises(KitLvsError, match="no report"):
        read_report(tmp_path / f"{CELL}.lvsdb", CELL)


def test_garbled_report_fails():
    with pytest.raises(KitLvsError, match="unreadable report"):
        read_report(GARBLED, CELL)


def test_unknown_status_fails(good_run, tmp_path):
    # The device pair of the passing report, its status dropped (None)
    text = (good_run[1] / f"{CELL}.lvsdb").read_text()
    assert "   D(1 1 1)\n" in text
    path = tmp_path / f"{CELL}.lvsdb"
    path.write_text(text.replace("   D(1 1 1)\n", "   D(1 1)\n"))
    with pytest.raises(KitLvsError, match="status None"):
        read_report(path, CELL)


def test_report_of_another_cell_fails(good_run):
    with pytest.raises(KitLvsError, match="no layout circuit nocell"):
        read_report(good_run[1] / f"{CELL}.lvsdb", "nocell")


# ------------------------------------------------------------------------------
# Prepared netlist
# ------------------------------------------------------------------------------

def test_prepared_netlist_writes_kit_devices_as_elements(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".SUBCKT pair\n+ D G S B\nxmn\n+ D G S B\n+ sg13_hv_nmos\n+ w='0.000002' l='4.5E-7' ng='2' m='1'\n"
                      "xsub D G other\n.ENDS\n")
    before = source.read_text()
    assert prepare_netlist(source, tmp_path / "out.spice") == (1, 0)
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines == [".SUBCKT pair D G S B", "Mxmn D G S B sg13_hv_nmos w=0.000002 l=4.5E-7 ng=2 m=1",
                     "xsub D G other", ".ENDS"]
    assert source.read_text() == before


def test_prepared_netlist_refuses_wrong_terminal_count(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".SUBCKT one\nxc TOP BOT VSS cap_cmim w=1e-5 l=1e-5\n.ENDS\n")
    with pytest.raises(KitLvsError, match="xc calls cap_cmim with 3 nets"):
        prepare_netlist(source, tmp_path / "out.spice")


def test_prepared_netlist_leaves_out_devices_tied_on_one_net(tmp_path):
    # As the deck purges them from the layout, a dummy tied to VSS on both
    # plates is left out, and one tied to VSS on a single plate is kept
    source = tmp_path / "in.spice"
    source.write_text(".SUBCKT ring TOP VSS\nxdummy VSS VSS cap_cmim w='2.4e-06' l='2.1e-05' m='1'\n"
                      "xedge TOP VSS cap_cmim w='2.4e-06' l='2.1e-05' m='1'\n.ENDS\n")
    assert prepare_netlist(source, tmp_path / "out.spice") == (1, 1)
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == "* kit_lvs: all terminals on VSS, left out: Cxdummy VSS VSS cap_cmim w=2.4e-06 l=2.1e-05 m=1"
    assert lines[2] == "Cxedge TOP VSS cap_cmim w=2.4e-06 l=2.1e-05 m=1"

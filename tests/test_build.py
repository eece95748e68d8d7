# ------------------------------------------------------------------------------
# tests.test_build
# Build command, report and atomic outputs.
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import hdl21 as h
import pytest

from meksc import build as builder
from meksc.blocks.tree_pump import converter_params
from meksc.kits import KITS, get_kit
from meksc.primitives.params import cells

from meksc.checks.netlist import read_netlist
from meksc.spice import figures, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SKY130 = get_kit("sky130")


def _run(*arguments):
    return subprocess.run([sys.executable, "-m", "meksc.build", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def _leftovers(out):
    return [path for path in out.rglob("*") if ".partial" in path.name]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_unknown_kit_exits_nonzero(tmp_path):
    result = _run("--kit", "nokit", "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert all(name in result.stderr for name in ("sky130", "sg13g2"))
    assert not (tmp_path / "out").exists()


def test_unknown_cell_exits_nonzero(tmp_path):
    result = _run("--kit", "sky130", "--out", str(tmp_path / "out"), "--cells", "meksc_switch", "nocell")
    assert result.returncode != 0
    assert "nocell" in result.stderr


def test_full_build_writes_every_cell(tmp_path):
    out = tmp_path / "out"
    result = _run("--kit", "sky130", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "sky130_hdl21" in result.stdout
    for cell in builder.kit_cells(SKY130):
        spice, gds = out / "spice" / f"{cell}.spice", out / "gds" / f"{cell}.gds"
        assert gds.stat().st_size > 0
        assert str(spice) in result.stdout and str(gds) in result.stdout
    for cell, params in cells(SKY130).items():
        assert read_netlist(out / "spice" / f"{cell}.spice")[cell].ports == params.ports
    assert str(out / "supplies.sp") in result.stdout
    assert ".param vlogic = 1.8" in (out / "supplies.sp").read_text()
    assert _leftovers(out) == []


# ------------------------------------------------------------------------------
# Layout step
# ------------------------------------------------------------------------------

def _draw_stub(kit, params, path):
    with open(path, "wb") as file:
        file.write(b"stub " + params.name.encode())


@pytest.mark.parametrize("name", KITS)
def test_report_and_files_with_layout_stub(tmp_path, monkeypatch, name):
    monkeypatch.setattr(builder, "layout_drawer", lambda: _draw_stub)
    kit = get_kit(name)
    schematics = builder.SCHEMATICS.get(name, {})
    lines = []
    written = builder.build(kit, tmp_path, log=lines.append)

    assert lines[0] == f"kit:     {name}"
    assert lines[1].startswith(f"devices: kit {name}, ")
    drawn = [cell for cell in builder.kit_cells(kit) if cell not in schematics]
    assert {"meksc_reservoir", *cells(kit)} <= set(drawn)
    assert "meksc_tree_pump" in set(drawn) | set(schematics)
    # The supplies, and the pre-layout shield capacitance where the converter
    # is a schematic
    prelayout = "meksc_tree_pump" in schematics
    assert len(written) == 2 * len(drawn) + len(schematics) + 1 + prelayout
    assert written[0] == tmp_path / "supplies.sp" and f"wrote    {written[0]}" in lines
    assert (tmp_path / "prelayout.sp" in written) is prelayout
    assert (tmp_path / "prelayout.sp").exists() is prelayout
    for cell in drawn:
        for path in (tmp_path / "spice" / f"{cell}.spice", tmp_path / "gds" / f"{cell}.gds"):
            assert path in written
            assert any(str(path) in line for line in lines)
    for cell, reason in schematics.items():
        assert tmp_path / "spice" / f"{cell}.spice" in written
        assert not (tmp_path / "gds" / f"{cell}.gds").exists()
        assert f"note:    {cell} has a schematic and no layout yet, {reason}" in lines
    assert _leftovers(tmp_path) == []


def test_schematic_cells_are_kept_by_kit():
    assert set(builder.SCHEMATICS) <= set(KITS)
    assert list(builder.SCHEMATICS["sg13g2"]) == ["meksc_tree_pump"]
    assert builder.SCHEMATICS.get("sky130", {}) == {}
    sg13g2 = get_kit("sg13g2")
    assert builder.outputs("out", "meksc_tree_pump", sg13g2) == (Path("out/spice/meksc_tree_pump.spice"),)
    assert builder.outputs("out", "meksc_tree_pump", SKY130) == (Path("out/spice/meksc_tree_pump.spice"),
                                                                 Path("out/gds/meksc_tree_pump.gds"))


# ------------------------------------------------------------------------------
# Supplies of each kit
# ------------------------------------------------------------------------------

def _directives(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("name", KITS)
def test_supplies_hold_the_logic_supply_and_bench_options_of_the_kit(tmp_path, name):
    kit = get_kit(name)
    path = builder.write_supplies(kit, tmp_path)
    assert path == tmp_path / "supplies.sp"

    directives = _directives(path)
    assert directives[0] == f".param vlogic = {kit.logic_supply:g}"
    assert float(directives[0].split("=")[1]) == kit.logic_supply
    options = getattr(kit, "bench_options", "")
    assert directives[1:] == ([f".option {options}"] if options else [])


def test_sg13g2_supplies_carry_the_node_shunts_and_sky130_no_options(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sg13g2").mkdir()
    sky130 = _directives(builder.write_supplies(SKY130, tmp_path / "sky130"))
    sg13g2 = _directives(builder.write_supplies(get_kit("sg13g2"), tmp_path / "sg13g2"))
    assert not any(line.startswith(".option") for line in sky130)
    options = [line for line in sg13g2 if line.startswith(".option")]
    assert len(options) == 1 and "rshunt=1e12" in options[0].split()


def test_supplies_differ_between_the_kits(tmp_path):
    found = {}
    for name in KITS:
        (tmp_path / name).mkdir()
        found[name] = _directives(builder.write_supplies(get_kit(name), tmp_path / name))[0]
    assert found == {"sky130": ".param vlogic = 1.8", "sg13g2": ".param vlogic = 1.2"}


# ngspice reads the file as the sign-off configurations include it
@pytest.mark.parametrize("name", KITS)
def test_supplies_read_by_ngspice(tmp_path, name):
    kit = get_kit(name)
    supplies = builder.write_supplies(kit, tmp_path)
    deck = tmp_path / "supplies_run.sp"
    deck.write_text(f"* supplies of {name}\n.include {supplies}\nvlogic logic 0 {{vlogic}}\nrload logic 0 1k\n"
                    ".control\nop\nlet level = v(logic)\necho \"level = $&level\"\n.endc\n.end\n")
    assert figures(run(deck, 60), ["level"])["level"] == pytest.approx(kit.logic_supply, abs=1e-9)


def test_supplies_of_a_kit_without_a_logic_supply_fail(tmp_path):
    with pytest.raises(AttributeError, match="logic_supply"):
        builder.write_supplies(SimpleNamespace(name="nokit"), tmp_path)
    assert not (tmp_path / "supplies.sp").exists()


# ------------------------------------------------------------------------------
# Cells of each kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", KITS)
def test_kit_cells_hold_every_primitive_and_the_reservoir(name):
    kit = get_kit(name)
    built = builder.kit_cells(kit)
    assert {*cells(kit), "meksc_reservoir"} <= set(built)
    assert builder.select_cells(kit) == built
    assert builder.select_cells(kit, ["meksc_switch"]) == {"meksc_switch": built["meksc_switch"]}


@pytest.mark.parametrize("name", KITS)
def test_kit_cells_hold_the_converter_of_the_kit(name):
    kit = get_kit(name)
    assert builder.kit_cells(kit)["meksc_tree_pump"] == converter_params(kit)
    assert builder.select_cells(kit, ["meksc_tree_pump"]) == {"meksc_tree_pump": converter_params(kit)}


def test_cell_not_built_yet_is_refused_naming_the_reason(monkeypatch):
    monkeypatch.setitem(builder.NOT_YET, "sg13g2", {"meksc_tree_pump": "its rows come first"})
    kit = get_kit("sg13g2")
    with pytest.raises(builder.BuildError, match=r"sg13g2 does not build meksc_tree_pump yet \(meksc_tree_pump: "
                                                 r"its rows come first\)"):
        builder.select_cells(kit, ["meksc_switch", "meksc_tree_pump"])
    assert "meksc_tree_pump" not in builder.kit_cells(kit)
    assert "meksc_tree_pump" in builder.kit_cells(SKY130)


@pytest.mark.parametrize("name", KITS)
def test_select_cells_refuses_an_unknown_cell(name):
    with pytest.raises(builder.BuildError, match="unknown cell nocell"):
        builder.select_cells(get_kit(name), ["meksc_switch", "nocell"])


@pytest.mark.parametrize("path, words", [("pdk", "Hdl21 PDK package"), ("fallback", "fallback SPICE wrappers")])
@pytest.mark.parametrize("name", KITS)
def test_report_names_the_device_path(tmp_path, monkeypatch, name, path, words):
    monkeypatch.setattr(builder, "layout_drawer", lambda: _draw_stub)
    lines = []
    builder.build(get_kit(name, path=path), tmp_path, cells=["meksc_switch"], log=lines.append)
    assert lines[0] == f"kit:     {name}"
    assert lines[1].startswith(f"devices: kit {name}, ") and words in lines[1]


def test_missing_drawer_fails(tmp_path, monkeypatch):
    import meksc.layout
    monkeypatch.delattr(meksc.layout, "draw")
    with pytest.raises(builder.BuildError, match="no draw function"):
        builder.build(get_kit("sky130"), tmp_path, cells=["meksc_switch"], log=lambda line: None)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "spice").exists()


def test_failed_cell_removes_stale_files(tmp_path, monkeypatch):
    stale = builder.outputs(tmp_path, "meksc_switch", SKY130) + builder.outputs(tmp_path, "meksc_mim_6x6", SKY130)
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old build\n")

    def draw(kit, params, path):
        if params.name == "meksc_mim_6x6":
            raise RuntimeError("drawing broke")
        _draw_stub(kit, params, path)

    monkeypatch.setattr(builder, "layout_drawer", lambda: draw)
    with pytest.raises(builder.BuildError, match="meksc_mim_6x6"):
        builder.build(get_kit("sky130"), tmp_path, cells=["meksc_switch", "meksc_mim_6x6"], log=lambda line: None)
    for path in stale:
        assert not path.exists()
    assert _leftovers(tmp_path) == []


def test_failed_cell_leaves_no_supplies(tmp_path, monkeypatch):
    (tmp_path / "supplies.sp").write_text(".param vlogic = 9\n")

    def draw(kit, params, path):
        raise RuntimeError("drawing broke")

    monkeypatch.setattr(builder, "layout_drawer", lambda: draw)
    lines = []
    with pytest.raises(builder.BuildError, match="meksc_switch"):
        builder.build(SKY130, tmp_path, cells=["meksc_switch"], log=lines.append)
    assert not (tmp_path / "supplies.sp").exists()
    assert not any(line.startswith("wrote") for line in lines)
    assert _leftovers(tmp_path) == []


def test_failed_move_after_the_supplies_takes_them_out(tmp_path, monkeypatch):
    # The supplies move first, so a cell that fails to move after them
    # must take the new supplies out again
    monkeypatch.setattr(builder, "layout_drawer", lambda: _draw_stub)
    replace = os.replace

    def move(source, target):
        if Path(target) == tmp_path / "gds" / "meksc_switch.gds":
            raise OSError("disk full")
        replace(source, target)

    monkeypatch.setattr(builder.os, "replace", move)
    lines = []
    with pytest.raises(OSError, match="disk full"):
        builder.build(SKY130, tmp_path, cells=["meksc_switch"], log=lines.append)
    assert f"wrote    {tmp_path / 'supplies.sp'}" in lines
    assert not (tmp_path / "supplies.sp").exists()
    assert not (tmp_path / "spice" / "meksc_switch.spice").exists()
    assert _leftovers(tmp_path) == []


def test_supplies_are_staged_with_the_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(builder, "layout_drawer", lambda: _draw_stub)
    staged = []
    write = builder.write_supplies

    def supplies(kit, out):
        staged.append(Path(out))
        return write(kit, out)

    monkeypatch.setattr(builder, "write_supplies", supplies)
    written = builder.build(SKY130, tmp_path, cells=["meksc_switch"], log=lambda line: None)
    assert len(staged) == 1 and staged[0] != tmp_path and staged[0].parent == tmp_path
    assert ".partial" in staged[0].name and not staged[0].exists()
    assert written[0] == tmp_path / "supplies.sp"
    assert ".param vlogic = 1.8" in written[0].read_text()


def test_raising_drawer_fails_and_leaves_no_gds(tmp_path, monkeypatch):
    def draw(kit, params, path):
        with open(path, "wb") as file:
            file.write(b"half")
        raise RuntimeError("drawing broke")

    monkeypatch.setattr(builder, "layout_drawer", lambda: draw)
    with pytest.raises(builder.BuildError, match="meksc_switch.*drawing broke"):
        builder.build(get_kit("sky130"), tmp_path, cells=["meksc_switch"], log=lambda line: None)
    assert not (tmp_path / "gds" / "meksc_switch.gds").exists()
    assert _leftovers(tmp_path) == []


def test_silent_drawer_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(builder, "layout_drawer", lambda: lambda kit, params, path: None)
    with pytest.raises(builder.BuildError, match="no GDS"):
        builder.build(get_kit("sky130"), tmp_path, cells=["meksc_switch"], log=lambda line: None)
    assert not (tmp_path / "gds" / "meksc_switch.gds").exists()


def test_failed_netlist_leaves_no_file(tmp_path, monkeypatch):
    def netlist(module, file, fmt):
        file.write(".SUBCKT meksc_switch\n")
        raise RuntimeError("netlister broke")

    monkeypatch.setattr(h, "netlist", netlist)
    with pytest.raises(RuntimeError, match="netlister broke"):
        builder.write_netlist(h.Module(name="meksc_switch"), tmp_path / "meksc_switch.spice")
    assert list(tmp_path.iterdir()) == []


def test_old_netlist_survives_a_failed_rewrite(tmp_path, monkeypatch):
    path = tmp_path / "meksc_switch.spice"
    path.write_text("previous\n")

    def netlist(module, file, fmt):
        file.write("partial")
        raise RuntimeError("netlister broke")

    monkeypatch.setattr(h, "netlist", netlist)
    with pytest.raises(RuntimeError):
        builder.write_netlist(h.Module(name="meksc_switch"), path)
    assert path.read_text() == "previous\n"
    assert _leftovers(tmp_path) == []

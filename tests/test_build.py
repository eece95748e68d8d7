# ------------------------------------------------------------------------------
# tests.test_build
# Build command, report and atomic outputs.
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import hdl21 as h
import pytest

from meksc import build as builder
from meksc.kits import KITS, get_kit
from meksc.primitives.params import cells

from meksc.checks.netlist import read_netlist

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
    assert _leftovers(out) == []


# ------------------------------------------------------------------------------
# Layout step
# ------------------------------------------------------------------------------

def _draw_stub(kit, params, path):
    with open(path, "wb") as file:
        file.write(b"stub " + params.name.encode())


def test_report_and_files_with_layout_stub(tmp_path, monkeypatch):
    monkeypatch.setattr(builder, "layout_drawer", lambda: _draw_stub)
    lines = []
    written = builder.build(SKY130, tmp_path, log=lines.append)

    assert lines[0] == "kit:     sky130"
    assert "sky130_hdl21" in lines[1]
    drawn = [cell for cell in builder.kit_cells(SKY130) if cell not in builder.SCHEMATICS]
    assert {"meksc_tree_pump", "meksc_reservoir", *cells(SKY130)} <= set(drawn)
    assert len(written) == 2 * len(drawn) + len(builder.SCHEMATICS)
    for cell in drawn:
        for path in (tmp_path / "spice" / f"{cell}.spice", tmp_path / "gds" / f"{cell}.gds"):
            assert path in written
            assert any(str(path) in line for line in lines)
    for cell in builder.SCHEMATICS:
        assert tmp_path / "spice" / f"{cell}.spice" in written
        assert not (tmp_path / "gds" / f"{cell}.gds").exists()
        assert f"note:    {cell} has a schematic and no layout yet" in lines
    assert _leftovers(tmp_path) == []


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


def test_sg13g2_refuses_the_converter_naming_the_reason():
    with pytest.raises(builder.BuildError, match="sg13g2 does not build meksc_tree_pump yet"):
        builder.select_cells(get_kit("sg13g2"), ["meksc_switch", "meksc_tree_pump"])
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
    for path in builder.outputs(tmp_path, "meksc_switch") + builder.outputs(tmp_path, "meksc_mim_6x6"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old build\n")

    def draw(kit, params, path):
        if params.name == "meksc_mim_6x6":
            raise RuntimeError("drawing broke")
        _draw_stub(kit, params, path)

    monkeypatch.setattr(builder, "layout_drawer", lambda: draw)
    with pytest.raises(builder.BuildError, match="meksc_mim_6x6"):
        builder.build(get_kit("sky130"), tmp_path, cells=["meksc_switch", "meksc_mim_6x6"], log=lambda line: None)
    for path in builder.outputs(tmp_path, "meksc_switch") + builder.outputs(tmp_path, "meksc_mim_6x6"):
        assert not path.exists()
    assert _leftovers(tmp_path) == []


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

# ------------------------------------------------------------------------------
# tests.test_picture
# Floorplan picture from a built GDS.
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from meksc.kits import get_kit
from meksc.layout import draw
from meksc.layout.picture import PictureError, draw_picture, main
from meksc.primitives.params import GuardRingParams

KIT  = get_kit("sky130")
CELL = "meksc_guard_ring"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("picture") / f"{CELL}.gds"
    draw(KIT, GuardRingParams(), str(path))
    return path


def test_picture_has_the_asked_size_and_names_the_cell_size(gds, tmp_path):
    out = tmp_path / "ring.png"
    width, height = draw_picture(str(gds), CELL, str(out), 320, 200)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(out.read_bytes()[16:20], "big") == 320
    assert int.from_bytes(out.read_bytes()[20:24], "big") == 200
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(CELL).dbbox()
    assert (width, height) == (box.width(), box.height())


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="no such file"):
        draw_picture(str(tmp_path / "none.gds"), CELL, str(tmp_path / "x.png"))


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(PictureError, match="unreadable GDS"):
        draw_picture(str(garbled), CELL, str(tmp_path / "x.png"))


def test_missing_cell_fails_and_leaves_no_picture(gds, tmp_path):
    out = tmp_path / "x.png"
    assert main([str(gds), "nocell", str(out)]) == 1
    assert not out.exists()

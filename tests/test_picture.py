"""Layout pictures (issue 24): a render is the same each time, and a layout that moved renders
otherwise, so that the committed picture of an older layout differs from a fresh one."""

import klayout.db as db
import pytest

from epsilon_rail import ROOT, picture


def test_a_render_repeats_and_a_moved_shape_changes_it(tmp_path):
    gds = ROOT / picture.GDS / "er_inv_x1.gds"
    assert gds.exists(), "no build/gds/er_inv_x1.gds: run make build-views"
    picture.render(gds, tmp_path / "a.png", 200)
    picture.render(gds, tmp_path / "b.png", 200)
    assert (tmp_path / "a.png").read_bytes() == (tmp_path / "b.png").read_bytes()

    # planted: the first met1 shape of the top cell moved 0.5 um east, on a copy
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    met1 = layout.find_layer(68, 20)
    shape = next(iter(top.shapes(met1).each()))
    shape.transform(db.Trans(db.Vector(int(0.5 / layout.dbu), 0)))
    layout.write(str(tmp_path / "moved.gds"))
    picture.render(tmp_path / "moved.gds", tmp_path / "c.png", 200)
    assert (tmp_path / "c.png").read_bytes() != (tmp_path / "a.png").read_bytes()


def test_an_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("er_empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(picture.PictureError, match="empty layout"):
        picture.render(tmp_path / "empty.gds", tmp_path / "e.png")

"""layout.holes and draw.fill_holes: a ring of one net's met1 round a hole under met1.7 is
filled; one at the least area, an open shape, or a hole holding another net is left."""

import pytest

from epsilon_rail import draw, rules
from epsilon_rail.layout import Layout, Rect, holes

LEAST = 5600            # 0.14 um2 in 0.005 um grid units squared


def ring(net: str, x: int, y: int, w: int, h: int, t: int = 28) -> list[Rect]:
    """Four met1 bars of width t round an empty w by h box at (x, y)."""
    return [Rect("metal1", x - t, y - t, x + w + t, y, net), Rect("metal1", x - t, y + h, x + w + t, y + h + t, net),
            Rect("metal1", x - t, y, x, y + h, net), Rect("metal1", x + w, y, x + w + t, y + h, net)]


def layout(*rects) -> Layout:
    return Layout("er_x", 2000, 1088, rects=list(rects))


def test_a_ring_encloses_its_hole():
    got = holes(layout(*ring("xt", 100, 100, 80, 70)))
    assert [(n, a) for n, a, _ in got] == [("xt", 80 * 70)]


@pytest.mark.parametrize("w, filled", [(LEAST // 70 - 1, True), (LEAST // 70, False)])
def test_fill_just_under_the_least_area_only(w, filled):
    L = layout(*ring("xf", 100, 100, w, 70))
    got = draw.fill_holes(L, rules.load())
    assert bool(got) == filled
    assert bool(holes(L)) != filled
    if filled:
        assert got == [{"net": "xf", "area_um2": round(w * 70 * 0.005 ** 2, 6)}]


def test_an_open_shape_has_no_hole():
    bars = ring("xt", 100, 100, 80, 70)[:3]
    assert holes(layout(*bars)) == []


def test_a_hole_holding_another_net_is_left():
    L = layout(*ring("xt", 100, 100, 200, 200), Rect("metal1", 180, 180, 220, 220, "xf"))
    assert holes(L) == []


@pytest.mark.parametrize("first", ["xf", "xt"])
def test_two_rings_both_found_in_net_order(first):
    a, b = ring("xt", 100, 100, 40, 40), ring("xf", 600, 100, 50, 40)
    L = layout(*(b + a if first == "xf" else a + b))
    assert [(n, a) for n, a, _ in holes(L)] == [("xf", 2000), ("xt", 1600)]


def test_other_layers_are_not_read():
    L = layout(*[Rect("locali", r.x0, r.y0, r.x1, r.y1, r.net) for r in ring("xt", 100, 100, 40, 40)])
    assert holes(L) == []

"""The crossing band (crossing.py, architecture section 5 "The crossing", U1): which pairs must
cross; the candidates; two crossings built as each other's half turn see the same model terms,
and a shape beside one of them only is caught; a slice that needs a band and has none, or a band
the fixed shapes rule out, is a named failure."""

import pytest

from epsilon_rail import ROOT, crossing, image, rules, topology
from epsilon_rail.geometry import Geometry, PlaceError
from epsilon_rail.grid import Grid
from epsilon_rail.layout import Layout, Rect

R = rules.load()
G = Geometry(R)


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


# -- which pairs cross ---------------------------------------------------------------------
def test_only_the_sense_nodes_of_sabl_cross():
    c = cell("er_xornor_sabl_x1")
    assert crossing.crossing_pairs(c, image.of(c)) == [("xt", "xf")]


@pytest.mark.parametrize("name", ["er_xornor_wddl_x1", "er_s2d_x1", "er_inv_x1"])
def test_no_other_slice_crosses(name):
    c = cell(name)
    assert crossing.crossing_pairs(c, image.of(c)) == []


def test_candidates_cross_the_axis_with_distinct_ends():
    c = cell("er_xornor_sabl_x1")
    cands = crossing.candidates(c, image.of(c), 17, G.tracks)
    assert cands and all(b.a != b.e and 2 * b.a < 17 and 2 * b.e < 17 for b in cands)
    assert all(b.track - 1 in G.tracks and b.track + 2 in G.tracks for b in cands)
    assert {b.low for b in cands} == {"xt", "xf"}


def test_a_band_record_reads_back():
    b = crossing.Band("met1", 9, "xt", 5, 6)
    assert crossing.from_record(b.record()) == b and crossing.from_record(None) is None


# -- terms ------------------------------------------------------------------------------------
def band_shapes(NS, k, a, e, low="xt", image_net="xf"):
    """The band's shapes as crossing.py asks for them, drawn by hand from the rule table: the
    low net's met1 on track k from column a to NS - e, an mcon and a li1 wire across both
    tracks at each end; its image the half turn of it."""
    W, hw, hc, lhw = NS * G.site, G.m1_hw, G.hc, G.li_hw
    yk, yk1 = G.track_y(k), G.track_y(k + 1)
    x0, x1 = G.col_x(a), G.col_x(NS - e)
    rects = [Rect("metal1", x0 - hw, yk - hw, x1 + hw, yk + hw, low)]
    for x in (x0, x1):
        rects += [Rect("mcon", x - hc, yk - hc, x + hc, yk + hc, low),
                  Rect("metal1", x - G.mcon_pad_hw, yk - G.mcon_pad_hh, x + G.mcon_pad_hw,
                       yk + G.mcon_pad_hh, low),
                  Rect("locali", x - lhw, yk - lhw, x + lhw, yk1 + lhw, low)]
    turned = [Rect(r.layer, W - r.x1, yk + yk1 - r.y1, W - r.x0, yk + yk1 - r.y0, image_net)
              for r in rects]
    return W, rects + turned


def test_two_crossings_built_as_half_turns_see_the_same_terms():
    W, rects = band_shapes(17, 9, 5, 6)
    lay = Layout("er_band_fixture", W, G.height, rects=rects)
    assert image.unequal_terms(lay, "xt", "xf", R) == {}


def test_a_wire_beside_one_crossing_only_is_refused():
    W, rects = band_shapes(17, 9, 5, 6)
    y = G.track_y(8)                       # the free track under the low crossing, taken
    rects.append(Rect("metal1", G.col_x(6) - G.m1_hw, y - G.m1_hw, G.col_x(9) + G.m1_hw,
                      y + G.m1_hw, "A"))
    lay = Layout("er_band_fixture", W, G.height, rects=rects)
    diff = image.unequal_terms(lay, "xt", "xf", R)
    assert diff.get("met1_side", 0) > 0


def test_crossings_on_tracks_with_different_outer_neighbours_are_refused():
    # the same band with a li1 wire of another net under one crossing only
    W, rects = band_shapes(17, 9, 5, 6)
    y = G.track_y(10)
    rects.append(Rect("locali", G.col_x(7) - G.li_hw, y - G.li_hw, G.col_x(8) + G.li_hw,
                      y + G.li_hw, "CLK"))
    lay = Layout("er_band_fixture", W, G.height, rects=rects)
    assert image.unequal_terms(lay, "xt", "xf", R).get("met1_over_li1", 0) < 0


# -- named failures ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sabl_placed():
    """er_xornor_sabl_x1 on the placer's first placement at 21 sites, its least."""
    from epsilon_rail.place import Model
    from epsilon_rail.route import solver
    c = cell("er_xornor_sabl_x1")
    P = Model(c, R, 21)
    P.m.Minimize(P.objective())
    s = solver(R, R.get("solver.place_work"))
    assert s.StatusName(s.Solve(P.m)) in ("OPTIMAL", "FEASIBLE")
    return c, P.value(s)


def test_a_slice_that_must_cross_and_names_no_band_fails(sabl_placed):
    c, placement = sabl_placed
    with pytest.raises(PlaceError, match="names no crossing band"):
        Grid(c, R, 21, placement)


def test_a_band_on_pieces_the_fixed_shapes_rule_out_fails_naming_it(sabl_placed):
    c, placement = sabl_placed
    # its mcons on track 7 would stand on the N2 row's contacts, which no mcon may cover
    with pytest.raises(PlaceError, match="the band .*'track': 7.*rule out"):
        Grid(c, R, 21, placement, band=crossing.Band("met1", 7, "xt", 5, 6))


def test_a_band_of_a_net_that_does_not_cross_fails(sabl_placed):
    c, placement = sabl_placed
    with pytest.raises(PlaceError, match="not a crossing pair's"):
        Grid(c, R, 21, placement, band=crossing.Band("met1", 9, "mt", 9, 10))


def test_a_band_keeps_its_zone_to_itself(sabl_placed):
    c, placement = sabl_placed
    band = crossing.Band("met1", 4, "xt", 8, 9)
    G = Grid(c, R, 21, placement, band=band)
    assert sorted(set(G.band_pieces.values())) == ["xf", "xt"] and len(G.band_pieces) == 16
    x0, y0, x1, y1 = (G.band_zone[0].x0, G.band_zone[0].y0, G.band_zone[0].x1, G.band_zone[0].y1)
    for pid, nets in G.allowed.items():
        if pid in G.band_pieces:
            assert nets == [G.band_pieces[pid]]
            continue
        if any(r.layer in ("metal1", "mcon", "via1") and r.x0 < x1 and r.x1 > x0
               and r.y0 < y1 and r.y1 > y0 for r in G.pieces[pid].rects):
            assert set(nets) <= {"xt", "xf"}, (pid, nets)
    assert all(pid not in G.mirror for pid in G.band_pieces)

"""grid.py and the drawn-layout check (layout.spacing_violations): spacing between two nets
just past and on each layer's rule, measured square at corners; a notch of one net; the
relations the grid finds between its own pieces; one pin a track."""

from pathlib import Path

import pytest

from epsilon_rail import rules, topology
from epsilon_rail.grid import Grid, contains
from epsilon_rail.layout import Layout, Rect, gap_rect, relation, spacing_violations
from epsilon_rail.place import check_record

CASES = Path(__file__).parent / "cases"
R = rules.load()
LI, M1 = R.u("tracks.li1_w"), R.u("tracks.met1_w")      # 34 and 28 grid units


def two_wires(layer, width, gap_units, nets=("a", "b")):
    """Two horizontal wires of one layer's width, gap_units (0.005 um) apart, as the grid draws
    them on two tracks."""
    lay = Layout("er_spacing_probe", 800, 800)
    lay.add(layer, 0, 100, 400, 100 + width, nets[0])
    lay.add(layer, 0, 100 + width + gap_units, 400, 100 + 2 * width + gap_units, nets[1])
    return lay


@pytest.mark.parametrize("layer, width, bad, good", [
    ("locali", LI, 32, 34),      # li1: 0.16 um fails, 0.17 um (li.3) passes
    ("metal1", M1, 26, 28),      # met1: 0.13 um fails, 0.14 um (met1.2) passes
])
def test_spacing_just_past_the_rule_fails(layer, width, bad, good):
    found = spacing_violations(two_wires(layer, width, bad))
    assert len(found) == 1 and f"{bad / 200:.3f} um apart" in found[0]
    assert spacing_violations(two_wires(layer, width, good)) == []


@pytest.mark.parametrize("space, bad, good", [(34, 32, 34), (28, 26, 28)])
def test_grid_relation_just_past_the_rule(space, bad, good):
    a = Rect("locali", 0, 0, 100, 34)
    assert relation(a, Rect("locali", 0, 34 + bad, 100, 68 + bad)) == ("gap", bad)
    assert bad < space <= relation(a, Rect("locali", 0, 34 + good, 100, 68 + good))[1]


def test_corners_are_measured_square():
    # 0.12 um apart in x and in y: 0.17 um diagonally, which a Euclidean check would pass;
    # Magic's square corner check, and this one, find 0.12 < 0.14 um
    lay = Layout("er_corner_probe", 800, 800)
    lay.add("metal1", 0, 0, 100, 28, "a")
    lay.add("metal1", 124, 52, 224, 80, "b")
    assert len(spacing_violations(lay)) == 1


def test_touching_and_overlap_and_corner_point():
    a = Rect("metal1", 0, 0, 100, 28)
    assert relation(a, Rect("metal1", 100, 0, 200, 28)) == ("touch", 0)      # a shared edge
    assert relation(a, Rect("metal1", 50, 10, 150, 40)) == ("touch", 0)      # overlap
    assert relation(a, Rect("metal1", 100, 28, 200, 56)) == ("gap", 0)       # corners meet


def test_notch_of_one_net_fails_and_a_filled_one_passes():
    lay = two_wires("metal1", M1, 2, nets=("a", "a"))                       # 0.01 um apart
    found = spacing_violations(lay)
    assert len(found) == 1 and "notch of 0.010 um" in found[0]
    lay.add("metal1", 0, 100, 400, 100 + 2 * M1 + 2, "a")                   # filled
    assert spacing_violations(lay) == []


def test_one_nets_shapes_may_touch():
    lay = Layout("er_touch_probe", 400, 400)
    lay.add("metal1", 0, 0, 200, 28, "a")
    lay.add("metal1", 0, 28, 200, 56, "a")
    assert spacing_violations(lay) == []


def test_a_contact_inside_its_strip_leaves_no_notch():
    lay = Layout("er_strip_probe", 400, 400)
    lay.add("locali", 0, 0, 300, 64, "a")          # a tap stripe
    lay.add("psc", 100, 30, 134, 64, "a")          # its contact, flush with its top
    lay.add("locali", 146, 64, 180, 200, "a")      # a strip rising from the stripe
    assert spacing_violations(lay) == []


def test_gap_rect_and_contains():
    a, b = Rect("metal1", 0, 0, 100, 28), Rect("metal1", 110, 0, 200, 28)
    assert gap_rect(a, b) == (100, 0, 110, 28)
    assert contains(Rect("metal1", 90, 0, 120, 28), gap_rect(a, b))
    assert not contains(Rect("metal1", 90, 0, 120, 20), gap_rect(a, b))
    corner = gap_rect(a, Rect("metal1", 100, 28, 200, 56))      # corners meet: zero width
    assert corner == (100, 28, 100, 28)
    assert not contains(Rect("metal1", 100, 0, 110, 56), corner)   # needs room on both sides


def lroute():
    cell = topology.load(CASES / "er_lroute_fixture.toml", R)
    return Grid(cell, R, *check_record(cell, R))


def test_grid_pieces_keep_their_spacing_to_other_nets():
    g = lroute()
    # every pair of pieces the grid leaves free of any relation is legal whatever the nets
    never = set(g.never)
    free = set()
    for pa, pb in g._pairs(lambda i: i in g.allowed):
        if (pa.id, pb.id) not in never and not any(
                g.layer_relation(pa, pb, layer) for layer in ("poly", "li1", "met1", "met2")):
            free.add((pa.id, pb.id))
    assert free
    for a, b in sorted(free)[:400]:
        lay = Layout("er_pair", g.W, g.H)
        for r in g.pieces[a].rects:
            lay.add(r.layer, r.x0, r.y0, r.x1, r.y1, "a")
        for r in g.pieces[b].rects:
            lay.add(r.layer, r.x0, r.y0, r.x1, r.y1, "b")
        assert spacing_violations(lay) == [], (a, b)


def test_one_pin_a_track():
    g = lroute()
    for track, pins in g.pin_tracks.items():
        nets = {g.pieces[p].net for p in pins}
        assert len(nets) >= 2 and {g.pieces[p].track for p in pins} == {track}


@pytest.mark.parametrize("gap, clash", [(33, True), (34, False), (0, True), (-10, True),
                                       (-34, False)])
def test_two_poly_contacts_closer_than_licon_2_never_stand_together(gap, clash):
    """0.165 um apart is past licon.2 (0.17 um), whatever the nets; overlapping ones clash too,
    but two on one spot (two pads jogged onto one boundary) are one contact."""
    from epsilon_rail.grid import Piece, cuts_clash
    cut = R.u("contacts.licon")
    a = Piece(0, "pad", [Rect("pc", 0, 0, cut, cut)])
    b = Piece(1, "pad", [Rect("pc", cut + gap, 0, 2 * cut + gap, cut)])
    space = R.u("contacts.licon_space")
    assert cuts_clash(a, b, R.u("contacts.mcon_space"), space) is clash
    assert cuts_clash(b, a, R.u("contacts.mcon_space"), space) is clash


@pytest.mark.parametrize("gap, found", [(33, 1), (34, 0), (-10, 1), (-34, 0)])
def test_two_poly_contacts_of_one_net_closer_than_licon_2_fail_the_drawn_check(gap, found):
    cut = R.u("contacts.licon")
    lay = Layout("er_licon_probe", 800, 800)
    for x in (100, 100 + cut + gap):
        lay.add("poly", x - 10, 90, x + cut + 10, 100 + cut + 10, "a")
        lay.add("pc", x, 100, x + cut, 100 + cut, "a")
        lay.add("locali", x, 100, x + cut, 100 + cut, "a")
    bad = [v for v in spacing_violations(lay) if v.startswith("licon")]
    assert len(bad) == found


def test_no_mcon_on_a_diffusion_contact():
    g = lroute()
    cuts = [r for r in g.frame_other if r.layer in ("ndc", "pdc")]
    for pid in g.allowed:
        p = g.pieces[pid]
        if p.kind == "mcon":
            assert all(relation(p.rects[0], c)[0] != "touch" for c in cuts)


# -- the second NMOS row (issue 10), on SABL X1 as then described (er_sabl_rows_fixture) and its
# placement of the scratch runs of 2026-12-21 ------------------------------------------------
SABL_PLACED = {"MPC": (3, 1), "MPCN": (14, 0), "MPX": (2, 0), "MPXN": (15, 1), "MXT": (2, 1),
               "MXF": (15, 0), "MON1": (10, 1), "MON2": (11, 1), "MON3": (12, 1), "MD1": (6, 0),
               "MD2": (7, 1), "MD3": (7, 1), "MD4": (6, 0), "MA": (10, 0), "MB": (11, 1),
               "MAN": (8, 1), "MBN": (9, 1), "MF": (12, 1), "MPY": (1, 1), "MNY": (1, 1),
               "MPYN": (16, 0), "MNYN": (16, 0)}


@pytest.fixture(scope="module")
def sabl():
    cell = topology.load(CASES / "er_sabl_rows_fixture.toml", R)
    return Grid(cell, R, 18, SABL_PLACED)


def _polys(g, net):
    return [r for p in g.pieces if p.kind == "frame" and p.net == net for r in p.rects
            if r.layer == "poly"]


def test_n1_and_n2_gates_of_one_net_share_a_column(sabl):
    # MD1 (N1) and MD4 (N2) both gate D on site 6: one poly column across N1's channel, one
    # gate terminal; MD4's endcap then stands above N2, away from the column
    g = sabl.g
    n1, n2 = sabl.rows["N1"], sabl.rows["N2"]
    assert ("S1", 6, "D") in sabl.gate_pieces and ("S1", 7, "D_N") in sabl.gate_pieces
    x = g.gate_x(6)
    assert any(r.x0 < x < r.x1 and (r.y0, r.y1) == (n1.y1, n2.y0) for r in _polys(sabl, "D"))
    assert any(r.x0 < x < r.x1 and (r.y0, r.y1) == (n2.y1, n2.y1 + g.endcap)
               for r in _polys(sabl, "D"))
    assert [t.where for t in sabl.terminals if t.net == "D"] == ["S1 gate on site 6", "pin"]


def test_always_on_gates_are_tied_to_vdd(sabl):
    # MON1-3 on sites 10-12: no gate terminal of VDD; a fixed poly column each to a contact on
    # the highest track clear of the ntap stripe (13), the three pads one poly shape, li1 up to
    # the VDD tap strip; the P sites 9 to 13 hold no device
    g = sabl.g
    assert [s for _, s in sabl.ties] == [10, 11, 12]
    assert not any(t.net == "VDD" for t in sabl.terminals)
    cuts = [r for p in sabl.pieces if p.kind == "frame" and p.net == "VDD" for r in p.rects
            if r.layer == "pc"]
    assert sorted((r.x0 + r.x1) // 2 for r in cuts) == [g.gate_x(s) for s in (10, 11, 12)]
    assert {(r.y0 + r.y1) // 2 for r in cuts} == {g.track_y(13)}
    pads = [r for r in _polys(sabl, "VDD") if r.y1 - r.y0 == 2 * g.pad_hh]
    assert min(r.x0 for r in pads) == g.gate_x(10) - g.pad_hw
    assert max(r.x1 for r in pads) == g.gate_x(12) + g.pad_hw
    li = [r for p in sabl.pieces if p.kind == "frame" and p.net == "VDD" for r in p.rects
          if r.layer == "locali" and r.y1 == g.li_vdd[0]]
    assert len(li) >= 3
    assert not any(s in range(9, 14) for (row, s) in sabl.gates if row == "P")


def test_n2_holds_no_supply_contact(sabl):
    assert not any(r == "N2" and n in ("VDD", "VSS") for (r, b, n) in sabl.contacts)

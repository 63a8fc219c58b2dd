"""place.py: the least width each row needs; an impossible slice is a named failure of the
search, which lists its solves; a placement once excluded is not offered again."""

from pathlib import Path

import pytest

from epsilon_rail import ROOT, place, rules, search, topology
from epsilon_rail.route import solver

CASES = Path(__file__).parent / "cases"
R = rules.load()


@pytest.mark.parametrize("path, least", [
    (ROOT / "cells" / "er_inv_x1.toml", 3), (ROOT / "cells" / "er_pcbuf_x4.toml", 7),
    # the P row's two chains (odd nets nab, ndn, pu3, Y) set it: 7 + 2 + 2; N needs 9
    (ROOT / "cells" / "er_xornor_static_x1.toml", 11),
    (ROOT / "cells" / "er_s2d_x1.toml", 13),
    # here the N row sets it: two chains of two, 4 + 2 + 2; P needs 7
    (CASES / "er_unroutable_fixture.toml", 8)])
def test_lower_bound_sites(path, least):
    assert place.lower_bound_sites(topology.load(path, R)) == least


def test_infeasible_slice_is_a_named_failure():
    cell = topology.load(CASES / "er_infeasible.toml", R)
    with pytest.raises(search.SearchError) as e:
        search.search(cell, R, widths=[3], attempts=1)
    assert "er_infeasible" in str(e.value) and "3/placement/INFEASIBLE" in str(e.value)
    assert e.value.report["solves"][0]["status"] == "INFEASIBLE"


def test_excluded_placement_is_not_offered_again():
    cell = topology.load(ROOT / "cells" / "er_inv_x1.toml", R)
    P = place.Model(cell, R, 4)
    seen = []
    for _ in range(3):
        s = solver(R, R.get("solver.place_work"))
        assert s.StatusName(s.Solve(P.m)) in ("OPTIMAL", "FEASIBLE")
        got = P.value(s)
        assert got not in seen
        seen.append(got)
        P.exclude(got)


# -- second rows (DR8): N2 above N1 ---------------------------------------------------------
def _placed(cell, sites):
    P = place.Model(cell, R, sites)
    P.m.Minimize(P.objective())
    s = solver(R, R.get("solver.place_work"))
    assert s.StatusName(s.Solve(P.m)) in ("OPTIMAL", "FEASIBLE")
    return P.value(s)


def test_a_device_named_in_row_n2_is_drawn_there():
    from epsilon_rail.grid import Grid
    cell = topology.load(CASES / "er_n2_fixture.toml", R)
    g = Grid(cell, R, 4, _placed(cell, 4))
    n2, n1 = R.u("rows.n2_bottom"), R.u("rows.n1_bottom")
    site = {d: s for d, (s, _) in g.placement.items()}
    gates = {r.y0: r for p in g.pieces if p.kind == "frame" for r in p.rects if r.layer == "nmos"}
    assert set(gates) == {n1, n2}                      # one nfet channel in each NMOS row
    assert gates[n2].x0 < g.g.gate_x(site["MNA"]) < gates[n2].x1
    assert gates[n1].x0 < g.g.gate_x(site["MNB"]) < gates[n1].x1
    # pd joins the rows: a contact terminal in each
    assert sorted(t.where.split()[1] for t in g.terminals if t.net == "pd") == ["N1", "N2"]


def test_a_device_in_an_unknown_row_is_a_named_failure(tmp_path):
    text = (CASES / "er_n2_fixture.toml").read_text().replace("0.42  0.15  N2", "0.42  0.15  N3")
    bad = tmp_path / "er_n2_fixture.toml"
    bad.write_text(text)
    with pytest.raises(topology.TopologyError, match="device MNA: row N3 is not one of"):
        topology.load(bad, R)
    from epsilon_rail.geometry import Geometry, PlaceError
    with pytest.raises(PlaceError, match="row N3 is not one of N1, N2, P"):
        Geometry(R).row("N3", R.u("devices.w_min"))


def test_n2_takes_no_supply_contact(tmp_path):
    # MNA on VSS in N2: N2's diffusion reaches neither rail, so no placement exists
    text = (CASES / "er_n2_fixture.toml").read_text().replace(
        "MNA  nfet_01v8  Y   A  pd ", "MNA  nfet_01v8  Y   A  VSS").replace(
        "MNB  nfet_01v8  pd  B  VSS", "MNB  nfet_01v8  Y   B  VSS").replace('nets = ["pd"]', 'nets = []')
    bad = tmp_path / "er_n2_fixture.toml"
    bad.write_text(text)
    cell = topology.load(bad, R)
    P = place.Model(cell, R, 6)
    s = solver(R, R.get("solver.place_work"))
    assert s.StatusName(s.Solve(P.m)) == "INFEASIBLE"


def test_the_same_inputs_give_the_same_layout_twice():
    from epsilon_rail import draw
    from epsilon_rail.grid import Grid
    from epsilon_rail.route import route
    cell = topology.load(CASES / "er_n2_fixture.toml", R)
    shapes = []
    for _ in range(2):
        pl = _placed(cell, 4)
        sol, rep = route(Grid(cell, R, 4, pl), R.get("solver.route_work"))
        assert sol is not None, rep["status"]
        lay = draw.layout(sol, {"cell": cell.name, "sites": 4, "placement": pl})
        shapes.append((pl, sorted(map(str, lay.rects))))
    assert shapes[0] == shapes[1]


@pytest.mark.parametrize("gap, status", [(1, "INFEASIBLE"), (3, "OPTIMAL")])
def test_n2_gates_over_n1_gates_keep_a_site_apart(gap, status):
    # each stack: MN1 (N2, gate A) over MN2 (N1, gate B); side by side their N1 gates would
    # both need the lower contact track (0.19 um apart < poly.2): no placement; apart, legal
    cell = topology.load(CASES / "er_n2_under_fixture.toml", R)
    fixed = {"MN1": (1, 0), "MN2": (1, 0), "MN3": (1 + gap, 0), "MN4": (1 + gap, 0),
             "MPA": (1, 0), "MPB": (1 + gap, 1)}
    P = place.Model(cell, R, 2 + gap + 1, fixed=fixed)
    s = solver(R, R.get("solver.place_work"))
    assert s.StatusName(s.Solve(P.m)) == status


@pytest.mark.parametrize("row, fet", [("P", "pfet_01v8"), ("N1", "nfet_01v8")])
def test_a_gate_on_vdd_outside_the_row_under_p_is_a_named_failure(tmp_path, row, fet):
    # only an always-on nfet of the row under P (N2 here) has a tie; elsewhere a named failure
    text = (CASES / "er_n2_fixture.toml").read_text().replace(
        'nets = ["pd"]', 'nets = ["pd", "k"]').replace(
        '  "MNB  nfet_01v8', f'  "MK   {fet}  k   VDD  pd   {"VDD" if fet[0] == "p" else "VSS"}  '
        f'{"0.50" if row == "N1" else "0.42"}  0.15  {row}",\n  "MNB  nfet_01v8')
    bad = tmp_path / "er_n2_fixture.toml"
    bad.write_text(text)
    cell = topology.load(bad, R)
    from epsilon_rail.geometry import PlaceError
    with pytest.raises(PlaceError, match="MK has its gate on VDD; only an always-on nfet in row N2"):
        place.Model(cell, R, 8)


def test_pad_channels_with_two_nmos_rows():
    # rows.n2_bottom: N1's contacts on tracks 4-6 under N2; N2's, P's and shared columns' on
    # 9-11 under P (rows of 0.46 um); with one NMOS row the channel between N1 and P
    from epsilon_rail.geometry import Geometry
    g = Geometry(R)
    w = R.u("devices.w_min") + 8                     # 0.46 um
    two = {"N1": g.row("N1", w), "N2": g.row("N2", w), "P": g.row("P", w)}
    assert g.pad_tracks(two, "N1") == g.pad_tracks(two, "S1") == [4, 5, 6]
    assert g.pad_tracks(two, "N2") == g.pad_tracks(two, "P") == g.pad_tracks(two, "S") == [9, 10, 11]
    one = {"N1": g.row("N1", w), "P": g.row("P", w)}
    assert g.pad_tracks(one, "N1") == list(range(4, 12))
    # N2 of 0.47 um reaches into the nwell (y_nw 3.285: 2.485 + 0.47 + 0.34 > 3.285)
    from epsilon_rail.geometry import PlaceError
    with pytest.raises(PlaceError, match="N2 row of W 0.47 um reaches into the nwell"):
        g.row("N2", w + 2)


def test_dummy_gates_stand_in_the_half_opposite_their_nets_other_gate():
    """SABL's MDA (gate A) opposite MA, MDB opposite MB (architecture section 5, U2); and every
    net the map does not fix keeps to one half, the sense nodes' contacts too."""
    cell = topology.load(ROOT / "cells" / "er_xornor_sabl_x1.toml", R)
    P = place.Model(cell, R, 25)
    P.m.Minimize(P.objective())
    s = solver(R, R.get("solver.place_work"))
    assert s.StatusName(s.Solve(P.m)) in ("OPTIMAL", "FEASIBLE")
    site = {d: v[0] for d, v in P.value(s).items()}
    west = {d: 2 * x + 1 < 25 for d, x in site.items()}
    assert west["MDA"] != west["MA"] and west["MDB"] != west["MB"]
    assert site["MON2"] == 12
    for net in ("mt", "na"):
        sides = {west[d.name] for d in cell.devices if net in (d.d, d.g, d.s)}
        assert len(sides) == 1, net
    assert len({west[d.name] for d in cell.devices if "xt" in (d.d, d.s)}) == 1

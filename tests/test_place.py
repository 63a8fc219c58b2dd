"""place.py: the least width each row needs; an impossible slice is a named failure of the
search, which lists its solves; a placement once excluded is not offered again."""

from pathlib import Path

import pytest

from epsilon_rail import ROOT, place, rules, search, topology
from epsilon_rail.route import solver

FIXTURES = Path(__file__).parent / "fixtures"
R = rules.load()


@pytest.mark.parametrize("path, least", [
    (ROOT / "cells" / "er_inv_x1.toml", 3), (ROOT / "cells" / "er_pcbuf_x4.toml", 7),
    # the P row's two chains (odd nets nab, ndn, pu3, Y) set it: 7 + 2 + 2; N needs 9
    (ROOT / "cells" / "er_xornor_static_x1.toml", 11),
    (ROOT / "cells" / "er_s2d_x1.toml", 13),
    # here the N row sets it: two chains of two, 4 + 2 + 2; P needs 7
    (FIXTURES / "er_unroutable_fixture.toml", 8)])
def test_lower_bound_sites(path, least):
    assert place.lower_bound_sites(topology.load(path, R)) == least


def test_infeasible_slice_is_a_named_failure():
    cell = topology.load(FIXTURES / "er_infeasible.toml", R)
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

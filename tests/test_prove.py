"""prove.py: a pair exactly on the bound is proved, one grid unit past it is refuted with a
point that breaks it, a tiny rlimit is unknown, the +-20 % box matters, a missing net raises.
Pairs are met1 rectangles 10 um or more apart (beyond Magic's 8 um side halo: no coupling)."""

import json
from fractions import Fraction
from itertools import product

import pytest

from epsilon_rail import capmodel, prove, rules
from epsilon_rail.layout import Layout

R = rules.load()


def pair(t_rect, f_rect):
    L = Layout("er_pair", 4000, 8000)
    L.add("metal1", *t_rect, "T")
    L.add("metal1", *f_rect, "F")
    return L


def worst_b(L, tol=20):
    """max over the box corners of 100 (C_F - C_T) / C_T: a ratio of two linear functions of the
    unit caps is largest at a corner, so this is the exact bound for the pair."""
    tT, tF = capmodel.terms(L, "T", R), capmodel.terms(L, "F", R)
    keys = [k for k in capmodel.KEYS if tT[k] or tF[k]]
    best = None
    for signs in product((-1, 1), repeat=len(keys)):
        scale = {k: Fraction(100 + s * tol, 100) for k, s in zip(keys, signs)}
        ct, cf = capmodel.dot(tT, R, scale), capmodel.dot(tF, R, scale)
        b = 100 * (cf - ct) / ct
        best = b if best is None or b > best else best
    return best


T = (0, 0, 1000, 28)                       # 5 um x 0.14 um
F = (0, 4000, 1020, 4028)                  # 2 % longer, 20 um away


def test_on_the_bound_is_proved_and_past_it_refuted(tmp_path):
    b = worst_b(pair(T, F))
    assert Fraction(19, 10) < b < 2                               # close to the 2 % row
    res = prove.prove(pair(T, F), [("T", "F")], R, b)
    assert res["result"] == "proved", res
    assert res["pairs"][0]["result"] == "proved"

    res = prove.prove(pair(T, (0, 4000, 1021, 4028)), [("T", "F")], R, b)   # one unit longer
    assert res["result"] == "refuted"
    cx = res["pairs"][0]["counterexample"]
    ct, cf = Fraction(cx["C_T_aF"]), Fraction(cx["C_F_aF"])
    assert 100 * abs(ct - cf) > b * min(ct, cf)
    for k, v in cx["u"].items():                                  # inside the +-20 % box
        assert Fraction(80, 100) * R.cap(k) <= Fraction(v) <= Fraction(120, 100) * R.cap(k)

    out = prove.write(res, tmp_path)
    assert out == tmp_path / "er_pair.json"
    assert json.loads(out.read_text())["result"] == "refuted"


def test_tiny_rlimit_is_unknown():
    res = prove.prove(pair(T, F), [("T", "F")], R, 2, rlimit=1)
    assert res["result"] == "unknown"
    assert "resource limit" in res["pairs"][0]["reason"]


# Equal at the table's values: T has dA = 811400 grid units^2 more area, F dP = 2578 grid units
# more perimeter, and 2578 (met1_area) * dA == 4057 (met1_perim) * 200 * dP.
T_AREA = (0, 0, 1036, 875)
F_PERIM = (0, 3000, 3170, 3030)


def test_the_box_matters():
    L = pair(T_AREA, F_PERIM)
    assert capmodel.capacitance(L, "T", R) == capmodel.capacitance(L, "F", R)
    assert prove.prove(L, [("T", "F")], R, 2, tolerance_pct=0)["result"] == "proved"
    res = prove.prove(L, [("T", "F")], R, 2, tolerance_pct=20)
    assert res["result"] == "refuted"
    u = res["pairs"][0]["counterexample"]["u"]
    assert {k for k in u} == {"met1_area", "met1_perim"}


def test_missing_net_or_no_pairs_raise():
    with pytest.raises(ValueError, match="'X'"):
        prove.prove(pair(T, F), [("T", "X")], R, 2)
    with pytest.raises(ValueError, match="no rail pairs"):
        prove.prove(pair(T, F), [], R, 2)

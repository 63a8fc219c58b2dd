"""capmodel.py on hand-built layouts: every term computed by hand, exact (grid units of 0.005 um,
C in units of 2.5e-7 aF). The Magic figures quoted were extracted by Magic 8.3.629 with
sky130A.tech (extract do local, no resistance) from the same shapes."""

from fractions import Fraction

import pytest

from epsilon_rail import capmodel, rules
from epsilon_rail.capmodel import KEYS, fringe_left, terms
from epsilon_rail.layout import Layout

R = rules.load()


def layout(*rects):
    L = Layout("t", 4000, 4000)
    for r in rects:
        L.add(*r)
    return L


def only(t, **expected):
    """t has exactly these non-zero terms."""
    assert {k: v for k, v in t.items() if v} == expected
    assert set(t) == set(KEYS)


def test_single_met1_rectangle():
    L = layout(("metal1", 0, 0, 400, 28, "A"))                  # 2.00 x 0.14 um
    only(terms(L, "A", R), met1_area=400 * 28, met1_perim=200 * 2 * (400 + 28))
    c = capmodel.capacitance(L, "A", R)
    assert c == 2578 * 11200 + 4057 * 171200
    # 25.78 aF/um^2 x 0.28 um^2 + 40.57 aF/um x 4.28 um, in fF
    assert capmodel.model_fF(L, "A", R) == (Fraction("25.78") * Fraction("0.28")
                                            + Fraction("40.57") * Fraction("4.28")) / 1000


def test_li1_under_met1_of_another_net():
    L = layout(("locali", 0, 0, 400, 34, "A"), ("metal1", 200, 0, 600, 28, "B"))
    ov = 200 * 28                                               # the overlapped part
    # The lower plate keeps its substrate area; the upper one loses the overlapped part to it.
    only(terms(L, "A", R), li1_area=400 * 34, li1_perim=200 * 2 * (400 + 34), met1_over_li1=ov)
    only(terms(L, "B", R), met1_area=400 * 28 - ov, met1_perim=200 * 2 * (400 + 28),
         met1_over_li1=ov)


def test_same_net_overlap_is_no_term():
    L = layout(("locali", 0, 0, 400, 34, "A"), ("metal1", 200, 0, 600, 28, "A"))
    t = terms(L, "A", R)
    assert t["met1_over_li1"] == 0
    assert t["met1_area"] == 400 * 28 - 200 * 28               # still shielded from substrate


def parallel(gap):
    # Two 10 um met1 lines, 0.14 um wide, `gap` grid units apart.
    return layout(("metal1", 0, 0, 2000, 28, "A"), ("metal1", 0, 28 + gap, 2000, 56 + gap, "B"))


@pytest.mark.parametrize("gap", [28, 56])                      # 0.14 um and 0.28 um
def test_parallel_met1_sidewall(gap):
    t = terms(parallel(gap), "A", R)
    assert t["met1_side"] == Fraction(200 * 200 * 2000, gap + 50)   # offset 0.25 um = 50
    # The facing edge keeps only part of its substrate fringe; the other three keep all of it.
    assert t["met1_perim"] == 200 * (2000 + 28 + 28) + 200 * 2000 * fringe_left(R, "met1", gap)
    assert terms(parallel(gap), "B", R) == t
    # Magic: 44 aF x 10 um / (s + 0.25 um), the whole coupling in each net's load.
    s_um = Fraction(gap, 200)
    assert R.cap("met1_side") * t["met1_side"] * capmodel.unit_aF(R) == 44 * 10 / (s_um + Fraction(1, 4))


def test_nearer_couples_more():
    near, far = terms(parallel(28), "A", R), terms(parallel(56), "A", R)
    assert near["met1_side"] > far["met1_side"] > 0
    assert capmodel.capacitance(parallel(28), "A", R) > capmodel.capacitance(parallel(56), "A", R)


def test_matches_magic_on_parallel_lines():
    # Magic 8.3.629 gave 471.762 aF to substrate and 1128.21 aF coupling at 0.14 um (fringe
    # shielding included); the model's one rounded step is atan, to 1e-12.
    c_aF = capmodel.capacitance(parallel(28), "A", R) * capmodel.unit_aF(R)
    assert abs(c_aF - Fraction("1599.972")) < Fraction("0.01")


def test_a_shape_across_another_net_shields_the_coupling():
    # C between A and D blocks their coupling: A couples to C only.
    L = layout(("metal1", 0, 0, 2000, 28, "A"), ("metal1", 0, 56, 2000, 84, "C"),
               ("metal1", 0, 112, 2000, 140, "D"))
    assert terms(L, "A", R)["met1_side"] == Fraction(200 * 200 * 2000, 28 + 50)
    assert terms(L, "D", R)["met1_side"] == Fraction(200 * 200 * 2000, 28 + 50)
    assert terms(L, "C", R)["met1_side"] == 2 * Fraction(200 * 200 * 2000, 28 + 50)


def test_gate_is_poly_under_li1_but_has_no_area():
    L = layout(("ndiff", 0, 0, 400, 200), ("nmos", 185, 0, 215, 200, "G"),
               ("poly", 185, 200, 215, 300, "G"), ("locali", 0, 50, 400, 84, "B"))
    g, b = terms(L, "G", R), terms(L, "B", R)
    assert g["poly_area"] == 30 * 100                           # the endcap only, no channel
    assert g["li1_over_poly"] == b["li1_over_poly"] == 30 * 34
    assert b["li1_over_diff"] == (400 - 30) * 34                # both source and drain regions


def test_missing_net_and_netless_wire_raise():
    with pytest.raises(ValueError, match="net 'Z'"):
        terms(layout(("metal1", 0, 0, 400, 28, "A")), "Z", R)
    with pytest.raises(ValueError, match="has no net"):
        terms(layout(("metal1", 0, 0, 400, 28)), "A", R)

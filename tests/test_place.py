"""place.py: the same inputs give the same .mag; the drawn slice keeps spacing between nets;
an impossible slice is a named PlaceError. er_inv_x1 routes in under a second."""

from pathlib import Path

import pytest

from epsilon_rail import ROOT, draw, mag, place, rules, topology
from epsilon_rail.layout import Layout, spacing_violations

FIXTURES = Path(__file__).parent / "fixtures"
INV = "cells/er_inv_x1.toml"
CONFLICTS = 10_000        # er_inv_x1 needs a handful; a small limit keeps a regression short


def inv_layout():
    cell = topology.load(ROOT / INV)
    M, s, report = place.solve(cell, rules.load(), conflicts=CONFLICTS)
    return draw.layout(M, s, report)


def test_same_inputs_same_mag():
    first, second = mag.text(inv_layout(), INV), mag.text(inv_layout(), INV)
    assert first == second
    assert "timestamp 0" in first and str(ROOT) not in first


def test_inverter_keeps_spacing():
    lay = inv_layout()
    assert lay.rects and spacing_violations(lay) == []


def two_met1_nets(gap_units: int) -> Layout:
    """Two nets' met1 bars, gap_units grid units (0.005 um) apart."""
    lay = Layout("er_spacing_probe", 400, 400)
    lay.add("metal1", 0, 0, 200, 28, "a")
    lay.add("metal1", 0, 28 + gap_units, 200, 56 + gap_units, "b")
    return lay


def test_met1_spacing_just_past_the_rule_fails():
    bad = spacing_violations(two_met1_nets(26))          # 0.13 um, under met1.2's 0.14 um
    assert len(bad) == 1 and "met1" in bad[0] and "0.130 um" in bad[0]
    assert spacing_violations(two_met1_nets(28)) == []    # 0.14 um: on the rule, legal


def test_one_nets_shapes_may_touch():
    lay = Layout("er_touch_probe", 400, 400)
    lay.add("metal1", 0, 0, 200, 28, "a")
    lay.add("metal1", 0, 30, 200, 58, "a")                # 0.01 um apart, one net
    assert spacing_violations(lay) == []


def test_infeasible_slice_is_a_named_place_error():
    cell = topology.load(FIXTURES / "er_infeasible.toml")
    with pytest.raises(place.PlaceError) as e:
        place.solve(cell, rules.load(), conflicts=CONFLICTS, widths=[3], attempts=1)
    assert "er_infeasible" in str(e.value) and "INFEASIBLE" in str(e.value)

"""trim.py on hand-built layouts: the lighter rail's trunk grows until the model's two rail
capacitances meet, never into another net's spacing, and the integers it balances on are the
proof's own (prove.py reads the same model of the same Layout)."""

from fractions import Fraction

from epsilon_rail import capmodel, prove, rules, trim
from epsilon_rail.layout import Layout, spacing_violations

R = rules.load()
TRUNK = R.u("tracks.met1_w")      # 28 grid units, 0.14 um


def two_rails(len_t, len_f, blocker=None):
    lay = Layout("er_trim_fixture", 2000, 1088)
    lay.add("metal1", 200, 500, 200 + len_t, 500 + TRUNK, "Y")
    lay.add("metal1", 200, 700, 200 + len_f, 700 + TRUNK, "Y_N")
    if blocker is not None:
        lay.add("metal1", blocker, 490, blocker + 100, 540, "other")
    return lay


def test_the_shorter_rail_is_lengthened_to_balance():
    lay = two_rails(400, 800)
    done = trim.trim(lay, [["Y", "Y_N"]], R)
    assert done["trimmed"] == "Y"
    assert done["mismatch_before_pct"] > 40
    assert done["mismatch_after_pct"] < 1.0          # within one 0.01 um step of balance
    assert spacing_violations(lay) == []


def test_the_other_order_trims_the_other_rail():
    lay = two_rails(800, 400)
    assert trim.trim(lay, [["Y", "Y_N"]], R)["trimmed"] == "Y_N"


def test_no_growth_into_another_nets_spacing():
    lay = two_rails(400, 800, blocker=700)            # a foreign shape east of Y's end
    trim.trim(lay, [["Y", "Y_N"]], R)
    assert spacing_violations(lay) == []


def test_trim_and_proof_use_the_same_integers():
    lay = two_rails(400, 800)
    done = trim.trim(lay, [["Y", "Y_N"]], R)
    proof = prove.prove(lay, [("Y", "Y_N")], R, 2.0, 20)
    unit = capmodel.unit_aF(R)
    every = capmodel.all_terms(lay, R)
    assert Fraction(proof["pairs"][0]["C_T_aF_exact"]) == capmodel.dot(every["Y"], R) * unit
    assert Fraction(proof["pairs"][0]["C_F_aF_exact"]) == capmodel.dot(every["Y_N"], R) * unit
    assert abs(done["C_T_fF"] - float(capmodel.dot(every["Y"], R) * unit / 1000)) < 1e-12


def test_no_routed_pair_is_said():
    lay = two_rails(400, 800)
    assert trim.trim(lay, [["A", "A_N"]], R)["trimmed"] is None

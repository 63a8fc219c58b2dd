"""function.py: parsing, truth tables, Verilog and Liberty text, the dual-rail expansion."""

import pytest

from epsilon_rail.function import (FunctionError, dual_rail, evaluate, parse, to_liberty,
                                   to_verilog, truth_table, vectors)

F = "D ^ !(A | B)"
RAILS = {"A": ["A", "A_N"], "B": ["B", "B_N"], "D": ["D", "D_N"]}


def test_truth_table_of_f_by_hand():
    # A B D: F = D unless A = B = 0, where F = !D
    assert truth_table(F, ["A", "B", "D"]) == [1, 0, 0, 1, 0, 1, 0, 1]


def test_first_input_is_most_significant():
    assert [v["A"] for v in vectors(["A", "B"])] == [0, 0, 1, 1]
    assert truth_table("A & !B", ["A", "B"]) == [0, 0, 1, 0]


@pytest.mark.parametrize("expr, same", [
    ("A | B & C", "A | (B & C)"), ("A ^ B & C", "A ^ (B & C)"),
    ("A | B ^ C", "A | (B ^ C)"), ("!A & B", "(!A) & B")])
def test_precedence(expr, same):
    assert truth_table(expr, ["A", "B", "C"]) == truth_table(same, ["A", "B", "C"])


@pytest.mark.parametrize("expr", ["A &", "(A | B", "A B", "A $ B", "", "A)", "!", "A && B"])
def test_garbled_expression_fails(expr):
    with pytest.raises(FunctionError):
        parse(expr)


def test_unknown_identifier_fails():
    with pytest.raises(FunctionError, match="unknown identifier 'E'"):
        truth_table("D ^ E", ["A", "B", "D"])
    with pytest.raises(FunctionError, match="no value"):
        evaluate(parse("A & B"), {"A": 1})


def test_verilog_and_liberty_text():
    assert to_verilog(F) == "D ^ ~(A | B)"
    assert to_liberty(F) == "D ^ !(A | B)"
    # Liberty binds ^ tighter than &, so the nesting is always written out
    assert to_liberty("A ^ B & C") == "A ^ (B & C)"


def test_dual_rail_matches_the_architecture():
    y, y_n = dual_rail(F, RAILS)
    assert "!" not in y + y_n                       # monotone: rails only, no inversion
    arch_y = parse("(D & (A | B)) | (D_N & A_N & B_N)")
    arch_y_n = parse("(D & A_N & B_N) | (D_N & (A | B))")
    for v in vectors(["A", "B", "D"]):              # every legal (complementary) rail vector
        env = {**v, **{n + "_N": 1 - x for n, x in v.items()}}
        assert evaluate(parse(y), env) == evaluate(arch_y, env) == evaluate(parse(F), v)
        assert evaluate(parse(y_n), env) == evaluate(arch_y_n, env) == 1 - evaluate(parse(F), v)
    zero = {r: 0 for pair in RAILS.values() for r in pair}
    assert evaluate(parse(y), zero) == evaluate(parse(y_n), zero) == 0    # precharge


def test_dual_rail_needs_every_rail_pair():
    with pytest.raises(FunctionError, match="'D'"):
        dual_rail(F, {"A": ["A", "A_N"], "B": ["B", "B_N"]})

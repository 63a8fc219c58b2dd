"""topology.py: every check of a description fails just past its limit; the switch-level
check passes the real cells and fails a wrong network."""

from pathlib import Path

import pytest

from epsilon_rail import ROOT
from epsilon_rail.topology import TopologyError, check_function, load, switch_level, undischarged

CASES = Path(__file__).parent / "cases"
INV = ROOT / "cells" / "er_inv_x1.toml"
XORNOR = ROOT / "cells" / "er_xornor_static_x1.toml"
SABL = ROOT / "cells" / "er_xornor_sabl_x1.toml"
MN = '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.15  N1"'
MP = '"MP  pfet_01v8  Y  A  VDD  VDD  1.00  0.15  P"'


def variant(tmp_path, old, new, src=INV):
    """A copy of a description (same file name) with one piece of text replaced."""
    text = src.read_text()
    assert old in text
    path = tmp_path / src.name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, match", [
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.15"', "8 fields"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  wide  0.15  N1"', "MN: W 'wide'"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.15u  N1"', "MN: L '0.15u'"),
    (MN, '"MN  nfet_01v8  Y  Q  VSS  VSS  0.65  0.15  N1"', "MN: g net Q"),
    (MN, '"MN  nokit_nfet_01v8  Y  A  VSS  VSS  0.65  0.15  N1"', "MN: type nokit_nfet_01v8"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.41  0.15  N1"', "MN, field W: W 0.41 um is below"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.655  0.15  N1"', "W 0.655 um is not a multiple"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.16  N1"', "MN: L 0.16"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.15  N3"', "MN: row N3"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.65  0.15  P"', "MN: row P for a nfet"),
    (MP, '"MP  pfet_01v8  Y  A  VDD  VDD  1.00  0.15  N1"', "MP: row N1 for a pfet"),
    (MN, '"MN  nfet_01v8  Y  A  VSS  VDD  0.65  0.15  N1"', "MN: b net VDD"),
    (MN, '"MP  nfet_01v8  Y  A  VSS  VSS  0.65  0.15  N1"', "device MP named twice"),
    ('"VDD", "VSS"]', '"VDD"]', "ports lack VSS"),
    ('Y = "!A"', 'Z = "!A"', "function outputs"),
    ('Y = "!A"', 'Y = "!A &"', "function.Y"),
    ('Y = "!A"', 'Y = "!B"', "unknown identifier 'B'"),
    ("A = 1", "Q = 1", "critical net Q"),
    ("pairs = []", 'pairs = [["Y", "Q"]]', "pairs net Q"),
    ('style = "static"', 'style = "domino"', "style"),
    ('drive = 1', '', "missing key drive"),
    ('nets = []', 'nets = [', "not valid TOML"),
    ('name = "er_inv_x1"', 'name = "er_inv_x2"', "stem"),
])
def test_bad_description_fails(tmp_path, old, new, match):
    with pytest.raises(TopologyError, match=match) as e:
        load(variant(tmp_path, old, new))
    assert "er_inv_x1.toml" in str(e.value)              # the error names the file


def test_w_at_the_minimum_passes(tmp_path):
    path = variant(tmp_path, MN, '"MN  nfet_01v8  Y  A  VSS  VSS  0.42  0.15  N1"')
    assert load(path).devices[1].w_u == 84               # 0.42 um in 0.005 um units


def test_missing_file_fails(tmp_path):
    with pytest.raises(TopologyError, match="no such"):
        load(tmp_path / "er_none_x1.toml")


def test_cells_load_with_their_fields():
    cell = load(XORNOR)
    assert (cell.name, cell.style, len(cell.devices), cell.pairs) == (
        "er_xornor_static_x1", "static", 14, [])
    mp = load(INV).devices[0]
    assert (mp.name, mp.type, mp.d, mp.g, mp.s, mp.b, mp.w, mp.l, mp.row, mp.w_u) == (
        "MP", "pfet_01v8", "Y", "A", "VDD", "VDD", 1.0, 0.15, "P", 200)


@pytest.mark.parametrize("path", [INV, XORNOR, ROOT / "cells" / "er_s2d_x1.toml",
                                  ROOT / "cells" / "er_xornor_wddl_x1.toml", SABL])
def test_real_cells_compute_their_function(path):
    # dual-rail and clocked cells: every legal vector in evaluation, and all outputs 0 in
    # precharge (all input rails 0, or CLK = 0)
    assert check_function(load(path)) == []


def test_wddl_precharge_gives_both_rails_zero():
    net = switch_level(load(ROOT / "cells" / "er_xornor_wddl_x1.toml"),
                       {p: 0 for p in ("A", "A_N", "B", "B_N", "D", "D_N")})
    assert (net["Y"], net["Y_N"]) == (0, 0)


def test_s2d_rails():
    s2d = load(ROOT / "cells" / "er_s2d_x1.toml")
    assert [(switch_level(s2d, {"D": d, "CLK": c})["Y"], switch_level(s2d, {"D": d, "CLK": c})["Y_N"])
            for d, c in ((0, 0), (1, 0), (0, 1), (1, 1))] == [(0, 0), (0, 0), (0, 1), (1, 0)]


def test_switch_level_xornor_node_values():
    net = switch_level(load(XORNOR), {"A": 0, "B": 0, "D": 1})
    assert (net["nab"], net["ndn"], net["Y"]) == (1, 0, 0)


def test_switch_level_undriven_or_fighting_node_is_none():
    inv = load(INV)
    assert switch_level(inv, {})["Y"] is None            # A floats: neither rail for sure
    with pytest.raises(TopologyError, match="not input ports"):
        switch_level(inv, {"Q": 1})


def test_wrong_network_fails():
    errors = check_function(load(CASES / "er_xornor_wrong.toml"))
    assert errors and all("evaluate" in e and " D=1" in e for e in errors)


@pytest.mark.parametrize("name", ["er_and_wddl_fixture", "er_s2d_fixture"])
def test_dual_rail_fixtures_pass(name):
    assert check_function(load(CASES / f"{name}.toml")) == []


def test_dual_rail_wrong_rail_fails(tmp_path):
    # the false rail's NOR2 pull-up on A instead of A_N: evaluation breaks
    src = CASES / "er_and_wddl_fixture.toml"
    errors = check_function(load(variant(tmp_path, "pu   A_N  VDD", "pu   A    VDD", src)))
    assert errors and all(e.startswith("er_and_wddl_fixture: evaluate") for e in errors)


def test_dual_rail_precharge_fails(tmp_path):
    # Y_N's inverter on A instead of nf: with every rail 0, Y_N rises in precharge
    src = CASES / "er_and_wddl_fixture.toml"
    errors = check_function(load(variant(tmp_path, "Y_N  nf ", "Y_N  A  ", src)))
    assert "er_and_wddl_fixture: precharge A=0 A_N=0 B=0 B_N=0: Y Y_N = 0 1, expected 0 0" in errors


def test_clocked_precharge_fails_without_the_clocked_foot(tmp_path):
    # Y's NAND2 foot always on: with D = 1 and CLK = 0 nt fights its pull-up, Y is unknown
    src = CASES / "er_s2d_fixture.toml"
    errors = check_function(load(variant(tmp_path, "pt   CLK  VSS", "pt   VDD  VSS", src)))
    assert errors == ["er_s2d_fixture: precharge D=1 CLK=0: Y Y_N = None 0, expected 0 0"]


@pytest.mark.parametrize("old, new, match", [
    ('rails = { A = ["A", "A_N"]', 'rails = { A = ["A", "Q_N"]', "rails.A net Q_N"),
    ('rails = { A = ["A", "A_N"]', 'rails = { Q = ["A", "A_N"]', "rails net Q"),
])
def test_bad_rails_fail(tmp_path, old, new, match):
    with pytest.raises(TopologyError, match=match):
        load(variant(tmp_path, old, new, CASES / "er_and_wddl_fixture.toml"))


def test_bad_clock_and_dpdn_fail(tmp_path):
    src = CASES / "er_s2d_fixture.toml"
    with pytest.raises(TopologyError, match="clock net CLQ"):
        load(variant(tmp_path, 'clock = "CLK"', 'clock = "CLQ"', src))
    with pytest.raises(TopologyError, match="dpdn_nodes net D"):
        load(variant(tmp_path, 'clock = "CLK"', 'clock = "CLK"\ndpdn_nodes = ["D"]', src))


# -- SABL (issue 10): evaluation gives F, precharge 0/0, MON only shares charge, MF is needed --
def _sabl_cycle(cell, vec):
    """Precharge with the rails 0/0 and CLK = 0, then evaluate vec with CLK = 1."""
    rails = {"A": ("A", "A_N"), "B": ("B", "B_N"), "D": ("D", "D_N")}
    pre = switch_level(cell, {**{r: 0 for t, f in rails.values() for r in (t, f)}, "CLK": 0})
    ev = {"CLK": 1}
    for p, (t, f) in rails.items():
        ev[t], ev[f] = vec[p], 1 - vec[p]
    return pre, switch_level(cell, ev, pre)


def _without(cell, *names):
    import dataclasses
    return dataclasses.replace(cell, devices=[d for d in cell.devices if d.name not in names])


def test_sabl_evaluates_f_on_y_and_its_complement_on_y_n():
    cell = load(SABL)
    for v in range(8):
        vec = {"A": v >> 2 & 1, "B": v >> 1 & 1, "D": v & 1}
        f = vec["D"] ^ (1 - (vec["A"] | vec["B"]))
        pre, ev = _sabl_cycle(cell, vec)
        assert (pre["Y"], pre["Y_N"], pre["xt"], pre["xf"]) == (0, 0, 1, 1)
        assert (ev["Y"], ev["Y_N"]) == (f, 1 - f), vec
        assert (ev["xt"], ev["xf"]) == (1 - f, f)


def test_sabl_precharge_gives_zero_whatever_the_inputs():
    # CLK = 0 with any legal rails, even evaluated ones (inputs early): both outputs 0
    cell = load(SABL)
    for v in range(8):
        vec = {"CLK": 0}
        for i, (t, f) in enumerate((("A", "A_N"), ("B", "B_N"), ("D", "D_N"))):
            vec[t], vec[f] = v >> i & 1, 1 - (v >> i & 1)
        got = switch_level(cell, vec)
        assert (got["Y"], got["Y_N"]) == (0, 0)


def test_sabl_without_the_always_on_nfet_still_computes_f():
    cell = _without(load(SABL), "MON1", "MON2", "MON3")
    assert len(cell.devices) == 28 and check_function(cell) == []


@pytest.mark.parametrize("path", [SABL, ROOT / "cells" / "er_xornor_sablfc_x1.toml"])
def test_sabl_holds_its_dpdn_shared_nodes_at_vdd_in_precharge(path):
    # issue 39: n1 and n2 at 1 while CLK is 0 and the rails are 0/0, and left to the DPDN in
    # evaluation, where each falls only along a path to w
    cell = load(path)
    rails = {r: 0 for r in ("A", "A_N", "B", "B_N", "D", "D_N")}
    pre = switch_level(cell, {"CLK": 0, **rails})
    assert (pre["n1"], pre["n2"]) == (1, 1)
    ev = switch_level(cell, {"CLK": 1, **rails}, init=pre)
    assert (ev["n1"], ev["n2"], ev["w"]) == (1, 1, 0)
    without = _without(cell, "MPD1", "MPD2", "MPD3", "MPD4")
    assert switch_level(without, {"CLK": 0, **rails})["n1"] is None


def test_sabl_with_one_footer_half_still_evaluates():
    # either half alone discharges w (more slowly: the invariant bench judges the speed)
    for half in ("MF1", "MF2"):
        assert check_function(_without(load(SABL), half)) == []


def test_sabl_without_both_footer_halves_fails_evaluation():
    errors = check_function(_without(load(SABL), "MF1", "MF2"))
    assert len(errors) == 8 and all("evaluate" in e and "Y Y_N = 0 0" in e for e in errors)


def test_sabl_split_stacks_each_carry_the_a_n_b_n_term():
    # F = 0 at A = B = 0, D = 1 goes through n2 and either stack: with one stack gone the
    # other still evaluates; with both gone no path discharges mf and no rail rises
    cell = load(SABL)
    for stack in (("MAN1", "MBN1"), ("MBN2", "MAN2")):
        assert check_function(_without(cell, *stack)) == []
    errors = check_function(_without(cell, "MAN1", "MBN1", "MBN2", "MAN2"))
    assert errors and all("A=0 B=0" in e for e in errors)


def test_sabl_dummy_gates_load_a_and_b_only():
    cell = load(SABL)
    dummies = [d for d in cell.devices if d.d == d.s]
    assert [(d.name, d.g, d.row) for d in dummies] == [("MDA", "A", "N1"), ("MDB", "B", "N1")]
    gates = {n: sum(1 for d in cell.devices if d.g == n) for n in ("A", "A_N", "B", "B_N", "D", "D_N")}
    assert set(gates.values()) == {2}
    assert check_function(_without(cell, "MDA", "MDB")) == []


def test_a_device_with_drain_on_source_is_only_a_dummy_gate(tmp_path):
    src = CASES / "er_s2d_fixture.toml"
    text = src.read_text()
    line = next(x for x in text.splitlines() if "nfet_01v8" in x)
    name = line.split('"')[1].split()[0]
    shorted = f'  "{name}X nfet_01v8  VDD  D  VDD  VSS  0.50  0.15  N1",'
    path = tmp_path / "er_s2d_fixture.toml"
    path.write_text(text.replace(line, line + "\n" + shorted))
    with pytest.raises(TopologyError, match="only a dummy gate"):
        load(path)


# DISCHARGE (architecture section 8): every DPDN node of a fully connected cell joined to mt or
# mf in every evaluation

SABLFC = ROOT / "cells" / "er_xornor_sablfc_x1.toml"
MCB = '"MCB   nfet_01v8  nb   B    n1   VSS  0.46  0.15  N1"'


def test_fully_connected_sabl_joins_every_node_in_every_vector():
    cell = load(SABLFC)
    assert (cell.style, cell.dpdn_nodes) == ("sablfc", ["n1", "n2", "na", "nb", "w"])
    assert check_function(cell) == []
    assert undischarged(cell) == {}


def test_sabl_names_the_nodes_that_float_and_when():
    assert undischarged(load(SABL)) == {"A=1 B=1 D=0": ["na", "nb"], "A=1 B=1 D=1": ["na", "nb"]}


def test_a_node_joined_in_seven_vectors_of_eight_fails_naming_the_vector(tmp_path):
    cell = load(variant(tmp_path, MCB, MCB.replace(" B ", " D "), SABLFC))
    assert undischarged(cell) == {"A=1 B=1 D=0": ["nb"]}


def test_fully_connected_sabl_without_dpdn_nodes_fails(tmp_path):
    text = 'dpdn_nodes = ["n1", "n2", "na", "nb", "w"]'
    with pytest.raises(TopologyError, match="names its DPDN's internal nodes"):
        load(variant(tmp_path, text, "", SABLFC))


def test_discharge_rule_on_a_cell_without_a_dpdn_fails():
    with pytest.raises(TopologyError, match="no dpdn_nodes"):
        undischarged(load(XORNOR))


def test_each_input_rail_of_fully_connected_sabl_has_two_gates():
    cell = load(SABLFC)
    gates = {r: sum(d.g == r for d in cell.devices) for r in ("A", "A_N", "B", "B_N", "D", "D_N")}
    assert gates == dict.fromkeys(gates, 2)

"""Repairs from a newcomer's run (issue 25): a description whose network no longer computes its
function is named before placement, a failed search gives its first cause, a style that does
not fit the pins is refused at load, cells go by bare names, errors name what they mean, the
sessions print whole lines, and a study that changes no figure leaves its page alone."""

import subprocess
import sys

import pytest

from epsilon_rail import ROOT, geometry, search, topology
from epsilon_rail.characterisation import sim
from epsilon_rail.place import PlaceError

STATIC = ROOT / "cells" / "er_xornor_static_x1.toml"
SABL = ROOT / "cells" / "er_xornor_sabl_x1.toml"


def without(tmp_path, src, word):
    """A copy of a description (same file name) with every line naming word left out."""
    path = tmp_path / src.name
    path.write_text("\n".join(x for x in src.read_text().splitlines() if word not in x) + "\n")
    return path


def test_a_deleted_device_is_named_by_its_first_wrong_vector(tmp_path):
    cell = topology.load(without(tmp_path, STATIC, "MND2"))
    warning = topology.function_warning(cell)
    assert warning == ("the network does not compute its function: evaluate A=0 B=0 D=1: "
                       "Y = None, expected 0")
    assert topology.function_warning(topology.load(STATIC)) is None


def test_views_warn_and_place_all_the_same(tmp_path):
    from epsilon_rail import views
    R = topology_rules()
    cell, warning = views.load_description(without(tmp_path, STATIC, "MND2"), R)
    assert warning == ("er_xornor_static_x1: WARNING the network does not compute its function: "
                       "evaluate A=0 B=0 D=1: Y = None, expected 0; placed all the same, for "
                       "signoff to judge its layout")
    assert views.load_description(STATIC, R)[1] is None


def test_a_failed_search_gives_its_first_cause():
    solves = [{"sites": 10, "what": "placement", "status": "INFEASIBLE", "work": 1.0},
              {"sites": 11, "what": "routing", "status": "NO_MODEL", "work": 0,
               "why": "er_xornor_static_x1: net pd1 has 1 terminal(s)"},
              {"sites": 12, "what": "routing", "status": "NO_MODEL", "work": 0,
               "why": "er_xornor_static_x1: net pd2 has 1 terminal(s)"}]
    text = search.summary(solves)
    assert text == ("3 solve(s): 10/placement/INFEASIBLE, 11/routing/NO_MODEL, "
                    "12/routing/NO_MODEL; first cause, at 11 sites (routing): "
                    "er_xornor_static_x1: net pd1 has 1 terminal(s)")
    assert search.summary(solves[1:2] * 3).startswith("3 solve(s): 11/routing/NO_MODEL x3; ")
    assert search.summary(list(reversed(solves))).endswith("net pd2 has 1 terminal(s)")
    assert search.summary([]) == "no solve"
    assert "cause" not in search.summary(solves[:1])


def test_the_search_of_a_dangling_net_stops_before_any_solve(tmp_path):
    """The deleted MND2 leaves pd1 on one device terminal: the search stops at once and says
    so (a scratch run before this stop spent 1003.6 s of solves to reach the same cause)."""
    cell = topology.load(without(tmp_path, STATIC, "MND2"))
    assert topology.dangling(cell) == ["pd1"]
    with pytest.raises(search.SearchError, match="net pd1 meets fewer than two device terminals") as e:
        search.search(cell, topology_rules())
    assert e.value.report["solves"] == []
    assert topology.dangling(topology.load(STATIC)) == []


def topology_rules():
    from epsilon_rail import rules
    return rules.load()


@pytest.mark.parametrize("src, old, new, why", [
    (STATIC, 'style = "static"', 'style = "wddl"',
     "style 'wddl' needs inputs as rail pairs, and A B D are single-rail; outputs as rail "
     "pairs, and Y is single-rail"),
    (SABL, 'style = "sabl"', 'style = "static"',
     "style 'static' needs no clock, and names CLK; single-rail inputs, and A B D are rail "
     "pairs; single-rail outputs, and Y is a rail pair"),
    (SABL, 'style = "sabl"', 'style = "wddl"', "style 'wddl' needs no clock, and names CLK$"),
])
def test_a_style_that_does_not_fit_the_pins_is_refused_at_load(tmp_path, src, old, new, why):
    path = tmp_path / src.name
    path.write_text(src.read_text().replace(old, new))
    with pytest.raises(topology.TopologyError, match=why):
        topology.load(path)
    topology.load(src)


def test_a_bare_name_is_its_description():
    assert search.description("er_inv_x1") == ROOT / "cells" / "er_inv_x1.toml"
    assert search.description("cells/er_inv_x1.toml") == ROOT / "cells" / "er_inv_x1.toml"
    assert search.description(str(STATIC)) == STATIC


def test_the_build_reports_a_bad_description_without_a_traceback(tmp_path):
    path = tmp_path / STATIC.name
    path.write_text(STATIC.read_text().replace('style = "static"', 'style = "wddl"'))
    run = subprocess.run([sys.executable, "-m", "epsilon_rail.build", str(path), "--out",
                          str(tmp_path / "out"), "--report", str(tmp_path / "report")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("build: ") and "style 'wddl' needs" in run.stderr
    assert "Traceback" not in run.stderr


def test_mixed_widths_are_named_in_um(tmp_path):
    path = tmp_path / STATIC.name
    text = STATIC.read_text()
    old = '"MND1  nfet_01v8  ndn  D    VSS  VSS  0.65  0.15  N1"'
    assert old in text
    path.write_text(text.replace(old, old.replace("0.65", "0.84")))
    cell = topology.load(path)
    with pytest.raises(PlaceError, match=r"row N1 mixes widths 0.65, 0.84 um"):
        geometry.row_geoms(cell, geometry.Geometry(topology_rules()))


def test_a_page_that_differs_only_in_its_run_is_left_alone(tmp_path):
    page = tmp_path / "study.md"
    old = "from `make study` run study-20261222T053455Z of commit d636611: E 1.00 fJ\n"
    assert sim.write_if_changed(page, old)
    assert not sim.write_if_changed(page, old.replace("053455", "163105").replace("d636611", "724da40+changes"))
    assert page.read_text() == old
    assert sim.write_if_changed(page, old.replace("1.00", "1.01"))
    assert page.read_text().endswith("E 1.01 fJ\n")
    lib = "make lib run lib-20261222T160922Z of commit d5bfb8e\n"
    assert sim.write_if_changed(page, lib)
    assert not sim.write_if_changed(page, lib.replace("160922", "170000"))


def test_sessions_side_by_side_print_whole_lines_and_fail_alone(tmp_path, capsys):
    good = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    bad = "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nsource nowhere.cir\nrun\nquit 3\n.endc\n.end\n"
    for name, deck in (("good", good), ("bad", bad)):
        (tmp_path / f"{name}.sp").write_text(deck)
    codes = sim.run_sessions([(tmp_path, "good", "tt"), (tmp_path, "bad", "tt")], "sim", 2)
    assert codes[("good", "tt")] == 0 and codes[("bad", "tt")] != 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(x.split(":")[1] for x in lines if x.endswith("started")) == [" bad at tt", " good at tt"]
    assert all(x.startswith("sim: ") and x.count("sim:") == 1 for x in lines)
    assert any("bad at tt: ended in" in x and "ngspice exited" in x for x in lines)

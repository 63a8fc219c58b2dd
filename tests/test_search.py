"""search.py: the record it writes into a description replaces the last one and loads back;
one budget a slice: the search stops before a routing solve that the work left can't pay for,
and names the cell."""

import json

import pytest

from epsilon_rail import ROOT, rules, search, topology

R = rules.load()
INV = ROOT / "cells" / "er_inv_x1.toml"


def report(sites=3):
    return {"sites": sites, "placement": {"MN": (1, 1), "MP": (1, 0)}, "budget": 600.0,
            "work_used": 12.5, "routing": {"status": "OPTIMAL", "gap": 0.0}}


def test_record_replaces_the_last_and_loads(tmp_path):
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(INV.read_text())
    search.write_record(path, report(4), "2026-12-20")
    search.write_record(path, report(3), "2026-12-21")
    text = path.read_text()
    assert text.count("[placement]") == 1 and "make search of 2026-12-21" in text
    cell = topology.load(path, R)
    assert cell.placement["sites"] == 3 and cell.placement["devices"]["MP"] == (1, 0)


def test_a_placement_table_written_by_hand_is_refused(tmp_path):
    path = tmp_path / "er_inv_x1.toml"
    text = INV.read_text()
    path.write_text(text[:text.index("# -- placement, recorded")] + "[placement]\nsites = 3\n")
    with pytest.raises(search.PlaceError, match="a \\[placement\\] table outside the recorded block"):
        search.write_record(path, report(), "2026-12-20")


def test_budget_too_small_for_a_routing_solve_stops_with_the_cells_name():
    cell = topology.load(INV, R)
    small = R.get("solver.route_work") - 0.5
    with pytest.raises(search.SearchError, match=r"^er_inv_x1: no placement routed within the "
                                                 r"slice's budget") as e:
        search.search(cell, R, budget=small)
    assert e.value.report["solves"] == []          # not even a placement: no routing could follow


def test_every_solve_takes_from_one_budget():
    cell = topology.load(INV, R)
    rep = search.search(cell, R, budget=R.get("solver.route_work") + 5)
    spent = sum(s["work"] for s in rep["solves"])
    assert rep["work_used"] == pytest.approx(spent, abs=1e-2)
    assert rep["work_used"] <= rep["budget"] + R.get("solver.route_work")
    json.dumps(rep)                                  # the report is written as JSON


def verdicts(monkeypatch, *said):
    """search.proved answers each route in turn as said, the last answer from then on."""
    said = list(said)
    monkeypatch.setattr(search, "proved", lambda sol, cell, R: said.pop(0) if len(said) > 1 else said[0])


def settled(solve):
    """A routing solve of the report as the record's routing entry."""
    return {k: v for k, v in solve.items() if k not in ("sites", "what", "attempt", "proof")}


def test_a_route_z3_does_not_prove_gives_way_to_a_proved_one(monkeypatch):
    verdicts(monkeypatch, "refuted", "proved")
    cell = topology.load(INV, R)
    rep = search.search(cell, R, budget=60.0, widths=[3], attempts=3)
    routed = [s for s in rep["solves"] if s["what"] == "routing"]
    assert [s["proof"] for s in routed] == ["refuted", "proved"] and rep["proof"] == "proved"
    assert rep["routing"] == settled(routed[1]) and routed[0]["attempt"] != routed[1]["attempt"]


@pytest.mark.parametrize("said", [("refuted",), ("unknown",), ("refuted", "unknown")])
def test_with_no_route_proved_the_first_route_is_recorded_with_its_verdict(monkeypatch, tmp_path, said):
    verdicts(monkeypatch, *said)
    cell = topology.load(INV, R)
    rep = search.search(cell, R, budget=60.0, widths=[3], attempts=2)
    routed = [s for s in rep["solves"] if s["what"] == "routing"]
    assert len(routed) == 2 and rep["proof"] == said[0]
    assert rep["routing"] == settled(routed[0])
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(INV.read_text())
    search.write_record(path, rep, "2026-12-21")
    assert f"units of work, z3 {said[0]}\"" in path.read_text()


def test_a_floorplan_is_the_only_placement_searched(monkeypatch, tmp_path):
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(INV.read_text() + "\n[floorplan]\nsites = 3\n\n[floorplan.devices]\n"
                    "MN = [1, 1]\nMP = [1, 1]\n")
    cell = topology.load(path, R)
    monkeypatch.setattr(search, "route", lambda grid, work: (None, {
        "status": "UNKNOWN", "work": work, "hint": {"repairs": [], "pins": None}}))
    with pytest.raises(search.SearchError, match="er_inv_x1: no placement routed") as e:
        search.search(cell, R)
    assert [(s["what"], s["attempt"], s["status"]) for s in e.value.report["solves"]] == [
        ("routing", "floorplan", "UNKNOWN")]


def test_a_band_is_written_into_the_record_and_loads(tmp_path):
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(INV.read_text())
    rep = {**report(3), "band": {"layer": "met1", "track": 9, "low": "xt", "columns": [5, 6]}}
    search.write_record(path, rep, "2026-12-21")
    cell = topology.load(path, R)
    assert cell.placement["band"] == rep["band"]


def test_a_pin_plan_is_written_into_the_record_and_loads(tmp_path):
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(INV.read_text())
    rep = {**report(3), "pins": {"Y": 6, "Y_N": 8, "CLK": 7}}
    search.write_record(path, rep, "2026-12-21")
    assert topology.load(path, R).placement["pins"] == rep["pins"]
    text = path.read_text().replace("pins = { Y = 6, CLK = 7, Y_N = 8 }", "pins = { Y = \"six\" }")
    path.write_text(text)
    with pytest.raises(topology.TopologyError, match="placement.pins"):
        topology.load(path, R)


# -- a floorplan drawn by hand ----------------------------------------------------------------
SABL = ROOT / "cells" / "er_xornor_sabl_x1.toml"


def sabl_with(tmp_path, old, new):
    text = SABL.read_text()
    assert old in text
    path = tmp_path / "er_xornor_sabl_x1.toml"
    path.write_text(text.replace(old, new))
    return topology.load(path, R)


def test_the_sabl_floorplan_is_completed_by_the_map():
    cell = topology.load(SABL, R)
    NS, placement = search.floorplan(cell, R)
    assert NS == 25 and len(placement) == len(cell.devices) > len(cell.floorplan["devices"])
    assert placement["MXF"] == (25 - 1 - 10, 0) and placement["MON2"] == (12, 1)
    assert placement["MPD2"] == (25 - 1 - 3, 1) and placement["MPD4"] == (25 - 1 - 7, 0)


@pytest.mark.parametrize("old, new, says", [
    ("MAN1 = [10, 0]\n", "MAN1 = [10, 0]\nMQ = [1, 0]\n", "MQ, which is no device"),
    ("MAN1 = [10, 0]\n", "", "leaves MAN1 MBN2 unplaced"),
    ("MAN1 = [10, 0]\n", "MAN1 = [11, 0]\n", "breaks a placement rule"),
])
def test_a_floorplan_that_does_not_fit_is_a_named_failure(tmp_path, old, new, says):
    cell = sabl_with(tmp_path, old, new)
    with pytest.raises(search.PlaceError, match=says):
        search.floorplan(cell, R)


def test_a_floorplan_that_names_its_band_is_searched_under_it_alone(monkeypatch):
    cell = topology.load(SABL, R)
    bands = []

    def route(grid, work):
        bands.append(grid.band)
        return None, {"status": "UNKNOWN", "work": work, "hint": {"repairs": [], "pins": None}}
    monkeypatch.setattr(search, "route", route)
    with pytest.raises(search.SearchError):
        search.search(cell, R)
    assert [b.record() for b in bands] == [cell.floorplan["band"]]


@pytest.mark.parametrize("old, new", [
    ("sites = 25\n", "sites = 25\nbend = 4\n"),
    ("columns = [11, 10] }", "columns = [11] }"),
    ("track = 10, low", "track = \"10\", low"),
    ("sites = 25\n#", "sites = \"25\"\n#"),
    ("MAN1 = [10, 0]\n", "MAN1 = [10]\n"),
    ("[floorplan]\nsites = 25\n", "[floorplan]\n"),
])
def test_a_garbled_floorplan_fails_to_load(tmp_path, old, new):
    with pytest.raises(topology.TopologyError, match="floorplan"):
        sabl_with(tmp_path, old, new)

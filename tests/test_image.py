"""Rail pairs laid out as images (image.py, architecture section 5, T2): the image maps of the
two imaged cells; the recorded placements are mirrored; the drawn halves are images outside
the listed pieces; each pair's rails see the same model terms, term by term, or the cell is
listed with its terms; one extra met2 crossing over one rail is caught; the CP-SAT pair
constraint turns down routes that differ by more than b. The built cells are read from
build/place/ (make test builds the views first)."""

import json
from pathlib import Path

import pytest

from epsilon_rail import ROOT, image, rules, topology
from epsilon_rail.geometry import PlaceError
from epsilon_rail.grid import Grid
from epsilon_rail.layout import Rect, from_json
from epsilon_rail.maze import Maze, check
from epsilon_rail.place import check_record
from epsilon_rail.route import Router

R = rules.load()
CASES = Path(__file__).parent / "cases"
IMAGED = ["er_xornor_wddl_x1", "er_s2d_x1"]


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


def built(name):
    place = ROOT / "build" / "place"
    for p in (place / f"{name}.layout.json", place / f"{name}.json"):
        if not p.exists():
            pytest.fail(f"no {p.relative_to(ROOT)}: build the views first (make build-views)")
    return (from_json(json.loads((place / f"{name}.layout.json").read_text())),
            json.loads((place / f"{name}.json").read_text()))


def pending_rows():
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}


# -- the maps --------------------------------------------------------------------------------
def test_wddl_halves_are_images_device_by_device():
    img = image.of(cell("er_xornor_wddl_x1"))
    assert len(img.devices) == 28 and img.centre == []
    assert img.devices["MNT1"] == ("MNF1", False) and img.net("D") == "D_N"
    assert img.net("A") == "A" and img.net(img.net("xt")) == "xt"


def test_converter_keeps_its_inverters_in_the_centre():
    img = image.of(cell("er_s2d_x1"))
    assert sorted(img.centre) == ["MNA", "MNB", "MNC", "MPA", "MPB", "MPC"]
    assert img.devices["MPT2"] == ("MPF2", False) and len(img.centre) == 6


def test_sabl_map_exchanges_a_with_b_and_puts_mon2_on_the_axis():
    img = image.check(cell("er_xornor_sabl_x1"))
    assert img.centre == [] and img.axis == ["MON2"]
    assert img.devices["MA"] == ("MB", False) and img.devices["MF1"] == ("MF2", False)
    assert img.devices["MAN1"] == ("MBN2", False) and img.devices["MBN1"] == ("MAN2", False)
    assert img.devices["MON1"] == ("MON3", True) and img.devices["MDA"][0] == "MDB"
    assert img.net("A") == "B" and img.net("A_N") == "B_N" and img.net("CLK") == "CLK"


@pytest.mark.parametrize("name", IMAGED)
def test_landed_maps_are_symmetries_of_their_networks(name):
    c = cell(name)
    assert image.symmetry_problems(c, image.of(c).sigma) == []


def _sabl_with(line_from, line_to):
    import dataclasses
    c = cell("er_xornor_sabl_x1")
    devices = [dataclasses.replace(d, **line_to) if d.name == line_from else d for d in c.devices]
    return dataclasses.replace(c, devices=devices)


@pytest.mark.parametrize("change, named", [
    ({"type": "nfet_01v8_lvt"}, "MB"),          # another kind
    ({"g": "A_N"}, "MB"),                      # another net
    ({"row": "N1"}, "MB"),                     # another row
])
def test_a_map_onto_a_device_of_another_kind_net_or_row_fails_naming_it(change, named):
    with pytest.raises(PlaceError, match=rf"{named} has no image|MA has no image"):
        image.of(_sabl_with("MB", change))


def test_a_device_the_map_keeps_in_place_must_be_split():
    import dataclasses
    c = cell("er_xornor_sabl_x1")
    c = dataclasses.replace(c, devices=[d for d in c.devices if d.name != "MF2"])
    with pytest.raises(PlaceError, match="MF1 onto itself with its drain and source in place"):
        image.of(c)


def test_a_map_under_which_y_does_not_become_y_n_fails_at_the_switch_level():
    c = cell("er_xornor_sabl_x1")
    sigma = dict(image.of(c).sigma)
    for n in ("D", "D_N"):                         # the map keeps D: F is not odd in it
        del sigma[n]
    bad = image.symmetry_problems(c, sigma)
    assert len(bad) == 16 and all("under the mapped vector" in line for line in bad)


def test_a_map_that_does_not_exchange_the_output_rails_fails():
    c = cell("er_xornor_sabl_x1")
    sigma = {a: b for a, b in image.of(c).sigma.items() if a not in ("Y", "Y_N")}
    assert any("sends Y to Y, not to Y_N" in line for line in image.symmetry_problems(c, sigma))


def test_the_converter_checks_its_halves_on_the_nets_its_centre_drives():
    import dataclasses
    c = cell("er_s2d_x1")
    assert image.symmetry_problems(c, image.of(c).sigma) == []
    # MNF1 on dn instead of dp: the halves no longer mirror
    devices = [dataclasses.replace(d, g="dn") if d.name == "MNF1" else d for d in c.devices]
    bad = image.symmetry_problems(dataclasses.replace(c, devices=devices), image.of(c).sigma)
    assert bad


def test_a_slice_with_a_device_on_the_axis_takes_an_odd_width():
    img = image.of(cell("er_xornor_sabl_x1"))
    assert "odd number of sites" in image.width_problem(img, 18)
    assert image.width_problem(img, 17) is None


def test_a_map_that_is_not_an_involution_fails():
    c = cell("er_xornor_wddl_x1")
    c.image = {"kind": "mirror", "nets": {"xt": "xf", "xf": "Y"}}
    with pytest.raises(PlaceError, match="maps xf"):
        image.of(c)


@pytest.mark.parametrize("name", IMAGED)
def test_recorded_placement_is_mirrored(name):
    c = cell(name)
    img, rec = image.of(c), c.placement
    for d, (e, swapped) in img.devices.items():
        (s, f), (s2, f2) = rec["devices"][d], rec["devices"][e]
        assert s2 == rec["sites"] - 1 - s and (f2 == f) == swapped, (d, e)


def test_a_placement_off_the_mirror_is_a_named_failure():
    c = cell("er_xornor_wddl_x1")
    devs = dict(c.placement["devices"])
    s, f = devs["MNT1"]
    devs["MNT1"] = (s, 1 - f)                  # its image MNF1 no longer faces it
    c.placement = {**c.placement, "devices": devs}
    with pytest.raises(PlaceError, match="make search"):
        check_record(c, R)


def test_an_imaged_slice_takes_an_even_width():
    c = cell("er_xornor_wddl_x1")
    with pytest.raises(PlaceError, match="even number of sites"):
        Grid(c, R, c.placement["sites"] + 1, c.placement["devices"])


# -- the drawn slices ------------------------------------------------------------------------
@pytest.mark.parametrize("name", IMAGED)
def test_drawn_halves_are_images_outside_the_listed_pieces(name):
    lay, report = built(name)
    assert report["not_images"], "the report lists the pieces that are not images"
    spine = report["spine_x"]
    assert image.mirror_mismatch(lay, image.of(cell(name)), tuple(spine) if spine else None,
                                 report["spine_nets"]) == []


def terms_problems(name, lay, R) -> list[str]:
    """Unequal terms of a pair, the cell's pairs and its input rail pairs (U2): a problem
    unless signoff/pending lists the cell as brief:figure:images_NAME; a listed cell whose
    pairs are all equal is one too (a stale row)."""
    c = cell(name)
    nets = {r.net for r in lay.rects}
    pairs = list(c.pairs) + [c.rails[p] for p in c.inputs if p in c.rails]
    unequal = {(t, f): image.unequal_terms(lay, t, f, R) for t, f in pairs
               if t in nets and f in nets}
    bad = [f"{t}/{f}: " + ", ".join(f"{k} {float(v):+.3f} aF" for k, v in d.items())
           for (t, f), d in unequal.items() if d]
    listed = f"brief:figure:images_{name}" in pending_rows()
    if bad and not listed:
        return bad
    return ["equal, but still listed"] if listed and not bad else []


@pytest.mark.parametrize("name", IMAGED)
def test_pair_rails_see_the_same_terms_or_are_listed(name):
    lay, _ = built(name)
    assert terms_problems(name, lay, R) == []


def test_an_extra_met2_crossing_over_one_rail_is_caught():
    lay, _ = built("er_xornor_wddl_x1")
    assert image.unequal_terms(lay, "xt", "xf", R) == {}
    # xt is drawn in li1: a met2 square 0.14 um wide over one of its li1 shapes, on one rail,
    # where it keeps met2 spacing from the bars
    met2 = [r for r in lay.rects if r.layer == "metal2"]
    x, y = next((x, y) for r in lay.rects if r.net == "xt" and r.layer == "locali"
                for x in range(r.x0 + 14, r.x1 - 13, 2) for y in range(r.y0 + 14, r.y1 - 13, 2)
                if not any(m.x0 < x + 42 and m.x1 > x - 42 and m.y0 < y + 42 and m.y1 > y - 42
                           for m in met2))
    lay.rects.append(Rect("metal2", x - 14, y - 14, x + 14, y + 14, "A"))
    diff = image.unequal_terms(lay, "xt", "xf", R)
    assert diff and diff["met2_over_li1"] > 0


def test_mirror_mismatch_finds_a_shape_without_image():
    lay, report = built("er_xornor_wddl_x1")
    img = image.of(cell("er_xornor_wddl_x1"))
    wire = next(r for r in lay.rects if r.net == "xt" and r.layer == "locali")
    lay.rects.append(Rect("locali", wire.x0, wire.y0, wire.x1 + 2, wire.y1, "xt"))
    assert image.mirror_mismatch(lay, img) != []


def test_unequal_terms_of_a_missing_net_fails():
    lay, _ = built("er_xornor_wddl_x1")
    with pytest.raises(ValueError, match="no conducting shape"):
        image.unequal_terms(lay, "xt", "nokit_net", R)


# -- the pair constraint -----------------------------------------------------------------------
class Unbalanced(Router):
    """The test's own model: the router's, the pair constraint left out."""

    def _balance(self):
        pass


def test_pair_constraint_turns_down_routes_that_differ_by_more_than_b():
    """er_pair_fixture's X is a short vertical route, Z runs three columns more: with their
    routes fixed to the maze's, the model without the pair constraint is feasible and with it
    INFEASIBLE."""
    c = topology.load(CASES / "er_pair_fixture.toml", R)
    first = Unbalanced(Grid(c, R, *check_record(c, R)))
    routes, log = Maze(first).route()
    assert routes is not None and check(first.G, routes) == [], log
    status = {}
    for model in (Unbalanced, Router):
        rt = model(Grid(c, R, *check_record(c, R)))
        for (n, pid), lit in rt.u.items():
            rt.m.Add(lit == int(routes.get(pid) == n))
        status[model.__name__] = rt.solve(3.0)[1]["status"]
    assert status == {"Unbalanced": "OPTIMAL", "Router": "INFEASIBLE"}


def test_the_built_model_holds_the_pair_constraint_for_every_routed_pair():
    """The router of er_xornor_wddl_x1's record bounds both its pairs, both ways (the build's
    model, not a fixture's)."""
    c = cell("er_xornor_wddl_x1")
    rt = Router(Grid(c, R, *check_record(c, R)))
    assert sorted(rt.balance) == sorted([("Y", "Y_N"), ("Y_N", "Y"), ("xt", "xf"), ("xf", "xt")])
    assert rt.box, "the worst-corner terms of the constraint"

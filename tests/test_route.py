"""The grid router (route.py, maze.py) and the build from a record (build.py): the same inputs
give the same layout twice; a net whose terminals share no column and no track routes on li1
alone with a corner, and on met1 alone with a jog between tracks; an unroutable fixture and a
record that no longer fits are named failures that say to run `make search`."""

from fractions import Fraction
from pathlib import Path

import pytest

from epsilon_rail import ROOT, build, draw, mag, maze, rules, topology
from epsilon_rail.geometry import PlaceError
from epsilon_rail.grid import Grid
from epsilon_rail.layout import spacing_violations
from epsilon_rail.place import check_record
from epsilon_rail.route import Router, route

CASES = Path(__file__).parent / "cases"
R = rules.load()
INV = ROOT / "cells" / "er_inv_x1.toml"
WORK = 3.0          # units of CP-SAT work: these fixtures are small; the table gives a slice 10


def test_one_slice_built_twice_from_scratch_gives_the_same_mag_bytes(tmp_path):
    """Two processes, each building er_pcbuf_x4 from its record alone (U5: the interleaved
    solver repeats itself for the table's workers and batch size)."""
    import subprocess
    import sys
    mags = []
    for run in ("first", "second"):
        out = tmp_path / run
        done = subprocess.run([sys.executable, "-m", "epsilon_rail.build", "cells/er_pcbuf_x4.toml",
                               "--out", str(out / "layout"), "--report", str(out / "place")],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        mags.append((out / "layout" / "er_pcbuf_x4.mag").read_bytes())
    assert mags[0] == mags[1]


def inverter_with(tmp_path, old, new):
    """A copy of er_inv_x1's description (same file name) with one piece of text replaced."""
    text = INV.read_text()
    assert old in text
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(text.replace(old, new))
    return path


def test_same_inputs_same_layout():
    cell = topology.load(INV, R)
    first = mag.text(build.build(cell, R)[0], "cells/er_inv_x1.toml")
    second = mag.text(build.build(cell, R)[0], "cells/er_inv_x1.toml")
    assert first == second
    assert "timestamp 0" in first and str(ROOT) not in first


def lroute_grid():
    cell = topology.load(CASES / "er_lroute_fixture.toml", R)
    sites, placement, _ = check_record(cell, R)
    return Grid(cell, R, sites, placement)


def pieces_of(grid, sol, net):
    return [grid.pieces[p] for p, n in sol.nets.items() if n == net]


def without(grid, net, kinds):
    """The grid with net barred from pieces that kinds() picks, and the relations of pieces no
    net may use any more dropped (a test's restriction of the grid, not a switch of the
    router)."""
    for pid, p in enumerate(grid.pieces):
        if pid in grid.allowed and kinds(p) and net in grid.allowed[pid]:
            grid.allowed[pid] = [n for n in grid.allowed[pid] if n != net]
            if not grid.allowed[pid]:
                del grid.allowed[pid]
    for t in grid.terminals:
        t.candidates = [c for c in t.candidates if c in grid.allowed]
    live = grid.allowed.keys()
    grid.same = [(a, b) for a, b in grid.same if a in live and b in live]
    grid.never = [(a, b) for a, b in grid.never if a in live and b in live]
    grid.fill = [(a, b, c) for a, b, c in grid.fill if a in live and b in live]
    for track in grid.pin_tracks:
        grid.pin_tracks[track] = [p for p in grid.pin_tracks[track] if p in live]
    return grid


def on_layer(p, layer):
    return p.kind == "edge" and p.ends[0][0] == layer


def directions(ps):
    """{'h', 'v'}: which ways the edges run."""
    return {"h" if p.ends[0][2] == p.ends[1][2] else "v" for p in ps}


def test_terminals_share_no_column_and_no_track():
    g = lroute_grid()
    a, b = [t for t in g.terminals if t.net == "X"]
    assert {v[1] for v in a.access}.isdisjoint({v[1] for v in b.access})
    assert {v[2] for v in a.access}.isdisjoint({v[2] for v in b.access})


def test_l_shaped_li1_route():
    g = without(lroute_grid(), "X", lambda p: p.kind == "mcon" or on_layer(p, "met1"))
    sol, rep = route(g, WORK)
    assert sol is not None, rep
    xs = pieces_of(g, sol, "X")
    assert xs and all(on_layer(p, "li1") for p in xs)
    assert directions(xs) == {"h", "v"}                 # a corner on li1
    assert spacing_violations(draw.layout(sol, {})) == []


def test_met1_jog_between_tracks():
    # X keeps only the li1 steps off its contact strips (no mcon fits on a strip of these
    # rows: the cuts are in the way), so its two terminals meet on met1, on two tracks
    g = lroute_grid()
    strips = {v for t in g.terminals if t.net == "X" for v in t.access}
    g = without(g, "X", lambda p: on_layer(p, "li1") and not strips & set(p.ends))
    sol, rep = route(g, WORK)
    assert sol is not None, rep
    xs = pieces_of(g, sol, "X")
    met1 = [p for p in xs if on_layer(p, "met1")]
    assert [p.kind for p in xs].count("mcon") == 2
    assert directions(met1) == {"h", "v"}                # the jog between two tracks
    assert spacing_violations(draw.layout(sol, {})) == []


def test_unroutable_fixture_is_a_named_failure():
    cell = topology.load(CASES / "er_unroutable_fixture.toml", R)
    with pytest.raises(PlaceError, match=r"^er_unroutable_fixture: the recorded placement no "
                                         r"longer routes \(INFEASIBLE.*run `make search`"):
        build.build(cell, R)


@pytest.mark.parametrize("old, new, says", [
    ("MN = [1, 1]", "MX = [1, 1]", r"records MX, lacks MN"),
    ("MN = [1, 1]", "MN = [5, 1]", r"MN at site 5 lies outside sites 1 to 1 of 3"),
    ("MP = [1, 1]", "MP = [1, 1]\nMQ = [2, 0]", r"records MQ, lacks none"),
])
def test_record_that_no_longer_fits_is_a_named_failure(tmp_path, old, new, says):
    cell = topology.load(inverter_with(tmp_path, old, new), R)
    with pytest.raises(PlaceError, match=rf"^er_inv_x1: .*{says}"):
        build.build(cell, R)


def test_record_the_model_refuses_is_a_named_failure(tmp_path):
    # MN's source moved to VDD: the recorded sites and flips name the right devices, but an
    # N row may not hold VDD, so no placement fits the description any more
    bad = inverter_with(tmp_path, '"MN  nfet_01v8  Y  A  VSS  VSS', '"MN  nfet_01v8  Y  A  VDD  VSS')
    with pytest.raises(PlaceError, match=r"^er_inv_x1: the recorded placement no longer fits "
                                         r"the description \(the placement model says "
                                         r"INFEASIBLE\).*make search"):
        check_record(topology.load(bad, R), R)


@pytest.mark.parametrize("old, new, says", [
    ("sites = 3", "sites = 2", r"placement.sites 2 is not a whole number >= 3"),
    ("MN = [1, 1]", "MN = [1, 2]", r"placement.devices.MN \[1, 2\] is not \[site, 0 or 1\]"),
    ('run = "make search', 'rn = "make search', r"placement is not a table of sites, devices, run and"),
])
def test_garbled_record_fails_to_load(tmp_path, old, new, says):
    with pytest.raises(topology.TopologyError, match=says):
        topology.load(inverter_with(tmp_path, old, new), R)


def test_no_record_is_a_named_failure(tmp_path):
    text = INV.read_text()
    path = tmp_path / "er_inv_x1.toml"
    path.write_text(text[:text.index("# -- placement, recorded")])
    with pytest.raises(PlaceError, match=r"er_inv_x1: no recorded placement: run `make search`"):
        build.build(topology.load(path, R), R)


def test_hint_is_a_legal_route_and_is_taken():
    g = lroute_grid()
    rt = Router(g)
    seed, log = maze.Maze(rt).route()
    assert seed is not None and maze.check(g, seed) == [], log
    rt.hint(seed)
    sol, rep = rt.solve(WORK)
    assert rep["status"] in ("OPTIMAL", "FEASIBLE")


def test_estimate_of_one_wire_and_its_sidewall_by_hand():
    """A li1 wire one column long in the channel, clear of every fixed shape: its area and its
    two long sides by hand from the table's integers; the sidewall to the wire a track above
    by Magic's side * L / (s + offset), L the wires' full length, s their gap."""
    rt = Router(lroute_grid())
    edges = {p.ends: pid for pid, p in rt.live.items() if p.kind == "edge"}
    a = edges[(("li1", 2, 6), ("li1", 3, 6))]
    b = edges[(("li1", 2, 7), ("li1", 3, 7))]
    # 0.46 x 0.17 um from vertex to vertex: 36.99 aF/um2 and 40.70 aF/um on both long sides
    assert rt.estimate["X", a] == 3699 * 92 * 34 + 200 * 4070 * 2 * 92
    side = dict((lit.Name(), c) for c, lit in rt.objective if lit.Name().startswith("c_X_"))
    # 25.5 aF at 1 um (x 100), 0.63 um of facing edges, 0.17 um apart, offset 0.14 um; the
    # geometric term 200 * 200 * L / (s + offset) is rounded to a whole number
    expected = 2550 * round(Fraction(200 * 200 * (92 + 34), (68 - 34) + 28))
    assert side[f"c_X_{a}_{b}"] == 100 * expected          # X's weight 1, times 100
    assert abs(expected * 2.5e-7 - 25.5 * 0.63 / (0.17 + 0.14)) < 1e-3   # 51.8 aF, in aF


# -- the pair constraint on a maze route, and its mending -------------------------------------
def s2d():
    cell = topology.load(ROOT / "cells" / "er_s2d_x1.toml", R)
    rt = Router(Grid(cell, R, *check_record(cell, R)))
    seed, _ = maze.ImageMaze(rt).route()
    return rt, seed


def test_a_route_with_more_on_one_rail_breaks_its_pair_in_that_order():
    rt, seed = s2d()
    assert seed is not None and rt.unbalanced(seed) == []
    for rail, other in (("Y", "Y_N"), ("Y_N", "Y")):
        free = [pid for pid, p in sorted(rt.live.items())
                if p.kind == "edge" and pid not in seed and rail in rt.G.allowed[pid]][:6]
        assert len(free) == 6
        assert rt.unbalanced({**seed, **{pid: rail for pid in free}}) == [(rail, other)]


def test_a_balanced_route_is_not_mended():
    rt, seed = s2d()
    assert rt.repair(seed, 1.0, 4) == (seed, [])


@pytest.fixture(scope="module")
def sabl():
    """er_xornor_sabl_x1 on its recorded floorplan, band and pin plan, with the maze's route
    (the build's hint before it is mended)."""
    cell = topology.load(ROOT / "cells" / "er_xornor_sabl_x1.toml", R)
    rt = Router(Grid(cell, R, *check_record(cell, R)))
    mz = maze.ImageMaze(rt, cell.placement["pins"])
    seed, log = mz.route()
    assert seed is not None, f"the recorded pin plan does not route: {log[-1]}"
    return cell, rt, mz, seed


def test_no_wire_meets_the_band_from_outside_for_the_pair(sabl):
    _, rt, mz, _ = sabl
    G = rt.G
    layer = G.band.layer
    band = {v for pid in G.band_pieces for v in G.pieces[pid].ends
            if G.pieces[pid].kind == "edge" and v[0] == layer}
    meet = [pid for pid in G.allowed if pid not in G.band_pieces
            and G.pieces[pid].kind in ("edge", "mcon") and set(G.pieces[pid].ends) & band]
    assert meet and all(pid in mz.banned_for["xt"] and pid in mz.banned_for["xf"] for pid in meet)


def test_the_sabl_route_joins_its_footer_node_across_the_axis(sabl):
    """w is its own image and has no bar: the mirror of a path in one half reaches the other
    half's contacts without joining them, so the maze must join the two halves itself."""
    _, rt, mz, seed = sabl
    mz._reset()
    for pid, n in seed.items():
        maze.Maze._add(mz, n, pid, +1)
    joined = mz._joined("w")
    assert all(set(t.access) & joined for t in rt.terms["w"] if t.kind == "contact")


def test_a_net_that_is_its_own_image_reaches_a_contact_only_through_its_own_tree(sabl):
    _, rt, mz, _ = sabl
    first, *others = [t for t in rt.terms["w"] if t.kind == "contact"]
    assert rt.terms["w"][0] is first and others
    other = others[-1]
    mz._reset()
    at = [pid for v in other.access for pid, _ in mz.adj[v] if "w" in rt.G.allowed.get(pid, ())]
    maze.Maze._add(mz, "w", at[0], +1)           # held at the other contact, joined to nothing
    assert not mz.satisfied("w", other) and mz.satisfied("w", first)
    maze.Maze._add(mz, "w", at[0], -1)
    assert set(first.access) <= mz._joined("w")


@pytest.fixture(scope="module")
def sabl_mended(sabl):
    cell, rt, mz, seed = sabl
    assert rt.unbalanced(seed), "the maze's route holds its pairs already: the test no longer tests"
    mended, tries = rt.repair(seed, R.get("solver.repair_work"), R.get("solver.repair_groups"))
    return mended, tries


def test_the_sabl_maze_route_is_mended_into_one_that_holds_its_pairs(sabl, sabl_mended):
    _, rt, mz, seed = sabl
    mended, tries = sabl_mended
    assert tries[-1]["status"] in ("OPTIMAL", "FEASIBLE") and rt.unbalanced(mended) == []
    # the mend may move an image pair's bars (A and B changed tracks): images by its own tracks
    tracks = {n: rt.G.pieces[pid].track for pid, n in mended.items() if rt.G.pieces[pid].kind == "pin"}
    assert maze.check(rt.G, mended) == [] and maze.ImageMaze(rt, tracks).image_problems(mended) == []
    assert rt.repair(seed, R.get("solver.repair_work"), 0) == (seed, [])


def test_the_mended_sabl_route_is_proved_or_listed(sabl, sabl_mended):
    """z3 on the drawn layout (prove.py) against the bound the router keeps on its model: a
    pair it refutes is a miss while signoff/pending lists brief:figure:proof_er_xornor_sabl_x1,
    and a listed row with every pair proved is a stale one."""
    from epsilon_rail import draw, prove
    from epsilon_rail.route import Solution
    cell, rt, _, seed = sabl
    lay = draw.layout(Solution(rt.G, sabl_mended[0]), {})
    result = prove.prove(lay, build.routed_pairs(lay, cell.pairs), R,
                         R.get("bounds.solver_balance_pct"), R.get("bounds.proof_tolerance_pct"))
    refuted = [f"{row['T']}/{row['F']}" for row in result["pairs"] if row["result"] != "proved"]
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    listed = "brief:figure:proof_er_xornor_sabl_x1" in rows
    assert (refuted == []) != listed, f"refuted: {refuted}, listed: {listed}"

"""maze.py: its route of the fixture breaks no relation, and check() finds each kind of broken
relation in a route that does; the same inputs give the same route."""

from pathlib import Path

from epsilon_rail import maze, rules, topology
from epsilon_rail.grid import Grid
from epsilon_rail.place import check_record
from epsilon_rail.route import Router

CASES = Path(__file__).parent / "cases"
R = rules.load()


def router():
    cell = topology.load(CASES / "er_lroute_fixture.toml", R)
    return Router(Grid(cell, R, *check_record(cell, R)))


def test_route_is_legal_and_repeats():
    rt = router()
    first, log = maze.Maze(rt).route()
    assert first is not None and maze.check(rt.G, first) == [], log
    again, _ = maze.Maze(router()).route()
    assert again == first


def test_check_finds_each_broken_relation():
    rt = router()
    G = rt.G
    good, _ = maze.Maze(rt).route()
    # two nets on a pair of pieces that touch
    a, b = next((a, b) for a, b in G.same if len(G.allowed[a]) > 1 and len(G.allowed[b]) > 1)
    n, m = G.allowed[a][0], next(x for x in G.allowed[b] if x != G.allowed[a][0])
    assert any("touch or near" in p for p in maze.check(G, {**good, a: n, b: m}))
    # a never pair
    a, b = G.never[0]
    assert any("never both" in p for p in maze.check(G, {**good, a: G.allowed[a][0],
                                                           b: G.allowed[b][0]}))
    # two pins on one track
    track, pins = next((t, ps) for t, ps in G.pin_tracks.items() if len(ps) > 1)
    extra = next(p for p in pins if p not in good)
    assert any(f"track {track}: two pins" in p or "not one position" in p
               for p in maze.check(G, {**good, extra: G.pieces[extra].net}))
    # a gate with no pad
    gate = next(t for t in G.terminals if t.kind == "gate")
    without = {p: n for p, n in good.items() if p not in gate.candidates}
    assert any("not one position" in p for p in maze.check(G, without))
    # a piece given a net it may not carry
    pid = next(p for p in G.allowed if p not in good and len(G.allowed[p]) == 1)
    other = next(n for n in G.routed if n not in G.allowed[pid])
    assert any("may not carry" in p for p in maze.check(G, {**good, pid: other}))


def test_a_pin_plan_holds_only_where_each_net_has_a_via1_and_its_image_one():
    from epsilon_rail import ROOT
    cell = topology.load(ROOT / "cells" / "er_s2d_x1.toml", R)
    mz = maze.ImageMaze(Router(Grid(cell, R, *check_record(cell, R))))
    assert mz.plan and mz._vias_fit(mz.plan)
    assert not mz._vias_fit({**mz.plan, "D": 14})          # no via1 on track 14
    assert not mz._vias_fit({**mz.plan, "Y": mz.plan["Y_N"] + 20})


def test_culprits_are_the_pieces_a_piece_breaks_a_relation_with():
    rt = router()
    mz = maze.Maze(rt)
    a, b = rt.G.never[0]
    assert b in mz.culprits(a, {b}) and mz.culprits(a, set()) == []


def s2d_router():
    from epsilon_rail import ROOT
    cell = topology.load(ROOT / "cells" / "er_s2d_x1.toml", R)
    return Router(Grid(cell, R, *check_record(cell, R)))


def symmetric(plan, pair=("Y", "Y_N")):
    k = plan[pair[0]]
    return all((k + 1 - d in plan.values()) == (k + 1 + d in plan.values()) for d in range(1, 14))


def test_pin_plans_start_with_the_mazes_own_and_each_holds_the_pin_rule():
    mz = maze.ImageMaze(s2d_router())
    plans = mz.pin_plans(4)
    assert plans[0] == mz.plan and len(plans) == 4 and len({tuple(sorted(p.items())) for p in plans}) == 4
    for plan in plans:
        assert symmetric(plan) and plan["Y_N"] == plan["Y"] + 2 and mz._vias_fit(plan)
    assert mz.pin_plans(1) == [mz.plan]


def test_pin_plans_keep_an_image_pair_two_tracks_apart():
    from epsilon_rail import ROOT
    cell = topology.load(ROOT / "cells" / "er_xornor_wddl_x1.toml", R)
    mz = maze.ImageMaze(Router(Grid(cell, R, *check_record(cell, R))))
    for plan in mz.pin_plans(12)[1:]:
        assert abs(plan["D"] - plan["D_N"]) >= 2 and symmetric(plan)


def test_a_given_plan_is_the_mazes():
    rt = s2d_router()
    plan = maze.ImageMaze(rt).pin_plans(2)[1]
    assert maze.ImageMaze(rt, plan).plan == plan

"""`make search`: settle a slice's width and placement, and record them in its description
(architecture section 5; T3). Outside CI.

For each width from the least that holds every row (place.lower_bound_sites), CP-SAT places the
devices (place.py), then routes the placement on the grid graph (route.route); a placement that
doesn't route is excluded and the next is tried, up to solver.placements_per_width a width.
One budget a slice: every solve, placement or routing, at every width, takes its work (CP-SAT's
deterministic time, a count) from solver.search_work; a placement solve may take at most
solver.place_work of it, and each routing solve is given exactly solver.route_work, the build's
limit, so that the build repeats the search's solve; when less than that is left, the search
stops. The first placement that routes, with every routed rail pair proved by z3 (prove.py), is
written to cells/NAME.toml as its [placement] table, with the run that settled it; `make views`
builds from that record with one routing solve (build.py). When the budget ends with routes
but none proved, the first of them is written, and the run names z3's verdict: the layout is
written proved or not (architecture section 5), and the proof test fails on it unless
signoff/pending lists it.

A description with a floorplan drawn by hand is searched on that floorplan alone, under the
band it names or else each of its bands: the floorplan is the designer's placement, and the
placer is for the cells without one.

    python -m epsilon_rail.search [NAME | cells/NAME.toml ...] [--widths 11 12] [--dry-run]
(default: every cell signoff/slices.toml lists that has a description)
"""

from __future__ import annotations

import argparse
import datetime
import json
import re
import sys
import time
from pathlib import Path

from ortools.sat.python import cp_model

from . import ROOT, crossing, rules as rules_mod, topology
from . import image as image_mod
from .geometry import PlaceError
from .grid import Grid
from .place import Model, lower_bound_sites, refuses
from .route import STATUS, route, solver, work
from .views import library_cells

REPORTS = "build/search"


def search(cell, R, budget=None, widths=None, attempts=None) -> dict:
    """The search's report: every solve with its status and work; on success also sites,
    placement and the routing solve that settled them. Raises SearchError (a PlaceError) when
    no placement routes within the budget, naming the cell and listing the solves."""
    budget = R.get("solver.search_work") if budget is None else budget
    route_work = R.get("solver.route_work")
    attempts = attempts or R.get("solver.placements_per_width")
    if widths is None:
        widths = range(lower_bound_sites(cell), R.get("slice.max_sites") + 1)
    img = image_mod.of(cell)
    if img is not None:                      # the axis on a column, or on a site's centre
        widths = [w for w in widths if image_mod.width_problem(img, w) is None]
    report = {"cell": cell.name, "seed": R.get("solver.seed"), "workers": R.get("solver.workers"),
              "route_workers": R.get("solver.route_workers"), "route_batch": R.get("solver.route_batch"),
              "budget": budget, "route_work": route_work, "solves": []}
    left = budget
    unproved = None                          # the first route z3 did not prove, as its record
    t0 = time.perf_counter()

    def done(**kw):
        report.update(work_used=round(budget - left, 3),
                      seconds=round(time.perf_counter() - t0, 3), **kw)

    def routes(NS, placement, attempt, band=None) -> bool:
        """Try the placement under each of its bands (or the one given); True once one routes
        and is proved."""
        nonlocal left, unproved
        bands = [band]
        if band is None and crossing.crossing_pairs(cell, img):
            bands = crossing.ranked(cell, img, NS, placement, R)[:R.get("solver.bands_per_placement")]
            if not bands:
                report["solves"].append({"sites": NS, "what": "band", "attempt": attempt,
                                         "status": "NO_BAND", "work": 0,
                                         "why": "no crossing band fits the placement"})
        for band in bands:
            if left < route_work:
                break
            tried = {"sites": NS, "what": "routing", "attempt": attempt}
            if band is not None:
                tried["band"] = band.record()
            try:
                sol, rep = route(Grid(cell, R, NS, placement, band), route_work)
            except PlaceError as e:
                report["solves"].append({**tried, "status": "NO_MODEL", "why": str(e), "work": 0})
                continue
            left -= rep["work"] + sum(t["work"] for t in rep["hint"]["repairs"])
            proof = proved(sol, cell, R) if sol is not None else None
            report["solves"].append({**tried, **rep, **({"proof": proof} if proof else {})})
            if sol is None:
                continue
            found = dict(sites=NS, placement=placement, band=band and band.record(),
                         pins=rep["hint"]["pins"], routing=rep, proof=proof)
            if proof in (None, "proved"):
                done(**found)
                return True
            unproved = unproved or found
        return False

    def unproved_or_fail():
        if unproved is None:
            done()
            raise SearchError(report, f"{cell.name}: no placement routed within the slice's "
                              f"budget of {budget} units of work (used {budget - left:.1f}); "
                              + summary(report["solves"]))
        done(**unproved)
        return report

    loose = topology.dangling(cell)
    if loose:
        done()
        raise SearchError(report, f"{cell.name}: net {' '.join(loose)} meets fewer than two "
                          "device terminals, which no placement can route: no solve was run")
    if cell.floorplan is not None:
        NS, placement = floorplan(cell, R)
        if routes(NS, placement, "floorplan", crossing.from_record(cell.floorplan["band"])):
            return report
        return unproved_or_fail()
    for NS in widths:
        P = Model(cell, R, NS)
        P.m.Minimize(P.objective())
        for attempt in range(attempts):
            if left < route_work:
                break
            sp = solver(R, min(left, R.get("solver.place_work")))
            st = sp.Solve(P.m)
            left -= work(sp)
            report["solves"].append({"sites": NS, "what": "placement", "attempt": attempt,
                                     "status": STATUS.get(st, str(st)), "work": round(work(sp), 3),
                                     "conflicts": sp.NumConflicts(),
                                     "seconds": round(sp.WallTime(), 3)})
            if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE) or left < route_work:
                break
            placement = P.value(sp)
            if routes(NS, placement, attempt):
                return report
            P.exclude(placement)
        if left < route_work:
            break
    return unproved_or_fail()


def floorplan(cell, R) -> tuple[int, dict]:
    """(sites, placement) of the description's floorplan: in an imaged cell each device it
    leaves out takes the mirror of its partner's site (image.py), and the placement model with
    every device fixed must find the whole legal. A floorplan that names a device the cell
    lacks, leaves one unplaced, or breaks a placement rule is a PlaceError."""
    NS, given = cell.floorplan["sites"], dict(cell.floorplan["devices"])
    names = {d.name for d in cell.devices}
    if set(given) - names:
        raise PlaceError(f"{cell.name}: the floorplan places {' '.join(sorted(set(given) - names))}, "
                         "which is no device")
    img = image_mod.of(cell)
    placement = dict(given)
    for d, (e, swapped) in sorted(img.devices.items()) if img else ():
        if d in given and e not in placement:
            s, f = given[d]
            placement[e] = (image_mod.mirror_site(NS, s), f if swapped else 1 - f)
    if set(placement) != names:
        raise PlaceError(f"{cell.name}: the floorplan leaves {' '.join(sorted(names - set(placement)))} "
                         "unplaced")
    refused = refuses(cell, R, NS, placement)
    if refused:
        raise PlaceError(f"{cell.name}: the floorplan breaks a placement rule (the placement "
                         f"model says {refused})")
    return NS, placement


def proved(sol, cell, R) -> str | None:
    """z3's verdict on the routed slice's rail pairs (prove.py), as the build reaches it:
    proved, refuted or unknown; None for a slice with no routed pair."""
    from . import build, draw, prove
    lay = draw.layout(sol, {})
    pairs = build.routed_pairs(lay, cell.pairs)
    if not pairs:
        return None
    return prove.prove(lay, pairs, R, R.get("bounds.solver_balance_pct"),
                       R.get("bounds.proof_tolerance_pct"))["result"]


class SearchError(PlaceError):
    def __init__(self, report, message):
        super().__init__(message)
        self.report = report


BLOCK = re.compile(r"\n*# -- placement, recorded by `make search`.*\Z", re.S)


def record_text(report: dict, when: str) -> str:
    """The [placement] table for the description, with the run that settled it."""
    rt = report["routing"]
    proof = report.get("proof")
    run = (f"make search of {when}: {report['sites']} sites, routing {rt['status']} "
           f"(gap {rt['gap']:.3f}), {report['work_used']} of the slice's {report['budget']} "
           f"units of work" + (f", z3 {proof}" if proof else ""))
    lines = ["", "# -- placement, recorded by `make search` (epsilon_rail.search); do not edit by",
             "# hand: run `make search` again when the devices or the rule table change.",
             "[placement]", f"sites = {report['sites']}", f"run = \"{run}\"",
             "# device = [site, flipped]", "[placement.devices]"]
    band = report.get("band")
    if band:
        lines.insert(-2, f"band = {{ layer = \"{band['layer']}\", track = {band['track']}, "
                         f"low = \"{band['low']}\", columns = [{band['columns'][0]}, "
                         f"{band['columns'][1]}] }}")
    if report.get("pins"):
        pins = ", ".join(f"{n} = {k}" for n, k in sorted(report["pins"].items(), key=lambda x: (x[1], x[0])))
        lines.insert(-2, f"pins = {{ {pins} }}")
    lines += [f"{d} = [{s}, {f}]" for d, (s, f) in sorted(report["placement"].items())]
    return "\n".join(lines) + "\n"


def write_record(path: Path, report: dict, when: str) -> None:
    """Replace (or add) the record at the end of the description."""
    text = BLOCK.sub("", path.read_text().rstrip("\n") + "\n").rstrip("\n") + "\n"
    if "[placement]" in text:
        raise PlaceError(f"{path.name}: a [placement] table outside the recorded block")
    path.write_text(text + record_text(report, when))


def summary(solves: list) -> str:
    """The solves as sites/what/status, each with its count where it repeats, and the first
    cause a solve gave."""
    counts = {}
    for x in solves:
        key = f"{x['sites']}/{x['what']}/{x['status']}"
        counts[key] = counts.get(key, 0) + 1
    first = next((x for x in solves if x.get("why")), None)
    out = (f"{len(solves)} solve(s): "
           + ", ".join(k + (f" x{n}" if n > 1 else "") for k, n in counts.items())
           if solves else "no solve")
    if first is not None:
        out += f"; first cause, at {first['sites']} sites ({first['what']}): {first['why']}"
    return out


def description(name: str) -> Path:
    """cells/NAME.toml from a bare name, else the path as given (from the root where relative)."""
    if "/" not in name and not name.endswith(".toml"):
        return ROOT / "cells" / f"{name}.toml"
    return Path(name) if Path(name).is_absolute() else ROOT / name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.search",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--widths", nargs="+", type=int, help="sites to try (default: from the least)")
    ap.add_argument("--dry-run", action="store_true", help="report only; leave the description")
    args = ap.parse_args(argv)
    R = rules_mod.load()
    when = datetime.date.today().isoformat()
    if not args.cells:
        args.cells = [f"cells/{n}.toml" for n in library_cells()]
    failed = 0
    Path(ROOT / REPORTS).mkdir(parents=True, exist_ok=True)
    for c in args.cells:
        path = description(c)
        try:
            cell = topology.load(path, R)
        except topology.TopologyError as e:
            print(f"search: {e}", file=sys.stderr)
            failed += 1
            continue
        if cell.style == "filler":
            print(f"search: {cell.name}: a filler, {cell.sites} site(s) by its description: "
                  "nothing to place")
            continue
        warning = topology.function_warning(cell)
        if warning:
            print(f"search: {cell.name}: WARNING {warning}; searched all the same", file=sys.stderr)
        out = ROOT / REPORTS / f"{cell.name}.json"
        print(f"search: {cell.name}: started", flush=True)
        try:
            report = search(cell, R, widths=args.widths)
        except SearchError as e:
            out.write_text(json.dumps(e.report, indent=1) + "\n")
            print(f"search: {e} (its report: {REPORTS}/{cell.name}.json)", file=sys.stderr)
            failed += 1
            continue
        out.write_text(json.dumps(report, indent=1) + "\n")
        rt = report["routing"]
        print(f"search: {cell.name}: {report['sites']} sites, routing {rt['status']} gap "
              f"{rt['gap']:.3f}, z3 {report['proof'] or 'not asked (no pair)'}, "
              f"{report['work_used']} units of work, {report['seconds']} s")
        if not args.dry_run:
            write_record(path, report, when)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

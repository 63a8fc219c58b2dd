"""Build one slice's layout from its recorded placement (architecture section 5; `make views`).

The record (cells/NAME.toml [placement], written by `make search`) is checked against the
description, routed once on the grid graph (route.route, with the rule table's route_work:
an imaged slice's rail pairs as images and under the CP-SAT pair constraint), drawn, and its
rail pairs' balance proved over the +-20 % box (prove.py); then the .mag, the report
(build/place/NAME.json, with each pair's model terms and the pieces that are not images) and
the drawn shapes (build/place/NAME.layout.json) are written. A record that no longer fits or no longer routes is
a named failure that says to run `make search`; no layout is written then.

    python -m epsilon_rail.build cells/NAME.toml [...] [--out DIR] [--report DIR]
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import capmodel, draw, mag, prove, rules as rules_mod, topology
from . import image as image_mod
from . import layout as layout_mod
from .geometry import PlaceError
from .grid import Grid
from .place import check_record
from .route import route


def build(cell, R) -> tuple:
    """(Layout, report) of a described cell with a recorded placement, or of a filler."""
    if cell.style == "filler":
        lay = draw.filler(cell, R)
        return lay, lay.report
    sites, placement, band = check_record(cell, R)
    limit = R.get("solver.route_work")
    sol, rep = route(Grid(cell, R, sites, placement, band), limit, cell.placement.get("pins"))
    report = {"cell": cell.name, "seed": R.get("solver.seed"), "workers": R.get("solver.workers"),
              "route_workers": R.get("solver.route_workers"), "route_batch": R.get("solver.route_batch"),
              "route_work": limit, "sites": sites, "placement": placement,
              "record": cell.placement["run"], "routing": rep}
    if band is not None:
        report["band"] = band.record()
    if sol is None:
        raise PlaceError(f"{cell.name}: the recorded placement no longer routes ({rep['status']} "
                         f"within {limit} units of work): run `make search`")
    lay = draw.layout(sol, report)
    if sol.grid.image is not None:
        report["not_images"] = not_images(sol)
        report["spine_nets"] = sorted(sol.grid.spine_nets)
        sp = sol.grid.spine
        # the spine's pieces reach a column past it, and their pads half a site more
        report["spine_x"] = [sol.grid.g.col_x(sp[0] - 1) - sol.grid.g.site // 2,
                             sol.grid.g.col_x(sp[1] + 1) + sol.grid.g.site // 2] if sp else None
    pairs = routed_pairs(lay, cell.pairs)
    if pairs:
        report["pairs"] = pair_terms(lay, pairs, R)
        result = prove.prove(lay, pairs, R, R.get("bounds.solver_balance_pct"),
                             R.get("bounds.proof_tolerance_pct"))
        prove.write(result)
        report["proof"] = result["result"]
    return lay, report


def routed_pairs(layout, pairs) -> list[tuple[str, str]]:
    """The pairs both of whose nets are drawn in li1 or metal (a series node, shared
    diffusion only, is not)."""
    nets = {r.net for r in layout.rects if r.layer in ("locali", "metal1", "metal2")}
    return [(t, f) for t, f in pairs if t in nets and f in nets]


def pair_terms(layout, pairs, R) -> list[dict]:
    """Each pair's model capacitance and the terms in which its two rails differ."""
    every, unit = capmodel.all_terms(layout, R), capmodel.unit_aF(R)
    out = []
    for t, f in pairs:
        ct, cf = capmodel.dot(every[t], R), capmodel.dot(every[f], R)
        out.append({"T": t, "F": f, "C_T_fF": float(ct * unit / 1000),
                    "C_F_fF": float(cf * unit / 1000),
                    "mismatch_pct": float(100 * abs(ct - cf) / min(ct, cf)),
                    "unequal_terms_aF": {k: float(v) for k, v in
                                         image_mod.unequal_terms(layout, t, f, R).items()}})
    return out


def not_images(sol) -> list[str]:
    """The drawn pieces that are not images of the other half's (image.py): the crossing
    band's (crossing.py), via1s onto the bars and their mirrored met1 pads, the bars
    themselves, the spine's pieces and its nets'."""
    G = sol.grid
    out = []
    for pid, n in sorted(sol.nets.items()):
        p = G.pieces[pid]
        where = ", ".join(f"{v[0]} column {v[1]} track {v[2]}" for v in p.claims)
        if pid in G.band_pieces:
            out.append(f"crossing band {p.kind} of {n} at {where}")
        elif p.kind in ("pin", "dummy") or pid in G.exempt or n in G.spine_nets:
            out.append(f"{p.kind} of {n} at {where}")
    bars = sorted({(G.pieces[pid].track, n) for pid, n in sol.nets.items()
                   if G.pieces[pid].kind == "pin"})
    out += [f"met2 bar of {n} on track {k}" for k, n in bars]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.build",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build/views/layout")
    ap.add_argument("--report", default="build/place")
    args = ap.parse_args(argv)
    try:
        R = rules_mod.load()
    except rules_mod.RulesError as e:
        print(f"build: {e}", file=sys.stderr)
        return 1
    for path in args.cells:
        try:
            cell = topology.load(path, R)
            lay, report = build(cell, R)
        except (PlaceError, topology.TopologyError, rules_mod.RulesError) as e:
            print(f"build: {e}", file=sys.stderr)
            return 1
        Path(args.out).mkdir(parents=True, exist_ok=True)
        Path(args.report).mkdir(parents=True, exist_ok=True)
        source = f"cells/{cell.name}.toml"      # named as in the repository, never by machine path
        (Path(args.out) / f"{cell.name}.mag").write_text(mag.text(lay, source))
        (Path(args.report) / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        (Path(args.report) / f"{cell.name}.layout.json").write_text(
            json.dumps(layout_mod.to_json(lay)) + "\n")
        if cell.style == "filler":
            print(f"{cell.name}: {report['sites']} site(s), a filler {'with' if cell.taps else 'without'} taps")
            continue
        rt = report["routing"]
        print(f"{cell.name}: {report['sites']} sites, routing {rt['status']} gap {rt['gap']:.3f}, "
              f"{rt['work']} units of work, {rt['seconds']} s"
              + "".join(f"; {p['T']}/{p['F']} model mismatch {p['mismatch_pct']:.3f} %"
                        for p in report.get("pairs", []))
              + (f"; proof {report['proof']}" if "proof" in report else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

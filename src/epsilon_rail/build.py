"""Build one slice's layout from its recorded placement (architecture section 5; `make views`).

The record (cells/NAME.toml [placement], written by `make search`) is checked against the
description, routed once on the grid graph (route.route, with the rule table's route_work),
drawn, its rail pairs balanced by trim metal (trim.py) and the balance proved over the +-20 %
box (prove.py); then the .mag, the report (build/place/NAME.json) and the drawn shapes
(build/place/NAME.layout.json) are written. A record that no longer fits or no longer routes is
a named failure that says to run `make search`; no layout is written then.

    python -m epsilon_rail.build cells/NAME.toml [...] [--out DIR] [--report DIR]
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import draw, mag, prove, rules as rules_mod, topology, trim
from . import layout as layout_mod
from .geometry import PlaceError
from .grid import Grid
from .place import check_record
from .route import route


def build(cell, R) -> tuple:
    """(Layout, report) of a described cell with a recorded placement."""
    sites, placement = check_record(cell, R)
    limit = R.get("solver.route_work")
    sol, rep = route(Grid(cell, R, sites, placement), limit)
    report = {"cell": cell.name, "seed": R.get("solver.seed"), "workers": R.get("solver.workers"),
              "route_work": limit, "sites": sites, "placement": placement,
              "record": cell.placement["run"], "routing": rep}
    if sol is None:
        raise PlaceError(f"{cell.name}: the recorded placement no longer routes ({rep['status']} "
                         f"within {limit} units of work): run `make search`")
    lay = draw.layout(sol, report)
    pairs = trim.routed_pairs(lay, cell.pairs)
    if pairs:
        # Rail balance: trim metal on the lighter rail, then the proof over the box.
        report["trim"] = trim.trim(lay, cell.pairs, R)
        result = prove.prove(lay, pairs, R, R.get("bounds.solver_balance_pct"),
                             R.get("bounds.proof_tolerance_pct"))
        prove.write(result)
        report["proof"] = result["result"]
    return lay, report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.build",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build/views/layout")
    ap.add_argument("--report", default="build/place")
    args = ap.parse_args(argv)
    R = rules_mod.load()
    for path in args.cells:
        cell = topology.load(path, R)
        try:
            lay, report = build(cell, R)
        except PlaceError as e:
            print(f"build: {e}", file=sys.stderr)
            return 1
        Path(args.out).mkdir(parents=True, exist_ok=True)
        Path(args.report).mkdir(parents=True, exist_ok=True)
        source = f"cells/{cell.name}.toml"      # named as in the repository, never by machine path
        (Path(args.out) / f"{cell.name}.mag").write_text(mag.text(lay, source))
        (Path(args.report) / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        (Path(args.report) / f"{cell.name}.layout.json").write_text(
            json.dumps(layout_mod.to_json(lay)) + "\n")
        rt = report["routing"]
        print(f"{cell.name}: {report['sites']} sites, routing {rt['status']} gap {rt['gap']:.3f}, "
              f"{rt['work']} units of work, {rt['seconds']} s"
              + (f"; trim on {report['trim']['trimmed']}, model mismatch "
                 f"{report['trim']['mismatch_before_pct']:.2f} % -> "
                 f"{report['trim']['mismatch_after_pct']:.2f} %; proof {report['proof']}"
                 if "trim" in report else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

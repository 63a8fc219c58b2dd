"""CP-SAT placement of one slice (architecture, section 5); routing is route.py.

The slice is a row of sites 0.46 um wide: a gate on each site centre, diffusion contacts on site
boundaries, one PMOS row and one NMOS row (N1; the second NMOS row of SABL is not built). The
placement model chooses each device's site and orientation and so the net on every boundary:
neighbours in a row share diffusion when their facing terminals are one net, and two devices
with an empty site between them need a second empty site (diff/tap.3). Series nodes (two
diffusion terminals of one row and nothing else) are shared, never contacted. Placement rules
that the router needs: both rows' gates on one site are one net; a gate whose two sides bring
one net's li1 from both rows must have a free side to jog its pad to; the two rails of a pair
have as many contacts in each row. Objective: the fewest channel-crossing output strips.

solve() tries each width from the least that holds every row (lower_bound_sites), and at each
width up to placements_per_width placements, excluding each that route.py can't route. Every
solve has the rule table's conflict limit, one worker and its fixed seed, never seconds; the
report lists every solve with its status, so a width left UNKNOWN is never claimed infeasible.
main() then balances the rail pairs (trim.py), proves the balance (prove.py) and writes the
.mag, the report and the drawn shapes (build/place/NAME.json, NAME.layout.json).
"""

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ortools.sat.python import cp_model

from . import rules as rules_mod, topology
from . import layout as layout_mod

POWER = {"VDD", "VSS"}
ROWS = ("N1", "P")


class PlaceError(RuntimeError):
    pass


@dataclass
class RowGeom:
    y0: int           # diffusion bottom
    y1: int           # diffusion top
    licons: list      # (y0, y1) of each contact cut in a contact column
    li0: int          # li1 strip over the cuts
    li1: int
    side: int         # +1: trunks above the row (N1), -1: below (P)


class Geometry:
    """The slice's fixed numbers, in grid units, from the rule table."""

    def __init__(self, R: rules_mod.Rules):
        u = R.u
        self.R = R
        self.site = u("slice.width_grid")
        self.height = u("slice.pitch")
        self.half_l = u("gate.length") // 2
        self.endcap = u("gate.endcap")
        self.pad_hw = u("gate.pad_w") // 2
        self.pad_hh = u("gate.pad_h") // 2
        self.licon = u("contacts.licon")
        self.hc = self.licon // 2
        self.li_over = u("contacts.li_over_licon")
        self.diff_past = self.hc + u("contacts.licon_end_enc")   # diffusion past a contact centre
        self.mcon_pad_hw = self.hc + 2 * u("contacts.met1_over_mcon")  # met1.5: 0.06 in x
        self.li_pad_hh = 35        # li1 over a poly contact: 0.17 x 0.35 (li.6 area, li.5)
        self.drop_hw = u("tracks.drop_w") // 2
        self.trunk_hh = u("tracks.trunk_h") // 2
        self.mcon_pad_hh = self.hc + u("contacts.met1_over_mcon")      # met1.4: 0.03 in y
        area = R.get("min_area.met1") / float(R.unit) ** 2
        self.trunk_min_len = -int(-area // u("tracks.trunk_h"))        # met1.6 on a bare trunk
        self.via_hw = u("pins.pad_w") // 2
        self.via_pad_hh = u("pins.pad_h") // 2
        self.via_cut = u("pins.via_w")
        self.bar_hh = u("pins.bar_h") // 2
        self.half_space = {k: u(f"spacing.{k}") // 2 for k in ("poly", "li1", "met1", "met2")}
        self.pad_from_diff = u("gate.pad_min_from_diff")
        self.pad_from_pdiff = u("gate.pad_min_from_pdiff")
        self.tracks = list(range(R.get("tracks.first"), R.get("tracks.last") + 1))
        self.pin_tracks = list(range(R.get("pins.first"), R.get("pins.last") + 1))
        self.rail = u("rails.inside")
        self.y_nw = u("nwell.y_nw")
        self.ptap = R.pair_u("taps.ptap_y")
        self.ntap = R.pair_u("taps.ntap_y")
        self.licon_vss = R.pair_u("taps.licon_y_vss")
        self.licon_vdd = R.pair_u("taps.licon_y_vdd")
        self.li_vss = R.pair_u("taps.li_y_vss")
        self.li_vdd = R.pair_u("taps.li_y_vdd")
        self.ptap_inset = u("taps.ptap_inset_x")
        self.ntap_inset = u("taps.ntap_inset_x")
        self.li_inset = u("taps.li_inset_x")
        self.tap_licon_margin = u("taps.tap_licon_margin")
        mc = u("rails.mcon_centre_from_edge")
        self.mcon_vss = (mc - self.hc, mc + self.hc)
        self.mcon_vdd = (self.height - mc - self.hc, self.height - mc + self.hc)
        self.n1_bottom = u("rows.n1_bottom")
        self.p_top = u("rows.p_top")
        self.nwell_to_ndiff = u("rows.nwell_to_ndiff")
        self.nwell_over_pdiff = u("rows.nwell_over_pdiff")
        self.enc_y = u("contacts.licon_diff_enc")
        self.cut_pitch = self.licon + u("contacts.licon_space")

    def track_y(self, k):
        return self.R.track_y(k)

    def row(self, name: str, w: int) -> RowGeom:
        if name == "N1":
            y0, y1, side = self.n1_bottom, self.n1_bottom + w, +1
            if y1 + self.nwell_to_ndiff > self.y_nw:
                raise PlaceError(f"N1 row of W {w / 200} um reaches into the nwell")
        elif name == "P":
            y0, y1, side = self.p_top - w, self.p_top, -1
            if y0 - self.nwell_over_pdiff < self.y_nw:
                raise PlaceError(f"P row of W {w / 200} um leaves the nwell")
        else:
            raise PlaceError(f"row {name} is not built yet (the second NMOS row comes with SABL)")
        n = (w - 2 * self.enc_y + self.cut_pitch - self.licon) // self.cut_pitch
        if n < 1:
            raise PlaceError(f"W {w / 200} um holds no contact")
        span = n * self.licon + (n - 1) * (self.cut_pitch - self.licon)
        c0 = y0 + (w - span) // 2
        licons = [(c0 + i * self.cut_pitch, c0 + i * self.cut_pitch + self.licon) for i in range(n)]
        return RowGeom(y0, y1, licons, licons[0][0] - self.li_over, licons[-1][1] + self.li_over, side)

    def gate_x(self, s):
        return s * self.site + self.site // 2

    def bound_x(self, b):
        return b * self.site


def net_roles(cell):
    """Split the cell's nets: power, series (two diffusion terminals in one row, nothing else:
    the two devices must share that diffusion, uncontacted), and routed."""
    diff_terms, gate_nets = {}, set()
    for d in cell.devices:
        for n in (d.d, d.s):
            diff_terms.setdefault(n, []).append((d.name, d.row))
        gate_nets.add(d.g)
    ports = set(cell.ports)
    series = set()
    for n, terms in diff_terms.items():
        if (n not in POWER and n not in ports and n not in gate_nets and len(terms) == 2
                and terms[0][1] == terms[1][1]):
            series.add(n)
    nets = (set(diff_terms) | gate_nets | (ports - POWER)) - POWER
    routed = sorted(nets - series)
    return sorted(series), routed


class Model:
    def __init__(self, cell, R, sites: int, fixed=None):
        """The placement model: sites, orientations, diffusion sharing and breaks, gate
        columns. fixed: {device: (site, flipped)} pins a placement."""
        self.cell, self.R, self.g = cell, R, Geometry(R)
        self.NS = sites
        self.fixed = fixed
        self.m = cp_model.CpModel()
        self.series, self.routed = net_roles(cell)
        self.pins = [p for p in cell.ports if p not in POWER]
        self._build()

    def lit(self, name):
        return self.m.NewBoolVar(name)

    def any_of(self, lits, name):
        """A literal true exactly when one of lits is (false for none)."""
        v = self.lit(name)
        if lits:
            self.m.AddMaxEquality(v, lits)
        else:
            self.m.Add(v == 0)
        return v

    def _pad_room(self, sites):
        """Each gate needs a column for its pad's li1. On its own site that column is 0.23 um
        from the contacts on both sides; if one row brings a net's drop up from below and the
        other row brings the same net's drop down from above (one trunk for both), no height
        is left between them. Then the pad must jog half a site onto a boundary with no routed
        contact, beside an empty site, where no neighbour's poly is in the way."""
        m, cell = self.m, self.cell
        if len(self.rows) < 2:
            return
        routed_here = {b: self.any_of([self.bn[r, b, n] for r in self.rows for n in self.routed
                                       if (r, b, n) in self.bn], f"rc_{b}")
                       for b in range(0, self.NS)}
        occupied = {s: self.any_of([self.x[d.name][s] for d in cell.devices if s in self.x[d.name]],
                                   f"occ_site_{s}")
                    for s in range(0, self.NS)}
        for s in sites:
            blocked = []
            for n in self.routed:
                low = [self.bn["N1", b, n] for b in (s, s + 1) if ("N1", b, n) in self.bn]
                high = [self.bn["P", b, n] for b in (s, s + 1) if ("P", b, n) in self.bn]
                if low and high:
                    lo, hi, both = self.lit(f"lo_{s}_{n}"), self.lit(f"hi_{s}_{n}"), self.lit(f"bl_{s}_{n}")
                    m.AddMaxEquality(lo, low)
                    m.AddMaxEquality(hi, high)
                    m.AddMultiplicationEquality(both, [lo, hi])
                    blocked.append(both)
            if not blocked:
                continue
            west = self.lit(f"jw_{s}")
            east = self.lit(f"je_{s}")
            m.AddImplication(west, occupied[s - 1].Not())
            m.AddImplication(west, routed_here[s].Not())
            m.AddImplication(east, occupied[s + 1].Not())
            m.AddImplication(east, routed_here[s + 1].Not())
            for both in blocked:
                m.AddBoolOr([both.Not(), west, east])

    # -- the model -----------------------------------------------------------
    def _build(self):
        m, g, cell = self.m, self.g, self.cell
        NS = self.NS
        self.rows = {}
        for r in ROWS:
            ws = {d.w_u for d in cell.devices if d.row == r}
            if len(ws) > 1:
                raise PlaceError(f"{cell.name}: row {r} mixes widths {sorted(ws)}; "
                                 "one width a row is built so far")
            if ws:
                self.rows[r] = g.row(r, ws.pop())
        for d in cell.devices:
            if d.row not in self.rows:
                raise PlaceError(f"{cell.name}: {d.name} is in row {d.row}, which is not built yet")
        self.width_sites = m.NewIntVar(3, NS, "width")
        self.W = g.site * self.width_sites
        sites = range(1, NS - 1)

        # Placement: x[d][s], flips, boundary nets.
        self.x, self.f, self.site_of = {}, {}, {}
        for d in cell.devices:
            self.x[d.name] = {s: self.lit(f"x_{d.name}_{s}") for s in sites}
            m.AddExactlyOne(self.x[d.name].values())
            self.f[d.name] = self.lit(f"f_{d.name}")
            so = m.NewIntVar(1, NS - 2, f"site_{d.name}")
            m.Add(so == sum(s * v for s, v in self.x[d.name].items()))
            m.Add(so <= self.width_sites - 2)
            self.site_of[d.name] = so
        self.bn = {}       # (row, boundary, net) -> literal
        self.occ = {}
        for r, rg in self.rows.items():
            devs = [d for d in cell.devices if d.row == r]
            nets = sorted({n for d in devs for n in (d.d, d.s)})
            for s in sites:
                m.AddAtMostOne(self.x[d.name][s] for d in devs)
            for b in range(0, NS):
                for n in nets:
                    self.bn[r, b, n] = self.lit(f"bn_{r}_{b}_{n}")
                m.AddAtMostOne(self.bn[r, b, n] for n in nets)
                occ = self.lit(f"occ_{r}_{b}")
                m.Add(occ == sum(self.bn[r, b, n] for n in nets))
                self.occ[r, b] = occ
                for n in nets:
                    support = [self.x[d.name][s] for d in devs if n in (d.d, d.s)
                               for s in (b - 1, b) if s in self.x[d.name]]
                    m.Add(sum(support) >= self.bn[r, b, n])
            m.Add(self.occ[r, 0] == 0)
            for d in devs:
                for s, v in self.x[d.name].items():
                    left_s = self.bn[r, s, d.s]
                    right_d = self.bn[r, s + 1, d.d]
                    left_d = self.bn[r, s, d.d]
                    right_s = self.bn[r, s + 1, d.s]
                    fl = self.f[d.name]
                    m.AddBoolAnd([left_s, right_d]).OnlyEnforceIf([v, fl.Not()])
                    m.AddBoolAnd([left_d, right_s]).OnlyEnforceIf([v, fl])
            # An empty site may have diffusion on one of its boundaries at most (diff/tap.3).
            for s in range(0, NS - 1):
                here = [self.x[d.name][s] for d in devs if s in self.x[d.name]]
                m.Add(self.occ[r, s] + self.occ[r, s + 1] <= 1 + sum(here))
            for n in nets:
                if n in self.series:
                    m.Add(sum(self.bn[r, b, n] for b in range(NS)) == 1)
            if r == "P":
                for b in range(NS):
                    if (r, b, "VSS") in self.bn:
                        m.Add(self.bn[r, b, "VSS"] == 0)
            else:
                for b in range(NS):
                    if (r, b, "VDD") in self.bn:
                        m.Add(self.bn[r, b, "VDD"] == 0)

        # Which gate net each row has on each site.
        self.gsite = {}
        gate_nets = sorted({d.g for d in cell.devices})
        for s in sites:
            gsite = {}
            for r in self.rows:
                for n in gate_nets:
                    v = [self.x[d.name][s] for d in cell.devices if d.row == r and d.g == n]
                    if v:
                        lit = self.lit(f"g_{r}_{s}_{n}")
                        m.Add(lit == sum(v))
                        gsite[r, n] = lit
            self.gsite[s] = gsite
            # Gates of both rows on one site are one column of one net: two poly pieces of
            # two nets would need two pads in one column of the channel.
            if len(self.rows) == 2:
                for n in gate_nets:
                    for n2 in gate_nets:
                        if n != n2 and ("N1", n) in gsite and ("P", n2) in gsite:
                            m.AddBoolOr([gsite["N1", n].Not(), gsite["P", n2].Not()])
        self._pad_room(sites)
        # Pairs: each row holds as many contacts of the true rail as of the false one, so
        # that their diffusion and drops can match (second review, case 2).
        for t, f in cell.pairs:
            for r in self.rows:
                ct = [self.bn[r, b, t] for b in range(NS) if (r, b, t) in self.bn]
                cf = [self.bn[r, b, f] for b in range(NS) if (r, b, f) in self.bn]
                m.Add(sum(ct) == sum(cf))
        if self.fixed is not None:
            for d in cell.devices:
                site, flip = self.fixed[d.name]
                m.Add(self.site_of[d.name] == site)
                m.Add(self.f[d.name] == int(flip))


def _solver(R, conflicts=None):
    s = cp_model.CpSolver()
    s.parameters.num_workers = R.get("solver.workers")
    s.parameters.random_seed = R.get("solver.seed")
    s.parameters.max_number_of_conflicts = conflicts or R.get("solver.max_conflicts")
    return s


def lower_bound_sites(cell) -> int:
    """Least width that can hold each row: a row's devices form chains that share diffusion
    (trails in the graph whose nodes are nets and whose edges are devices), at least half the
    number of odd-degree nets in each connected part; chains are two empty sites apart, and
    the first and last sites stay empty."""
    best = 3
    for r in {d.row for d in cell.devices}:
        devs = [d for d in cell.devices if d.row == r]
        parent = {}

        def find(a):
            while parent.setdefault(a, a) != a:
                a = parent[a]
            return a
        degree = {}
        for d in devs:
            parent[find(d.d)] = find(d.s)
            for n in (d.d, d.s):
                degree[n] = degree.get(n, 0) + 1
        chains = 0
        for root in {find(n) for n in degree}:
            odd = sum(1 for n, k in degree.items() if find(n) == root and k % 2)
            chains += max(1, odd // 2)
        best = max(best, len(devs) + 2 * (chains - 1) + 2)
    return best


STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.UNKNOWN: "UNKNOWN",
          cp_model.MODEL_INVALID: "MODEL_INVALID"}


def _placement_objective(M):
    """Less is better: boundaries where both rows hold one routed net, whose straight li1
    strip would cross the whole channel and block the gate pads beside it. (Rewarding gate
    columns shared by the two rows was tried and left out: a shared column's poly crosses the
    whole channel too, and blocked its neighbours' pad jogs; er_s2d_x1 routed only without it,
    runs of 2026-12-20.)"""
    terms = []
    for b in range(1, M.NS):
        for n in M.routed:
            if ("N1", b, n) in M.bn and ("P", b, n) in M.bn:
                t = M.lit(f"pt_{b}_{n}")
                M.m.AddBoolOr([M.bn["N1", b, n].Not(), M.bn["P", b, n].Not(), t])
                terms.append(-t)
    return sum(terms)


def solve(cell, R=None, conflicts=None, widths=None, attempts=None):
    """For each width from the least that holds every row, in turn: CP-SAT places the devices
    (fewest channel-crossing output strips), then routes that placement at the
    least critical capacitance (route.py). A placement that can't be routed is excluded and
    the next one tried, up to `attempts` a width. Every solve has the conflict limit; the
    report lists every solve with its status, so a width left UNKNOWN is never claimed
    infeasible."""
    from .route import Router
    R = R or rules_mod.load()
    limit = conflicts or R.get("solver.max_conflicts")
    attempts = attempts or R.get("solver.placements_per_width")
    if widths is None:
        widths = range(lower_bound_sites(cell), R.get("slice.max_sites") + 1)
    widths = list(widths)
    report = {"cell": cell.name, "seed": R.get("solver.seed"), "workers": R.get("solver.workers"),
              "max_conflicts": limit, "solves": []}
    if not widths:
        raise PlaceError(f"{cell.name}: no width to try (least {lower_bound_sites(cell)} sites, "
                         f"slice.max_sites {R.get('slice.max_sites')})")
    for NS in widths:
        P = Model(cell, R, NS)
        P.m.Add(P.width_sites == NS)
        P.m.Maximize(_placement_objective(P))
        for attempt in range(attempts):
            sp = _solver(R, limit)
            st = sp.Solve(P.m)
            report["solves"].append({"sites": NS, "what": "placement", "attempt": attempt,
                                     "status": STATUS.get(st, str(st)),
                                     "conflicts": sp.NumConflicts()})
            if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                break
            fixed = {d.name: (int(sp.Value(P.site_of[d.name])), int(sp.Value(P.f[d.name])))
                     for d in cell.devices}
            rt = Router(cell, R, NS, fixed, P.rows)
            rt.m.Minimize(sum(rt.cost_terms))
            sr = _solver(R, limit)
            st2 = sr.Solve(rt.m)
            ok = st2 in (cp_model.OPTIMAL, cp_model.FEASIBLE)
            obj = sr.ObjectiveValue() if ok else None
            bound = sr.BestObjectiveBound()
            report["solves"].append({"sites": NS, "what": "routing", "attempt": attempt,
                                     "status": STATUS.get(st2, str(st2)),
                                     "conflicts": sr.NumConflicts(), "objective": obj,
                                     "bound": bound})
            if ok:
                report.update(width_sites=NS, placement=fixed, status=STATUS[st2],
                              objective=obj, bound=bound,
                              gap=(obj - bound) / obj if obj else 0.0,
                              objective_aF=obj * R.get("capacitance.unit_aF"))
                return rt, sr, report
            # Exclude this placement and try the next.
            P.m.AddBoolOr([P.x[d][site].Not() for d, (site, _) in fixed.items()]
                          + [P.f[d] if not flip else P.f[d].Not() for d, (_, flip) in fixed.items()])
    raise PlaceError(f"{cell.name}: CP-SAT found no routed layout up to {NS} sites: "
                     + ", ".join(f"{x['sites']}/{x['what']}/{x['status']}" for x in report["solves"]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build/views/layout")
    ap.add_argument("--report", default="build/place")
    args = ap.parse_args(argv)
    from . import draw, mag, prove, trim
    R = rules_mod.load()
    for path in args.cells:
        cell = topology.load(path, R)
        M, s, report = solve(cell, R)
        lay = draw.layout(M, s, report)
        pairs = trim.routed_pairs(lay, cell.pairs)
        if pairs:
            # Rail balance: trim metal on the lighter rail, then the proof over the box.
            report["trim"] = trim.trim(lay, cell.pairs, R)
            result = prove.prove(lay, pairs, R, R.get("bounds.solver_balance_pct"),
                                 R.get("bounds.proof_tolerance_pct"))
            prove.write(result)
            report["proof"] = result["result"]
            print(f"{cell.name}: trim on {report['trim']['trimmed']}, model mismatch "
                  f"{report['trim']['mismatch_before_pct']:.2f} % -> "
                  f"{report['trim']['mismatch_after_pct']:.2f} %; proof {result['result']}")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        Path(args.report).mkdir(parents=True, exist_ok=True)
        source = f"cells/{cell.name}.toml"      # named as in the repository, never by machine path
        (Path(args.out) / f"{cell.name}.mag").write_text(mag.text(lay, source))
        (Path(args.report) / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        (Path(args.report) / f"{cell.name}.layout.json").write_text(
            json.dumps(layout_mod.to_json(lay)) + "\n")
        print(f"{cell.name}: {report['width_sites']} sites, routing {report['status']}, "
              f"gap {report['gap']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

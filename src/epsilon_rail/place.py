"""CP-SAT placement of one slice (architecture, section 5); routing is route.py.

The slice is a row of sites 0.46 um wide: a gate on each site centre, diffusion contacts on site
boundaries, one PMOS row and one or two NMOS rows (N1 on the ptap stripe; N2 above it where a
description names it, as SABL's does; geometry.Geometry.row). The
model chooses each device's site and orientation and so the net on every boundary: neighbours
in a row share diffusion when their facing terminals are one net, and two devices with an
empty site between them need a second empty site (diff/tap.3). Series nodes (two diffusion
terminals of one row and nothing else) are shared, never contacted. The two rails of a pair
have as many contacts in each row (the second review's case 2). The first and last sites stay
empty, so that diffusion keeps half its spacing from the slice's edge.

Objective: the least sum over routed nets of the span of their terminals' columns (half-
perimeter wire length in x), less one for each site where both rows' gates are one net (one
poly column, one pad instead of two).

A recorded placement (cells/NAME.toml [placement], written by `make search`) is checked against
the description by the same model with every device fixed: a record that no longer fits is a
named failure.
"""

from __future__ import annotations

from ortools.sat.python import cp_model

from . import crossing
from . import image as image_mod
from . import topology
from .geometry import Geometry, PlaceError, net_roles, row_geoms
from .route import solver

class Model:
    def __init__(self, cell, R, sites: int, fixed=None):
        """fixed: {device: (site, flipped)} pins a placement."""
        self.cell, self.R, self.g = cell, R, Geometry(R)
        self.NS = sites
        self.fixed = fixed
        self.m = cp_model.CpModel()
        self.series, self.routed = net_roles(cell)
        self.rows = row_geoms(cell, self.g)
        self._build()

    def lit(self, name):
        return self.m.NewBoolVar(name)

    def _build(self):
        m, cell, NS = self.m, self.cell, self.NS
        sites = range(1, NS - 1)
        if NS < 3:
            raise PlaceError(f"{cell.name}: {NS} sites hold no device (the edge sites stay empty)")
        # Placement: x[d][s], flips, boundary nets.
        self.x, self.f, self.site_of = {}, {}, {}
        for d in cell.devices:
            self.x[d.name] = {s: self.lit(f"x_{d.name}_{s}") for s in sites}
            m.AddExactlyOne(self.x[d.name].values())
            self.f[d.name] = self.lit(f"f_{d.name}")
            so = m.NewIntVar(1, NS - 2, f"site_{d.name}")
            m.Add(so == sum(s * v for s, v in self.x[d.name].items()))
            self.site_of[d.name] = so
        self.bn = {}       # (row, boundary, net) -> literal
        self.occ = {}
        for r in self.rows:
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
                    fl = self.f[d.name]
                    m.AddBoolAnd([self.bn[r, s, d.s], self.bn[r, s + 1, d.d]]).OnlyEnforceIf([v, fl.Not()])
                    m.AddBoolAnd([self.bn[r, s, d.d], self.bn[r, s + 1, d.s]]).OnlyEnforceIf([v, fl])
            # An empty site may have diffusion on one of its boundaries at most (diff/tap.3).
            for s in range(0, NS - 1):
                here = [self.x[d.name][s] for d in devs if s in self.x[d.name]]
                m.Add(self.occ[r, s] + self.occ[r, s + 1] <= 1 + sum(here))
            for n in nets:
                if n in self.series:
                    m.Add(sum(self.bn[r, b, n] for b in range(NS)) == 1)
            # a row's diffusion reaches only its own rail's contacts: VSS from N1, VDD from P;
            # N2 lies between N1 and the P row and reaches neither
            wrong = {"P": ("VSS",), "N1": ("VDD",), "N2": ("VSS", "VDD")}[r]
            for b in range(NS):
                for n in wrong:
                    if (r, b, n) in self.bn:
                        m.Add(self.bn[r, b, n] == 0)
        # An always-on nfet (gate VDD) in the row under P is tied up through the P row's site
        # (grid.Grid._tie): the P sites beside it stay empty, so no p diffusion meets the tie.
        nup = "N2" if "N2" in self.rows else "N1"
        for d in cell.devices:
            if d.g in ("VDD", "VSS") and not (d.g == "VDD" and not d.pfet and d.row == nup):
                raise PlaceError(f"{cell.name}: {d.name} has its gate on {d.g}; only an "
                                 f"always-on nfet in row {nup} (gate VDD) is built")
            if d.g == "VDD":
                for s in sites:
                    for e in cell.devices:
                        if e.row == "P":
                            for t in (s - 1, s, s + 1):
                                if t in self.x[e.name]:
                                    m.AddImplication(self.x[d.name][s], self.x[e.name][t].Not())
        # Two NMOS rows: an N2 gate over an N1 gate of another net hangs its endcap into N1's
        # channel, where it leaves N1's gate the lower of its two staggered contact tracks
        # only (rules: rows.n2_bottom); two such sites side by side would need two contacts
        # on one track 0.46 um apart (poly.2), so no two neighbouring sites are both so.
        if "N2" in self.rows:
            under = {}
            for s in sites:
                under[s] = self.lit(f"under_{s}")
                for a in cell.devices:
                    for b in cell.devices:
                        if a.row == "N1" and b.row == "N2" and a.g != b.g:
                            m.Add(under[s] >= self.x[a.name][s] + self.x[b.name][s] - 1)
            for s in sites:
                if s + 1 in under:
                    m.Add(under[s] + under[s + 1] <= 1)
        # Pairs: each row holds as many contacts of the true rail as of the false one, so
        # that their diffusion and wires can match (second review, case 2); not a pair that
        # reaches a device with no image, whose wires the pair constraint bounds instead.
        img = image_mod.check(cell)
        why = img and image_mod.width_problem(img, NS)
        if why:
            raise PlaceError(f"{cell.name}: {why}")
        centre = set(img.centre) if img is not None else set()
        self.cross = {n for pr in crossing.crossing_pairs(cell, img) for n in pr}
        for t, f in cell.pairs:
            if any(d.name in centre and {t, f} & {d.d, d.s} for d in cell.devices):
                continue
            for r in self.rows:
                ct = [self.bn[r, b, t] for b in range(NS) if (r, b, t) in self.bn]
                cf = [self.bn[r, b, f] for b in range(NS) if (r, b, f) in self.bn]
                m.Add(sum(ct) == sum(cf))
        # Images (image.py): each image device at the mirror of its partner, drain and source
        # facing the mirrored boundaries (a device that is its own image on the middle site);
        # centre devices nearer the axis than image devices.
        if img is not None:
            for d, (e, swapped) in sorted(img.devices.items()):
                if d > e:
                    continue
                for s in sites:
                    m.Add(self.x[e][image_mod.mirror_site(NS, s)] == self.x[d][s])
                if swapped:
                    m.Add(self.f[e] == self.f[d])
                else:
                    m.Add(self.f[e] + self.f[d] == 1)
            # image devices a site further from the axis than every centre device, so that
            # the spine (image.spine: the columns the centre devices span, in every row),
            # where wires are not imaged, stays clear of the halves' own contacts. Distances
            # are |2 s + 1 - NS|, in half sites.
            if img.centre:
                reach = m.NewIntVar(0, NS, "spine_reach")
                dist = {}
                for name in list(img.centre) + list(img.devices):
                    dist[name] = m.NewIntVar(0, NS, f"dist_{name}")
                    m.AddAbsEquality(dist[name], 2 * self.site_of[name] + 1 - NS)
                m.AddMaxEquality(reach, [dist[c] for c in img.centre])
                for d in img.devices:
                    m.Add(dist[d] >= reach + 3)
            # where a pair must cross (crossing.py), every internal net that the map does not
            # fix keeps its terminals in one half, so that the band is the one crossing; a
            # crossing net keeps its contacts there and crosses once, to its gates in the
            # other half. Pins cross on their bars, and the boundaries of devices on the axis
            # or in the centre lie on both sides. (Elsewhere the router keeps such nets off
            # the axis, and the rule would only prune.)
            for n in cell.nets if self.cross else ():
                if img.net(n) == n:
                    continue
                devs = [d for d in cell.devices if n in ((d.d, d.s) if n in self.cross else
                                                         (d.d, d.g, d.s))
                        and d.name not in img.axis and d.name not in img.centre]
                west = self.lit(f"west_{n}")
                for d in devs:
                    m.Add(2 * self.site_of[d.name] + 1 < NS).OnlyEnforceIf(west)
                    m.Add(2 * self.site_of[d.name] + 1 > NS).OnlyEnforceIf(west.Not())
        # A dummy gate (topology.dummy) stands in the half opposite every other gate of its
        # net, so that its input's two gates sit one each side of the axis as its false rail's
        # do (architecture section 5, U2).
        for d in cell.devices:
            if not topology.dummy(d):
                continue
            for e in cell.devices:
                if e.g == d.g and e.name != d.name and not topology.dummy(e):
                    west = self.lit(f"west_{d.name}_{e.name}")
                    m.Add(2 * self.site_of[d.name] + 1 < NS).OnlyEnforceIf(west)
                    m.Add(2 * self.site_of[d.name] + 1 > NS).OnlyEnforceIf(west.Not())
                    m.Add(2 * self.site_of[e.name] + 1 > NS).OnlyEnforceIf(west)
                    m.Add(2 * self.site_of[e.name] + 1 < NS).OnlyEnforceIf(west.Not())
        if self.fixed is not None:
            for d in cell.devices:
                site, flip = self.fixed[d.name]
                if not 1 <= site <= NS - 2:
                    raise PlaceError(f"{cell.name}: {d.name} at site {site} lies outside sites "
                                     f"1 to {NS - 2} of {NS}")
                m.Add(self.site_of[d.name] == site)
                m.Add(self.f[d.name] == int(bool(flip)))

    def objective(self):
        """Half-perimeter wire length in columns over the routed nets, less the shared gate
        columns."""
        m, cell, NS = self.m, self.cell, self.NS
        cols = {}                                       # net -> [(column, literal)]
        for (r, b, n), lit in self.bn.items():
            if n in self.routed:
                cols.setdefault(n, []).append((2 * b, lit))
        for d in cell.devices:
            if d.g in self.routed:
                for s, v in self.x[d.name].items():
                    cols.setdefault(d.g, []).append((2 * s + 1, v))
        terms = []
        for n, cl in sorted(cols.items()):
            lo = m.NewIntVar(0, 2 * NS, f"lo_{n}")
            hi = m.NewIntVar(0, 2 * NS, f"hi_{n}")
            for c, lit in cl:
                m.Add(lo <= c).OnlyEnforceIf(lit)
                m.Add(hi >= c).OnlyEnforceIf(lit)
            # a crossing pair's span is its crossing band's, whose zone of four met1 tracks
            # no other net may use (crossing.py): it counts four times
            terms.append((4 if n in self.cross else 1) * (hi - lo))
        # neighbouring rows whose gates at one site are one net share a poly column: P and
        # the NMOS row under it; N1 and N2
        nup = "N2" if "N2" in self.rows else "N1"
        gate_nets = sorted({d.g for d in cell.devices} - {"VDD", "VSS"})
        for lo, hi in ((nup, "P"), ("N1", "N2")):
            if lo not in self.rows or hi not in self.rows or lo == hi:
                continue
            for s in range(1, NS - 1):
                for n in gate_nets:
                    dn = [self.x[d.name][s] for d in cell.devices if d.row == lo and d.g == n]
                    dp = [self.x[d.name][s] for d in cell.devices if d.row == hi and d.g == n]
                    if dn and dp:
                        both = self.lit(f"col_{lo}_{s}_{n}")
                        m.Add(both <= sum(dn))
                        m.Add(both <= sum(dp))
                        terms.append(-both)
            # a crossing pair's contacts in both rows on one boundary: one li1 wire joins
            # them, and the crossing band meets it there (crossing.py)
            for b in range(NS):
                for n in self.cross:
                    if (lo, b, n) in self.bn and (hi, b, n) in self.bn:
                        both = self.lit(f"stack_{lo}_{b}_{n}")
                        m.Add(both <= self.bn[lo, b, n])
                        m.Add(both <= self.bn[hi, b, n])
                        terms.append(-both)
        return sum(terms)

    def value(self, s) -> dict:
        """The solved placement: {device: (site, flipped)}."""
        return {d.name: (int(s.Value(self.site_of[d.name])), int(s.Value(self.f[d.name])))
                for d in self.cell.devices}

    def exclude(self, placement: dict):
        """Forbid one placement (to try the next one at this width)."""
        self.m.AddBoolOr([self.x[d][site].Not() for d, (site, _) in placement.items()]
                         + [self.f[d] if not flip else self.f[d].Not()
                            for d, (_, flip) in placement.items()])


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


def check_record(cell, R) -> tuple[int, dict, object]:
    """The recorded sites, placement and crossing band (crossing.Band, or None) of a cell,
    checked against its description: every device placed once, and the placement model with
    every device fixed finds it legal. Any mismatch is a PlaceError that says to run `make
    search`."""
    rec = cell.placement
    again = f"run `make search` (cells/{cell.name}.toml [placement] is written by it)"
    if rec is None:
        raise PlaceError(f"{cell.name}: no recorded placement: {again}")
    sites, placed = rec["sites"], rec["devices"]
    names = {d.name for d in cell.devices}
    if set(placed) != names:
        extra, missing = sorted(set(placed) - names), sorted(names - set(placed))
        raise PlaceError(f"{cell.name}: the recorded placement no longer fits the description "
                         f"(records {' '.join(extra) or 'no other device'}, lacks "
                         f"{' '.join(missing) or 'none'}): {again}")
    refused = refuses(cell, R, sites, placed)
    if refused:
        raise PlaceError(f"{cell.name}: the recorded placement no longer fits the description "
                         f"(the placement model says {refused}): {again}")
    return sites, {d: tuple(v) for d, v in placed.items()}, crossing.from_record(rec.get("band"))


def refuses(cell, R, sites: int, placement: dict) -> str | None:
    """The placement model's status for a placement with every device fixed, or None where it
    finds it legal."""
    P = Model(cell, R, sites, fixed=placement)
    s = solver(R, R.get("solver.place_work"))
    st = s.Solve(P.m)
    return None if st in (cp_model.OPTIMAL, cp_model.FEASIBLE) else s.StatusName(st)

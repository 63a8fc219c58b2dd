"""CP-SAT routing of one placed slice on its grid graph (architecture, section 5).

The grid (grid.py) gives the pieces each net may use, the terminals and the relations between
pieces; this is the model over them:

  u[n, p]   piece p carries net n (one net a piece at most); a gate's pad and a pin's position
            are pieces of their own net, exactly one of each terminal's.
  owners    a grid vertex belongs to one net at most: every piece that covers its wire square
            takes it for its net, so pieces meeting at a vertex are one net.
  flows     each net is a flow from one terminal to each of the others (the multi-commodity
            form of the SMT-based cell generators): commodity i carries one unit from the
            source terminal to terminal i along pieces the net uses, in either direction. A
            used wire carries some commodity, and a piece of a net that ends at a vertex goes
            on there in another piece of the net unless the vertex is on its contact strip:
            nothing is drawn that connects nothing.
  relations touch or near (not at a shared vertex): one net if both are used; near: a used
            piece fills the gap, or never both; cut rules: never both; one pin a track.

Objective: least weighted capacitance of the `critical` nets by the rule table's capacitance
model, in its integers (units of 2.5e-7 aF): each piece's area and perimeter, its overlap of
fixed shapes of other nets (li1 over diffusion and gates, met1 over li1, met2 over met1), and,
between two routed pieces, met1 over another net's li1, met2 pin bars over another net's met1
and the sidewall of parallel wires of two nets on neighbouring tracks or columns. Perimeter is
counted along a wire's two long sides and area from vertex to vertex; sidewall coefficients are
rounded to the unit, the only rounding. Each used piece adds 1 unit (2.5e-7 aF) more, so that
among equal routes the fewest pieces win. It is an estimate for the solver; the proof
(prove.py) reads the drawn layout's exact terms (capmodel.py).

The search starts from a hint: maze.py's route on the same pieces and relations, completed here
into a value for every variable (hint()). One worker, the table's seed, a limit of CP-SAT's
deterministic time (a count of its work, not seconds); the result is OPTIMAL or FEASIBLE with
its gap, or None with the status (UNKNOWN, INFEASIBLE) for the caller to name.
"""

from __future__ import annotations

from collections import defaultdict, deque
from fractions import Fraction

from ortools.sat.python import cp_model

from .geometry import POWER, PlaceError
from .grid import Grid
from .layout import Rect
from .maze import Maze

CAP_LAYER = {"locali": "li1", "metal1": "met1", "metal2": "met2", "poly": "poly"}
STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.UNKNOWN: "UNKNOWN",
          cp_model.MODEL_INVALID: "MODEL_INVALID"}
SIDE_OFFSET = {"li1": "li1_side_offset", "met1": "met1_side_offset"}


def overlap(a: Rect, b: Rect) -> int:
    w = min(a.x1, b.x1) - max(a.x0, b.x0)
    h = min(a.y1, b.y1) - max(a.y0, b.y0)
    return w * h if w > 0 and h > 0 else 0


def solver(R, dtime: float) -> cp_model.CpSolver:
    """One worker, the table's seed, and a limit of deterministic time (a count of work)."""
    s = cp_model.CpSolver()
    s.parameters.num_workers = R.get("solver.workers")
    s.parameters.random_seed = R.get("solver.seed")
    s.parameters.max_deterministic_time = dtime
    return s


def work(s: cp_model.CpSolver) -> float:
    """The deterministic time a finished solve took."""
    return s.ResponseProto().deterministic_time


class Router:
    """The CP-SAT model of one placed slice; solve() routes it."""

    def __init__(self, grid: Grid):
        self.G, self.R = grid, grid.R
        self.m = cp_model.CpModel()
        self.weight = {n: round(100 * float(w)) for n, w in grid.cell.critical.items()
                       if n not in POWER}
        self.objective = []            # (coefficient, literal)
        self.aux = []                  # (literal, all of, none of, any of): its defining terms
        self._pieces()
        self._relations()
        self._terminals()
        self._flows()
        self._costs()
        self.m.Minimize(sum(c * lit for c, lit in self.objective))

    # -- variables -------------------------------------------------------------------
    def _pieces(self):
        m, G = self.m, self.G
        self.u, self.occ = {}, {}
        self.live = {p.id: p for p in G.live()}
        for p in self.live.values():
            lits = []
            for n in G.allowed[p.id]:
                lit = m.NewBoolVar(f"u_{n}_{p.id}")
                self.u[n, p.id] = lit
                lits.append(lit)
            if len(lits) == 1:
                self.occ[p.id] = lits[0]
            else:
                occ = m.NewBoolVar(f"occ_{p.id}")
                m.Add(sum(lits) == occ)
                self.occ[p.id] = occ
            self.objective.append((1, self.occ[p.id]))     # 1 unit a used piece
        self.owners = defaultdict(dict)
        for p in self.live.values():
            for v in p.claims:
                for n in G.allowed[p.id]:
                    if n not in self.owners[v]:
                        self.owners[v][n] = m.NewBoolVar(f"own_{n}_{v[0]}_{v[1]}_{v[2]}")
                    m.AddImplication(self.u[n, p.id], self.owners[v][n])
        for v, lits in self.owners.items():
            if len(lits) > 1:
                m.AddAtMostOne(lits.values())

    def _relations(self):
        m, G, occ, u = self.m, self.G, self.occ, self.u
        for a, b in G.same:
            na, nb = G.allowed[a], G.allowed[b]
            if len(na) == 1 and na == nb:
                continue
            for n in na:                       # a of n with b of another net: never
                for k in nb:
                    if k != n:
                        m.AddBoolOr([u[n, a].Not(), u[k, b].Not()])
        for a, b, covers in G.fill:
            m.AddBoolOr([occ[a].Not(), occ[b].Not()] + [occ[c] for c in covers if c in occ])
        for a, b in G.never:
            m.AddBoolOr([occ[a].Not(), occ[b].Not()])
        for p, covers in G.frame_fill:
            if p in occ:
                m.AddBoolOr([occ[p].Not()] + [occ[c] for c in covers if c in occ])
        for track, pins in G.pin_tracks.items():
            m.AddAtMostOne(occ[p] for p in pins)

    def _terminals(self):
        for t in self.G.terminals:
            if t.kind != "contact":
                self.m.AddExactlyOne(self.occ[c] for c in t.candidates)

    # -- the flows ---------------------------------------------------------------------
    def terminal_order(self, terms):
        """The source first: the contact (else gate) in the middle of the net by column, so
        that each commodity's path stays short; the others by id."""
        def cols(t):
            return [v[1] for v in t.access] or [self.G.pieces[c].cols[0] for c in t.candidates]
        firsts = [t for t in terms if t.kind == "contact"] or [t for t in terms if t.kind == "gate"] or terms
        firsts = sorted(firsts, key=lambda t: (sum(cols(t)) / len(cols(t)), t.id))
        src = firsts[len(firsts) // 2]
        return [src] + sorted((t for t in terms if t is not src), key=lambda t: t.id)

    def _flows(self):
        m, G = self.m, self.G
        self.arcs, self.flow, self.terms = {}, {}, {}
        by_net = defaultdict(list)
        for t in G.terminals:
            by_net[t.net].append(t)
        for n in G.routed:
            if len(by_net[n]) < 2:
                raise PlaceError(f"{G.cell.name}: net {n} has {len(by_net[n])} terminal(s)")
            terms = self.terminal_order(by_net[n])
            self.terms[n] = terms
            # arcs: (vertex, vertex, piece id or None for a contact strip's access)
            arcs = [(p.ends[0], p.ends[1], pid) for pid, p in self.live.items()
                    if p.kind in ("edge", "mcon", "pad", "pin") and (n, pid) in self.u]
            for t in terms:
                arcs += [(("T", t.id), v, None) for v in t.access]
            self.arcs[n] = arcs
            access = {v for t in terms for v in t.access}
            at = defaultdict(list)             # no dangling end
            for a, b, pid in arcs:
                if pid is not None:
                    for v in (a, b):
                        if v[0] != "T" and v not in access:
                            at[v].append(self.u[n, pid])
            for v, lits in at.items():
                for i, lit in enumerate(lits):
                    m.AddBoolOr([lit.Not()] + lits[:i] + lits[i + 1:])
            src = ("T", terms[0].id)
            carried = defaultdict(list)
            for i, t in enumerate(terms[1:], start=1):
                dst = ("T", t.id)
                bal = defaultdict(list)
                for ai, (a, b, pid) in enumerate(arcs):
                    fwd = m.NewBoolVar(f"f_{n}_{i}_{ai}")
                    bwd = m.NewBoolVar(f"b_{n}_{i}_{ai}")
                    self.flow[n, i, ai] = (fwd, bwd)
                    if pid is not None:
                        m.AddImplication(fwd, self.u[n, pid])
                        m.AddImplication(bwd, self.u[n, pid])
                        carried[pid] += [fwd, bwd]
                    m.AddBoolOr([fwd.Not(), bwd.Not()])
                    bal[b] += [(fwd, 1), (bwd, -1)]
                    bal[a] += [(fwd, -1), (bwd, 1)]
                if src not in bal or dst not in bal:
                    raise PlaceError(f"{G.cell.name}: a terminal of {n} ({t.where}) has no way "
                                     "into the grid")
                for v, terms_v in bal.items():
                    want = 1 if v == dst else -1 if v == src else 0
                    m.Add(sum(c * f for f, c in terms_v) == want)
            for pid, fl in carried.items():
                if self.live[pid].kind in ("edge", "mcon"):
                    m.AddBoolOr([self.u[n, pid].Not()] + fl)

    # -- the objective ---------------------------------------------------------------------
    def _costs(self):
        """estimate[n, p]: the piece's own capacitance terms for net n; the weighted ones go
        into the objective."""
        G, R = self.G, self.R
        below = defaultdict(list)       # layer -> [(Rect, net)] of fixed shapes
        for p in G.frame():
            for r in p.rects:
                if r.layer == "locali":
                    below["li1"].append((r, p.net))
                elif r.layer == "metal1":
                    below["met1"].append((r, p.net))
                elif r.layer in ("poly", "nmos", "pmos", "nmoslvt"):
                    below["poly"].append((r, p.net))
        below["diff"] = list(G.diff_nets)
        over = {"li1": (("diff", "li1_over_diff"), ("poly", "li1_over_poly")),
                "met1": (("li1", "met1_over_li1"),),
                "met2": (("met1", "met2_over_met1"),)}
        self.estimate = {}
        for (n, pid), lit in self.u.items():
            p = self.live[pid]
            c = 0
            for r in p.own:
                layer = CAP_LAYER.get(r.layer)
                if layer is None:
                    continue
                c += R.cap(f"{layer}_area") * (r.x1 - r.x0) * (r.y1 - r.y0)
                c += 200 * R.cap(f"{layer}_perim") * self._perimeter(p, r)
                for lower, key in over.get(layer, ()):
                    c += sum(R.cap(key) * overlap(r, s) for s, other in below[lower] if other != n)
            if p.kind == "pin":
                bar = p.bar
                c += R.cap("met2_area") * (bar.x1 - bar.x0) * (bar.y1 - bar.y0)
                c += 200 * R.cap("met2_perim") * 2 * (bar.x1 - bar.x0)
                c += sum(R.cap("met2_over_met1") * overlap(bar, s) for s, other in below["met1"]
                         if other != n)
            self.estimate[n, pid] = c
            w = self.weight.get(n, 0)
            if w:
                self.objective.append((w * c, lit))
        self._pairs()

    @staticmethod
    def _perimeter(p, r) -> int:
        """The length of r's sides that face empty space, as the estimate counts it: a wire's
        two long sides (its ends meet other wires or pads), every side of anything else."""
        w, h = r.x1 - r.x0, r.y1 - r.y0
        return 2 * max(w, h) if p.kind == "edge" else 2 * (w + h)

    def _pairs(self):
        """Capacitance between two routed pieces of two nets: sidewall of parallel wires on
        neighbouring tracks or columns, met1 over li1, met2 bars over met1."""
        G, R, m, u = self.G, self.R, self.m, self.u
        g = G.g
        edges = {p.ends: pid for pid, p in self.live.items() if p.kind == "edge"}
        pairs = []                                      # (a, b, coefficient)
        for (v0, v1), a in edges.items():
            layer, j, k = v0
            if v1[2] == k:                              # east: the edge a track up
                b = edges.get(((layer, j, k + 1), (layer, j + 1, k + 1)))
                gap = g.track_y(k + 1) - g.track_y(k)
                length = g.col_x(j + 1) - g.col_x(j)
            else:                                       # north: the edge a column east
                b = edges.get(((layer, j + 1, k), (layer, j + 1, k + 1)))
                gap = g.col_x(j + 1) - g.col_x(j)
                length = g.track_y(k + 1) - g.track_y(k)
            if b is not None:
                hw = g.li_hw if layer == "li1" else g.m1_hw
                coef = round(R.cap(f"{layer}_side") * Fraction(
                    200 * 200 * (length + 2 * hw), gap - 2 * hw + R.cap(SIDE_OFFSET[layer])))
                pairs.append((a, b, coef))
            if layer == "met1":                         # met1 over the li1 edge under it
                lo = edges.get((("li1",) + v0[1:], ("li1",) + v1[1:]))
                if lo is not None:
                    area = overlap(self.live[a].own[0], self.live[lo].own[0])
                    pairs.append((a, lo, R.cap("met1_over_li1") * area))
        for a, b, coef in pairs:
            for x, y in ((a, b), (b, a)):
                for n in G.allowed[x]:
                    w = self.weight.get(n, 0)
                    if not w or not coef:
                        continue
                    z = m.NewBoolVar(f"c_{n}_{x}_{y}")
                    if (n, y) in u:              # x of n beside y of another net
                        m.Add(z >= u[n, x] + self.occ[y] - u[n, y] - 1)
                        self.aux.append((z, [u[n, x], self.occ[y]], [u[n, y]], []))
                    else:
                        m.Add(z >= u[n, x] + self.occ[y] - 1)
                        self.aux.append((z, [u[n, x], self.occ[y]], [], []))
                    self.objective.append((w * coef, z))
        # met2 bars over met1 of another net: a pin on track k at column c covers the met1
        # edges of track k east of c.
        pins = defaultdict(list)
        for track, ids in G.pin_tracks.items():
            pins[track] = [(self.live[q].cols[0], q, self.live[q].net) for q in ids]
        for (v0, v1), pid in edges.items():
            layer, j, k = v0
            if layer != "met1" or v1[2] != k or k not in pins:
                continue
            bar = Rect("metal2", g.col_x(j), g.track_y(k) - g.bar_hh, g.col_x(j + 1),
                       g.track_y(k) + g.bar_hh)
            coef = R.cap("met2_over_met1") * overlap(bar, self.live[pid].own[0])
            for n in G.allowed[pid]:
                w = self.weight.get(n, 0)
                others = [self.occ[q] for c, q, net in pins[k] if c < j and net != n]
                if not w or not others:
                    continue
                z = m.NewBoolVar(f"bar_{n}_{pid}")
                m.Add(z >= u[n, pid] + sum(others) - 1)
                self.aux.append((z, [u[n, pid]], [], others))
                self.objective.append((w * coef, z))

    # -- a starting point ------------------------------------------------------------------
    def hint(self, nets: dict):
        """Hint every variable from a route {piece: net} (maze.py's): pieces, owners, each
        commodity's path through the net's pieces, and the objective's pair terms."""
        m = self.m
        for (n, pid), lit in self.u.items():
            m.AddHint(lit, nets.get(pid) == n)
        for pid, occ in self.occ.items():
            if len(self.G.allowed[pid]) > 1:        # else occ is the one net's literal
                m.AddHint(occ, pid in nets)
        for v, lits in self.owners.items():
            held = {nets[pid] for pid, p in self.live.items() if pid in nets and v in p.claims}
            for n, lit in lits.items():
                m.AddHint(lit, n in held)
        for n, arcs in self.arcs.items():
            on = defaultdict(list)                 # vertex -> [(arc index, other vertex)]
            for ai, (a, b, pid) in enumerate(arcs):
                if pid is None or nets.get(pid) == n:
                    on[a].append((ai, b))
                    on[b].append((ai, a))
            src = ("T", self.terms[n][0].id)
            prev = {src: None}                     # breadth-first tree from the source
            todo = deque([src])
            while todo:
                v = todo.popleft()
                for ai, w in on[v]:
                    if w not in prev:
                        prev[w] = (ai, v)
                        todo.append(w)
            for i, t in enumerate(self.terms[n][1:], start=1):
                used = {}
                v = ("T", t.id)
                while prev.get(v) is not None:
                    ai, w = prev[v]
                    used[ai] = arcs[ai][1] == v    # travelled a -> b: forward
                    v = w
                for ai in range(len(arcs)):
                    fwd, bwd = self.flow[n, i, ai]
                    m.AddHint(fwd, used.get(ai) is True)
                    m.AddHint(bwd, used.get(ai) is False)
        value = {}
        for (n, pid), lit in self.u.items():
            value[lit.Index()] = nets.get(pid) == n
        for pid, occ in self.occ.items():
            value[occ.Index()] = pid in nets
        for z, all_of, none_of, any_of in self.aux:
            m.AddHint(z, all(value[x.Index()] for x in all_of)
                      and not any(value[x.Index()] for x in none_of)
                      and (not any_of or any(value[x.Index()] for x in any_of)))

    # -- solving -------------------------------------------------------------------------
    def solve(self, dtime: float):
        s = solver(self.R, dtime)
        st = s.Solve(self.m)
        ok = st in (cp_model.OPTIMAL, cp_model.FEASIBLE)
        obj = s.ObjectiveValue() if ok else None
        bound = s.BestObjectiveBound()
        report = {"status": STATUS.get(st, str(st)), "conflicts": s.NumConflicts(),
                  "work": round(work(s), 3), "objective": obj, "bound": bound,
                  "gap": ((obj - bound) / obj if obj else 0.0) if ok else None,
                  "seconds": round(s.WallTime(), 3),
                  "model": {"pieces": len(self.live), "variables": len(self.m.Proto().variables),
                            "constraints": len(self.m.Proto().constraints)}}
        if not ok:
            return None, report
        return Solution(self.G, {pid: n for (n, pid), lit in self.u.items() if s.Value(lit)}), report


class Solution:
    """A routed slice: the net of every used piece."""

    def __init__(self, grid: Grid, nets: dict):
        self.grid, self.nets = grid, nets


def route(grid: Grid, work_limit: float):
    """Route a placed slice: the model, maze.py's route as its hint, one solve. Returns
    (Solution or None, report); the report says whether the maze route was found."""
    from .maze import Maze
    router = Router(grid)
    seed, log = Maze(router).route()
    if seed is not None:
        router.hint(seed)
    sol, report = router.solve(work_limit)
    report["hint"] = {"from": "maze route" if seed is not None else "none", "rounds": log}
    return sol, report

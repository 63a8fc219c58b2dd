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

CAP_LAYER = {"locali": "li1", "metal1": "met1", "metal2": "met2", "poly": "poly"}
STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.UNKNOWN: "UNKNOWN",
          cp_model.MODEL_INVALID: "MODEL_INVALID"}
SIDE_OFFSET = {"li1": "li1_side_offset", "met1": "met1_side_offset"}


def overlap(a: Rect, b: Rect) -> int:
    w = min(a.x1, b.x1) - max(a.x0, b.x0)
    h = min(a.y1, b.y1) - max(a.y0, b.y0)
    return w * h if w > 0 and h > 0 else 0


def solver(R, dtime: float, routing: bool = False) -> cp_model.CpSolver:
    """The table's seed and a limit of deterministic time (a count of work); one worker for a
    placement, the table's interleaved workers and batch size for a routing solve."""
    s = cp_model.CpSolver()
    s.parameters.random_seed = R.get("solver.seed")
    s.parameters.max_deterministic_time = dtime
    if routing:
        s.parameters.num_workers = R.get("solver.route_workers")
        s.parameters.interleave_search = True
        s.parameters.interleave_batch_size = R.get("solver.route_batch")
    else:
        s.parameters.num_workers = R.get("solver.workers")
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
        self.low, self.box, self.balance = {}, {}, []   # the pin rule's and the pair constraint's
        self.under = {}
        self._pieces()
        self._relations()
        self._terminals()
        self._images()
        self._pin_rule()
        self._band()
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
        if not G.image:                          # imaged slices: one bar a track (_terminals)
            for track, pins in G.pin_tracks.items():
                m.AddAtMostOne(occ[p] for p in pins)

    def _terminals(self):
        for t in self.G.terminals:
            if t.kind == "gate" or (t.kind == "pin" and not self.G.image):
                self.m.AddExactlyOne(self.occ[c] for c in t.candidates)
        self.bars = {}                  # (net, track) -> its bar's literal (imaged slices)
        if not self.G.image:
            return
        # A pin of an imaged slice: one bar a net, one net a track; a via1 only onto its bar.
        m = self.m
        by = defaultdict(list)
        for t in self.G.terminals:
            if t.kind == "pin":
                for c in t.candidates:
                    by[t.net, self.live[c].track].append(c)
        for (n, k), vias in sorted(by.items()):
            self.bars[n, k] = m.NewBoolVar(f"bar_{n}_{k}")
            for c in vias:
                m.AddImplication(self.occ[c], self.bars[n, k])
            m.AddBoolOr([self.bars[n, k].Not()] + [self.occ[c] for c in vias])
        for n in sorted({n for n, _ in by}):
            m.AddExactlyOne(v for (x, _), v in self.bars.items() if x == n)
        for k in sorted({k for _, k in by}):
            m.AddAtMostOne(v for (_, y), v in self.bars.items() if y == k)

    # -- images (image.py) ---------------------------------------------------------------
    def image_net(self, n: str) -> str:
        return self.G.image.net(n) if self.G.image else n

    def _images(self):
        """Each imaged piece carries net n exactly when its mirror carries n's image: the two
        halves are drawn alike, so their rails see the same model terms (T2)."""
        m, G, u = self.m, self.G, self.u
        if G.image is None:
            return
        for p, q in G.mirror.items():
            for n in G.allowed[p]:
                k = self.image_net(n)
                if n in G.spine_nets:
                    continue                    # a net of the spine: not imaged
                if q is None or (k, q) not in u:
                    m.Add(u[n, p] == 0)
                elif p <= q:
                    m.Add(u[n, p] == u[k, q])
        for p in G.exempt:                      # imaged nets keep out of the spine
            for n in G.allowed[p]:
                if n not in G.spine_nets:
                    m.Add(u[n, p] == 0)
        # A net and its image reach their bars at mirrored columns (a net that is its own
        # image, its own bar), so that the via1s and their met1 are images too, and the two
        # nets' met2 (bar, pads and mirrored pads) one shape.
        vias = defaultdict(list)
        for pid, p in self.live.items():
            if p.kind == "pin":
                vias[p.net, p.cols[0]].append(self.occ[pid])
        for (n, j), lits in sorted(vias.items()):
            k = self.image_net(n)
            if (k, G.NS - j) > (n, j) and n not in G.spine_nets:
                m.Add(sum(lits) == sum(vias.get((k, G.NS - j), [])))
        # the mirror of a via1's met1 pad: a pad of the image net (a net not its own image,
        # whose own via1 stands on another track), where its image wire stops
        at = defaultdict(list)
        for pid, p in self.live.items():
            if p.kind == "pin":
                at[p.net, p.ends[1]].append(self.occ[pid])
        dummy = {}
        for pid, p in self.live.items():
            if p.kind != "dummy":
                continue
            dummy[p.claims[0]] = pid
            for n in G.allowed[pid]:
                k = self.image_net(n)
                src = (at.get((k, G.mirror_vertex(p.claims[0])), [])
                       if k != n and n not in G.spine_nets else [])
                m.Add(u[n, pid] == sum(src))
        for pid, p in self.live.items():         # no via1 whose mirrored pad can't be drawn
            k = (self.image_net(p.net) if p.kind == "pin" and p.net not in G.spine_nets
                 else None)
            if k is not None and k != p.net:
                d = dummy.get(G.mirror_vertex(p.ends[1]))
                if d is None or k not in G.allowed[d]:
                    m.Add(self.occ[pid] == 0)

    def _pin_rule(self):
        """The bars of an imaged slice: each is its own mirror (grid.py), and Magic couples
        each edge to its nearest shape, so the two output rails' bars see the same terms if
        the stack of bars is symmetric about them: the pair's bars stand two tracks apart, k
        and k + 2, and for every d >= 1 track k - d holds a bar exactly when track k + 2 + d
        does; the middle track is free."""
        m, G = self.m, self.G
        if G.image is None:
            return
        pinned = {t.net for t in G.terminals if t.kind == "pin"}
        out = [(a, b) for a, b in G.cell.pairs if a in pinned and b in pinned]
        if not out:
            return
        if len(out) > 1:
            raise PlaceError(f"{G.cell.name}: the pin rule takes one pair with pins, not {out}")
        T, F = out[0]
        tracks = G.g.pin_tracks

        def on(net, track):
            return sum(v for (n, k), v in self.bars.items() if k == track and net in (None, n))
        low = {}
        for k in tracks:
            if k + 2 not in tracks:
                continue
            low[k] = m.NewBoolVar(f"pairbars_{k}")
            self.low[k] = (low[k], (T, F))
            m.Add(on(T, k) + on(F, k) == 1).OnlyEnforceIf(low[k])
            m.Add(on(T, k + 2) + on(F, k + 2) == 1).OnlyEnforceIf(low[k])
            for d in range(1, len(tracks)):
                a, b = k - d, k + 2 + d
                if a in tracks and b in tracks:
                    m.Add(on(None, a) == on(None, b)).OnlyEnforceIf(low[k])
                elif a in tracks:
                    m.Add(on(None, a) == 0).OnlyEnforceIf(low[k])
                elif b in tracks:
                    m.Add(on(None, b) == 0).OnlyEnforceIf(low[k])
        m.AddExactlyOne(low.values())

    def _band(self):
        """The crossing band (crossing.py): its pieces carry their nets, and the pin bars stand
        over both its tracks or over neither, so that both crossings lie under the same met2."""
        m, G = self.m, self.G
        for pid, n in sorted(G.band_pieces.items()):
            m.Add(self.u[n, pid] == 1)
        if G.band is None:
            return
        k, tracks = G.band.track, G.g.pin_tracks

        def on(track):
            return sum(v for (_, t), v in self.bars.items() if t == track)
        if k in tracks and k + 1 in tracks:
            m.Add(on(k) == on(k + 1))
        elif k in tracks or k + 1 in tracks:
            m.Add(on(k if k in tracks else k + 1) == 0)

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
        self.arcs, self.flow, self.terms, self.carried = {}, {}, {}, {}
        self.vias_at = defaultdict(list)        # (net, met1 vertex) -> its via1 pieces there
        for pid, p in self.live.items():
            if p.kind == "pin":
                self.vias_at[p.net, p.ends[1]].append(pid)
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
            access = ({v for t in terms for v in t.access}
                      | {v for net, v in G.band_ends if net == n})
            at = defaultdict(list)             # no dangling end
            for a, b, pid in arcs:
                if pid is not None:
                    for v in (a, b):
                        if v[0] != "T" and v not in access:
                            at[v].append(self.u[n, pid])
            for v, lits in at.items():
                # the image of a wire to the image net's via1 stops where that via1's mirror is
                stub = [self.occ[q] for q in self.vias_at.get(
                    (self.image_net(n), G.mirror_vertex(v)), ())] if (
                        G.image and n not in G.spine_nets) else []
                for i, lit in enumerate(lits):
                    m.AddBoolOr([lit.Not()] + lits[:i] + lits[i + 1:] + stub)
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
            self.carried[n] = carried
        for n in G.routed:
            for pid, fl in self.carried[n].items():
                if self.live[pid].kind not in ("edge", "mcon") or pid in G.band_pieces:
                    continue
                q = G.mirror.get(pid)
                if q is not None and n not in G.spine_nets:
                    # an imaged piece carries the net, or its image carries the image net (the
                    # image of a wire to the image net's via1 carries nothing of its own)
                    fl = fl + self.carried.get(self.image_net(n), {}).get(q, [])
                m.AddBoolOr([self.u[n, pid].Not()] + fl)

    # -- the objective ---------------------------------------------------------------------
    def _costs(self):
        """terms[n, p]: the piece's own capacitance terms for net n, by unit cap of the table
        (geometric integers: grid units^2, 200 x grid units); estimate[n, p] their sum at the
        table's values. The weighted ones go into the objective, the pair nets' into the pair
        constraint."""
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
        self.pair_nets = {n for pr in G.cell.pairs for n in pr if n in G.routed}
        self.cap_terms = defaultdict(list)      # pair net -> [(key, integer, literal)]
        self.estimate = {}
        for (n, pid), lit in self.u.items():
            p = self.live[pid]
            t = defaultdict(int)
            for r in p.own:
                layer = CAP_LAYER.get(r.layer)
                if layer is None:
                    continue
                t[f"{layer}_area"] += (r.x1 - r.x0) * (r.y1 - r.y0)
                t[f"{layer}_perim"] += 200 * self._perimeter(p, r)
                for lower, key in over.get(layer, ()):
                    t[key] += sum(overlap(r, s) for s, other in below[lower] if other != n)
            if p.kind == "pin" and not G.image:
                self._bar_terms(t, p.bar, n, below)
            self._cost(n, t, lit)
            self.estimate[n, pid] = sum(R.cap(k) * v for k, v in t.items())
        for (n, k), lit in sorted(self.bars.items()):      # an imaged slice's bars
            bar = next(p.bar for p in self.live.values() if p.kind == "pin" and p.net == n
                       and p.track == k)
            t = defaultdict(int)
            self._bar_terms(t, bar, n, below)
            self._cost(n, t, lit)
        self._pairs()
        self._balance()

    @staticmethod
    def _bar_terms(t, bar, n, below):
        t["met2_area"] += (bar.x1 - bar.x0) * (bar.y1 - bar.y0)
        t["met2_perim"] += 200 * 2 * (bar.x1 - bar.x0)
        t["met2_over_met1"] += sum(overlap(bar, s) for s, other in below["met1"] if other != n)
        t["met2_over_li1"] += sum(overlap(bar, s) for s, other in below["li1"] if other != n)

    def _cost(self, n, t, lit):
        """Terms t of net n that hold with lit: into the objective and the pair constraint."""
        w = self.weight.get(n, 0)
        if w:
            self.objective.append((w * sum(self.R.cap(k) * v for k, v in t.items()), lit))
        if n in self.pair_nets:
            self.cap_terms[n] += [(k, v, lit) for k, v in sorted(t.items()) if v]

    @staticmethod
    def _perimeter(p, r) -> int:
        """The length of r's sides that face empty space, as the estimate counts it: a wire's
        two long sides (its ends meet other wires or pads), every side of anything else."""
        w, h = r.x1 - r.x0, r.y1 - r.y0
        return 2 * max(w, h) if p.kind == "edge" else 2 * (w + h)

    def _term(self, n, key, raw, all_of, none_of=(), any_of=(), name=None):
        """A term of net n that holds when every literal of all_of, none of none_of and, if
        any_of is given, one of any_of hold (at most one of any_of can: pins of one track).
        Its literal z goes into the objective if n is weighted and into the pair constraint if
        n is a pair net. For a pair net z is exactly that condition, so that the constraint is
        never met by a term that is not drawn; elsewhere z is only bounded from below, and the
        objective keeps it down."""
        m = self.m
        w = self.weight.get(n, 0)
        if not raw or not (w or n in self.pair_nets):
            return
        z = m.NewBoolVar(name or f"c_{n}_{len(self.aux)}")
        extra = sum(any_of) if any_of else 1
        m.Add(z >= sum(all_of) - sum(none_of) + extra - len(all_of))
        if n in self.pair_nets:
            for a in all_of:
                m.AddImplication(z, a)
            for a in none_of:
                m.AddImplication(z, a.Not())
            if any_of:
                m.AddBoolOr([z.Not()] + list(any_of))
            self.cap_terms[n].append((key, raw, z))
        self.aux.append((z, list(all_of), list(none_of), list(any_of)))
        if w:
            self.objective.append((w * self.R.cap(key) * raw, z))

    def _pairs(self):
        """Capacitance between two routed pieces of two nets: sidewall of parallel wires on
        neighbouring tracks or columns, met1 over li1, met2 pin bars over met1 and li1."""
        G, R, u = self.G, self.R, self.u
        g = G.g
        edges = {p.ends: pid for pid, p in self.live.items() if p.kind == "edge"}
        pairs = []                                      # (a, b, key, integer)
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
                raw = round(Fraction(200 * 200 * (length + 2 * hw),
                                     gap - 2 * hw + R.cap(SIDE_OFFSET[layer])))
                pairs.append((a, b, f"{layer}_side", raw))
            if layer == "met1":                         # met1 over the li1 edge under it
                lo = edges.get((("li1",) + v0[1:], ("li1",) + v1[1:]))
                if lo is not None:
                    area = overlap(self.live[a].own[0], self.live[lo].own[0])
                    pairs.append((a, lo, "met1_over_li1", area))
        for a, b, key, raw in pairs:
            for x, y in ((a, b), (b, a)):
                for n in G.allowed[x]:
                    name = f"c_{n}_{x}_{y}"
                    if (n, y) in u:              # x of n beside y of another net
                        self._term(n, key, raw, [u[n, x], self.occ[y]], [u[n, y]], name=name)
                    else:
                        self._term(n, key, raw, [u[n, x], self.occ[y]], name=name)
        if G.image:
            self._bars_over()
            return
        # met2 bars over met1 and li1 of another net: a pin's bar covers the edges of its
        # track that it spans.
        pins = defaultdict(list)
        for track, ids in G.pin_tracks.items():
            pins[track] = [(self.live[q].bar, self.occ[q], self.live[q].net) for q in ids]
        for (v0, v1), pid in edges.items():
            layer, j, k = v0
            if v1[2] != k or k not in pins:
                continue
            bar = Rect("metal2", g.col_x(j), g.track_y(k) - g.bar_hh, g.col_x(j + 1),
                       g.track_y(k) + g.bar_hh)
            key = "met2_over_met1" if layer == "met1" else "met2_over_li1"
            raw = overlap(bar, self.live[pid].own[0])
            for n in G.allowed[pid]:
                others = [q for b, q, net in pins[k]
                          if net != n and b.x0 <= g.col_x(j) and b.x1 >= g.col_x(j + 1)]
                if others:
                    self._term(n, key, raw, [u[n, pid]], any_of=others)

    def _bars_over(self):
        """An imaged slice's bars over routed met1 and li1 of another net (every piece's own
        shapes under the bar's track): for the piece's net under another net's bar, and for a
        bar's net over another net's piece. Shielding of li1 by met1 between is not counted."""
        G, g, u = self.G, self.G.g, self.u
        self.under = defaultdict(dict)      # piece -> {track: its cap under that track's bar}
        for x, p in sorted(self.live.items()):
            if p.kind == "pin":
                continue
            for k in g.pin_tracks:
                y = g.track_y(k)
                bar = Rect("metal2", g.space["met2"], y - g.bar_hh, G.W, y + g.bar_hh)
                a1 = sum(overlap(bar, r) for r in p.own if r.layer == "metal1")
                a0 = sum(overlap(bar, r) for r in p.rects if r.layer == "locali")
                if not (a1 or a0):
                    continue
                self.under[x][k] = (self.R.cap("met2_over_met1") * a1
                                    + self.R.cap("met2_over_li1") * a0)
                on = {n: lit for (n, t), lit in self.bars.items() if t == k}
                for n in G.allowed[x]:
                    others = [lit for m, lit in on.items() if m != n]
                    for key, a in (("met2_over_met1", a1), ("met2_over_li1", a0)):
                        if a and others:
                            self._term(n, key, a, [u[n, x]], any_of=others)
                for n, lit in on.items():
                    for key, a in (("met2_over_met1", a1), ("met2_over_li1", a0)):
                        if a:
                            self._term(n, key, a, [lit, self.occ[x]],
                                       [u[n, x]] if (n, x) in u else [])

    def _balance(self):
        """The pair constraint (architecture section 5): for each pair (T, F) of routed nets,
        100 |C_T - C_F| <= b min(C_T, C_F) at every corner of the +-tolerance box of unit
        caps, b = bounds.solver_balance_pct, on this model's terms. C is linear in the unit
        caps, so for 100 (C_A - C_B) <= b C_B the worst corner takes each unit cap high where
        its coefficient e_k = 100 (A_k - B_k) - b B_k is positive and low elsewhere: the
        constraint is sum_k max(lo_k e_k, hi_k e_k) <= 0, exact in integers."""
        self.unit = Fraction(str(self.R.get("capacitance.unit_aF")))
        m, R = self.m, self.R
        b = Fraction(str(R.get("bounds.solver_balance_pct")))
        tol = int(R.get("bounds.proof_tolerance_pct"))
        for T, F in self.G.cell.pairs:
            if T not in self.pair_nets or F not in self.pair_nets:
                continue
            for A, B in ((T, F), (F, T)):
                e = defaultdict(list)               # key -> [(coefficient, literal)]
                for key, raw, lit in self.cap_terms[A]:
                    e[key].append((100 * b.denominator * self._centi(key, raw), lit))
                for key, raw, lit in self.cap_terms[B]:
                    e[key].append((-(100 * b.denominator + b.numerator) * self._centi(key, raw), lit))
                worst = []
                for key in sorted(e):
                    expr = sum(c * lit for c, lit in e[key] if c)
                    span = (100 + tol) * sum(abs(c) for c, _ in e[key])
                    mk = m.NewIntVar(-span, span, f"box_{A}_{key}")
                    m.Add(mk >= (100 - tol) * expr)
                    m.Add(mk >= (100 + tol) * expr)
                    worst.append(mk)
                    self.box.setdefault((A, B), []).append((mk, 100 - tol, 100 + tol, e[key]))
                m.Add(sum(worst) <= 0)
                self.balance.append((A, B))

    def _centi(self, key, raw) -> int:
        """A term at the table's unit cap in units of 0.01 aF, rounded: the pair constraint's
        coefficients (in 2.5e-7 aF they reach 1e16 and CP-SAT's presolve slows to minutes). A
        term and its image round alike, so the images still cancel exactly."""
        return round(Fraction(self.R.cap(key) * raw) * self.unit / Fraction(1, 100))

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
        value = self.values(nets)
        for (n, k), lit in self.bars.items():
            m.AddHint(lit, value[lit.Index()])
        for z, *_ in self.aux:
            m.AddHint(z, value[z.Index()])
        track = {n: self.live[q].track for q, n in nets.items() if self.live[q].kind == "pin"}
        for k, (lit, (T, F)) in self.low.items():  # the pin rule's pair of tracks
            m.AddHint(lit, {track.get(T), track.get(F)} == {k, k + 2})
        for corners in self.box.values():          # the pair constraint's worst corners
            for mk, lo, hi, terms in corners:
                e = sum(c * value[lit.Index()] for c, lit in terms)
                m.AddHint(mk, max(lo * e, hi * e))

    def values(self, nets: dict) -> dict:
        """{variable index: value} of the bars, pieces and defined terms under a route."""
        value = {}
        for (n, k), lit in self.bars.items():
            value[lit.Index()] = any(nets.get(q) == n and self.live[q].kind == "pin"
                                     and self.live[q].track == k for q in nets)
        for (n, pid), lit in self.u.items():
            value[lit.Index()] = nets.get(pid) == n
        for pid, occ in self.occ.items():
            value[occ.Index()] = pid in nets
        for z, all_of, none_of, any_of in self.aux:
            value[z.Index()] = (all(value[x.Index()] for x in all_of)
                                and not any(value[x.Index()] for x in none_of)
                                and (not any_of or any(value[x.Index()] for x in any_of)))
        return value

    def unbalanced(self, nets: dict) -> list[tuple[str, str]]:
        """The pairs (A, B) whose constraint (_balance) a route breaks: 100 (C_A - C_B) over
        b C_B at the worst corner of the box, by the model's own terms."""
        value = self.values(nets)
        out = []
        for A, B in self.balance:
            worst = 0
            for _, lo, hi, terms in self.box[A, B]:
                e = sum(c for c, lit in terms if value[lit.Index()])
                worst += max(lo * e, hi * e)
            if worst > 0:
                out.append((A, B))
        return out

    def repair(self, nets: dict, work_limit: float, groups: int):
        """A route that breaks a pair constraint, mended: each of the first `groups` groups of
        nets in turn (each net with its image, those with most under the unbalanced pair's bars
        first, then the pair itself) is routed again by CP-SAT with every other net held where
        the route has it, within work_limit; the first that holds is the new route. Returns
        (route, [what each try gave]); the route as given if it already holds or none mends it."""
        bad = self.unbalanced(nets)
        if not bad:
            return nets, []
        bars = {self.live[q].track for q, n in nets.items()
                if self.live[q].kind == "pin" and n in {x for pr in bad for x in pr}}
        weight = defaultdict(int)
        for pid, n in nets.items():
            for k, c in self.under.get(pid, {}).items():
                if k in bars:
                    weight[n] += c
        order, seen = [], set()
        pair_nets = sorted({x for pr in bad for x in pr})
        for n in sorted(weight, key=lambda n: (-weight[n], n)):
            group = tuple(sorted({n, self.image_net(n)}))
            if n not in pair_nets and group not in seen:
                seen.add(group)
                order.append(group)
        order.append(tuple(pair_nets))
        tries = []
        for group in order[:groups]:
            model = self.m.clone()
            for (n, pid), lit in self.u.items():
                if n not in group and nets.get(pid) not in group:
                    model.Add(model.get_bool_var_from_proto_index(lit.Index()) == int(nets.get(pid) == n))
            s = solver(self.R, work_limit, routing=True)
            st = s.Solve(model)
            tries.append({"nets": list(group), "status": STATUS.get(st, str(st)),
                          "work": round(work(s), 3)})
            if st in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                return {pid: n for (n, pid), lit in self.u.items()
                        if s.Value(model.get_bool_var_from_proto_index(lit.Index()))}, tries
        return nets, tries

    # -- solving -------------------------------------------------------------------------
    def solve(self, dtime: float):
        s = solver(self.R, dtime, routing=True)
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


def route(grid: Grid, work_limit: float, pins: dict | None = None):
    """Route a placed slice: the model, maze.py's route as its hint, one solve. Returns
    (Solution or None, report); the report says whether the maze route was found.

    An imaged slice's maze takes the pin plan given (pins, as the search recorded it), else
    each of the first solver.pin_plans plans in turn until one routes. A maze route that
    breaks a pair constraint is mended first (Router.repair), since CP-SAT's search seldom
    finds a first solution of its own on the larger slices."""
    from .maze import ImageMaze, Maze
    R = grid.R
    router = Router(grid)
    plan = None
    if grid.image:
        first = ImageMaze(router, pins)
        plans = [first.plan] if pins else first.pin_plans(R.get("solver.pin_plans"))
        seed, log = None, ["no pin plan holds"]
        for plan in plans:
            seed, log = (first if plan == first.plan else ImageMaze(router, plan)).route()
            if seed is not None:
                break
    else:
        seed, log = Maze(router).route()
    repairs = []
    if seed is not None:
        seed, repairs = router.repair(seed, R.get("solver.repair_work"), R.get("solver.repair_groups"))
        router.hint(seed)
    sol, report = router.solve(work_limit)
    report["hint"] = {"from": "maze route" if seed is not None else "none", "rounds": log,
                      "pins": plan, "repairs": repairs}
    return sol, report

"""A first route for CP-SAT to start from (route.py's hint), on the same pieces and relations.

Negotiated congestion (PathFinder): in each round every net is ripped up and routed again as a
tree of shortest paths (Dijkstra) from its source terminal to the nearest terminal not yet
reached, then from the whole tree to the next. Nets may overlap while they negotiate: a piece
costs the router's capacitance estimate for the net plus a fixed step, plus its history, times
one plus the present penalty for each conflict it would make with the other nets (a piece or
vertex they hold, a touch or near relation with their pieces, a never relation, their pin on
the track). After each round the pieces still in conflict gain history and the present penalty
grows, until a round ends with no conflict. A found path is checked against itself (never
relations, fills of near pieces of one net): the piece that breaks one is banned for the net in
that round and the path sought again. When every way is banned, a terminal's pad or pin banned
for a clash with a wire of its own path comes back and that wire is banned instead, and then
the search looks a few pieces back before each step. On an imaged slice, an image net that can't
reach the via1s the first net's route gave it leaves the pair out of the round, at a cost.

Deterministic: nets in a fixed order, ties broken by vertex and piece ids. The result is
checked against every relation (check()) before it is used; it is only a starting point:
CP-SAT's model (route.py) decides what is drawn.
"""

from __future__ import annotations

import heapq
import itertools
from collections import Counter, defaultdict

STEP = 10_000_000          # the fixed cost of a piece (2.5 aF), so that fewer pieces win ties
HISTORY = 100_000_000      # what a round of conflict adds to a piece's cost (25 aF)
ROUNDS = 240               # rounds of negotiation before giving up (a count, not seconds).
                           # 60 until er_xornor_sabl_x1 kept licon.2: its floorplan then
                           # routed in 161 (make search of 2026-12-21; layout notes,
                           # "SABL F X1 as images")
BANS = 60                  # pieces a net may lose to its own paths' conflicts in a round


class Maze:
    def __init__(self, router):
        self.rt, self.G = router, router.G
        G = self.G
        self.same, self.never = defaultdict(set), defaultdict(set)
        self.fill = defaultdict(list)
        for a, b in G.same:
            self.same[a].add(b)
            self.same[b].add(a)
        for a, b in G.never:
            self.never[a].add(b)
            self.never[b].add(a)
        for a, b, covers in G.fill:
            self.fill[a].append((b, covers))
            self.fill[b].append((a, covers))
        self.frame_fill = defaultdict(list)    # piece -> the fills it needs beside fixed shapes
        for p, covers in G.frame_fill:
            self.frame_fill[p].append(covers)
        self.adj = defaultdict(list)           # grid vertex -> [(piece, other vertex)]
        for pid in sorted(router.live):
            p = router.live[pid]
            if p.kind in ("edge", "mcon"):
                a, b = p.ends
                self.adj[a].append((pid, b))
                self.adj[b].append((pid, a))
        self.nets_of = {pid: set(ns) for pid, ns in G.allowed.items()}

    # -- the state of a round ------------------------------------------------------------
    def _reset(self):
        self.holds = defaultdict(Counter)      # piece -> nets using it (counts)
        self.owner = defaultdict(Counter)      # vertex -> nets holding it (counts)
        self.tracks = defaultdict(Counter)     # pin track -> nets with a pin there
        self.route_of = {}                     # net -> [pieces]

    def _add(self, n, pid, sign):
        p = self.G.pieces[pid]
        self.holds[pid][n] += sign
        for v in p.claims:
            self.owner[v][n] += sign
        if p.kind == "pin":
            self.tracks[p.track][n] += sign

    def conflicts(self, n, pid) -> int:
        """How many conflicts piece pid would make with the other nets' pieces."""
        p = self.G.pieces[pid]
        c = self._others(pid, n)
        for v in p.claims:
            c += sum(k for m, k in self.owner[v].items() if m != n and k > 0)
        for q in self.same[pid]:
            c += self._others(q, n)
        for q in self.never[pid]:
            c += self._others(q, n)
        if p.kind == "pin":
            c += sum(k for m, k in self.tracks[p.track].items() if m != n and k > 0)
        return c

    def _others(self, pid, n) -> int:
        return sum(1 for m, k in self.holds[pid].items() if m != n and k > 0)

    def cost(self, n, pid):
        if self.holds[pid][n] > 0:          # already the net's: free to reuse
            return 1
        base = self.rt.estimate[n, pid] + STEP + self.hist[pid]
        return base * (1 + self.pres * self.conflicts(n, pid))

    def own_ok(self, n, pid, mine: set) -> bool:
        """pid with the rest of the net's own path: no never relation, every near piece of the
        net beside it filled, a fill beside a fixed shape."""
        for q in self.never[pid]:
            if q in mine:
                return False
        for q, covers in self.fill[pid]:
            if q in mine and not any(c in mine for c in covers):
                return False
        return all(any(c in mine for c in covers) for covers in self.frame_fill.get(pid, ()))

    def culprits(self, pid, mine: set) -> list:
        """The pieces of mine that pid breaks a relation with: never both, or near with no
        fill of mine between."""
        out = [q for q in sorted(self.never[pid]) if q in mine]
        out += [q for q, covers in self.fill[pid]
                if q in mine and not any(c in mine for c in covers)]
        return out

    # -- one net -------------------------------------------------------------------------
    bar_joins = False       # an imaged slice's bar joins its net's via1s (ImageMaze)
    kept = frozenset()      # pieces banned only after every other piece of a path (ImageMaze)

    def satisfied(self, n, t) -> bool:
        """A terminal that the net's pieces already reach (ImageMaze: through an image)."""
        return False

    def may(self, n, pid) -> bool:
        return n in self.nets_of.get(pid, ())

    def _net(self, n, terms):
        """Route net n; False if some terminal can't be reached at all."""
        banned, instead, careful = set(), {}, False
        rest = list(terms)
        first = rest.pop(0)
        tree = set(first.access) if first.kind == "contact" else None
        mine, joined = [], []
        while rest:
            for t in [t for t in rest if self.satisfied(n, t)]:
                rest.remove(t)
            if not rest:
                break
            targets = defaultdict(list)
            for t in rest:
                if t.kind == "contact":
                    for v in t.access:
                        targets[v].append((None, ("T", t.id)))
                else:
                    for pid in t.candidates:
                        targets[self.G.pieces[pid].ends[1]].append((pid, ("T", t.id)))
            if tree is not None:
                sources = {v: (0, None) for v in tree}
                for pid in joined:         # a bar reached: on from any via1 onto it
                    if pid not in banned and self.may(n, pid):
                        v, c = self.G.pieces[pid].ends[1], self.cost(n, pid)
                        if v not in sources or c < sources[v][0]:
                            sources[v] = (c, pid)
            else:                          # a gate or pin first: start on any of its positions
                sources = {}
                held = [c for c in first.candidates if self.holds[c][n] > 0]
                for pid in held or first.candidates:     # a position it holds already
                    if pid not in banned:
                        v, c = self.G.pieces[pid].ends[1], self.cost(n, pid)
                        if c < sources.get(v, (float("inf"),))[0]:
                            sources[v] = (c, pid)
            found = self._search(n, sources, targets, banned, careful)
            if found is None:
                # every way is banned: a pad or pin banned for clashing with a wire of its own
                # path comes back, and that wire is banned instead; after that, the search
                # looks back along its path at each step
                back = [q for q in instead if q in banned]
                if not back and careful:
                    return False
                for q in back:
                    banned.discard(q)
                    banned |= set(instead.pop(q))
                careful = careful or not back
                continue
            pieces, goal = found
            pieces += self._fills(n, pieces, set(mine) | set(pieces), banned)
            whole = set(mine) | set(pieces)
            # a position the image rule fixed (ImageMaze._image_terms) is banned last: with it
            # gone, its terminal has no way at all
            order = sorted(pieces, key=lambda pid: pid in self.kept)
            bad = next((pid for pid in order if not self.own_ok(n, pid, whole - {pid})), None)
            if bad is not None and self.G.pieces[bad].term is not None:
                wire = [q for q in self.culprits(bad, whole - {bad})
                        if q in pieces and self.G.pieces[q].term is None]
                if wire:
                    instead[bad] = wire
            if bad is not None:          # the path breaks a relation with the net itself
                banned.add(bad)
                if len(banned) > BANS:
                    return False
                continue
            for pid in pieces:
                self._add(n, pid, +1)
            mine += pieces
            reached = next(t for t in rest if ("T", t.id) == goal)
            rest.remove(reached)
            if reached.kind == "pin" and self.bar_joins:
                joined = list(reached.candidates)
            tree = (tree or set()) | {v for pid in pieces for v in self.G.pieces[pid].ends
                                      if v[0] != "T"} | set(reached.access)
        self.route_of[n] = mine
        return True

    def _fills(self, n, pieces, whole, banned) -> list:
        """Pieces that fill the gaps the path leaves beside itself or a fixed shape of the net
        (a notch): for each gap, the first filling wire or cut the net may take between
        vertices it already has (never a pad or a pin, which would give a terminal a second
        position, and nothing that would leave an end loose)."""
        add = []
        ends = {v for q in whole for v in self.G.pieces[q].ends if v[0] != "T"}
        for pid in pieces:
            needs = [cv for q, cv in self.fill[pid] if q in whole] + self.frame_fill.get(pid, [])
            for covers in needs:
                if any(c in whole for c in covers):
                    continue
                c = next((c for c in covers if c not in banned and self.may(n, c)
                          and self.G.pieces[c].term is None and not self.never[c] & whole
                          and all(v in ends for v in self.G.pieces[c].ends)), None)
                if c is not None:
                    add.append(c)
                    whole.add(c)
        return add

    def _search(self, n, sources, targets, banned, careful=False):
        """Dijkstra from the sources {vertex: (cost, first piece or None)} to the nearest
        target (targets: {vertex: [(candidate piece or None for a contact strip, terminal
        vertex)]}): (pieces, terminal vertex reached) or None. Careful: no step into a piece
        that can never stand with one of the last pieces taken (_last)."""
        dist, prev, heap = {}, {}, []
        for v, (c, pid) in sorted(sources.items()):
            dist[v] = c
            prev[v] = (pid, None)
            heapq.heappush(heap, (c, v))
        while heap:
            d, v = heapq.heappop(heap)
            if d > dist[v]:
                continue
            if v[0] == "T":
                goal, pieces = v, []
                while v is not None:
                    pid, v = prev[v]
                    if pid is not None:
                        pieces.append(pid)
                return pieces, goal
            back = self._last(prev, v) if careful else set()
            for pid, w in targets.get(v, []) + self.adj[v]:
                if pid is not None and (pid in banned or not self.may(n, pid)
                                        or back & self.never[pid]):
                    continue
                nd = d + (0 if pid is None else self.cost(n, pid))
                if nd < dist.get(w, float("inf")):
                    dist[w] = nd
                    prev[w] = (pid, v)
                    heapq.heappush(heap, (nd, w))
        return None

    @staticmethod
    def _last(prev, v, count=3) -> set:
        """The last pieces of the path that reached v: a step into a piece that can never
        stand with one of them (a via1 on or beside the mcon just taken) is not made."""
        out = set()
        while v is not None and len(out) < count:
            pid, v = prev[v]
            if pid is not None:
                out.add(pid)
        return out

    # -- every net -----------------------------------------------------------------------
    def route(self):
        """({piece: net} with no conflict, or None; a line a round of what it left)."""
        G = self.G
        nets = sorted(G.routed, key=lambda n: (-self.rt.weight.get(n, 0),
                                               -len(self.rt.terms[n]), n))
        self._reset()
        self.hist = defaultdict(int)
        self.pres = 0.5
        log = []
        for rnd in range(ROUNDS):
            for n in nets:
                for pid in self.route_of.pop(n, []):
                    self._add(n, pid, -1)
                if not self._net(n, self.rt.terms[n]):
                    log.append(f"round {rnd}: no way for {n} at all")
                    return None, log
            bad = [pid for n in nets for pid in self.route_of[n] if self.conflicts(n, pid)]
            log.append(f"round {rnd}: {len(bad)} pieces in conflict")
            if not bad:
                used = {pid: n for n in nets for pid in self.route_of[n]}
                problems = check(G, used)
                if problems:
                    log.append("checked: " + "; ".join(problems[:5]))
                    return None, log
                return used, log
            for pid in bad:
                self.hist[pid] += HISTORY
            self.pres *= 1.5
        return None, log


def check(G, used: dict) -> list[str]:
    """Every relation a route {piece: net} breaks (empty: none)."""
    out = []
    owner = {}
    for pid, n in used.items():
        if n not in G.allowed.get(pid, ()):
            out.append(f"piece {pid} may not carry {n}")
        for v in G.pieces[pid].claims:
            if owner.setdefault(v, n) != n:
                out.append(f"vertex {v}: {owner[v]} and {n}")
    for a, b in G.same:
        if a in used and b in used and used[a] != used[b]:
            out.append(f"pieces {a} and {b}: {used[a]} and {used[b]} touch or near")
    for a, b in G.never:
        if a in used and b in used:
            out.append(f"pieces {a} and {b}: never both")
    for a, b, covers in G.fill:
        if a in used and b in used and not any(c in used for c in covers):
            out.append(f"pieces {a} and {b}: no fill between them")
    for p, covers in G.frame_fill:
        if p in used and not any(c in used for c in covers):
            out.append(f"piece {p}: no fill beside the fixed shape")
    # no dangling end (route.py): off a contact strip, a vertex of a net's piece has another
    # piece of the net, or (imaged slices) is the mirror of the image net's via1
    access = {(t.net, v) for t in G.terminals for v in t.access} | G.band_ends
    deg = defaultdict(int)
    for pid, n in used.items():
        for v in G.pieces[pid].ends:
            if v[0] != "T":
                deg[n, v] += 1
    vias = {(n, G.pieces[pid].ends[1]) for pid, n in used.items() if G.pieces[pid].kind == "pin"}
    for (n, v), c in sorted(deg.items()):
        if c == 1 and (n, v) not in access and not (
                G.image and n not in G.spine_nets
                and (G.image.net(n), G.mirror_vertex(v)) in vias):
            out.append(f"net {n}: a dangling end at {v}")
    for track, pins in G.pin_tracks.items():
        if not G.image and sum(1 for p in pins if p in used) > 1:
            out.append(f"track {track}: two pins")
    for t in G.terminals:
        on = [c for c in t.candidates if c in used]
        if t.kind == "pin" and G.image:         # via1s onto one bar
            if not on or len({G.pieces[c].track for c in on}) != 1:
                out.append(f"pin of {t.net}: not one bar")
        elif t.kind != "contact" and len(on) != 1:
            out.append(f"{t.kind} of {t.net} ({t.where}): not one position")
    if G.image:
        bars = defaultdict(set)
        for pid, n in used.items():
            if G.pieces[pid].kind == "pin":
                bars[G.pieces[pid].track].add(n)
        out += [f"track {k}: bars of {sorted(ns)}" for k, ns in sorted(bars.items()) if len(ns) > 1]
    return out


class ImageMaze(Maze):
    """Negotiated congestion on an imaged slice (image.py): a piece taken for net n takes its
    mirror for n's image as well, so every round's route is its own image outside the spine.

    A net and its image are routed as one: the first net over its terminals, which gives the
    image net the mirror of its route; then the image net over its own, reusing what it holds
    for free, which joins its pin and whatever the spine parts. A piece whose mirror the image
    net may not use, or that meets its own mirror (on the axis) for a net that is not its own
    image, is never taken. Pins follow the router's pin rule (route.py, Router._pin_rule),
    settled here in advance (plan, or the first of pin_plans()): the output pair on tracks k
    and k + 2, the other bars on tracks symmetric about k + 1.

    Where a band crosses the axis (crossing.py), a wire or mcon from outside the band that
    meets one of its vertices on the band's layer is never taken for the pair: its mirror lands
    on the other crossing's track, where the image net's band is not."""

    def __init__(self, router, plan=None):
        super().__init__(router)
        G = self.G
        self.img = router.image_net
        self.recording, self.bar_joins = None, True
        self.via_at = {(p.net, p.cols[0], p.track): p.id for p in G.live() if p.kind == "pin"}
        self.plan = dict(plan) if plan is not None else self._pin_plan()
        self.bar_net = {k: n for n, k in self.plan.items()}
        self.dummy_at = {p.claims[0]: p.id for p in G.live() if p.kind == "dummy"}
        self.banned_for = defaultdict(set)
        for pid, nets in G.allowed.items():
            p = G.pieces[pid]
            if p.kind == "pin" or pid in G.band_pieces:
                continue
            if pid in G.exempt:             # the spine: its own nets' only
                self.banned_for.update({n: self.banned_for[n] | {pid} for n in nets
                                        if n not in G.spine_nets})
                continue
            q = G.mirror.get(pid)
            for n in nets:
                if n in G.spine_nets:
                    continue
                k = self.img(n)
                if q is None or (k, q) not in router.u:
                    self.banned_for[n].add(pid)
                elif k != n and (q == pid or set(p.claims) & set(G.pieces[q].claims)
                                 or q in self.same[pid] or q in self.never[pid]):
                    self.banned_for[n].add(pid)
                elif k == n and q in self.never[pid]:
                    self.banned_for[n].add(pid)
        if G.band is not None:
            layer = G.band.layer
            crossing_at = {v for pid in G.band_pieces for v in G.pieces[pid].ends
                           if G.pieces[pid].kind == "edge" and v[0] == layer}
            pair = set(G.band_pieces.values())
            for pid in G.allowed:
                p = G.pieces[pid]
                if (pid not in G.band_pieces and p.kind in ("edge", "mcon")
                        and set(p.ends) & crossing_at):
                    for n in pair:
                        self.banned_for[n].add(pid)

    def _under_pair_bar(self, n, pid) -> int:
        """What a piece of net n under an output rail's planned bar adds to that rail, at
        the rail's weight: the rails' bars stand on different tracks, and what other nets
        lay under them is the one part of their capacitance the images don't match."""
        extra = 0
        for k, c in self.rt.under.get(pid, {}).items():
            m = self.bar_net.get(k)
            if m is not None and m != n and m in self.rt.pair_nets:
                extra += c * self.rt.weight.get(m, 100)
        return extra

    def _pin_plan(self) -> dict:
        """{net: its bar's track}: the output pair on k and k + 2, image pairs of nets, then
        the other nets two by two, on k - d and k + 2 + d, an odd one out on k + 1; k as near
        the middle of the pin tracks as the stack allows (Router._pin_rule)."""
        G, tracks = self.G, self.G.g.pin_tracks
        pinned = sorted({t.net for t in G.terminals if t.kind == "pin"})
        out = [(a, b) for a, b in G.cell.pairs if a in pinned and b in pinned]
        if not out:
            return dict(zip(pinned, tracks[::2] + tracks[1::2]))
        T, F = out[0]
        rest = [n for n in pinned if n not in (T, F)]
        order = []
        for a in rest:
            if a not in {x for pr in order for x in pr} and a != self.img(a) and self.img(a) in rest:
                order.append((a, self.img(a)))
        left = [a for a in rest if a not in {x for pr in order for x in pr}]
        middle = left.pop() if len(left) % 2 else None
        order += [(left[i], left[i + 1]) for i in range(0, len(left), 2)]
        ks = [k for k in tracks if k - len(order) in tracks and k + 2 + len(order) in tracks]

        def plan_at(k, order=order):
            plan = {T: k, F: k + 2}
            if middle is not None:
                plan[middle] = k + 1
            for d, (a, b) in enumerate(order, start=1):
                plan[a], plan[b] = k - d, k + 2 + d
            return plan
        ks.sort(key=lambda k: (abs(2 * k + 2 - tracks[0] - tracks[-1]), k))
        if G.band is None:
            return plan_at(ks[0]) if ks else {}      # no room: the maze finds no route
        # With a crossing band: bars over both of its tracks or over neither, and each net on
        # a track of the band's zone with a via1 column outside it (and its image's, mirrored,
        # inside its window): the pairs' order and sides are tried, nearest the middle first.
        band = G.band.track
        for k in ks:
            for perm in itertools.permutations(order):
                for sides in itertools.product((False, True), repeat=len(perm)):
                    plan = plan_at(k, [(b, a) if swap else (a, b) for (a, b), swap in zip(perm, sides)])
                    if (band in plan.values()) == (band + 1 in plan.values()) and self._vias_fit(plan):
                        return plan
        return {}

    def pin_plans(self, count: int) -> list[dict]:
        """Up to count plans that hold under the pin rule and the band, this maze's own
        (_pin_plan) first, then the cheapest by the distance from each bar's track to the pad
        tracks of its net's gates, counted for the net's own track and for its image's: under
        the map a net reaches both, its own by a via1 and its image's by the mirrored met1 pad.
        An image pair's bars stand at least two tracks apart, since a via1's pad and the pad
        at the mirror of its image's are of one net and one column, and a pad on the
        neighbouring track leaves a notch no wire fills."""
        G, tracks = self.G, self.G.g.pin_tracks
        out = [self.plan] if self.plan else []
        pinned = sorted({t.net for t in G.terminals if t.kind == "pin"})
        pairs = [(a, b) for a, b in G.cell.pairs if a in pinned and b in pinned]
        if not pairs:
            return out[:count]
        T, F = pairs[0]
        home = defaultdict(set)             # a net's gates' pad tracks; none for an output
        for t in G.terminals:
            if t.kind == "gate":
                home[t.net] |= {G.pieces[c].ends[1][2] for c in t.candidates}
        rest = [n for n in pinned if n not in (T, F)]
        single = [n for n in rest if self.img(n) == n or self.img(n) not in rest]
        middle = (single or rest)[-1] if len(rest) % 2 else None
        rest = [n for n in rest if n != middle]

        def far(n, k):
            return min((abs(k - h) for h in home[n]), default=0)
        found = []
        for k in tracks:
            slots = [(k - d, k + 2 + d) for d in range(1, len(tracks))
                     if k - d in tracks and k + 2 + d in tracks]
            if k + 2 not in tracks or len(slots) < len(rest) // 2:
                continue
            for chosen in itertools.combinations(slots, len(rest) // 2):
                free = sorted(t for slot in chosen for t in slot)
                taken = set(free) | {k, k + 2} | ({k + 1} if middle else set())
                if G.band is not None and (G.band.track in taken) != (G.band.track + 1 in taken):
                    continue
                for order in itertools.permutations(rest):
                    plan = dict(zip(order, free))
                    if any(abs(plan[n] - plan[self.img(n)]) < 2 for n in rest if self.img(n) != n):
                        continue
                    cost = sum(far(n, plan[n]) + far(n, plan[self.img(n)]) for n in rest)
                    plan.update({T: k, F: k + 2})
                    if middle:
                        plan[middle] = k + 1
                    found.append((cost, abs(2 * k + 2 - tracks[0] - tracks[-1]),
                                  tuple(sorted(plan.items())), plan))
        found.sort(key=lambda x: x[:3])
        for _, _, _, plan in found:
            if len(out) >= count:
                break
            if plan not in out and self._vias_fit(plan):
                out.append(plan)
        return out[:count]

    def _vias_fit(self, plan) -> bool:
        """Every net of the plan has a live via1 on its bar's track, within its window, whose
        image (the image net's via1 on its own planned track, mirrored) is live too."""
        G, vias = self.G, self.via_at
        for n, k in plan.items():
            lo, hi = G.window.get(n, (0, G.NS))
            m = self.img(n)
            if not any((n, j, k) in vias and (m == n or (m, G.NS - j, plan.get(m)) in vias)
                       for j in range(lo, hi + 1)):
                return False
        return True

    def satisfied(self, n, t) -> bool:
        """A terminal the net's pieces reach, its image's included. A net that is its own image
        and has no bar (SABL's footer node w) counts only what joins its first terminal: the
        mirror of a path in one half reaches the other half's terminals without joining them."""
        if self.img(n) == n and not any(u.kind == "pin" for u in self.rt.terms[n]):
            joined = self._joined(n)
            if t.kind == "contact":
                return any(v in joined for v in t.access)
            return t.kind == "gate" and any(self.holds[c][n] > 0
                                            and self.G.pieces[c].ends[1] in joined
                                            for c in t.candidates)
        if t.kind == "contact":
            return any(self.holds[pid][n] > 0 and v in self.G.pieces[pid].ends
                       for v in t.access for pid, _ in self.adj[v])
        return t.kind == "gate" and any(self.holds[c][n] > 0 for c in t.candidates)

    def _joined(self, n) -> set:
        """The grid vertices that the net's pieces join to its first terminal."""
        first = self.rt.terms[n][0]
        strips = [set(t.access) for t in self.rt.terms[n] if t.kind == "contact"]
        todo = list(first.access) if first.kind == "contact" else [
            self.G.pieces[c].ends[1] for c in first.candidates if self.holds[c][n] > 0]
        seen = set(todo)
        while todo:
            v = todo.pop()
            step = [w for pid, w in self.adj[v] if self.holds[pid][n] > 0]
            step += [w for strip in strips if v in strip for w in strip]   # a contact's strip
            for w in step:
                if w not in seen:
                    seen.add(w)
                    todo.append(w)
        return seen

    def _fills(self, n, pieces, whole, banned) -> list:
        """As for any slice, counting what the net holds and, for a net that is its own image,
        the path's images as filled already."""
        more = {q for q, h in self.holds.items() if h[n] > 0}
        if self.img(n) == n:
            more |= {im[1] for q in whole for im in [self._image_of(n, q)] if im}
        return super()._fills(n, pieces, set(whole) | more, banned)

    def own_ok(self, n, pid, mine: set) -> bool:
        """As for any slice, with the net's pieces so far (images included); and the piece's
        image, with the image net's pieces so far and the images of the path."""
        k = self.img(n)
        path = set(mine) | {pid}
        images = {im[1] for q in path for im in [self._image_of(n, q)] if im}
        held = {q for q, h in self.holds.items() if h[n] > 0}
        im = self._image_of(n, pid)
        if k == n:
            ext = held | path | images
            for q in (pid, im[1] if im else None):      # one pad a gate, images counted
                if q is not None and self.G.pieces[q].kind == "pad" and sum(
                        1 for c in ext | {q} if self.G.pieces[c].term == self.G.pieces[q].term) > 1:
                    return False
            return (super().own_ok(n, pid, ext - {pid})
                    and (not im or super().own_ok(n, im[1], ext - {im[1]})))
        if not super().own_ok(n, pid, (held | path) - {pid}):
            return False
        if not im:
            return True
        ext = {q for q, h in self.holds.items() if h[k] > 0} | images
        return super().own_ok(k, im[1], ext - {im[1]})

    def _dangling(self, n) -> list:
        """Vertices where a piece of n ends with nothing of n beyond it (off its contacts)."""
        access = ({v for t in self.rt.terms[n] for v in t.access}
                  | {v for m, v in self.G.band_ends if m == n})
        deg = Counter()
        for pid, held in self.holds.items():
            if held[n] > 0:
                for v in self.G.pieces[pid].ends:
                    if v[0] != "T":
                        deg[v] += 1
        k = self.img(n)
        vias = {self.G.pieces[q].ends[1] for q, h in self.holds.items()
                if h[k] > 0 and self.G.pieces[q].kind == "pin"} if n not in self.G.spine_nets else set()
        return sorted(v for v, c in deg.items() if c == 1 and v not in access
                      and self.G.mirror_vertex(v) not in vias)   # an image's stub may stop

    def _close(self, nets):
        """Join each via1 that the image rule gave a net, and that its own route left loose,
        to the rest of the net. Any other loose end is left: the check names it."""
        for n in dict.fromkeys(nets):
            for v in self._dangling(n):
                if not any(self.holds[q][n] > 0 for q in self.vias_on(v)):
                    continue
                stub = {pid for pid, held in self.holds.items() if held[n] > 0
                        and v in self.G.pieces[pid].ends}
                tree = {w for pid, held in self.holds.items() if held[n] > 0 and pid not in stub
                        for w in self.G.pieces[pid].ends if w[0] != "T"}
                targets = {w: [(None, ("T", "tree", w))] for w in tree}
                banned = set(stub)
                for _ in range(BANS):
                    found = self._search(n, {v: (0, None)}, targets, banned)
                    if found is None:
                        break
                    path = set(found[0])
                    bad = next((q for q in found[0] if not self.own_ok(n, q, path - {q})), None)
                    if bad is None:
                        for pid in found[0]:
                            self._add(n, pid, +1)
                        break
                    banned.add(bad)

    def vias_on(self, v):
        return [q for (net, j, k), q in self.via_at.items() if ("met1", j, k) == v]

    def may(self, n, pid) -> bool:
        if not super().may(n, pid) or pid in self.banned_for[n]:
            return False
        p = self.G.pieces[pid]
        if p.kind != "pin":
            return True
        im = self._image_of(n, pid)
        return (p.track == self.plan.get(n) and im is not False
                and all(d is not None and k in self.nets_of.get(d, ())
                        for k, d in self._dummies(n, pid, im)))

    def _image_of(self, n, pid):
        """(image net, mirror piece) that piece pid of net n brings, None if none, False if it
        needs one that doesn't exist. A via1 brings the image net's via1 at the mirrored
        column, on that net's bar (Router._images)."""
        p, k = self.G.pieces[pid], self.img(n)
        if n in self.G.spine_nets or p.kind == "dummy":
            return None                     # a net of the spine is not imaged
        if p.kind == "pin":
            if k == n and 2 * p.cols[0] == self.G.NS:
                return None                 # on the axis: its own mirror
            q = self.via_at.get((k, self.G.NS - p.cols[0], self.plan.get(k)))
            return (k, q) if q is not None else False
        if pid in self.G.exempt:
            return None
        q = self.G.mirror.get(pid)
        if q is None or (q == pid and k == n):
            return None
        return k, q

    def _dummies(self, n, pid, im):
        """The mirrored met1 pads a via1 and its image bring (Router._images)."""
        out = []
        for net, q in ((n, pid),) + ((im,) if im else ()):
            k = self.img(net)
            if k != net and net not in self.G.spine_nets:
                out.append((k, self.dummy_at.get(self.G.mirror_vertex(self.G.pieces[q].ends[1]))))
        return out

    def _add(self, n, pid, sign):
        if sign > 0 and self.recording is not None:
            self.recording.append((n, pid))
        super()._add(n, pid, sign)
        im = self._image_of(n, pid)
        if im:
            super()._add(im[0], im[1], sign)
        if self.G.pieces[pid].kind == "pin":
            for k, d in self._dummies(n, pid, im):
                super()._add(k, d, sign)

    def cost(self, n, pid):
        c = super().cost(n, pid) + self._under_pair_bar(n, pid)
        im = self._image_of(n, pid)
        return c + (super().cost(*im) if im and (im[0], im[1]) in self.rt.estimate
                    else 0)

    def _image_terms(self, k):
        """k's terminals, its pin held to the via1s the first net's route gave it."""
        from .grid import Terminal
        out = []
        for t in self.rt.terms[k]:
            if t.kind == "pin":
                held = [c for c in t.candidates if self.holds[c][k] > 0]
                t = Terminal(t.id, k, "pin", t.where, candidates=held or list(t.candidates))
                self.kept = frozenset(held)
            out.append(t)
        return out

    def route(self):
        G = self.G
        nets = sorted(G.routed, key=lambda n: (-self.rt.weight.get(n, 0),
                                               -len(self.rt.terms[n]), n))
        groups, seen = [], set()
        for n in nets:
            if n not in seen:
                seen |= {n, self.img(n)}
                groups.append((n, self.img(n)))
        self._reset()
        for pid, n in sorted(G.band_pieces.items()):    # the crossing band: held throughout
            Maze._add(self, n, pid, +1)
        self.hist = defaultdict(int)
        self.pres = 0.5
        log, adds = [], {}
        for rnd in range(ROUNDS):
            stuck = []
            for grp in groups:
                for net, pid in reversed(adds.pop(grp, [])):
                    self._add(net, pid, -1)
                self.recording, self.kept = [], frozenset()
                n, k = grp
                if not self._net(n, list(self.rt.terms[n])):
                    log.append(f"round {rnd}: no way for {n} at all")
                    return None, log
                ok = k == n or self._net(k, self._image_terms(k))
                if ok:
                    self._close(grp)
                adds[grp], self.recording = self.recording, None
                if not ok:
                    # the image net can't reach the via1s the first net's route gave it: the
                    # pair is left out of this round, and what it took costs more in the next
                    stuck.append(k)
                    for net, pid in reversed(adds.pop(grp)):
                        self._add(net, pid, -1)
                        self.hist[pid] += HISTORY
            if stuck:
                log.append(f"round {rnd}: no way for {' '.join(stuck)} on its image's via1s")
                self.pres *= 1.5
                continue
            used, bad = {}, set()
            for pid, held in self.holds.items():
                ns = sorted(m for m, c in held.items() if c > 0)
                if len(ns) > 1:
                    bad.add(pid)
                if ns:
                    used[pid] = ns[0]
            bad |= {pid for pid, n in used.items() if self.conflicts(n, pid)}
            log.append(f"round {rnd}: {len(bad)} pieces in conflict")
            if not bad:
                problems = check(G, used) + self.image_problems(used)
                if problems:
                    log.append("checked: " + "; ".join(problems[:5]))
                    return None, log
                return used, log
            for pid in sorted(bad):
                self.hist[pid] += HISTORY
            self.pres *= 1.5
        return None, log

    def image_problems(self, used: dict) -> list[str]:
        out = []
        for pid, n in sorted(used.items()):
            im = self._image_of(n, pid)
            if im is False:
                out.append(f"piece {pid} of {n}: its image has no place")
            elif im and used.get(im[1]) != im[0]:
                out.append(f"piece {pid} of {n}: its mirror {im[1]} is not {im[0]}'s")
            if (im is None and pid in self.G.mirror and self.G.mirror[pid] is None
                    and n not in self.G.spine_nets):
                out.append(f"piece {pid} of {n} has no mirror")
        return out

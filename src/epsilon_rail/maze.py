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
that round and the path sought again.

Deterministic: nets in a fixed order, ties broken by vertex and piece ids. The result is
checked against every relation (check()) before it is used; it is only a starting point:
CP-SAT's model (route.py) decides what is drawn.
"""

from __future__ import annotations

import heapq
from collections import Counter, defaultdict

STEP = 10_000_000          # the fixed cost of a piece (2.5 aF), so that fewer pieces win ties
HISTORY = 100_000_000      # what a round of conflict adds to a piece's cost (25 aF)
ROUNDS = 60                # rounds of negotiation before giving up (a count, not seconds)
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
        self.holds = defaultdict(set)          # piece -> nets using it
        self.owner = defaultdict(Counter)      # vertex -> nets holding it (counts)
        self.tracks = defaultdict(Counter)     # pin track -> nets with a pin there
        self.route_of = {}                     # net -> [pieces]

    def _add(self, n, pid, sign):
        p = self.G.pieces[pid]
        if sign > 0:
            self.holds[pid].add(n)
        else:
            self.holds[pid].discard(n)
        for v in p.claims:
            self.owner[v][n] += sign
        if p.kind == "pin":
            self.tracks[p.track][n] += sign

    def conflicts(self, n, pid) -> int:
        """How many conflicts piece pid would make with the other nets' pieces."""
        p = self.G.pieces[pid]
        c = sum(1 for m in self.holds[pid] if m != n)
        for v in p.claims:
            c += sum(k for m, k in self.owner[v].items() if m != n and k > 0)
        for q in self.same[pid]:
            c += sum(1 for m in self.holds[q] if m != n)
        for q in self.never[pid]:
            c += sum(1 for m in self.holds[q] if m != n)
        if p.kind == "pin":
            c += sum(k for m, k in self.tracks[p.track].items() if m != n and k > 0)
        return c

    def cost(self, n, pid):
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

    # -- one net -------------------------------------------------------------------------
    def _net(self, n, terms):
        """Route net n; False if some terminal can't be reached at all."""
        banned = set()
        rest = list(terms)
        first = rest.pop(0)
        tree = set(first.access) if first.kind == "contact" else None
        mine = []
        while rest:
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
            else:                          # a gate or pin first: start on any of its positions
                sources = {}
                for pid in first.candidates:
                    if pid not in banned:
                        v, c = self.G.pieces[pid].ends[1], self.cost(n, pid)
                        if c < sources.get(v, (float("inf"),))[0]:
                            sources[v] = (c, pid)
            found = self._search(n, sources, targets, banned)
            if found is None:
                return False
            pieces, goal = found
            whole = set(mine) | set(pieces)
            bad = next((pid for pid in pieces if not self.own_ok(n, pid, whole - {pid})), None)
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
            tree = (tree or set()) | {v for pid in pieces for v in self.G.pieces[pid].ends
                                      if v[0] != "T"} | set(reached.access)
        self.route_of[n] = mine
        return True

    def _search(self, n, sources, targets, banned):
        """Dijkstra from the sources {vertex: (cost, first piece or None)} to the nearest
        target (targets: {vertex: [(candidate piece or None for a contact strip, terminal
        vertex)]}): (pieces, terminal vertex reached) or None."""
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
            for pid, w in targets.get(v, []) + self.adj[v]:
                if pid is not None and (pid in banned or n not in self.nets_of.get(pid, ())):
                    continue
                nd = d + (0 if pid is None else self.cost(n, pid))
                if nd < dist.get(w, float("inf")):
                    dist[w] = nd
                    prev[w] = (pid, v)
                    heapq.heappush(heap, (nd, w))
        return None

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
    for track, pins in G.pin_tracks.items():
        if sum(1 for p in pins if p in used) > 1:
            out.append(f"track {track}: two pins")
    for t in G.terminals:
        if t.kind != "contact" and sum(1 for c in t.candidates if c in used) != 1:
            out.append(f"{t.kind} of {t.net} ({t.where}): not one position")
    return out

"""The crossing band of an imaged slice (architecture section 5, "The crossing"; finding U1).

Some pairs must cross the axis: where two partner devices both touch a net that the map does
not fix (SABL's MPX has its drain on xt and its partner MPXN its gate), the net joins the two
halves, and so does its image, the other way. A mirror would put both crossings on one layer
and track, so they run in a band:

    layer L (met1 or li1), tracks k and k + 1, columns a and e, both west of the axis;
    the net `low` on track k from column a to NS - e, its image on track k + 1 from e to NS - a;
    at each end an mcon to the other layer, and a wire of that layer across both tracks.

A half turn about the point between the two tracks on the axis sends each crossing onto the
other; the rest of the slice is mirrored. Each half's wiring meets the band at an end, on either
track, in ordinary images: what joins `low` at column NS - e mirrors what joins its image at e,
whose band end lies on the other track; the wire across both tracks is what lets both meet it.
A band end may stop there (no wire need go on from it), and a band piece need carry no current
of its own. So that the two crossings see the same terms, term by term (each faces the other):

  - on L, tracks k - 1 to k + 2 are kept free of other nets from one column west of the band
    to one column east (the zone): there only the pair may run, its own gate pads included;
  - the pin bars stand over both tracks or over neither (route.py).
Across the band the other layer is left to the router: a wire or pad of another net over or
under one crossing and not the other (a li1 pad under met1: about 2.7 aF) is what the pair
constraint bounds. Keeping li1 under both tracks to the pair took the channel's middle tracks
from every other gate there, and left neighbouring pads one track (er_xornor_sabl_x1 at 21
sites: CLK's and D's pads on sites 7 and 8, both on track 11, never both: INFEASIBLE in
CP-SAT's presolve, scratch run of 2026-12-21).

The band's pieces are the only routed pieces that aren't images; build/place/NAME.json lists
them. A slice with no band that fits is a named search failure.
"""

from __future__ import annotations

from dataclasses import dataclass

from .geometry import Geometry, PlaceError, row_geoms
from .layout import Rect

LAYERS = ("met1", "li1")
OTHER = {"met1": "li1", "li1": "met1"}
TYPES = {"met1": ("metal1", "mcon", "via1"), "li1": ("locali", "mcon", "pc")}


@dataclass(frozen=True)
class Band:
    layer: str          # li1 or met1
    track: int          # k: `low` runs on k, its image on k + 1
    low: str            # the net on track k
    a: int              # low's west end (column); its east end is NS - e
    e: int              # the image's west end; its east end is NS - a

    def spans(self, NS: int, image: str) -> dict:
        """net -> (track, west column, east column)."""
        return {self.low: (self.track, self.a, NS - self.e),
                image: (self.track + 1, self.e, NS - self.a)}

    def record(self) -> dict:
        return {"layer": self.layer, "track": self.track, "low": self.low,
                "columns": [self.a, self.e]}


def from_record(rec) -> Band | None:
    if rec is None:
        return None
    return Band(rec["layer"], rec["track"], rec["low"], rec["columns"][0], rec["columns"][1])


def crossing_pairs(cell, img) -> list[tuple[str, str]]:
    """The pairs (t, f) of `pairs` that must cross the axis: a partner device and its image
    both touch t (and so both touch f), and the map exchanges t and f."""
    if img is None:
        return []
    touch = {d.name: {d.d, d.g, d.s} for d in cell.devices}
    forced = set()
    for d, (e, _) in img.devices.items():
        if d != e:
            forced |= {n for n in touch[d] & touch[e] if img.net(n) != n}
    return [(t, f) for t, f in cell.pairs if t in forced or f in forced]


def candidates(cell, img, NS: int, tracks: list[int]) -> list[Band]:
    """Every band the slice's grid could hold, nearest the axis first: per layer, both nets on
    the lower track, k with k - 1 and k + 2 on the grid, a != e west of the axis."""
    pairs = crossing_pairs(cell, img)
    if not pairs:
        return []
    if len(pairs) > 1:
        raise PlaceError(f"{cell.name}: {len(pairs)} pairs cross the axis ({pairs}); one band "
                         "a slice is built")
    t, f = pairs[0]
    west = [j for j in range(1, NS) if 2 * j < NS]
    out = []
    for layer in LAYERS:
        for k in tracks:
            if k - 1 not in tracks or k + 2 not in tracks:
                continue
            for low in (t, f):
                for a in west:
                    for e in west:
                        if a != e:
                            out.append(Band(layer, k, low, a, e))
    # nearest the axis first (the shortest crossings), then the two ends close together
    return sorted(out, key=lambda b: (NS - 2 * min(b.a, b.e), abs(b.a - b.e),
                                      LAYERS.index(b.layer), b.track, b.low != t))


def ranked(cell, img, NS: int, placement: dict, R) -> list[Band]:
    """The candidates for one placement, best first: both tracks among those where the pair's
    gates take their pads (the crossing joins the gates of the other half), then the ends on
    the most columns where their nets have a contact or a gate (the least wire to join), then
    the shortest."""
    g = Geometry(R)
    rows = row_geoms(cell, g)
    t, f = crossing_pairs(cell, img)[0]
    nup = "N2" if "N2" in rows else "N1"
    pads = set()
    for d in cell.devices:
        if d.g in (t, f):
            pads |= set(g.pad_tracks(rows, "N1" if d.row == "N1" and nup == "N2" else d.row))
    cols = {}
    for d in cell.devices:
        s, flip = placement[d.name]
        west, east = (d.d, d.s) if flip else (d.s, d.d)
        for n, js in ((west, {s}), (east, {s + 1}), (d.g, {s, s + 1})):
            cols.setdefault(n, set()).update(js)

    def key(b):
        spans = b.spans(NS, f if b.low == t else t)
        hits = sum(1 for n, (_, j0, j1) in spans.items() for j in (j0, j1) if j in cols.get(n, ()))
        return (-len({b.track, b.track + 1} & pads), -hits, NS - 2 * min(b.a, b.e))
    return sorted(candidates(cell, img, NS, g.tracks), key=key)


def apply(grid, band: Band) -> None:
    """Restrict the grid's allowed nets to the band (grid.allowed; grid.band_pieces, piece ->
    net). A piece the band needs that the grid lacks is a PlaceError naming the band."""
    G, g = grid, grid.g
    pairs = crossing_pairs(G.cell, G.image)
    if not pairs or band.low not in pairs[0]:
        raise PlaceError(f"{G.cell.name}: the band's net {band.low} is not a crossing pair's")
    t, f = pairs[0]
    image = f if band.low == t else t
    spans = band.spans(G.NS, image)
    lo_col, hi_col = min(band.a, band.e), G.NS - min(band.a, band.e)
    if not 2 * lo_col < G.NS:
        raise PlaceError(f"{G.cell.name}: the band {band.record()} does not cross the axis")
    L, other = band.layer, OTHER[band.layer]
    by_ends = {}
    for p in G.pieces:
        if p.kind in ("edge", "mcon"):
            by_ends[p.ends] = p.id
    want, ends = {}, set()
    k = band.track
    for n, (kn, j0, j1) in spans.items():
        for j in range(j0, j1):
            want[by_ends.get(((L, j, kn), (L, j + 1, kn)))] = n
        for j in (j0, j1):
            want[by_ends.get((("li1", j, kn), ("met1", j, kn)))] = n
            want[by_ends.get(((other, j, k), (other, j, k + 1)))] = n
            ends |= {(n, (other, j, k)), (n, (other, j, k + 1))}
    if None in want or any(n not in G.allowed.get(p, ()) for p, n in want.items()):
        raise PlaceError(f"{G.cell.name}: the band {band.record()} needs a piece the fixed "
                         "shapes rule out")
    # the zone on L
    x0, x1 = g.col_x(lo_col - 1), g.col_x(hi_col + 1)
    zone = (x0, g.track_y(band.track - 1) - 1, x1, g.track_y(band.track + 2) + 1)
    for pid in list(G.allowed):
        if pid in want:
            G.allowed[pid] = [want[pid]]
        elif _meets(G.pieces[pid], TYPES[L], zone):
            G.allowed[pid] = [n for n in G.allowed[pid] if n in (t, f)]
            if not G.allowed[pid]:
                del G.allowed[pid]
    G.band_pieces = {p: n for p, n in want.items()}
    G.band_ends = ends
    G.band = band
    G.band_zone = [Rect("metal1" if L == "met1" else "locali", *zone)]


def _meets(p, types, box) -> bool:
    """A shape of the piece on one of the types overlaps the box (grid units)."""
    bx0, by0, bx1, by1 = box
    return any(r.layer in types and r.x0 < bx1 and r.x1 > bx0 and r.y0 < by1 and r.y1 > by0
               for r in p.rects)

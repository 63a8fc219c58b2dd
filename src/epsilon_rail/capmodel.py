"""Per-net capacitance model: exact geometric coefficients of the table's unit caps (DR1, DR11).

terms(layout, net, R) gives, for every unit cap k of rules/slice.toml [capacitance] (KEYS), a
coefficient t[k] such that the net's capacitance is C = sum(unit[k] * t[k]) in units of
2.5e-7 aF, unit[k] the table's integer. Coefficients are int or Fraction. The model is Magic's
extraction (8.3, extract section of sky130A.tech, style ngspice) restricted to the table:

  {layer}_area   area (grid units^2) with no lower conducting layer of any net under it.
                 Where one lies under it, Magic moves the area from substrate to overlap: the
                 upper shape is shielded, the lower one keeps its own area cap.
  {layer}_perim  200 x length of edges facing empty space on the layer's plane; an edge strip
                 whose nearest shape of the plane (any net, within the side halo) lies s away
                 keeps only the fraction fringe_left(s) of it (Magic's fringe shielding).
  {up}_over_{lo} area where `up` lies over another net's `lo` with nothing between (met1 over
                 poly or diffusion: li1 shields; met2 over li1: met1 shields). The same net's
                 overlap is no capacitance. Counted in both nets' terms: a coupling cap is part
                 of the load of each of its two nets.
  {layer}_side   for each edge strip of length L whose nearest shape of the plane is another
                 net's, s away (s < the side halo, 8 um), Magic's coupling side * L / (s + offset)
                 aF / 100, i.e. t = 200 * L * 200 / (s + offset): 200 is 1 um, Magic's reference
                 distance for sidewall caps (ExtTech.c), not the minimum spacing. Each of the two
                 facing edges adds half of it to both nets, as Magic does.

Layers: poly = poly, pc (gates nmos/pmos/nmoslvt have no area or perimeter term, their channel
is the device's; under li1 or met1 they are poly of the gate's net, as sky130A.tech's
allpolynonres includes fets); li1 = locali and the li1 part of ndc pdc psc nsc pc mcon; met1 =
metal1, mcon, via1; met2 = metal2, via1. Diffusion (ndiff pdiff psd nsd and their contacts) is
only a lower plate: a region takes the net of its contacts, or is a net of its own (a series
node) if it has none.

Checked against Magic 8.3.629 on hand-made shapes: one wire, two or three parallel wires of
one layer at several spacings, wires offset along their length: equal to 0.01 aF. Left out:
  - fringe (sideoverlap) caps from an edge to shapes of other layers, and the substrate fringe
    those shapes take: a li1 wire crossing diffusion or poly, a met1 edge over li1. On
    er_inv_x1 the model is 13-17 % under Magic for A and Y; with the sideoverlap lines taken out
    of the tech file, Magic and the model agree within 1.1 %. The table has no constants for it.
  - met2 over poly or diffusion (sky130A.tech 24.50 and 20.8 aF/um^2, not in the table): that
    area counts as met2 area to substrate (17.5);
  - wells: area over nwell is a cap to the well's node (VDD) in Magic, to substrate here (the
    same total per net, a different split between nets);
  - layers above met2, device caps (gate, junction), and anything outside the layout.
"""
from __future__ import annotations

import math
from collections import deque
from fractions import Fraction

from . import mag, rules
from .layout import Layout

# Every unit cap of the model, as named in the table (offsets are not unit caps).
KEYS = [
    "poly_area", "poly_perim", "poly_side",
    "li1_area", "li1_perim", "li1_side", "li1_over_diff", "li1_over_poly",
    "met1_area", "met1_perim", "met1_side", "met1_over_li1", "met1_over_poly", "met1_over_diff",
    "met2_area", "met2_perim", "met2_side", "met2_over_met1", "met2_over_li1",
]
PER_UM = 200                 # grid units in 1 um: the perimeter factor and the sidewall reference
SIDE_HALO_U = 1600           # sky130A.tech "sidehalo 8" (um): Magic looks this far for a neighbour
WIRES = {                    # conducting layers above the active plane, as layout.CHECKED has them
    "li1": ("locali", "ndc", "pdc", "psc", "nsc", "pc", "mcon"),
    "met1": ("metal1", "mcon", "via1"),
    "met2": ("metal2", "via1"),
}
# Active plane: types in the order mag.py paints them (a later type covers an earlier one).
ACTIVE = dict((name, types) for name, types, _ in mag.PLANES)["active"]
DIFF_BASE = {"ndiff": "ndiff", "pdiff": "pdiff", "psd": "psd", "nsd": "nsd",
             "ndc": "ndiff", "pdc": "pdiff", "psc": "psd", "nsc": "nsd"}
POLY = ("poly", "pc")
GATES = ("nmos", "pmos", "nmoslvt")
# (upper, lower, key, shields): overlap rules of the table; a shield layer between cuts the
# coupling (Magic keeps only the nearest plate).
OVERLAPS = [
    ("li1", "diff", "li1_over_diff", ()), ("li1", "poly", "li1_over_poly", ()),
    ("met1", "li1", "met1_over_li1", ()), ("met1", "poly", "met1_over_poly", ("li1",)),
    ("met1", "diff", "met1_over_diff", ("li1",)),
    ("met2", "met1", "met2_over_met1", ()), ("met2", "li1", "met2_over_li1", ("met1",)),
]
SIDE_OFFSET = {"poly": None, "li1": "li1_side_offset", "met1": "met1_side_offset",
               "met2": "met2_side_offset"}   # poly's sidewall has no offset in sky130A.tech


class Grid:
    """The layout on one compressed grid: per layer, the owner (net) of each cell or None."""

    def __init__(self, layout: Layout):
        kinds = set(ACTIVE) | {t for ts in WIRES.values() for t in ts}
        shapes = [r for r in layout.rects if r.layer in kinds]
        if not shapes:
            raise ValueError(f"{layout.cell}: no conducting shapes")
        self.xs = sorted({v for r in shapes for v in (r.x0, r.x1)})
        self.ys = sorted({v for r in shapes for v in (r.y0, r.y1)})
        self.nx, self.ny = len(self.xs) - 1, len(self.ys) - 1
        self.xi = {v: i for i, v in enumerate(self.xs)}
        self.yi = {v: j for j, v in enumerate(self.ys)}
        self.own = {name: {} for name in WIRES}
        for name, types in WIRES.items():
            for r in shapes:
                if r.layer in types:
                    self._claim(self.own[name], r, name, layout.cell)
        # Active plane: the type Magic keeps in each cell, then poly owners and diffusion nets.
        top = {}
        for t in ACTIVE:
            for r in shapes:
                if r.layer == t:
                    for c in self.span(r):
                        top[c] = r
        self.active = {c: ("gate" if r.layer in GATES else "poly" if r.layer in POLY else "diff")
                       for c, r in top.items()}
        self.own["poly"] = {}        # poly and gates (allpolynonres), as an overlap target
        for c, r in top.items():
            if self.active[c] != "diff":
                if r.net is None:
                    raise ValueError(f"{layout.cell}: {r} has no net")
                self.own["poly"][c] = r.net
        self.own["diff"] = self._diff_nets(top, layout.cell)

    def span(self, r):
        return ((i, j) for j in range(self.yi[r.y0], self.yi[r.y1])
                for i in range(self.xi[r.x0], self.xi[r.x1]))

    def _claim(self, owner, r, name, cell):
        if r.net is None:
            raise ValueError(f"{cell}: {r} on {name} has no net")
        for c in self.span(r):
            if owner.setdefault(c, r.net) != r.net:
                raise ValueError(f"{cell}: {owner[c]} and {r.net} short on {name} at {r}")

    def _diff_nets(self, top, cell):
        """Each diffusion region (cells of one base type, edge-connected) takes its contacts'
        net; a region without contacts is a node of its own, named by a tuple."""
        base = {c: DIFF_BASE[r.layer] for c, r in top.items() if self.active[c] == "diff"}
        out, seen = {}, set()
        for start in sorted(base):
            if start in seen:
                continue
            region, nets, todo = [], set(), deque([start])
            seen.add(start)
            while todo:
                c = todo.popleft()
                region.append(c)
                if top[c].net is not None:
                    nets.add(top[c].net)
                i, j = c
                for n in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                    if n not in seen and base.get(n) == base[c]:
                        seen.add(n)
                        todo.append(n)
            if len(nets) > 1:
                raise ValueError(f"{cell}: one diffusion region contacts {sorted(nets)}")
            net = nets.pop() if nets else ("diff", start)
            for c in region:
                out[c] = net
        return out

    def area(self, c):
        i, j = c
        return (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j])

    def material(self, layer):
        """Cells of a layer's own material (poly: poly and pc, not gates)."""
        if layer == "poly":
            return {c: n for c, n in self.own["poly"].items() if self.active[c] == "poly"}
        return self.own[layer]

    def empty(self, layer, c):
        """Empty space on the layer's Magic plane (poly shares the active plane)."""
        return c not in (self.active if layer == "poly" else self.own[layer])


# Steps to the four neighbours of a cell: (di, dj).
DIRS = [(1, 0), (-1, 0), (0, 1), (0, -1)]


def _gap(g: Grid, c, d, k):
    """Distance (grid units) from cell c's face in direction d to the near face of the cell k
    steps further along d."""
    (i, j), (di, dj) = c, d
    if di:
        return g.xs[i + k] - g.xs[i + 1] if di > 0 else g.xs[i] - g.xs[i - k + 1]
    return g.ys[j + k] - g.ys[j + 1] if dj > 0 else g.ys[j] - g.ys[j - k + 1]


def all_terms(layout: Layout, R: rules.Rules, halo: int = SIDE_HALO_U) -> dict:
    """terms for every net of the layout at once: {net: {key: int or Fraction}}."""
    g = Grid(layout)
    out = {}

    def add(net, key, v):
        t = out.setdefault(net, dict.fromkeys(KEYS, 0))
        t[key] += v

    for name in ("poly", "li1", "met1", "met2"):
        for n in g.own[name].values():
            out.setdefault(n, dict.fromkeys(KEYS, 0))   # every net with a wire, terms or not
    below = {"li1": ("diff", "poly"), "met1": ("li1", "poly", "diff"), "met2": ("met1", "li1")}
    for layer in ("poly", "li1", "met1", "met2"):
        mat = g.material(layer)
        off = SIDE_OFFSET[layer]
        off = R.cap(off) if off else 0
        for c, n in mat.items():
            # Area: only where no lower layer with a rule lies under it (any net).
            if not any(c in g.own[lo] for lo in below.get(layer, ())):
                add(n, f"{layer}_area", g.area(c))
            for d in DIRS:
                nb = (c[0] + d[0], c[1] + d[1])
                if not g.empty(layer, nb):
                    continue
                length = g.ys[c[1] + 1] - g.ys[c[1]] if d[0] else g.xs[c[0] + 1] - g.xs[c[0]]
                hit = _nearest(g, layer, mat, c, d, halo)
                if hit is None:
                    add(n, f"{layer}_perim", PER_UM * length)
                    continue
                other, s, faces = hit
                # The nearest shape takes part of this edge's fringe from the substrate.
                add(n, f"{layer}_perim", PER_UM * length * fringe_left(R, layer, s))
                if faces and other != n:
                    half = Fraction(PER_UM * PER_UM * length, 2 * (s + off))
                    add(n, f"{layer}_side", half)
                    add(other, f"{layer}_side", half)
    for up, lo, key, shields in OVERLAPS:
        for c, n in g.own[up].items():
            if c not in g.own[lo]:
                continue
            m = g.own[lo][c]
            if m != n and not any(c in g.own[s] for s in shields):
                add(n, key, g.area(c))
                add(m, key, g.area(c))
    return out


def _nearest(g: Grid, layer, mat, c, d, halo):
    """The first shape of the layer's own material along d from c's face that starts within
    the halo, as (net, gap, faces): faces is False when the material in front of it is not
    empty space (Magic then lets it shield but not couple)."""
    k = 1
    while True:
        i, j = c[0] + k * d[0], c[1] + k * d[1]
        if not (0 <= i < g.nx and 0 <= j < g.ny):
            return None
        s = _gap(g, c, d, k)
        if s >= halo:
            return None
        if (i, j) in mat:
            return mat[(i, j)], s, g.empty(layer, (i - d[0], j - d[1]))
        k += 1


def fringe_left(R: rules.Rules, layer: str, s: int) -> Fraction:
    """The part of an edge's fringe cap that still reaches the substrate when the nearest
    shape of its plane is s grid units away: Magic's 0.6366 * atan(m * s), m = the layer's
    area cap (aF/um^2) x 0.02 /um (FRINGE_MULT, ExtCouple.c extRemoveSubcap). atan is the
    model's one transcendental step: it is rounded to 1e-12 here, once, so the solver and the
    proof share one exact rational."""
    x = Fraction(R.cap(f"{layer}_area") * s, 10**6)   # (cap/100) * 0.02 * (s/200 um)
    return Fraction(6366, 10000) * Fraction(round(math.atan(x) * 10**12), 10**12)


def terms(layout: Layout, net: str, R: rules.Rules | None = None, halo: int = SIDE_HALO_U) -> dict:
    """The coefficient of every unit cap (KEYS) for one net; a net with no shape raises."""
    everything = all_terms(layout, R or rules.load(), halo)
    if net not in everything:
        raise ValueError(f"{layout.cell}: no conducting shape of net {net!r}")
    return everything[net]


def dot(t: dict, R: rules.Rules, scale: dict | None = None) -> Fraction:
    """sum(unit[k] * t[k] * scale[k]) in units of 2.5e-7 aF; scale entries exact (int, Fraction)."""
    return sum((R.cap(k) * Fraction(t[k]) * Fraction((scale or {}).get(k, 1)) for k in KEYS),
               Fraction(0))


def capacitance(layout: Layout, net: str, R: rules.Rules, scale: dict | None = None) -> Fraction:
    """The net's model capacitance in units of 2.5e-7 aF (the table's unit_aF)."""
    return dot(terms(layout, net, R), R, scale)


def unit_aF(R: rules.Rules) -> Fraction:
    return Fraction(str(R.get("capacitance.unit_aF")))       # 2.5e-7 aF, exactly 1/4000000


def model_fF(layout: Layout, net: str, R: rules.Rules, scale: dict | None = None) -> Fraction:
    """The net's model capacitance in fF (exact)."""
    return capacitance(layout, net, R, scale) * unit_aF(R) / 1000

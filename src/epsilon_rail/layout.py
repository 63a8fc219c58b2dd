"""The Layout object: shapes by net and Magic type, in grid units (0.005 um).

draw.py builds it from a routed slice, mag.py writes it, and the spacing check below reads it.
Shapes of one net may touch or overlap, and a gap between them must be filled by others of the
net; shapes of two nets on one conducting layer must be at least that layer's spacing apart
(DR6), measured as Magic's square corner checks do.
"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str              # Magic type: ndiff, pdiff, psd, nsd, nmos, pmos, nmoslvt, poly, ndc,
                            # pdc, psc, nsc, pc, locali, mcon, metal1, via1, metal2, nwell
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None  # None: a shape with no single net (diffusion, channel, well)

    def __post_init__(self):
        if not (self.x0 < self.x1 and self.y0 < self.y1):
            raise ValueError(f"empty or inverted rectangle {self}")


@dataclass(frozen=True)
class Label:
    net: str
    layer: str              # Magic type the label sits on
    rect: Rect
    port: int               # port index (Magic "port N")
    use: str                # signal, power or ground
    direction: str          # input, output or inout


@dataclass
class Layout:
    cell: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    report: dict = field(default_factory=dict)
    properties: dict[str, str] = field(default_factory=dict)   # Magic's, after FIXED_BBOX

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append(Rect(layer, x0, y0, x1, y1, net))

    def by_layer(self, layers) -> list[Rect]:
        return [r for r in self.rects if r.layer in layers]


# The conducting layers checked for spacing between nets, each with the Magic types that put
# material on it (a contact puts material on both layers it joins) and its spacing in grid units.
CHECKED = {
    "poly": (("poly", "pc", "nmos", "pmos", "nmoslvt"), 42),      # poly.2 0.21
    "li1": (("locali", "ndc", "pdc", "psc", "nsc", "pc", "mcon"), 34),  # li.3 0.17
    "mcon": (("mcon",), 38),                                         # mcon.2 0.19
    "licon": (("pc",), 34),                                          # licon.2 0.17
    "met1": (("metal1", "mcon", "via1"), 28),                        # met1.2 0.14
    "met2": (("metal2", "via1"), 28),                                # met2.2 0.14
}


def gap(a: Rect, b: Rect) -> int:
    """Chebyshev distance between two rectangles, the stricter of the two corner measures
    (Magic's corner checks are square): 0 when they touch or overlap."""
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1, 0)


def relation(a: Rect, b: Rect):
    """('touch', 0) when the rectangles overlap or share an edge of some length; else
    ('gap', d), d the Chebyshev distance (0 for two corners that meet at a point)."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    if (dx < 0 and dy <= 0) or (dx <= 0 and dy < 0):
        return "touch", 0
    return "gap", max(dx, dy)


def gap_rect(a: Rect, b: Rect) -> tuple:
    """The region between two rectangles that don't touch: (x0, y0, x1, y1)."""
    def span(a0, a1, b0, b1):
        if a1 <= b0:
            return a1, b0
        if b1 <= a0:
            return b1, a0
        return max(a0, b0), min(a1, b1)
    x0, x1 = span(a.x0, a.x1, b.x0, b.x1)
    y0, y1 = span(a.y0, a.y1, b.y0, b.y1)
    return x0, y0, x1, y1


def widened(g: tuple) -> tuple:
    """A gap of zero width (two corners that meet) widened by a unit each side, so that what
    fills it has room on both sides and the filled shape no point-wide neck."""
    x0, y0, x1, y1 = g
    if x0 == x1:
        x0, x1 = x0 - 1, x1 + 1
    if y0 == y1:
        y0, y1 = y0 - 1, y1 + 1
    return x0, y0, x1, y1


def _filled(a: Rect, b: Rect, mine: list[Rect]) -> bool:
    """The gap between a and b lies wholly in the union of one net's shapes (so the merged
    shape has no notch there)."""
    x0, y0, x1, y1 = widened(gap_rect(a, b))
    inside = [r for r in mine if r.x0 < x1 and r.x1 > x0 and r.y0 < y1 and r.y1 > y0]
    xs = sorted({x0, x1} | {v for r in inside for v in (r.x0, r.x1) if x0 < v < x1})
    ys = sorted({y0, y1} | {v for r in inside for v in (r.y0, r.y1) if y0 < v < y1})
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            cx, cy = xs[i] + xs[i + 1], ys[j] + ys[j + 1]        # twice the cell's centre
            if not any(2 * r.x0 <= cx <= 2 * r.x1 and 2 * r.y0 <= cy <= 2 * r.y1 for r in inside):
                return False
    return True


def spacing_violations(layout: Layout) -> list[str]:
    """Every pair of shapes on one layer closer than its spacing: of two nets, touching too
    (a short); of one net, a gap that the net's other shapes don't fill (a notch).

    A shape with no net on a checked layer is an error of its own: the check can't judge it.
    """
    out = []
    for name, (types, space) in CHECKED.items():
        shapes = [r for r in layout.rects if r.layer in types]
        for r in shapes:
            if r.net is None:
                out.append(f"{name}: {r} has no net")
        shapes = [r for r in shapes if r.net is not None]
        by_net = {}
        for r in shapes:
            by_net.setdefault(r.net, []).append(r)
        # A shape inside another of its net (a contact in its strip) has no edge of its own.
        inner = {id(r) for r in shapes for o in by_net[r.net] if o is not r and r != o
                 and o.x0 <= r.x0 and o.y0 <= r.y0 and o.x1 >= r.x1 and o.y1 >= r.y1}
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                d = gap(a, b)
                if d >= space:
                    continue
                if a.net == b.net and (id(a) in inner or id(b) in inner):
                    continue
                if name == "licon" and a.net == b.net and (a.x0, a.y0) != (b.x0, b.y0) \
                        and relation(a, b)[0] == "touch":
                    out.append(f"licon: {a.net} {a} and {b} overlap off one spot")
                    continue
                if a.net != b.net:
                    out.append(f"{name}: {a.net} {a} and {b.net} {b} are {d / 200:.3f} um "
                               f"apart, under {space / 200:.3f} um")
                elif relation(a, b)[0] != "touch" and (name in ("mcon", "licon")
                                                       or not _filled(a, b, by_net[a.net])):
                    out.append(f"{name}: {a.net} {a} and {b} leave a notch of {d / 200:.3f} um, "
                               f"under {space / 200:.3f} um")
    return out


# Material on met1 for its hole rule (met1.7): wires, contacts and vias alike
HOLE_TYPES = {"met1": ("metal1", "mcon", "via1")}


def holes(layout: Layout, layer: str = "met1") -> list[tuple[str, int, list[Rect]]]:
    """(net, area in grid units squared, rectangles that fill it) of every hole on a layer: an
    empty region that one net's material encloses, with no other net's material inside. On the
    grid of the shapes' own edges, the cells that one net leaves empty and that can't reach the
    box's border through empty cells are its holes."""
    by_net = defaultdict(list)
    for r in layout.rects:
        if r.layer in HOLE_TYPES[layer] and r.net is not None:
            by_net[r.net].append(r)
    others = [r for r in layout.rects if r.layer in HOLE_TYPES[layer]]
    out = []
    for net, rects in sorted(by_net.items()):
        xs = sorted({v for r in rects for v in (r.x0, r.x1)})
        ys = sorted({v for r in rects for v in (r.y0, r.y1)})
        full = set()
        for r in rects:
            full |= {(i, j) for i in range(xs.index(r.x0), xs.index(r.x1))
                     for j in range(ys.index(r.y0), ys.index(r.y1))}
        empty = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)} - full
        border = {(i, j) for i, j in empty if i in (0, len(xs) - 2) or j in (0, len(ys) - 2)}
        left = empty - _reach(border, empty)
        while left:
            part = [Rect(layer, xs[i], ys[j], xs[i + 1], ys[j + 1], net)
                    for i, j in _reach({min(left)}, left)]
            left -= {(xs.index(c.x0), ys.index(c.y0)) for c in part}
            inside = any(o.net != net and any(o.x0 < c.x1 and o.x1 > c.x0 and o.y0 < c.y1
                                              and o.y1 > c.y0 for c in part) for o in others)
            if not inside:
                out.append((net, sum((c.x1 - c.x0) * (c.y1 - c.y0) for c in part), part))
    return out


def _reach(seeds: set, cells: set) -> set:
    """The cells joined to the seeds through neighbouring cells of the set."""
    seen, todo = set(seeds), list(seeds)
    while todo:
        i, j = todo.pop()
        for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if step in cells and step not in seen:
                seen.add(step)
                todo.append(step)
    return seen


def to_json(layout: Layout) -> dict:
    """The layout's shapes and labels, for tests and measurements that need nets by shape
    (the .mag keeps only the ports' names)."""
    return {"cell": layout.cell, "width": layout.width, "height": layout.height,
            "rects": [[r.layer, r.x0, r.y0, r.x1, r.y1, r.net] for r in layout.rects]}


def from_json(data: dict) -> Layout:
    try:
        rects = [Rect(*row) for row in data["rects"]]
        return Layout(data["cell"], int(data["width"]), int(data["height"]), rects, [])
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"not a layout: {e}") from None

"""The Layout object: shapes by net and Magic type, in grid units (0.005 um).

The CP-SAT placer builds it, mag.py writes it, and the spacing check below reads it. Shapes of
one net may touch or overlap; shapes of two nets on one conducting layer must be at least that
layer's spacing apart (DR6).
"""

from __future__ import annotations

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
    "met1": (("metal1", "mcon", "via1"), 28),                        # met1.2 0.14
    "met2": (("metal2", "via1"), 28),                                # met2.2 0.14
}


def gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def spacing_violations(layout: Layout) -> list[str]:
    """Every pair of shapes of two different nets on one layer closer than its spacing.

    A shape with no net on a checked layer is an error of its own: the check can't judge it.
    """
    out = []
    for name, (types, space) in CHECKED.items():
        shapes = [r for r in layout.rects if r.layer in types]
        for r in shapes:
            if r.net is None:
                out.append(f"{name}: {r} has no net")
        shapes = [r for r in shapes if r.net is not None]
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if a.net != b.net and gap(a, b) < space:
                    out.append(f"{name}: {a.net} {a} and {b.net} {b} are {gap(a, b) / 200:.3f} um "
                               f"apart, under {space / 200:.3f} um")
    return out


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

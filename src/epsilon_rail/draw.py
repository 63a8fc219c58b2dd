"""Turn a routed slice into a Layout: the shapes the .mag writer writes.

Every shape drawn here is the grid's: the fixed frame (rails, taps, well, devices, contact
strips) and each piece the solution uses, with its net. Wires of one net along one track or
column are merged into one rectangle. The spacing check at the end must find nothing: if it
does, the router's relations and the drawing disagree, and the build stops with the cell's name.
"""

from __future__ import annotations

from collections import defaultdict

from .geometry import POWER, Geometry, PlaceError
from .grid import supply_frame
from . import ports
from .layout import Label, Layout, Rect, holes, spacing_violations


def _runs(rects: list[Rect], axis: int) -> list[Rect]:
    """Merge rectangles of one extent across the axis that overlap or meet along it (axis 0:
    along x, same y0 and y1; axis 1: along y, same x0 and x1)."""
    groups = defaultdict(list)
    for r in rects:
        groups[(r.y0, r.y1) if axis == 0 else (r.x0, r.x1)].append(r)
    out = []
    for key, rs in groups.items():
        rs.sort(key=lambda r: (r.x0, r.x1) if axis == 0 else (r.y0, r.y1))
        cur = rs[0]
        for r in rs[1:]:
            if axis == 0 and r.x0 <= cur.x1:
                cur = Rect(cur.layer, cur.x0, cur.y0, max(cur.x1, r.x1), cur.y1, cur.net)
            elif axis == 1 and r.y0 <= cur.y1:
                cur = Rect(cur.layer, cur.x0, cur.y0, cur.x1, max(cur.y1, r.y1), cur.net)
            else:
                out.append(cur)
                cur = r
        out.append(cur)
    return out


def _merge(rects: list[Rect]) -> list[Rect]:
    """One net's wires on one layer as runs along tracks and columns; a rectangle that
    another holds whole is dropped."""
    out = _runs(_runs(rects, 0), 1)
    out = sorted(set(out), key=lambda r: (r.x0, r.y0, r.x1, r.y1))
    return [r for r in out if not any(o is not r and o.x0 <= r.x0 and o.y0 <= r.y0
                                      and o.x1 >= r.x1 and o.y1 >= r.y1 for o in out)]


def fill_holes(L: Layout, R) -> list[dict]:
    """Fill each hole of one net's met1 under met1.7's least area with that net's metal, and
    say which: the router's relations see pieces two by two and can't see a hole that four of
    them close."""
    unit = R.get("grid.unit_um")
    least = round(R.get("min_area.met1_hole") / unit ** 2)
    filled = []
    for n, area, part in holes(L, "met1"):
        if area < least:
            L.rects += _merge([Rect("metal1", c.x0, c.y0, c.x1, c.y1, n) for c in part])
            filled.append({"net": n, "area_um2": round(area * unit ** 2, 6)})
    return filled


def layout(sol, report: dict) -> Layout:
    """sol: a route.Solution."""
    G = sol.grid
    g, cell = G.g, G.cell
    L = Layout(cell.name, G.W, G.H, report=report)
    for r in G.frame_other:
        L.rects.append(r)
    for p in G.frame():
        for r in p.rects:
            L.add(r.layer, r.x0, r.y0, r.x1, r.y1, p.net)
    wires = defaultdict(list)
    bars = set()
    for pid, n in sorted(sol.nets.items()):
        p = G.pieces[pid]
        for r in p.rects:
            if p.kind in ("node", "edge"):
                wires[n, r.layer].append(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, n))
            else:
                L.add(r.layer, r.x0, r.y0, r.x1, r.y1, n)
        if p.kind == "pin" and (p.bar, n) not in bars:      # one bar a net, however many via1s
            bars.add((p.bar, n))
            L.add("metal2", p.bar.x0, p.bar.y0, p.bar.x1, p.bar.y1, n)
    for (n, layer), rects in sorted(wires.items()):
        L.rects += _merge(rects)

    report["filled_holes"] = fill_holes(L, g.R)

    # Labels: the rails, and each pin at the east end of its bar.
    # every rail and the clock by its own direction, as in the Verilog model and the Liberty
    directions = ports.directions(cell)
    pins = {G.pieces[pid].net: G.pieces[pid] for pid in sol.nets if G.pieces[pid].kind == "pin"}
    for i, n in enumerate(cell.ports, start=1):
        if n in POWER:
            L.labels.append(rail_label(g, n, i, G.W))
            continue
        if n not in pins:
            raise PlaceError(f"{cell.name}: the solution has no pin for {n}")
        bar = pins[n].bar
        L.labels.append(Label(n, "metal2", Rect("metal2", G.W - 2 * g.bar_hh, bar.y0, G.W, bar.y1, n),
                              i, "signal", directions.get(n, "inout")))

    L.properties = row_properties(g, G.W, cell)
    bad = spacing_violations(L)
    if bad:
        raise PlaceError(f"{cell.name}: the drawn layout breaks spacing the router should have "
                         f"kept:\n  " + "\n  ".join(bad[:10]))
    report["width_um"] = G.W / 200
    report["height_um"] = G.H / 200
    report["area_um2"] = round(G.W * G.H / 40000, 4)
    return L


def rail_label(g, net: str, port: int, width: int) -> Label:
    y0, y1 = (0, g.rail) if net == "VSS" else (g.height - g.rail, g.height)
    use = "ground" if net == "VSS" else "power"
    return Label(net, "metal1", Rect("metal1", 0, y0, width, y1, net), port, use, "bidirectional")


def row_properties(g, width: int, cell) -> dict[str, str]:
    """Magic's properties of a row cell: its LEF class, site and symmetry (rules [site]), and
    the implants over the tap stripes carried to the west, east and rail edges (V2)."""
    R = g.R
    grow = R.u("implants.grow")
    return {"LEFclass": "CORE SPACER" if cell.style == "filler" else R.get("site.class"),
            "LEFsite": R.get("site.name"),
            "LEFsymmetry": R.get("site.symmetry"),
            "MASKHINTS_PSDM": f"0 0 {width} {g.ptap[1] + grow}",
            "MASKHINTS_NSDM": f"0 {g.ntap[0] - grow} {width} {g.height}"}


def filler(cell, R) -> Layout:
    """A filler slice: the supply frame of its sites, with or without the tap stripes."""
    g = Geometry(R)
    W = cell.sites * g.site
    L = Layout(cell.name, W, g.height, report={"cell": cell.name, "sites": cell.sites,
                                               "taps": cell.taps})
    for rect, net in supply_frame(g, cell.sites, cell.taps):
        L.add(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net if net is not None else rect.net)
    cuts = {r.layer for r in L.rects if r.layer in ("psc", "nsc")}
    if cell.taps and cuts != {"psc", "nsc"}:
        raise PlaceError(f"{cell.name}: {cell.sites} site(s) hold no contacted tap stripe "
                         "(licon.7, diff/tap.1): a filler this narrow takes taps = false (V5)")
    L.labels = [rail_label(g, n, i, W) for i, n in enumerate(cell.ports, start=1)]
    L.properties = row_properties(g, W, cell)
    bad = spacing_violations(L)
    if bad:
        raise PlaceError(f"{cell.name}: the filler breaks spacing:\n  " + "\n  ".join(bad[:10]))
    L.report.update(width_um=W / 200, height_um=g.height / 200, area_um2=round(W * g.height / 40000, 4))
    return L

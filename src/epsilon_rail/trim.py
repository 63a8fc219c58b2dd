"""Balance a routed pair of rails with trim metal (architecture, sections 3 and 5; R7).

After routing, the capacitance model (capmodel.py, with overlap, sidewall and fringe terms)
gives each rail of the first routed pair its capacitance. The lighter rail's met1 trunks are
lengthened at their ends, into room that the spacing check finds free, until the two rails'
model capacitances meet; each lengthening is kept only if the drawn slice stays free of
spacing faults between nets and inside its box. This is dummy metal on the rail itself: it
adds load to the lighter rail and never changes the circuit.

It is not the plan's CP-SAT pair constraint (signoff/pending): the router's objective counts
coupling, but nothing holds a pair's two rails together, so the balance is reached after it,
at the table's unit capacitances; prove.py then says whether it holds over the +-20 % box.
"""

from __future__ import annotations

from fractions import Fraction

from . import capmodel
from .layout import Layout, Rect, spacing_violations

STEP = 2          # grid units (0.01 um): the finest trim step


def routed_pairs(layout: Layout, pairs) -> list[tuple[str, str]]:
    nets = {r.net for r in layout.rects if r.layer == "metal1"}
    return [(t, f) for t, f in pairs if t in nets and f in nets]


def mismatch(layout: Layout, t: str, f: str, R) -> tuple[Fraction, Fraction, Fraction]:
    every = capmodel.all_terms(layout, R)
    ct, cf = capmodel.dot(every[t], R), capmodel.dot(every[f], R)
    return ct, cf, 100 * abs(ct - cf) / min(ct, cf)


def _trunks(layout: Layout, net: str, trunk_h: int) -> list[int]:
    """Indices of the net's met1 trunks: metal1 rectangles one trunk high."""
    return [i for i, r in enumerate(layout.rects)
            if r.net == net and r.layer == "metal1" and r.y1 - r.y0 == trunk_h and r.x1 - r.x0 > trunk_h]


def _extended(r: Rect, side: int, length: int) -> Rect:
    """r lengthened by `length` at its east (side +1) or west (-1) end."""
    return Rect(r.layer, r.x0 - (length if side < 0 else 0), r.y0,
                r.x1 + (length if side > 0 else 0), r.y1, r.net)


def _clean(layout: Layout, i: int, rect: Rect, margin: int) -> bool:
    if rect.x0 < margin or rect.x1 > layout.width - margin:
        return False
    trial = Layout(layout.cell, layout.width, layout.height,
                   [r for r in layout.rects if r.layer in ("metal1", "mcon", "via1")], [])
    trial.rects[trial.rects.index(layout.rects[i])] = rect
    return not spacing_violations(trial)


def trim(layout: Layout, pairs, R) -> dict:
    """Lengthen the lighter rail's trunks; returns what was done (for the build report)."""
    todo = routed_pairs(layout, pairs)
    if not todo:
        return {"trimmed": None, "why": "no routed pair"}
    t, f = todo[0]
    ct, cf, before = mismatch(layout, t, f, R)
    light = t if ct < cf else f
    trunk_h = R.u("tracks.met1_w")
    margin = R.u("spacing.met1") // 2
    added = 0
    for i in _trunks(layout, light, trunk_h):
        for side in (+1, -1):
            # the longest clean extension of this end, then the length that balances
            r0 = layout.rects[i]
            lo, hi = 0, layout.width
            while hi - lo > STEP:
                mid = (lo + hi) // 2 // STEP * STEP
                if mid == lo:
                    break
                if _clean(layout, i, _extended(r0, side, mid), margin):
                    lo = mid
                else:
                    hi = mid
            best = 0
            a, b = 0, lo
            while b - a > STEP:        # capacitance grows with the length: bisect to the balance
                mid = (a + b) // 2 // STEP * STEP
                layout.rects[i] = _extended(r0, side, mid)
                every = capmodel.all_terms(layout, R)
                c_light = capmodel.dot(every[light], R)
                c_other = capmodel.dot(every[f if light == t else t], R)
                layout.rects[i] = r0
                if c_light < c_other:
                    a = mid
                    best = mid
                else:
                    b = mid
            if best:
                layout.rects[i] = _extended(r0, side, best)
                added += best
    ct2, cf2, after = mismatch(layout, t, f, R)
    return {"trimmed": light, "pair": [t, f], "added_um": added / 200,
            "mismatch_before_pct": float(before), "mismatch_after_pct": float(after),
            "C_T_fF": float(ct2 * capmodel.unit_aF(R) / 1000),
            "C_F_fF": float(cf2 * capmodel.unit_aF(R) / 1000)}

"""Turn a solved placement model into a Layout: the shapes the .mag writer writes.

Every shape drawn here is one the model placed a box for (or a fixed part of the slice: rails,
taps, well), so the spacing check at the end must find nothing; if it does, the model and this
file disagree, and the build stops with the cell's name.
"""

from __future__ import annotations

from .layout import Label, Layout, spacing_violations
from .place import POWER, PlaceError


def layout(M, s, report) -> Layout:
    """M: a solved route.Router; s: its solver."""
    g, cell, R = M.g, M.cell, M.R
    V = s.Value
    width_sites = M.NS
    W, H = width_sites * g.site, g.height
    L = Layout(cell.name, W, H, report=report)
    hc = g.hc

    # Rails, taps, well: the fixed frame of every slice.
    L.add("metal1", 0, 0, W, g.rail, "VSS")
    L.add("metal1", 0, H - g.rail, W, H, "VDD")
    L.add("nwell", 0, g.y_nw, W, H)
    for net, tap, diff, cont, li, mc, inset in (
            ("VSS", g.ptap, "psd", "psc", g.li_vss, g.mcon_vss, g.ptap_inset),
            ("VDD", g.ntap, "nsd", "nsc", g.li_vdd, g.mcon_vdd, g.ntap_inset)):
        L.add(diff, inset, tap[0], W - inset, tap[1])
        L.add("locali", g.li_inset, li[0], W - g.li_inset, li[1], net)
        lc = g.licon_vss if net == "VSS" else g.licon_vdd
        for j in range(width_sites):
            xc = g.gate_x(j)
            if xc - hc - g.tap_licon_margin >= inset and xc + hc + g.tap_licon_margin <= W - inset:
                L.add(cont, xc - hc, lc[0], xc + hc, lc[1], net)
        for b in range(1, width_sites):
            xb = g.bound_x(b)
            L.add("mcon", xb - hc, mc[0], xb + hc, mc[1], net)

    # Devices: diffusion and channel.
    for d in cell.devices:
        rg = M.rows[d.row]
        site, _ = M.placement[d.name]
        diff = "pdiff" if d.row == "P" else "ndiff"
        L.add(diff, g.bound_x(site) - g.diff_past, rg.y0, g.bound_x(site + 1) + g.diff_past, rg.y1)
        xg = g.gate_x(site)
        fet = R.get("devices.magic")[d.type]
        L.add(fet, xg - g.half_l, rg.y0, xg + g.half_l, rg.y1, d.g)

    # Contacts: cuts, and li1 to the tap stripe or to the trunks.
    for (r, b, n) in M.contacts:
        rg = M.rows[r]
        xb = g.bound_x(b)
        cont = "pdc" if r == "P" else "ndc"
        for (c0, c1) in rg.licons:
            L.add(cont, xb - hc, c0, xb + hc, c1, n)
        x0, x1 = xb - g.drop_hw, xb + g.drop_hw
        if n in POWER:
            if r == "N1":
                L.add("locali", x0, g.li_vss[1], x1, rg.li1, n)
            else:
                L.add("locali", x0, rg.li0, x1, g.li_vdd[0], n)
            continue
        if (r, b) in M.drops:
            y0, y1 = (int(V(v)) if not isinstance(v, int) else v for v in M.drops[r, b])
            L.add("locali", x0, y0, x1, y1, n)

    # Gate pieces: poly lines, pad, poly contact, li1 to the trunks.
    half = g.site // 2
    for p in M.piece_vars:
        n = p["net"]
        xg = g.gate_x(p["s"])
        yp = g.track_y(int(V(p["kp"])))
        xp = xg + half * int(V(p["o"]))
        x0 = min(xg - g.half_l, xp - g.pad_hw)
        x1 = max(xg + g.half_l, xp + g.pad_hw)
        L.add("poly", x0, yp - g.pad_hh, x1, yp + g.pad_hh, n)
        if p["kind"] in ("N1", "S"):
            rg = M.rows["N1"]
            L.add("poly", xg - g.half_l, rg.y0 - g.endcap, xg + g.half_l, rg.y0, n)
            L.add("poly", xg - g.half_l, rg.y1, xg + g.half_l, yp - g.pad_hh, n)
        if p["kind"] in ("P", "S"):
            rg = M.rows["P"]
            L.add("poly", xg - g.half_l, rg.y1, xg + g.half_l, rg.y1 + g.endcap, n)
            L.add("poly", xg - g.half_l, yp + g.pad_hh, xg + g.half_l, rg.y0, n)
        L.add("pc", xp - hc, yp - hc, xp + hc, yp + hc, n)
        L.add("locali", xp - g.drop_hw, int(V(p["ya"])), xp + g.drop_hw, int(V(p["yb"])), n)

    # mcons and their met1 pads on the trunks; the trunks.
    for n, x, lits in M.term_list:
        xe = int(V(x)) if not isinstance(x, int) else x
        for k, lit in lits.items():
            if V(lit):
                y = int(V(M.y[n, k]))
                L.add("mcon", xe - hc, y - hc, xe + hc, y + hc, n)
                L.add("metal1", xe - g.mcon_pad_hw, y - g.mcon_pad_hh, xe + g.mcon_pad_hw,
                      y + g.mcon_pad_hh, n)
    for n in M.routed:
        for k in (0, 1):
            if V(M.tp[n, k]):
                y = int(V(M.y[n, k]))
                L.add("metal1", int(V(M.xl[n, k])), y - g.trunk_hh, int(V(M.xr[n, k])),
                      y + g.trunk_hh, n)

    # Pins.
    directions = {p: "input" for p in cell.inputs}
    directions.update({p: "output" for p in cell.outputs})
    for i, n in enumerate(cell.ports, start=1):
        if n in POWER:
            y0, y1 = (0, g.rail) if n == "VSS" else (H - g.rail, H)
            use = "ground" if n == "VSS" else "power"
            L.labels.append(Label(n, "metal1", L.rects[0].__class__("metal1", 0, y0, W, y1, n),
                                  i, use, "bidirectional"))
            continue
        y = int(V(M.y[n, 0]))
        xv = half * int(V(M.via[n]))
        # Magic draws via1 as the 0.26 um square its cut needs (the cut is 0.055 inside).
        hv = g.via_pad_hh
        L.add("via1", xv - hv, y - hv, xv + hv, y + hv, n)
        L.add("metal1", xv - g.via_hw, y - g.via_pad_hh, xv + g.via_hw, y + g.via_pad_hh, n)
        L.add("metal2", xv - g.via_hw, y - g.via_pad_hh, xv + g.via_hw, y + g.via_pad_hh, n)
        L.add("metal2", xv + g.via_hw, y - g.bar_hh, W, y + g.bar_hh, n)
        L.labels.append(Label(n, "metal2", L.rects[0].__class__(
            "metal2", W - 2 * g.bar_hh, y - g.bar_hh, W, y + g.bar_hh, n), i, "signal",
            directions.get(n, "inout")))

    bad = spacing_violations(L)
    if bad:
        raise PlaceError(f"{cell.name}: the drawn layout breaks spacing the model should have "
                         f"kept:\n  " + "\n  ".join(bad[:10]))
    report["width_um"] = W / 200
    report["height_um"] = H / 200
    report["area_um2"] = round(W * H / 40000, 4)
    return L

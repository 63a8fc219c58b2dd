"""CP-SAT routing of one placed slice (architecture, section 5).

With the devices placed, every contact, gate column and pin is known; the model chooses each
net's met1 trunks (one, or two on two tracks joined by a terminal whose li1 reaches both), each
gate's poly pad (track, and a jog of half a site west or east), which trunks each terminal's
mcon lands on (an mcon may sit on a poly contact), and each pin's via1 site. li1 carries
vertical drops only, met1 horizontal trunks only, met2 pins only.

Every rectangle of every net is a box in AddNoOverlap2D on its layer, grown by half the layer's
spacing; rails and tap stripes are fixed boxes. On poly and li1 a net's own shapes are boxes of
their own too, so the model is stricter there than DRC, never looser. Where a drawn shape must
touch another of its own net (a drop meeting a tap stripe, a poly line meeting its pad, a met2
bar leaving its pad), its box stops short by the spacing, and the grown boxes still cover every
point of the drawn shape. On met1 each contact pad overlaps its own trunk, so the pads of a net
share a NoOverlap2D with the other nets' trunks and with all pads, never with their own trunk.

Objective: least weighted wire capacitance of the critical nets, by the area and perimeter
terms of the rule table's capacitance model in exact integers (units of 2.5e-7 aF). The router
has no pair constraint (signoff/pending): trim.py balances the pairs after it, on the full
model of capmodel.py.
"""

from __future__ import annotations

from ortools.sat.python import cp_model

from .place import POWER, Geometry, PlaceError, net_roles


class Router:
    def __init__(self, cell, R, sites: int, placement: dict, rows: dict):
        self.cell, self.R, self.g = cell, R, Geometry(R)
        self.NS, self.placement, self.rows = sites, placement, rows
        self.W = sites * self.g.site
        self.m = cp_model.CpModel()
        self.series, self.routed = net_roles(cell)
        self.pins = [p for p in cell.ports if p not in POWER]
        self.boxes = {"poly": [], "li1": [], "met1": [], "met2": []}
        self.pads = []            # met1 pads: (net, interval x, interval y)
        self.cost_terms = []
        self.drops = {}           # (row, boundary) -> (y0, y1) of a contact's li1
        self._derive()
        self._build()

    # -- what the placement fixes ------------------------------------------
    def _derive(self):
        """Boundary nets, contacts, through strips and gate pieces of the placement."""
        self.bnet = {}
        gates = {}
        for d in self.cell.devices:
            site, flip = self.placement[d.name]
            left, right = (d.d, d.s) if flip else (d.s, d.d)
            for b, n in ((site, left), (site + 1, right)):
                old = self.bnet.setdefault((d.row, b), n)
                if old != n:
                    raise PlaceError(f"{self.cell.name}: boundary {b} of row {d.row} holds "
                                     f"{old} and {n}")
            gates[d.row, site] = d.g
        self.contacts = sorted((r, b, n) for (r, b), n in self.bnet.items() if n not in self.series)
        self.through = sorted(b for (r, b, n) in self.contacts if r == "N1" and n not in POWER
                              and self.bnet.get(("P", b)) == n)
        self.pieces = []
        for s in range(1, self.NS - 1):
            gn, gp = gates.get(("N1", s)), gates.get(("P", s))
            if gn is not None and gn == gp:
                self.pieces.append(("S", s, gn))
            else:
                if gn is not None:
                    self.pieces.append(("N1", s, gn))
                if gp is not None:
                    self.pieces.append(("P", s, gp))

    # -- helpers -------------------------------------------------------------
    def interval(self, layer, a, b, name):
        """The interval [a - h, b + h] of a drawn extent [a, b] grown by half the spacing."""
        h = self.g.half_space[layer]
        m = self.m
        if isinstance(a, int) and isinstance(b, int):
            return m.NewFixedSizeIntervalVar(a - h, b - a + 2 * h, name)
        start = m.NewIntVar(-10 ** 5, 10 ** 5, name + "s")
        end = m.NewIntVar(-10 ** 5, 10 ** 5, name + "e")
        size = m.NewIntVar(1, 10 ** 5, name + "z")
        m.Add(start == a - h)
        m.Add(end == b + h)
        return m.NewIntervalVar(start, size, end, name)

    def box(self, layer, x0, x1, y0, y1, name):
        ix = self.interval(layer, x0, x1, name + "x")
        iy = self.interval(layer, y0, y1, name + "y")
        self.boxes[layer].append((ix, iy))
        return ix, iy

    def track_var(self, allowed, name):
        g, m = self.g, self.m
        t = m.NewIntVarFromDomain(cp_model.Domain.FromValues(allowed), name)
        y = m.NewIntVar(0, g.height, name + "y")
        m.Add(y == g.track_y(0) + (g.track_y(1) - g.track_y(0)) * t)
        return t, y

    def cost(self, net, coef, expr):
        w = self.cell.critical.get(net, 0)
        if w:
            self.cost_terms.append(w * coef * expr)

    # -- the model -----------------------------------------------------------
    def _build(self):
        m, g, R = self.m, self.g, self.R
        hc = g.hc
        self.li_cost = R.cap("li1_area") * 2 * g.drop_hw + 400 * R.cap("li1_perim")

        # Trunks: each net has trunk 0 and may have trunk 1 on another track; thin met1
        # (met1.1) over every terminal that lands on it. Two trunks are joined by a riser: a
        # terminal whose li1 reaches both, with an mcon on each.
        self.t, self.y, self.xl, self.xr, self.tp = {}, {}, {}, {}, {}
        self.trunk_boxes = []          # (net, interval x, interval y)
        self.terms = {n: [] for n in self.routed}   # net -> [(x or expr, {k: literal})]
        self.term_list = []            # (net, x, {trunk: literal}) of every mcon site
        for n in self.routed:
            for k in (0, 1):
                allowed = g.pin_tracks if (n in self.pins and k == 0) else g.tracks
                t, y = self.track_var(allowed, f"t{k}_{n}")
                xl = m.NewIntVar(0, self.W, f"xl{k}_{n}")
                xr = m.NewIntVar(0, self.W, f"xr{k}_{n}")
                present = m.NewConstant(1) if k == 0 else m.NewBoolVar(f"tp1_{n}")
                m.Add(xr - xl >= g.trunk_min_len)
                m.Add(xr <= self.W - g.half_space["met1"])
                m.Add(xl >= g.half_space["met1"])
                self.t[n, k], self.y[n, k], self.xl[n, k], self.xr[n, k] = t, y, xl, xr
                self.tp[n, k] = present
                h = g.half_space["met1"]
                ix = self.opt_interval(xl - h, xr + h, present, f"tx{k}_{n}")
                iy = self.opt_interval(y - g.trunk_hh - h, y + g.trunk_hh + h, present, f"ty{k}_{n}")
                self.trunk_boxes.append((n, ix, iy))
                length = m.NewIntVar(0, self.W, f"len{k}_{n}")
                m.Add(length == xr - xl).OnlyEnforceIf(present)
                m.Add(length == 0).OnlyEnforceIf(present.Not())
                self.cost(n, R.cap("met1_area") * 2 * g.trunk_hh + 400 * R.cap("met1_perim"), length)
            m.Add(self.t[n, 1] > self.t[n, 0])      # one order of the two, no mirror twins

        # Diffusion contacts: li1 drops to mcons on the net's trunks, or to the tap stripe.
        for (r, b, n) in self.contacts:
            rg = self.rows[r]
            xb = g.bound_x(b)
            x0, x1 = xb - g.drop_hw, xb + g.drop_hw
            if n in POWER:
                if (r == "N1") != (n == "VSS"):
                    raise PlaceError(f"{self.cell.name}: {n} contact in row {r}")
                if r == "N1":
                    y0, y1 = g.li_vss[1] + 2 * g.half_space["li1"], rg.li1
                else:
                    y0, y1 = rg.li0, g.li_vdd[0] - 2 * g.half_space["li1"]
                self.box("li1", x0, x1, y0, y1, f"pw_{r}_{b}")
                continue
            if b in self.through and r == "P":
                continue              # the N row's terminal carries the through strip
            tag = f"{r}_{b}"
            lits = self.terminal(n, xb, tag)
            if b in self.through:
                lo, hi = self.rows["N1"].licons[-1][1] + hc, self.rows["P"].licons[0][0] - hc
                for k, lit in lits.items():
                    m.Add(self.y[n, k] >= lo).OnlyEnforceIf(lit)
                    m.Add(self.y[n, k] <= hi).OnlyEnforceIf(lit)
                self.box("li1", x0, x1, rg.li0, self.rows["P"].li1, f"through_{b}")
                self.drops[r, b] = (rg.li0, self.rows["P"].li1)
                continue
            if rg.side > 0:
                for k, lit in lits.items():
                    m.Add(self.y[n, k] >= rg.licons[-1][1] + hc).OnlyEnforceIf(lit)
                top = self.reach(n, lits, +1, rg.li1, f"reach_{tag}")
                self.box("li1", x0, x1, rg.li0, top, f"drop_{tag}")
                self.drops[r, b] = (rg.li0, top)
                self.cost(n, self.li_cost, top - rg.li0)
            else:
                for k, lit in lits.items():
                    m.Add(self.y[n, k] <= rg.licons[0][0] - hc).OnlyEnforceIf(lit)
                bot = self.reach(n, lits, -1, rg.li0, f"reach_{tag}")
                self.box("li1", x0, x1, bot, rg.li1, f"drop_{tag}")
                self.drops[r, b] = (bot, rg.li1)
                self.cost(n, self.li_cost, rg.li1 - bot)

        # Gate pieces.
        self.piece_vars = []
        for kind, s, n in self.pieces:
            self.piece(kind, s, n)

        # Each net: trunk 0 holds a terminal; trunk 1, if there, holds one and is joined to
        # trunk 0 by a riser: a terminal whose li1 reaches both, with an mcon on each.
        half = g.site // 2
        for n in self.routed:
            on0 = [l[0] for _, l in self.terms[n]]
            m.AddBoolOr(on0)
            risers = []
            for i, (_, l) in enumerate(self.terms[n]):
                rz = m.NewBoolVar(f"riser_{n}_{i}")
                m.AddImplication(rz, l[0])
                m.AddImplication(rz, l[1])
                risers.append(rz)
            m.AddBoolOr(risers).OnlyEnforceIf(self.tp[n, 1])

        # Pins: via1 on a half-site of trunk 0, not over one of the net's own mcons there
        # (the two would overlap on Magic's metal1 plane); a met2 pad and a bar to the east.
        self.via = {}
        for n in self.pins:
            iv = m.NewIntVar(1, 2 * self.NS, f"via_{n}")
            self.via[n] = iv
            xv = half * iv
            for x, lits in self.terms[n]:
                if isinstance(x, int):
                    m.Add(iv != x // half).OnlyEnforceIf(lits[0])
                else:
                    xg, o = x
                    m.Add(iv - o != xg // half).OnlyEnforceIf(lits[0])
            y = self.y[n, 0]
            m.Add(self.xl[n, 0] <= xv - g.via_hw)
            m.Add(self.xr[n, 0] >= xv + g.via_hw)
            ix = self.interval("met1", xv - g.via_hw, xv + g.via_hw, f"vp1_{n}x")
            iy = self.interval("met1", y - g.via_pad_hh, y + g.via_pad_hh, f"vp1_{n}y")
            self.pads.append((n, ix, iy))
            self.box("met2", xv - g.via_hw, xv + g.via_hw, y - g.via_pad_hh, y + g.via_pad_hh,
                     f"vp2_{n}")
            bar0 = xv + g.via_hw + 2 * g.half_space["met2"]
            m.Add(bar0 + 2 <= self.W)
            self.box("met2", bar0, self.W, y - g.bar_hh, y + g.bar_hh, f"bar_{n}")

        # Fixed keep-outs: rails on met1, tap stripes on li1.
        rx = self.interval("met1", 0, self.W, "railx")
        rails = [(rx, self.interval("met1", 0, g.rail, "vssy")),
                 (rx, self.interval("met1", g.height - g.rail, g.height, "vddy"))]
        self.box("li1", g.li_inset, self.W - g.li_inset, *g.li_vss, "vss_li")
        self.box("li1", g.li_inset, self.W - g.li_inset, *g.li_vdd, "vdd_li")

        for layer in ("poly", "li1", "met2"):
            bs = self.boxes[layer]
            if bs:
                m.AddNoOverlap2D([b[0] for b in bs], [b[1] for b in bs])
        # met1: all trunks and the rails; all pads and the rails; each net's pads with every
        # other net's trunks and the rails. A pad overlaps its own trunk by design.
        trunks = [(ix, iy) for _, ix, iy in self.trunk_boxes] + rails
        m.AddNoOverlap2D([b[0] for b in trunks], [b[1] for b in trunks])
        pads = [(ix, iy) for _, ix, iy in self.pads] + rails
        m.AddNoOverlap2D([b[0] for b in pads], [b[1] for b in pads])
        for n in self.routed:
            bs = [(ix, iy) for k, ix, iy in self.pads if k == n]
            bs += [(ix, iy) for k, ix, iy in self.trunk_boxes if k != n] + rails
            m.AddNoOverlap2D([b[0] for b in bs], [b[1] for b in bs])

    def opt_interval(self, start, end, present, name):
        m = self.m
        s = m.NewIntVar(-10 ** 5, 10 ** 5, name + "s")
        e = m.NewIntVar(-10 ** 5, 10 ** 5, name + "e")
        z = m.NewIntVar(1, 10 ** 5, name + "z")
        m.Add(s == start)
        m.Add(e == end)
        return m.NewOptionalIntervalVar(s, z, e, present, name)

    def terminal(self, n, x, tag):
        """A terminal of net n at x (an int, or (gate x, jog) for a pad): literals for an mcon
        on trunk 0 and on trunk 1, their met1 pads, and the trunks' cover of them."""
        g, m = self.g, self.m
        lits = {k: m.NewBoolVar(f"on{k}_{tag}") for k in (0, 1)}
        m.AddBoolOr([lits[0], lits[1]])
        m.AddImplication(lits[1], self.tp[n, 1])
        xe = x if isinstance(x, int) else x[0] + (g.site // 2) * x[1]
        for k, lit in lits.items():
            m.Add(self.xl[n, k] <= xe - g.mcon_pad_hw).OnlyEnforceIf(lit)
            m.Add(self.xr[n, k] >= xe + g.mcon_pad_hw).OnlyEnforceIf(lit)
            ix = self.opt_interval(xe - g.mcon_pad_hw - g.half_space["met1"],
                                   xe + g.mcon_pad_hw + g.half_space["met1"], lit, f"px{k}_{tag}")
            iy = self.opt_interval(self.y[n, k] - g.mcon_pad_hh - g.half_space["met1"],
                                   self.y[n, k] + g.mcon_pad_hh + g.half_space["met1"], lit,
                                   f"py{k}_{tag}")
            self.pads.append((n, ix, iy))
        self.terms[n].append((x, lits))
        self.term_list.append((n, xe, lits))
        return lits

    def reach(self, n, lits, side, floor, name):
        """How far a drop must reach: past the mcon on each trunk it lands on (side +1: up
        from the N row; -1: down from the P row); never short of its own strip (floor)."""
        g, m = self.g, self.m
        parts = [floor]
        for k, lit in lits.items():
            v = m.NewIntVar(0, g.height, f"{name}{k}")
            m.Add(v == self.y[n, k] + side * g.hc).OnlyEnforceIf(lit)
            m.Add(v == floor).OnlyEnforceIf(lit.Not())
            parts.append(v)
        r = m.NewIntVar(0, g.height, name)
        (m.AddMaxEquality if side > 0 else m.AddMinEquality)(r, parts)
        return r

    def piece(self, kind, s, n):
        """A gate's poly: kind N1 (up from the N row to its pad), P (down from the P row), S
        (one column from the N row to the P row); a pad with a poly contact on a track, jogged
        half a site west or east or not at all; li1 from the pad to mcons on the trunks."""
        m, g, R = self.m, self.g, self.R
        xg = g.gate_x(s)
        nrow, prow = self.rows.get("N1"), self.rows.get("P")
        lo = (nrow.y1 if nrow else g.y_nw) + g.pad_from_diff + g.hc
        hi = (prow.y0 if prow else g.y_nw) - g.pad_from_pdiff - g.hc
        ks = [k for k in g.tracks if lo <= g.track_y(k) <= hi]
        if not ks:
            raise PlaceError(f"{self.cell.name}: no track for a poly pad between the rows")
        tag = f"{kind}_{s}"
        kp, yp = self.track_var(ks, f"kp_{tag}")
        o = m.NewIntVar(-1, 1, f"o_{tag}")
        om, op = m.NewBoolVar(f"om_{tag}"), m.NewBoolVar(f"op_{tag}")
        m.Add(o == op - om)
        m.AddBoolOr([om.Not(), op.Not()])
        half = g.site // 2
        xp = xg + half * o
        x0 = xg - g.pad_hw - half * om + (g.pad_hw - g.half_l) * op
        x1 = xg + g.pad_hw + half * op - (g.pad_hw - g.half_l) * om
        self.box("poly", x0, x1, yp - g.pad_hh, yp + g.pad_hh, f"pad_{tag}")
        gap = g.pad_hh + 2 * g.half_space["poly"]
        poly_cost = R.cap("poly_area") * 2 * g.half_l + 400 * R.cap("poly_perim")
        if kind in ("N1", "S"):
            self.box("poly", xg - g.half_l, xg + g.half_l, nrow.y0 - g.endcap, yp - gap, f"pln_{tag}")
            self.cost(n, poly_cost, yp - g.pad_hh - nrow.y1)
        if kind in ("P", "S"):
            self.box("poly", xg - g.half_l, xg + g.half_l, yp + gap, prow.y1 + g.endcap, f"plp_{tag}")
            self.cost(n, poly_cost, prow.y0 - yp - g.pad_hh)
        # An mcon on the trunk at the pad's own track sits on the poly contact (a stacked
        # contact, which Magic and the kit allow); on another track li1 runs from pad to mcon.
        lits = self.terminal(n, (xg, o), f"g{tag}")
        ya = self.reach(n, lits, -1, yp - g.li_pad_hh, f"ya_{tag}")
        yb = self.reach(n, lits, +1, yp + g.li_pad_hh, f"yb_{tag}")
        self.box("li1", xp - g.drop_hw, xp + g.drop_hw, ya, yb, f"gli_{tag}")
        self.cost(n, self.li_cost, yb - ya)
        self.piece_vars.append(dict(kind=kind, s=s, net=n, kp=kp, o=o, lits=lits, ya=ya, yb=yb))

"""The routing grid of one placed slice (architecture section 5): what route.py solves on.

With the devices placed, the slice is a frame of fixed shapes (rails, taps, diffusion, gates,
contact strips) and a graph to route on:

  vertices  ("li1", j, k) and ("met1", j, k): column j (the site boundary at x = j * 0.46 um,
            where diffusion contacts sit) crossing track k; ("T", i): terminal i, a virtual
            vertex joined to the grid by its access arcs.
  pieces    an edge (a wire between neighbouring vertices of one layer, in either direction),
            an mcon (li1 vertex to met1 vertex, with its met1 pad), a gate pad (poly pad, poly
            contact and li1 over it, joining a gate terminal to an li1 vertex), a pin (via1,
            met1 and met2 pads and a met2 bar to the east edge, joining a pin terminal to a
            met1 vertex).
  terminals a diffusion contact (its li1 strip, fixed, covers the li1 vertices of its column
            inside the row: access arcs to each), a gate (one pad among its candidates: a track
            between the rows; the pad jogged in poly onto the boundary west or east of the gate,
            or kept on the gate with its li1 along the track over both boundaries), a pin.

Columns one site apart keep two nets' wires on neighbouring columns legal on li1 (0.46 - 0.17 =
0.29 um >= 0.17 um) and met1 (0.32 >= 0.14); tracks 0.34 um apart are the li1 pitch.

Each design rule is a local relation between two pieces, found here from their drawn shapes
and the rule table's spacings (Chebyshev distance, the stricter of the two corner measures):
  touch  shapes on one conducting layer overlap or share an edge: if both are used, one net;
  near   closer than the layer's spacing without touching: if both are used, one net, and a
         third used piece fills the gap between them (it contains the gap and touches both),
         else the two would leave a notch; where no piece can, never both;
  cut    two mcon cuts closer than mcon.2, two poly contacts closer than licon.2 (the pads of
         two gates of one net, jogged onto neighbouring sites, overlap in poly but not their
         contacts), or a via1 on an mcon: never both, whatever the net.
Pins on one track exclude each other (a bar runs to the east edge over the other's pad).
Pieces that a fixed shape rules out are dropped; pieces beside a fixed shape of a net may carry
only that net (and need a fill if they are near it).
"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from . import crossing
from . import image as image_mod
from .geometry import POWER, Geometry, PlaceError, net_roles, row_geoms
from .layout import CHECKED, Rect, gap_rect, relation, widened

COND = ("poly", "li1", "met1", "met2")          # conducting layers of the exclusion model
LICONS = ("ndc", "pdc", "psc", "nsc")           # diffusion and tap contacts (no mcon over them)
BUCKET = 140                                    # grid units (0.7 um) of the spatial index
TYPES = {layer: set(CHECKED[layer][0]) for layer in COND}


@dataclass
class Piece:
    id: int
    kind: str                 # frame, edge, mcon, pad, pin
    rects: list               # Rect as drawn (net left None; the solution gives it)
    net: str | None = None    # the one net it may carry (frame, pad, pin); None: any routed net
    ends: tuple = ()          # edge, mcon, pad, pin: (vertex, vertex)
    cols: tuple = (0, 0)      # least and greatest column it spans
    term: int | None = None   # pad, pin: the terminal it belongs to
    own: list = field(default_factory=list)   # rects for the cost estimate
    track: int | None = None  # pin: its track
    bar: Rect | None = None   # pin: its met2 bar to the east edge
    layers: dict = field(default_factory=dict)   # conducting layer -> its rects there
    claims: tuple = ()        # the grid vertices whose wire square its shapes cover

    def on(self, layer):
        return self.layers.get(layer, ())


@dataclass
class Terminal:
    id: int
    net: str
    kind: str                 # contact, gate, pin
    where: str                # for messages: row and boundary, gate and site, or "pin"
    access: list = field(default_factory=list)      # contact: li1 vertices its strip covers
    candidates: list = field(default_factory=list)  # gate, pin: piece ids


def contains(r: Rect, g: tuple) -> bool:
    """r holds the gap g (a zero-width gap with room on both sides)."""
    x0, y0, x1, y1 = widened(g)
    return r.x0 <= x0 and r.y0 <= y0 and r.x1 >= x1 and r.y1 >= y1


def cuts_clash(a: "Piece", b: "Piece", mcon_space: int, licon_space: int) -> bool:
    """A cut rule between two pieces, whatever their nets: two mcon cuts closer than mcon.2, or
    two poly contacts closer than licon.2 or overlapping (two gates' pads jogged onto one
    boundary share one contact, which is no clash), or a via1 on an mcon (one Magic plane
    holds both)."""
    for x in a.rects:
        for y in b.rects:
            # two pads on one spot share one contact
            if x.layer == y.layer == "pc" and (x.x0, x.y0) != (y.x0, y.y0):
                kind, d = relation(x, y)
                if kind == "touch" or d < licon_space:
                    return True
            if x.layer not in ("mcon", "via1") or y.layer not in ("mcon", "via1"):
                continue
            kind, d = relation(x, y)
            if x.layer == y.layer == "mcon" and (kind == "touch" or d < mcon_space):
                return True
            if x.layer != y.layer and kind == "touch":
                return True
    return False


def supply_frame(g: Geometry, sites: int, taps: bool = True) -> list[tuple]:
    """What every slice holds whatever its devices, as (Rect, net) in drawing order: the rails,
    the nwell and, with taps, each tap stripe with its contacts, its li1 tie and the rail mcons.
    net is the piece's net for the router's frame pieces, None for the other shapes (well,
    diffusion and cuts, a cut carrying its own net)."""
    W, H, R = sites * g.site, g.height, Rect
    out = [(R("metal1", 0, 0, W, g.rail), "VSS"), (R("metal1", 0, H - g.rail, W, H), "VDD"),
           (R("nwell", 0, g.y_nw, W, H), None)]
    if not taps:
        return out
    for net, tap, diff, cont, li, mc, inset, lc in (
            ("VSS", g.ptap, "psd", "psc", g.li_vss, g.mcon_vss, g.ptap_inset, g.licon_vss),
            ("VDD", g.ntap, "nsd", "nsc", g.li_vdd, g.mcon_vdd, g.ntap_inset, g.licon_vdd)):
        out.append((R(diff, inset, tap[0], W - inset, tap[1]), None))
        out.append((R("locali", g.li_inset, li[0], W - g.li_inset, li[1]), net))
        for j in range(sites):
            xc = g.gate_x(j)
            if xc - g.hc - g.tap_licon_margin >= inset and xc + g.hc + g.tap_licon_margin <= W - inset:
                out.append((R(cont, xc - g.hc, lc[0], xc + g.hc, lc[1], net), None))
        for b in range(1, sites):
            xb = g.bound_x(b)
            out.append((R("mcon", xb - g.hc, mc[0], xb + g.hc, mc[1]), net))
    return out


class Grid:
    """The frame, the pieces, the terminals and the relations of one placed slice."""

    def __init__(self, cell, R, sites: int, placement: dict, band=None):
        """band: the crossing band (crossing.Band) of a slice whose image has a crossing pair."""
        self.cell, self.R, self.g = cell, R, Geometry(R)
        self.NS, self.placement = sites, placement
        self.W, self.H = sites * self.g.site, self.g.height
        self.rows = row_geoms(cell, self.g)
        self.series, self.routed = net_roles(cell)
        self.pins = [p for p in cell.ports if p not in POWER]
        self.cols = list(range(1, sites))
        self.pieces: list[Piece] = []
        self.terminals: list[Terminal] = []
        self.frame_other: list[Rect] = []      # drawn shapes off the routing layers (well,
        # diffusion, fets' diffusion, taps' diffusion) and contact cuts
        self.diff_nets: list[tuple] = []       # (Rect, net) of diffusion, for the cost estimate
        self.image = image_mod.of(cell)
        self.band, self.band_pieces, self.band_zone, self.band_ends = None, {}, [], set()
        self.band_spec = band
        why = self.image and image_mod.width_problem(self.image, sites)
        if why:
            raise PlaceError(f"{cell.name}: {why}")
        self.axis = sites // 2
        self._derive()
        self._frame()
        self._grid()
        self._terminals()
        self._bucket = self._index(self.pieces)
        self._prune()
        self._windows()
        self._relations()
        self._images()

    # -- what the placement fixes --------------------------------------------
    def _derive(self):
        self.bnet, self.gates = {}, {}
        for d in self.cell.devices:
            if d.name not in self.placement:
                raise PlaceError(f"{self.cell.name}: the placement has no site for {d.name}")
            site, flip = self.placement[d.name]
            if not 1 <= site <= self.NS - 2:
                raise PlaceError(f"{self.cell.name}: {d.name} at site {site} of {self.NS}: the "
                                 "first and last sites stay empty")
            left, right = (d.d, d.s) if flip else (d.s, d.d)
            for b, n in ((site, left), (site + 1, right)):
                old = self.bnet.setdefault((d.row, b), n)
                if old != n:
                    raise PlaceError(f"{self.cell.name}: boundary {b} of row {d.row} holds "
                                     f"{old} and {n}")
            if (d.row, site) in self.gates:
                raise PlaceError(f"{self.cell.name}: two devices on site {site} of row {d.row}")
            self.gates[d.row, site] = d
        self.contacts = sorted((r, b, n) for (r, b), n in self.bnet.items() if n not in self.series)
        # (kind, site, net): S spans the channel under P in one poly column, joining P's gate
        # and the gate of the NMOS row under it (N2 where the slice has it, else N1)
        self.nup = "N2" if "N2" in self.rows else "N1"
        self.gate_pieces, self.ties = [], []
        for s in range(1, self.NS - 1):
            dn, dp = self.gates.get((self.nup, s)), self.gates.get(("P", s))
            low = self.gates.get(("N1", s)) if self.nup == "N2" else None
            if low and dn and low.g == dn.g:
                self.gate_pieces.append(("S1", s, low.g))   # one column across N1's channel
                dn = None
            elif low:
                self.gate_pieces.append(("N1", s, low.g))
            if dn and dn.g == "VDD":
                self.ties.append((dn, s))        # always on: tied to VDD by a fixed column
                dn = None
            if dn and dp and dn.g == dp.g:
                self.gate_pieces.append(("S", s, dn.g))
            else:
                if dn:
                    self.gate_pieces.append((self.nup, s, dn.g))
                if dp:
                    self.gate_pieces.append(("P", s, dp.g))
        for kind, s, n in self.gate_pieces:
            if n in POWER:
                raise PlaceError(f"{self.cell.name}: a {kind} gate on site {s} is tied to {n}; "
                                 "only an always-on nfet of the row under P (gate VDD) is built")

    def add(self, kind, rects, **kw) -> Piece:
        p = Piece(len(self.pieces), kind, rects, **kw)
        if not p.claims:
            p.claims = tuple(v for v in p.ends if v[0] != "T")
        if not p.own:
            p.own = list(rects)
        for layer in COND:
            on = [r for r in rects if r.layer in TYPES[layer]]
            if on:
                p.layers[layer] = on
        self.pieces.append(p)
        return p

    # -- the fixed frame ------------------------------------------------------
    def _frame(self):
        g, R = self.g, Rect
        for rect, net in supply_frame(g, self.NS):
            if net is None:
                self.frame_other.append(rect)
            else:
                self.add("frame", [rect], net=net)
        # Devices: diffusion and channel; the gate's poly past the far side of its row.
        magic = self.R.get("devices.magic")
        for d in self.cell.devices:
            rg = self.rows[d.row]
            site, _ = self.placement[d.name]
            diff = "pdiff" if d.row == "P" else "ndiff"
            self.frame_other.append(R(diff, g.bound_x(site) - g.diff_past, rg.y0,
                                      g.bound_x(site + 1) + g.diff_past, rg.y1))
            xg = g.gate_x(site)
            self.add("frame", [R(magic[d.type], xg - g.half_l, rg.y0, xg + g.half_l, rg.y1)], net=d.g)
            # the endcap on the side away from the gate's contact: below an NMOS row, above P;
            # above N2 where its gate's contact is the column it shares with N1 (S1), below it
            side = rg.side
            if d.row == "N2" and ("S1", site, d.g) in self.gate_pieces:
                side = -1
            if side > 0:
                far = R("poly", xg - g.half_l, rg.y0 - g.endcap, xg + g.half_l, rg.y0)
            else:
                far = R("poly", xg - g.half_l, rg.y1, xg + g.half_l, rg.y1 + g.endcap)
            self.add("frame", [far], net=d.g)
        for kind, s, n in self.gate_pieces:
            if kind in ("S", "S1"):  # one poly column across the channel, whatever its pad
                xg = g.gate_x(s)
                y0, y1 = ((self.rows[self.nup].y1, self.rows["P"].y0) if kind == "S"
                          else (self.rows["N1"].y1, self.rows["N2"].y0))
                self.add("frame", [R("poly", xg - g.half_l, y0, xg + g.half_l, y1)], net=n)
        tied = {s for _, s in self.ties}
        for d, s in self.ties:
            rects = self._tie(s)
            if s + 1 in tied:        # neighbouring ties: one poly pad (0.19 um apart, < poly.2)
                pad = rects[1]
                rects.append(Rect("poly", pad.x0, pad.y0, pad.x1 + g.site, pad.y1))
            self.add("frame", rects, net="VDD")
        # Diffusion by net, for the cost estimate: the diffusion around each boundary.
        for (r, b), n in self.bnet.items():
            rg = self.rows[r]
            xb = g.bound_x(b)
            inner = g.site // 2 - g.half_l
            x0 = xb - inner if (r, b - 1) in self.gates else xb - g.diff_past
            x1 = xb + inner if (r, b) in self.gates else xb + g.diff_past
            self.diff_nets.append((R("ndiff", x0, rg.y0, x1, rg.y1), n))
        # Contacts: cuts, and the li1 strip: to the tap stripe for a rail's, else over the cuts
        # and every track of the row (the access vertices of its terminal).
        self.strip_tracks = {}
        for (r, b, n) in self.contacts:
            rg = self.rows[r]
            xb = g.bound_x(b)
            cont = "pdc" if r == "P" else "ndc"
            for (c0, c1) in rg.licons:
                self.frame_other.append(R(cont, xb - g.hc, c0, xb + g.hc, c1, n))
            ks = [k for k in g.tracks if rg.y0 <= g.track_y(k) <= rg.y1]
            if n in POWER:
                if (r, n) not in (("N1", "VSS"), ("P", "VDD")):
                    raise PlaceError(f"{self.cell.name}: {n} contact in row {r}")
                y0, y1 = (g.li_vss[1], rg.li1) if r == "N1" else (rg.li0, g.li_vdd[0])
            else:
                if not ks:
                    raise PlaceError(f"{self.cell.name}: no track crosses row {r}")
                y0 = min(rg.li0, g.track_y(ks[0]) - g.li_hw)
                y1 = max(rg.li1, g.track_y(ks[-1]) + g.li_hw)
                self.strip_tracks[r, b] = ks
            self.add("frame", [R("locali", xb - g.li_hw, y0, xb + g.li_hw, y1)], net=n)

    # -- the graph ------------------------------------------------------------
    def _grid(self):
        g, cols, tracks = self.g, self.cols, self.g.tracks
        for layer, hw, t in (("li1", g.li_hw, "locali"), ("met1", g.m1_hw, "metal1")):
            for j in cols:
                for k in tracks:
                    x, y = g.col_x(j), g.track_y(k)
                    if j + 1 in cols:       # east
                        x1 = g.col_x(j + 1)
                        self.add("edge", [Rect(t, x - hw, y - hw, x1 + hw, y + hw)],
                                 ends=((layer, j, k), (layer, j + 1, k)), cols=(j, j + 1),
                                 own=[Rect(t, x, y - hw, x1, y + hw)])
                    if k + 1 in tracks:     # north
                        y1 = g.track_y(k + 1)
                        self.add("edge", [Rect(t, x - hw, y - hw, x + hw, y1 + hw)],
                                 ends=((layer, j, k), (layer, j, k + 1)), cols=(j, j),
                                 own=[Rect(t, x - hw, y, x + hw, y1)])
        for j in cols:
            for k in tracks:
                x, y = g.col_x(j), g.track_y(k)
                self.add("mcon", [Rect("mcon", x - g.hc, y - g.hc, x + g.hc, y + g.hc),
                                  Rect("metal1", x - g.mcon_pad_hw, y - g.mcon_pad_hh,
                                       x + g.mcon_pad_hw, y + g.mcon_pad_hh)],
                         ends=(("li1", j, k), ("met1", j, k)), cols=(j, j),
                         own=[Rect("metal1", x - g.mcon_pad_hw, y - g.mcon_pad_hh,
                                   x + g.mcon_pad_hw, y + g.mcon_pad_hh)])

    def _pad(self, kind, s, k, mode) -> tuple[list, int]:
        """A gate pad's shapes and the column it joins. Mode W or E jogs the pad in poly onto
        the boundary west or east of the gate; mode C keeps it on the gate, and its li1 runs
        along the track over both boundaries beside it (it joins the west one; the east one is
        an li1 edge away). The li1 over the poly contact runs along the track: 0.35 um long
        (li.5's 0.08 um each side of the cut, and li.6's area), one track high, so it leaves
        the tracks above and below free."""
        g, R = self.g, Rect
        xg, yp = g.gate_x(s), g.track_y(k)
        j = {"W": s, "E": s + 1, "C": s}[mode]
        xp = xg if mode == "C" else g.col_x(j)
        rects = [R("poly", min(xg - g.half_l, xp - g.pad_hw), yp - g.pad_hh,
                   max(xg + g.half_l, xp + g.pad_hw), yp + g.pad_hh),
                 R("pc", xp - g.hc, yp - g.hc, xp + g.hc, yp + g.hc)]
        if mode == "C":
            rects.append(R("locali", g.col_x(s) - g.li_hw, yp - g.li_hw,
                           g.col_x(s + 1) + g.li_hw, yp + g.li_hw))
        else:
            rects.append(R("locali", xp - g.li_pad_hh, yp - g.li_hw, xp + g.li_pad_hh, yp + g.li_hw))
        if kind in ("N1", "N2"):
            rects.append(R("poly", xg - g.half_l, self.rows[kind].y1, xg + g.half_l, yp))
        elif kind == "P":
            rects.append(R("poly", xg - g.half_l, yp, xg + g.half_l, self.rows["P"].y0))
        return rects, j

    def _tie(self, s) -> list:
        """The fixed tie of an always-on nfet's gate (gate VDD) in the row under P: its poly
        runs up the site's centre, through the channel and the P row (the placer keeps the P
        sites s - 1 to s + 1 empty), to a poly contact on the highest track that keeps poly
        spacing from the ntap stripe, and li1 over the contact joins the VDD tap strip. It is
        VDD's, so the router keeps every other net clear of it."""
        g, R = self.g, Rect
        xg = g.gate_x(s)
        ks = [k for k in g.tracks                       # poly.4's spacing to the ntap stripe
              if g.track_y(k) + g.pad_hh + self.R.u("spacing.poly_diff") <= g.ntap[0]]
        yp = g.track_y(ks[-1])
        return [R("poly", xg - g.half_l, self.rows[self.nup].y1, xg + g.half_l, yp),
                R("poly", xg - g.pad_hw, yp - g.pad_hh, xg + g.pad_hw, yp + g.pad_hh),
                R("pc", xg - g.hc, yp - g.hc, xg + g.hc, yp + g.hc),
                R("locali", xg - g.hc, yp - g.hc - g.li_over, xg + g.hc, g.li_vdd[0])]

    def _terminals(self):
        g, R = self.g, Rect
        for (r, b, n) in self.contacts:
            if n in POWER:
                continue
            t = Terminal(len(self.terminals), n, "contact", f"row {r} boundary {b}")
            t.access = [("li1", b, k) for k in self.strip_tracks[r, b]]
            self.terminals.append(t)
        # gate.pad_offsets: the pad's centre half a site west (-1) or east (+1) of the gate, on
        # a boundary, or on the gate (0)
        self.pad_modes = [{-1: "W", 1: "E", 0: "C"}[o] for o in self.R.get("gate.pad_offsets")]
        for kind, s, n in self.gate_pieces:
            pad_ks = g.pad_tracks(self.rows, kind)
            if not pad_ks:
                raise PlaceError(f"{self.cell.name}: no track for the poly pad of the {kind} "
                                 f"gate on site {s}")
            t = Terminal(len(self.terminals), n, "gate", f"{kind} gate on site {s}")
            self.terminals.append(t)
            for k in pad_ks:
                for mode in self.pad_modes:
                    rects, j = self._pad(kind, s, k, mode)
                    if j not in self.cols or (mode == "C" and j + 1 not in self.cols):
                        continue
                    claims = [("li1", j, k)] + ([("li1", j + 1, k)] if mode == "C" else [])
                    # a pad on the gate joins the boundary west of it; in an imaged slice also
                    # one that joins the east boundary, the mirror of a west-joining one
                    for end in ([j, j + 1] if mode == "C" and self.image else [j]):
                        p = self.add("pad", rects, net=n, ends=(("T", t.id), ("li1", end, k)),
                                     cols=(j, j + (mode == "C")), term=t.id, claims=tuple(claims))
                        t.candidates.append(p.id)
        hv = g.via_pad_hh                 # Magic draws via1 as the 0.26 um square its cut needs
        # An imaged slice (image.py): each pin is a met2 bar across the whole slice (to within
        # met2 spacing of the west edge, so that a neighbour's bar ending at the edge keeps
        # clear), which is its own mirror image and so crosses both halves alike (T2); the
        # net reaches it by a via1 at any column, and may use more than one, so that the bar
        # also joins the net's two halves. Each via1's met2 pad has a pad at its mirror.
        imaged = self.image is not None
        for n in self.pins:
            t = Terminal(len(self.terminals), n, "pin", "pin")
            self.terminals.append(t)
            for j in self.cols:
                x = g.col_x(j)
                if x - g.via_hw < g.space["met2"] // 2 or x + g.via_hw + g.space["met2"] + 2 > self.W:
                    continue
                if imaged and self.W - x + g.via_hw + g.space["met2"] + 2 > self.W:
                    continue                 # its mirrored pad must keep clear of the west edge
                for k in g.pin_tracks:
                    y = g.track_y(k)
                    rects = [R("via1", x - hv, y - hv, x + hv, y + hv),
                             R("metal1", x - g.via_hw, y - g.via_pad_hh, x + g.via_hw, y + g.via_pad_hh),
                             R("metal2", x - g.via_hw, y - g.via_pad_hh, x + g.via_hw, y + g.via_pad_hh)]
                    bar = R("metal2", x + g.via_hw, y - g.bar_hh, self.W, y + g.bar_hh)
                    if imaged:
                        bar = R("metal2", g.space["met2"], y - g.bar_hh, self.W, y + g.bar_hh)
                        if 2 * x != self.W:
                            xm = self.W - x
                            rects.append(R("metal2", xm - g.via_hw, y - g.via_pad_hh,
                                           xm + g.via_hw, y + g.via_pad_hh))
                    p = self.add("pin", rects, net=n, ends=(("T", t.id), ("met1", j, k)),
                                 cols=(j, j), term=t.id, track=k, bar=bar)
                    t.candidates.append(p.id)
        if imaged:
            # the met1 pad of a via1 has a pad of the image net at its mirror (route.py), so
            # that the two halves' met1 stay images; it joins nothing
            for j in self.cols:
                for k in g.pin_tracks:
                    x, y = g.col_x(j), g.track_y(k)
                    self.add("dummy", [R("metal1", x - g.via_hw, y - g.via_pad_hh, x + g.via_hw,
                                         y + g.via_pad_hh)], ends=(), cols=(j, j),
                             claims=(("met1", j, k),), track=k)
        nets = {t.net for t in self.terminals}
        for n in self.routed:
            if n not in nets:
                raise PlaceError(f"{self.cell.name}: net {n} has no terminal to route")

    # -- relations ------------------------------------------------------------
    def _index(self, pieces):
        """Buckets of 0.7 um, each holding the pieces whose shapes come within the widest
        spacing of it."""
        reach = max(self.g.space.values())
        buckets = defaultdict(set)
        for p in pieces:
            for r in p.rects:
                for bx in range((r.x0 - reach) // BUCKET, (r.x1 + reach) // BUCKET + 1):
                    for by in range((r.y0 - reach) // BUCKET, (r.y1 + reach) // BUCKET + 1):
                        buckets[bx, by].add(p.id)
        return buckets

    def _pairs(self, keep):
        """Every pair (a, b), a < b, of pieces that keep() accepts and that share a bucket."""
        seen = set()
        for ids in self._bucket.values():
            ids = sorted(i for i in ids if keep(i))
            for i, a in enumerate(ids):
                for b in ids[i + 1:]:
                    if (a, b) not in seen:
                        seen.add((a, b))
                        yield self.pieces[a], self.pieces[b]

    def layer_relation(self, a: Piece, b: Piece, layer: str):
        """None, ('touch',), or ('near', [gap rects]) on one conducting layer."""
        ra, rb = a.on(layer), b.on(layer)
        if not ra or not rb:
            return None
        space = self.g.space[layer]
        near = []
        for x in ra:
            for y in rb:
                kind, d = relation(x, y)
                if kind == "touch":
                    return ("touch",)
                if d < space:
                    near.append(gap_rect(x, y))
        return ("near", near) if near else None

    def _prune(self):
        """Drop the pieces a fixed shape rules out; note the one net a fixed shape beside a
        piece leaves it, and the fills a piece near a fixed shape needs (frame_fill)."""
        self.only, dead, needs = {}, set(), []
        mcon_space, licon_space = self.g.space["mcon"], self.g.space["licon"]
        for f, p in self._pairs(lambda i: True):
            if (f.kind == "frame") == (p.kind == "frame"):
                continue
            if p.kind == "frame":
                f, p = p, f
            for layer in COND:
                rel = self.layer_relation(f, p, layer)
                if rel is None:
                    continue
                if (f.net not in self.routed or (p.net is not None and p.net != f.net)
                        or self.only.setdefault(p.id, f.net) != f.net):
                    dead.add(p.id)
                elif rel[0] == "near":
                    needs.append((f, p, layer, rel[1]))
            if cuts_clash(f, p, mcon_space, licon_space):    # the rails' mcons, fixed contacts
                dead.add(p.id)
        licons = [r for r in self.frame_other if r.layer in LICONS]
        for p in self.pieces:            # no mcon over a diffusion or tap contact
            if p.kind == "mcon" and any(relation(p.rects[0], r)[0] == "touch" for r in licons):
                dead.add(p.id)
        self.frame_fill = []
        for f, p, layer, gaps in needs:
            if p.id in dead:
                continue
            covers = self._covers(f, p, gaps, layer)
            if covers is True:
                continue
            if covers:
                self.frame_fill.append((p.id, covers))
            else:
                dead.add(p.id)
        self.dead = dead

    def _covers(self, a: Piece, b: Piece, gaps, layer):
        """Pieces that fill every gap between a and b on the layer: each contains every gap
        rect and touches both there. True if a fixed shape does."""
        out = []
        ids = set()
        for (x0, y0, _, _) in gaps:      # a piece that contains a gap contains its corner
            ids |= self._bucket.get((x0 // BUCKET, y0 // BUCKET), set())
        for c in (self.pieces[i] for i in sorted(ids)):
            if c.id in (a.id, b.id):
                continue
            rc = c.on(layer)
            if not rc or not all(any(contains(r, gp) for r in rc) for gp in gaps):
                continue
            if (self.layer_relation(c, a, layer) == ("touch",)
                    and self.layer_relation(c, b, layer) == ("touch",)):
                if c.kind == "frame":
                    return True
                out.append(c.id)
        return out

    def _windows(self):
        """Each routed net's columns: its terminals' and window_columns more on each side."""
        lo, hi = {}, {}
        for t in self.terminals:
            if t.kind == "pin":
                continue
            cs = [v[1] for v in t.access] + [self.pieces[c].cols[0] for c in t.candidates]
            lo[t.net] = min([lo.get(t.net, 10 ** 6)] + cs)
            hi[t.net] = max([hi.get(t.net, -1)] + cs)
        w = self.g.window
        self.window = {n: (lo[n] - w, hi[n] + w) for n in lo}
        for n in self.routed:
            if n not in self.window:          # a net of pins only
                self.window[n] = (self.cols[0], self.cols[-1])
        img = image_mod.of(self.cell)
        if img is not None:
            # An imaged slice: a net's window holds its image's mirrored.
            win = {}
            for n, (a, b) in self.window.items():
                ma, mb = self.window[img.net(n)]
                win[n] = (min(a, self.NS - mb), max(b, self.NS - ma))
            self.window = win
        self.allowed = {}
        for p in self.pieces:
            if p.kind == "frame" or p.id in self.dead:
                continue
            if p.net is not None:
                nets = [p.net]
            elif p.id in self.only:
                nets = [self.only[p.id]]
            else:
                nets = self.routed
            nets = [n for n in nets if self.window[n][0] <= p.cols[0] and p.cols[1] <= self.window[n][1]]
            if nets:
                self.allowed[p.id] = nets
        if self.band_spec is not None:
            crossing.apply(self, self.band_spec)
        elif self.image is not None and crossing.crossing_pairs(self.cell, self.image):
            raise PlaceError(f"{self.cell.name}: {crossing.crossing_pairs(self.cell, self.image)[0]} "
                             "cross the axis and the placement names no crossing band: run `make search`")
        for t in self.terminals:
            t.candidates = [c for c in t.candidates if c in self.allowed]
            if t.kind != "contact" and not t.candidates:
                raise PlaceError(f"{self.cell.name}: {t.kind} of {t.net} ({t.where}) has no "
                                 "pad or pin position the fixed shapes leave free")

    def _relations(self):
        """Pairs of live pieces: same (touch or near: one net if both used), fill (near: a
        third piece between them), never (no fill possible, or a cut rule)."""
        self.same, self.fill, never = [], [], set()
        mcon_space, licon_space = self.g.space["mcon"], self.g.space["licon"]
        for pa, pb in self._pairs(lambda i: i in self.allowed):
            a, b = pa.id, pb.id
            if pa.term is not None and pa.term == pb.term:
                continue               # candidates of one terminal: one of them is used
            near, related = [], False
            for layer in COND:
                r = self.layer_relation(pa, pb, layer)
                if r is not None:
                    related = True
                    if r[0] == "near":
                        near.append((layer, r[1]))
            if related:
                if not set(self.allowed[a]) & set(self.allowed[b]):
                    never.add((a, b))
                else:
                    if not set(pa.claims) & set(pb.claims):   # else one owner of the vertex
                        self.same.append((a, b))
                    for layer, gaps in near:
                        covers = self._covers(pa, pb, gaps, layer)
                        if covers is True:
                            continue
                        covers = [c for c in covers if c in self.allowed]
                        if covers:
                            self.fill.append((a, b, covers))
                        else:
                            never.add((a, b))
            if cuts_clash(pa, pb, mcon_space, licon_space):
                never.add((a, b))
        self.never = sorted(never)
        self.pin_tracks = defaultdict(list)     # one pin a track
        for pid in self.allowed:
            if self.pieces[pid].kind == "pin":
                self.pin_tracks[self.pieces[pid].track].append(pid)

    # -- images ----------------------------------------------------------------
    def _images(self):
        """The mirror of every live piece outside the spine (image.py): mirror[p] is the live
        piece whose shapes are p's mirrored about the slice's axis, or None where that piece is
        not live (p may then carry no net). Pins (via1 onto a bar) are not imaged, and the
        pieces over the spine, the centre devices' columns (image.spine), are exempt."""
        self.mirror, self.exempt, self.spine, self.spine_nets = {}, set(), None, set()
        if self.image is None:
            return
        self.spine = image_mod.spine(self.image, self.placement, self.NS)
        if self.spine:
            # nets with a contact or a gate over the spine, or on both sides of it, are routed
            # freely (SABL's cross-coupled pair joins each sense node to the gate of its image's
            # pfet, on the other half: it must cross the spine, where nothing is imaged); every
            # other net is imaged and keeps out of the spine
            lo, hi = self.spine
            sides = defaultdict(set)
            for t in self.terminals:
                cols = [v[1] for v in t.access] + [self.pieces[c].cols[0] for c in t.candidates
                                                   if t.kind == "gate"]
                if any(lo <= c <= hi for c in cols):
                    self.spine_nets |= {t.net, self.image.net(t.net)}
                sides[t.net] |= {c < lo for c in cols if not lo <= c <= hi}
            for n, got in sides.items():
                if len(got) == 2:
                    self.spine_nets |= {n, self.image.net(n)}
        live = [p for p in self.live() if p.id not in self.band_pieces]
        key = {self._shape_key(p): p.id for p in live if p.kind not in ("pin", "dummy")}
        for p in live:
            if p.kind in ("pin", "dummy"):
                continue
            if self.spine and p.cols[1] >= self.spine[0] and p.cols[0] <= self.spine[1]:
                self.exempt.add(p.id)
                continue
            self.mirror[p.id] = key.get(self._shape_key(p, mirrored=True))

    def _shape_key(self, p, mirrored=False):
        """A piece's shapes and the grid vertices it joins, or their mirror images."""
        W = self.W
        shapes = tuple(sorted((r.layer, W - r.x1, r.y0, W - r.x0, r.y1) if mirrored
                              else (r.layer, r.x0, r.y0, r.x1, r.y1) for r in p.rects))
        ends = tuple(sorted(self.mirror_vertex(v) if mirrored else v
                            for v in p.ends if v[0] != "T"))
        return p.kind, shapes, ends

    def mirror_vertex(self, v):
        """The mirror of a grid vertex: column j and NS - j."""
        return (v[0], self.NS - v[1], v[2])

    # -- for the router and the drawing -----------------------------------------
    def live(self):
        return [p for p in self.pieces if p.id in self.allowed]

    def frame(self):
        return [p for p in self.pieces if p.kind == "frame"]

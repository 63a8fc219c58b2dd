"""The slice's fixed geometry in grid units (0.005 um), from the rule table (architecture,
section 3): sites, rows, contacts, taps, rails, the routing grid's columns and tracks, and the
sizes of every wire, pad and cut the placer, the router and the drawing share.

Columns and tracks: the router's grid (architecture, section 5). Column j lies at x = j * 0.46 um
(router.column_pitch), the site boundary where diffusion contacts sit; gates sit between, on
site centres. Track k lies at y = tracks.y0 + k * tracks.pitch.
"""

from __future__ import annotations

from dataclasses import dataclass

from . import rules as rules_mod

POWER = {"VDD", "VSS"}


class PlaceError(RuntimeError):
    """A slice that can't be placed or routed; the message names the cell."""


@dataclass
class RowGeom:
    y0: int           # diffusion bottom
    y1: int           # diffusion top
    licons: list      # (y0, y1) of each contact cut in a contact column
    li0: int          # li1 strip over the cuts
    li1: int
    side: int         # +1: the gates' channel is above the row (N1, N2), -1: below (P)


class Geometry:
    """The slice's fixed numbers, in grid units, from the rule table."""

    def __init__(self, R: rules_mod.Rules):
        u = R.u
        self.R = R
        self.site = u("slice.width_grid")
        self.height = u("slice.pitch")
        self.half_l = u("gate.length") // 2
        self.endcap = u("gate.endcap")
        self.pad_hw = u("gate.pad_w") // 2
        self.pad_hh = u("gate.pad_h") // 2
        self.licon = u("contacts.licon")
        self.hc = self.licon // 2
        self.li_over = u("contacts.li_over_licon")
        self.diff_past = self.hc + u("contacts.licon_end_enc")   # diffusion past a contact centre
        self.mcon_pad_hw = self.hc + 2 * u("contacts.met1_over_mcon")  # met1.5: 0.06 in x
        self.mcon_pad_hh = self.hc + u("contacts.met1_over_mcon")      # met1.4: 0.03 in y
        # li1 over a poly contact, along the track: li.5's 0.08 um past the 0.17 um cut makes
        # 0.33 um, which alone is li.6's 0.0561 um2 exactly; 0.01 um more at each end keeps a
        # lone pad clear of it. Half its length:
        self.li_pad_hh = self.hc + u("contacts.li_over_licon") + 2
        self.li_hw = u("tracks.li1_w") // 2
        self.m1_hw = u("tracks.met1_w") // 2
        self.via_hw = u("pins.pad_w") // 2
        self.via_pad_hh = u("pins.pad_h") // 2
        self.via_cut = u("pins.via_w")
        self.bar_hh = u("pins.bar_h") // 2
        self.space = {k: u(f"spacing.{k}") for k in ("poly", "li1", "met1", "met2")}
        self.space["mcon"] = u("contacts.mcon_space")
        self.space["licon"] = u("contacts.licon_space")
        self.pad_from_diff = u("gate.pad_min_from_diff")
        self.pad_from_pdiff = u("gate.pad_min_from_pdiff")
        self.tracks = list(range(R.get("tracks.first"), R.get("tracks.last") + 1))
        self.pin_tracks = list(range(R.get("pins.first"), R.get("pins.last") + 1))
        self.col_pitch = u("router.column_pitch")
        self.window = R.get("router.window_columns")
        self.rail = u("rails.inside")
        self.y_nw = u("nwell.y_nw")
        self.ptap = R.pair_u("taps.ptap_y")
        self.ntap = R.pair_u("taps.ntap_y")
        self.licon_vss = R.pair_u("taps.licon_y_vss")
        self.licon_vdd = R.pair_u("taps.licon_y_vdd")
        self.li_vss = R.pair_u("taps.li_y_vss")
        self.li_vdd = R.pair_u("taps.li_y_vdd")
        self.ptap_inset = u("taps.ptap_inset_x")
        self.ntap_inset = u("taps.ntap_inset_x")
        self.li_inset = u("taps.li_inset_x")
        self.tap_licon_margin = u("taps.tap_licon_margin")
        mc = u("rails.mcon_centre_from_edge")
        self.mcon_vss = (mc - self.hc, mc + self.hc)
        self.mcon_vdd = (self.height - mc - self.hc, self.height - mc + self.hc)
        self.n1_bottom = u("rows.n1_bottom")
        self.n2_bottom = u("rows.n2_bottom")
        self.p_top = u("rows.p_top")
        self.nwell_to_ndiff = u("rows.nwell_to_ndiff")
        self.nwell_over_pdiff = u("rows.nwell_over_pdiff")
        self.enc_y = u("contacts.licon_diff_enc")
        self.cut_pitch = self.licon + u("contacts.licon_space")

    def track_y(self, k):
        return self.R.track_y(k)

    def col_x(self, j):
        return j * self.col_pitch

    def row(self, name: str, w: int) -> RowGeom:
        if name in ("N1", "N2"):
            y0 = self.n1_bottom if name == "N1" else self.n2_bottom
            y1, side = y0 + w, +1
            if y1 + self.nwell_to_ndiff > self.y_nw:
                raise PlaceError(f"{name} row of W {w / 200} um reaches into the nwell")
        elif name == "P":
            y0, y1, side = self.p_top - w, self.p_top, -1
            if y0 - self.nwell_over_pdiff < self.y_nw:
                raise PlaceError(f"P row of W {w / 200} um leaves the nwell")
        else:
            raise PlaceError(f"row {name} is not one of N1, N2, P")
        n = (w - 2 * self.enc_y + self.cut_pitch - self.licon) // self.cut_pitch
        if n < 1:
            raise PlaceError(f"W {w / 200} um holds no contact")
        span = n * self.licon + (n - 1) * (self.cut_pitch - self.licon)
        c0 = y0 + (w - span) // 2
        licons = [(c0 + i * self.cut_pitch, c0 + i * self.cut_pitch + self.licon) for i in range(n)]
        return RowGeom(y0, y1, licons, licons[0][0] - self.li_over, licons[-1][1] + self.li_over, side)

    def pad_tracks(self, rows: dict, kind: str = "P") -> list[int]:
        """Tracks where a poly contact of a gate of `kind` may sit, licon.14 from n diffusion
        and licon.9 + psdm.5a from p diffusion: N1's gates, and a column N1 and N2 share (S1),
        in the channel above N1 (below N2 where the slice has N2); N2's, P's and a column P
        shares with the NMOS row under it (S) in the channel under P."""
        nup = "N2" if "N2" in rows else "N1"
        if kind in ("N1", "S1") and nup == "N2":
            lo = rows["N1"].y1 + self.pad_from_diff + self.hc
            hi = rows["N2"].y0 - self.pad_from_diff - self.hc
        else:
            nrow, prow = rows.get(nup), rows.get("P")
            lo = (nrow.y1 if nrow else self.y_nw) + self.pad_from_diff + self.hc
            hi = (prow.y0 if prow else self.y_nw) - self.pad_from_pdiff - self.hc
        return [k for k in self.tracks if lo <= self.track_y(k) <= hi]

    def gate_x(self, s):
        return s * self.site + self.site // 2

    def bound_x(self, b):
        return b * self.site


def row_geoms(cell, g: Geometry) -> dict:
    """Each row's geometry, from the one device width it holds (mixed widths are not built).
    N2 comes only with N1 under it (N1 holds the contacts to VSS)."""
    rows = {}
    for r in ("N1", "N2", "P"):
        ws = {d.w_u for d in cell.devices if d.row == r}
        if len(ws) > 1:
            raise PlaceError(f"{cell.name}: row {r} mixes widths "
                             f"{', '.join(f'{w / 200:g}' for w in sorted(ws))} um; one width a row "
                             "is built so far")
        if ws:
            rows[r] = g.row(r, ws.pop())
    for d in cell.devices:
        if d.row not in rows:
            raise PlaceError(f"{cell.name}: {d.name} is in row {d.row}, which is not built yet")
    if "N2" in rows:
        if "N1" not in rows:
            raise PlaceError(f"{cell.name}: row N2 without N1 under it")
        if not g.pad_tracks(rows, "N1"):
            raise PlaceError(f"{cell.name}: no track for N1's poly contacts between N1 and N2")
    return rows


def net_roles(cell):
    """Split the cell's nets: series (two diffusion terminals in one row, nothing else: the two
    devices must share that diffusion, uncontacted), and routed (every other signal net)."""
    diff_terms, gate_nets = {}, set()
    for d in cell.devices:
        for n in (d.d, d.s):
            diff_terms.setdefault(n, []).append((d.name, d.row))
        gate_nets.add(d.g)
    ports = set(cell.ports)
    series = set()
    for n, terms in diff_terms.items():
        if (n not in POWER and n not in ports and n not in gate_nets and len(terms) == 2
                and terms[0][1] == terms[1][1]):
            series.add(n)
    nets = (set(diff_terms) | gate_nets | (ports - POWER)) - POWER
    routed = sorted(nets - series)
    return sorted(series), routed

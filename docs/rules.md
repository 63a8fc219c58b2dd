# The slice rule table

Written by hand from `rules/slice.toml`; it is **not generated**. `rules/slice.toml` is the
source: every generator and test reads it through `epsilon_rail.rules`, which rejects a missing
entry, a value of the wrong kind and a length off the grid (tests/test_rules.py). If this page
and the TOML disagree, the TOML wins and this page is out of date.

Lengths in um, each a whole number of 0.005 um grid units. Rule names (poly.2, licon.8, ...)
are the SKY130 design rules; R*n* are the requirements; DR*n* the design review's findings
(architecture section 3).

![er_inv_x1 as written to GDS](img/er_inv_x1.png)

*er_inv_x1 (PMOS W 1.00 um, NMOS W 0.65 um), 1.38 x 5.44 um (3 sites): VSS rail (met1) at the
bottom with the ptap stripe, VDD rail at the top with the ntap stripe, nwell (grey hatch) from
y 3.285 um to the top, PMOS above it, NMOS below. Y runs on li1 up the boundary between the two
drains and reaches its pin by an mcon and met1; A's poly pad jogs half a site east onto the
boundary, and li1 takes it down to an mcon under its pin's via1; both pins leave as met2 bars to
the east edge.*

![er_xornor_static_x1 as written to GDS](img/er_xornor_static_x1.png)

*er_xornor_static_x1 (Y = D xor NOR(A, B), 14 devices at the kit's X1 widths, NMOS W 0.65 um,
PMOS W 1.00 um), 5.06 x 5.44 um (11 sites): li1 and met1 both run in both directions on the
site-boundary columns and the 0.34 um tracks; poly pads sit on their gates or jog half a site
onto a boundary; pins D, B, A and Y are met2 bars to the east edge.*

![er_s2d_x1 as written to GDS](img/er_s2d_x1.png)

*er_s2d_x1 (the single-to-dual-rail converter, 14 devices), 7.36 x 5.44 um (16 sites), laid
out as images: the two NOR2 are mirror images; the inverters of CLK, D and dn, which have none,
sit in the middle (the spine), where wires are not imaged. Pins D, Y, Y_N and CLK are met2 bars
across the slice. It was 13 sites, balanced by trim metal, before.*

![er_xornor_wddl_x1 as written to GDS](img/er_xornor_wddl_x1.png)

*er_xornor_wddl_x1 (WDDL F X1, 28 devices), 9.20 x 5.44 um (20 sites, its placement's lower
bound): the false half (west) is the true half's mirror image with D and D_N exchanged, wire for
wire; the eight pins are met2 bars across the slice, Y and Y_N two tracks apart with the stack
symmetric about them (B, A, D below; D_N, A_N, B_N above).*

![er_pcbuf_x4 as written to GDS](img/er_pcbuf_x4.png)

*er_pcbuf_x4 (an X1 inverter, then four X1 fingers), 3.22 x 5.44 um (7 sites).*

All five: `make views` of 2026-12-21 after issue 17 (the routing solves interleaved, U5; each
layout from the placement `make search` recorded in
its description; Magic 8.3.629 batch via tcl/views.tcl, which wrote build/gds/NAME.gds), then
`PYTHONPATH=src $PYTHON_EXE -m epsilon_rail.picture build/gds/NAME.gds docs/img/NAME.png`
(KLayout 0.30.12, headless LayoutView).

## Numbers changed from the architecture's defaults, or settled by the table

| entry | value | architecture | why, and what settled it |
|---|---|---|---|
| rails.inside | 0.30 um | 0.24 um | Second review, case 3: the rail mcons of a flipped pair must be 0.19 um apart (mcon.2). With mcon centres 0.18 um from the edge they are 0.36 - 0.17 = 0.19 um apart, and each mcon reaches 0.18 + 0.085 = 0.265 um from the edge: a 0.24 um rail does not cover it, a 0.30 um rail encloses it by 0.035 >= 0.03 um (met1.4). Abutted slices share a 0.60 um rail. |
| taps.ptap_y, ptap_inset_x | 0.18 - 0.48 um, 0.14 um inside the west and east edges | full width | Not full width: 0.14 um is half of 0.27 um (diff/tap.3) rounded up, so the stripes of two abutted slices are 0.28 um apart, and psdm (grown 0.125 um) stays inside the box (0.015 um in, seen in the GDS below). |
| taps.ntap_y, ntap_inset_x | 4.96 - 5.26 um, 0.18 um inside the west, east and north edges | 0.18 inside the nwell's edges | DR7: a full-width ntap failed diff/tap.10 on a lone slice (0 um against 0.18 um). 5.44 - 5.26 = 0.18 um. |
| tracks.met1_w | 0.14 um | not given | The met1 wire, the minimum width (met1.1), widened only where a pad sits on it. mcon pad 0.29 x 0.23 um: the 0.17 um cut plus 0.06 um each side along the track (met1.5) and 0.03 um each side across it (met1.4). via1 pad 0.32 x 0.26 um: the 0.15 um cut plus 0.085 um each side along the track (via.5a) and 0.055 um each side across it (via.4a). |
| router.column_pitch | 0.46 um | not given (section 5: "the rule table's vertical columns") | The routing grid's columns are the site boundaries, where the diffusion contacts sit. One site apart, wires of two nets on neighbouring columns keep li1 spacing (0.46 - 0.17 = 0.29 um >= 0.17 um) and met1 spacing (0.32 >= 0.14 um); at half a site (0.23 um) they would not, and a wire that turns from one column onto the next leaves a 0.06 um li1 gap that a third piece must fill. A trial grid at that pitch gave er_xornor_static_x1 (12 sites) 2,450 live pieces against 1,068 at one site (exploratory runs of 2026-12-20, not committed). Gates sit between the columns: a poly pad jogs onto a boundary, or stays on its gate with its li1 along the track over both boundaries. |

The router keeps spacing by relations between pieces, not boxes: two pieces whose drawn shapes
touch or come closer than a layer's spacing (measured square at corners) carry one net if both
are used; a gap between two pieces of one net must be filled by a third used piece, or the two
are never both used (src/epsilon_rail/grid.py).

Consequence of rails.inside and met1_w for tracks 1 and 14. A met1 wire on track 1 (y 0.51 um,
drawn 0.44 - 0.58 um) is 0.51 - 0.07 - 0.30 = 0.14 um from the 0.30 um VSS rail, exactly the
met1 spacing (met1.2): a bare wire fits. A pad does not: an mcon pad there (y 0.395 - 0.625 um)
is 0.51 - 0.115 - 0.30 = 0.095 um from the rail, a via1 pad (y 0.38 - 0.64 um) 0.08 um, both
under 0.14 um, so the grid drops them. Track 14 (y 4.93 um, wire 4.86 - 5.00 um) mirrors this
against the VDD rail at 5.14 um. Pins use tracks 2 - 13 (pins.first, pins.last).

## Numbers still defaults, waiting for a run

| entry | value | settled by | status |
|---|---|---|---|
| (none) | | | nwell.y_nw was the last; settled at 3.285 um (below) |

## The balance bound b, from the model error

b = 2 % minus the model's error on the rail mismatch, at least 0.5 % (DR1), from the larger
error of the dual-rail slices (tests/test_balance.py checks it on every `make test`). Both are
laid out as images (architecture section 5, epsilon_rail.image) and were routed at b = 0.66 %:

| cell | figure | C(Y) | C(Y_N) | mismatch | run |
|---|---|---|---|---|---|
| er_s2d_x1 | capacitance model (capmodel.py), table values | 1.8207 fF | 1.8206 fF | 0.006 % | `make views` of 2026-12-21, build/place/er_s2d_x1.json (16 sites) |
| er_s2d_x1 | signoff's extraction (`signoff extract`, railcap bench) | 2.0313 fF | 2.0618 fF | 1.500 % | same layout, signoff run of 2026-12-21 |
| er_s2d_x1 | model error | | | 1.494 points | |
| er_xornor_wddl_x1 | capacitance model | 2.1959 fF | 2.2000 fF | 0.186 % | `make views` of 2026-12-21 (20 sites) |
| er_xornor_wddl_x1 | signoff's extraction | 2.5420 fF | 2.5719 fF | 1.179 % | same layout, same signoff run |
| er_xornor_wddl_x1 | model error | | | 0.993 points | |
| b (bounds.solver_balance_pct) | | | | 0.50 % (<= 0.506, the floor) | both cells routed again at 0.50 %: the same layouts |

The model is 10 to 15 % under Magic on each rail (it has no fringe between layers). Where the
two rails' terms differ but add up alike (er_s2d_x1: met1 perimeter -13.0 aF, met1 sidewall
+17.7 aF, from its spine, where the inverters without an image sit), Magic weighs the kinds
differently and the rails part by more than the model says. The earlier values: 0.66 % on the
trimmed er_s2d_x1 of the first grid router (error 1.338 points), 0.95 % on the first router's.

## Implant edges of a written GDS

Implants are not drawn (implants.drawn = false); Magic derives nsdm/psdm from the diffusion
types when it writes GDS (sky130A.tech, cifoutput style gdsii: `bloat-or allnactivetap * 125 ...`,
`grow 125`, distances in nm under `scalefactor 10 nanometers`), and adds the MASKHINTS_PSDM
and MASKHINTS_NSDM properties of the slice (draw.row_properties) over the tap stripes, so that
those two reach the west, east and rail edges (V2). Run: build/gds/er_inv_x1.gds from
`make views` of 2026-12-22 (Magic 8.3.629 batch via tcl/views.tcl), read with klayout.db 0.30.12:

    $PYTHON_EXE -c 'import klayout.db as db; l=db.Layout(); l.read("build/gds/er_inv_x1.gds"); [print(n, p.bbox().to_dtype(l.dbu)) for n,a,b in (("nsdm",93,44),("psdm",94,20)) for p in db.Region(l.top_cell().begin_shapes_rec(l.layer(a,b))).merged().each()]'

| implant (GDS) | around | drawn y (um) | implant y (um) | implant x (um) |
|---|---|---|---|---|
| psdm 94/20 | ptap stripe | 0.18 - 0.48 | 0 - 0.605 | 0 - 1.38 |
| nsdm 93/44 | NMOS diffusion (N1) | 0.75 - 1.40 | 0.625 - 1.525 | 0.21 - 1.17 |
| psdm 94/20 | PMOS diffusion (P) | 3.69 - 4.69 | 3.565 - 4.815 | 0.21 - 1.17 |
| nsdm 93/44 | ntap stripe | 4.96 - 5.26 | 4.835 - 5.44 | 0 - 1.38 |

The diffusion implants are the diffusion grown by 0.125 um (implants.grow): x 0.335 - 1.045 um.
The tap implants run the slice's full width, from the rail edge to the tap's edge grown by
0.125 um; grown alone, as before the hints, they stopped 0.015 to 0.055 um inside the box and
two abutted slices left a gap against nsdm.1 and psdm.1. Opposite implants do not overlap:
0.02 um between the ptap's psdm and the NMOS nsdm, and between the PMOS psdm and the ntap's
nsdm.

## [grid]

| entry | value | why |
|---|---|---|
| unit_um | 0.005 um | Magic's internal unit of the sky130A tech (magscale 1 2); every length is a whole number of these |

## [slice]

| entry | value | why |
|---|---|---|
| pitch | 5.44 um | slice height: two sky130_fd_sc_hd rows; room for one PMOS row, two NMOS rows and 12 pin tracks |
| width_grid | 0.46 um | the hd site width; every slice width is a multiple |
| max_sites | 24 sites | widest slice the placer may try (11.04 um) |

## [site]

| entry | value | why |
|---|---|---|
| name | er_slice | the project's own site, width_grid by pitch (0.46 x 5.44 um), in lef/er_site.lef (views.site_lef). With the kit's unithddbl, signoff framed each slice with the kit's tap, whose rails put VDD in the middle (V1) |
| class | CORE | every slice's LEF is CLASS CORE on this site (fillers CORE SPACER); the abutted array stays CLASS BLOCK |
| symmetry | X | rows flip about x only. With X Y the placer turned cells to MY, and two east edges met with their pin bars on the same tracks (V4) |

## [gate]

| entry | value | why |
|---|---|---|
| pitch | 0.46 um | one gate a site: gate centre at the site centre |
| length | 0.15 um | L of every device (R3) |
| contact_x | "site boundary" | diffusion contacts on site boundaries, gates on site centres |
| endcap | 0.13 um | poly past diffusion (poly.8) |
| pad_w | 0.27 um | poly pad around a poly contact: 0.05 um each side in x (licon.8) |
| pad_h | 0.33 um | and 0.08 um each side in y (licon.8a) |
| pad_offsets | -1, 0, +1 half sites | pad centre half a site west of the gate, on it, or half a site east (grid.py's pad modes W, C, E, in this order) |
| pad_min_from_diff | 0.19 um | poly contact to diffusion (licon.14) |
| pad_min_from_pdiff | 0.235 um | poly contact to p diffusion (licon.9 + psdm.5a) |

Staggered poly contacts: two pads on neighbouring gates (0.46 um apart) leave
0.46 - 0.27 = 0.19 um < 0.21 um (poly.2) when they face each other, so the router never uses
both unless they stand at least two tracks apart in y (DR8). This is not a separate entry: it
follows from poly's spacing in the router's relations. pad_offsets -1 and +1 put the pad's
centre on the boundary west or east of its gate (a poly jog; its li1, 0.35 um along the track,
covers the boundary's vertex); 0 keeps it on the gate, with its li1 along the track over both
boundaries beside it.

## [rails]

| entry | value | why |
|---|---|---|
| layer | met1 | |
| inside | 0.30 um | rail width inside the box; abutted slices share 0.60 um (changed from 0.24 um, see above) |
| mcon_centre_from_edge | 0.18 um | mcons of a flipped pair 0.19 um apart (mcon.2) |
| vss_edge | south | |
| vdd_edge | north | |

Nothing drawn lies outside the slice box: a lone slice is a clean block, a flipped neighbour
merges rails and wells.

## [stacking]

| entry | value | why |
|---|---|---|
| flip | x | a column flips every second slice about the x axis, so VSS-VSS and VDD-VDD edges meet and share rails |

## [tracks]

| entry | value | why |
|---|---|---|
| y0 | 0.17 um | track k at y = y0 + pitch x k |
| pitch | 0.34 um | the li1 pitch (0.17 um wide, 0.17 um apart); 16 tracks in 5.44 um; pins and met1 share the grid so vias land (DR6) |
| first, last | 1, 14 | k = 0 and 15 lie in the rails |
| layers | li1, met1 | both in both directions (architecture section 5); met2 and above stay free for pins and blocks |
| li1_w | 0.17 um | li1 wire width (li.1) |
| met1_w | 0.14 um | met1.1: a thin wire, widened only where an mcon pad (0.29 x 0.23 um; met1.5, met1.4) or a via1 pad (0.32 x 0.26 um; via.5a, via.4a) sits on it (see above) |

## [router]

| entry | value | why |
|---|---|---|
| column_pitch | 0.46 um | the site boundaries (see above); rules.py refuses any other |
| window_columns | 2 columns | a net may use the columns of its terminals and two more on each side: the model's size follows the net, not the slice |

## [pins]

| entry | value | why |
|---|---|---|
| layer | met2 | the column's channel reaches every pin at the east edge |
| first, last | 2, 13 | y = 0.85 ... 4.59 um |
| via_w | 0.15 um | via1 cut |
| pad_w | 0.32 um | met1 and met2 pad around via1 in x: 0.085 um each side (via.5a / met2.5) |
| pad_h | 0.26 um | in y: 0.055 um each side (via.4a / met2.4) |
| bar_h | 0.14 um | met2 bar from the pad to the east edge (met2.1). In a slice laid out as images the bar spans the slice (to 0.14 um of the west edge, so that a neighbour's bar ending at the edge keeps clear): it is its own mirror image and crosses both halves alike (T2); its net reaches it by via1s at any columns, each with a met2 pad at its mirror, and the image net draws a met1 pad at the mirror of each via1's |
| min_area | 0.0676 um^2 | met2.6 (DR8: short pins failed it) |

## [nwell]

| entry | value | why |
|---|---|---|
| y_nw | 3.285 um | nwell from y_nw to the north, west and east edges exactly. Two NMOS rows fit below it (DR8): N2's top (rows.n2_bottom 2.485 + W 0.46 um) + diff/tap.9 (0.34 um). Settled by signoff's DRC of er_xornor_sabl_x1 (18 sites, both NMOS rows full) in scratch runs of 2026-12-21: at 3.285 um clean; the same layout with the nwell edge at 3.280 um fails diff/tap.9 18 times (N-diffusion to nwell < 0.34 um, along N2). Every slice uses it; no other slice's placement or routing depends on it (make search of every slice, layout notes, "Second NMOS row and SABL X1") |

## [implants]

| entry | value | why |
|---|---|---|
| drawn | false | Magic derives nsdm/psdm from diffusion types when it writes GDS: one source of truth |
| grow | 0.125 um | Magic's cif rule: implant = diffusion grown by 0.125 um (edges of a written GDS above) |

## [taps]

| entry | value | why |
|---|---|---|
| ptap_y | 0.18 - 0.48 um | ptap stripe along VSS |
| ptap_inset_x | 0.14 um | half of 0.27 um (diff/tap.3) rounded up; keeps psdm inside the box |
| ntap_y | 4.96 - 5.26 um | ntap stripe along VDD, 0.18 um inside nwell's north edge (diff/tap.10) |
| ntap_inset_x | 0.18 um | and 0.18 um inside its west and east edges (DR7) |
| licon_y_vss | 0.245 - 0.415 um | tap contacts of the ptap stripe |
| licon_y_vdd | 5.025 - 5.195 um | tap contacts of the ntap stripe |
| li_y_vss | 0.095 - 0.415 um | li1 tying the ptap to the VSS rail |
| li_y_vdd | 5.025 - 5.345 um | li1 tying the ntap to the VDD rail |
| li_inset_x | 0.085 um | half of li1 spacing (0.17 um, li.3) |
| tap_licon_margin | 0.12 um | tap past a tap contact in x (licon.7) |
| contact_pitch | 0.46 um | tap licons on site centres, rail mcons on site boundaries |

No tap cells: the kit's 15 um tap distance holds in any slice (DR7). The one-site filler
er_fill_x1 has no tap stripes: one site leaves an ntap 0.10 um wide against diff/tap.1's
0.15 um and no room for licon.7, so its neighbours tap it (V5; draw.filler refuses taps on it).

## [rows]

| entry | value | why |
|---|---|---|
| n1_bottom | 0.75 um | ptap top 0.48 + 0.27 um (diff/tap.3) |
| n2_bottom | 2.485 um | a slice with a second NMOS row (N2: SABL) puts it above N1, under the nwell: track 6 (2.21 um) + half a poly contact (0.085 um) + licon.14 (0.19 um), so that N1's poly contacts have a channel of three tracks (k = 4, 5, 6) and can stagger two tracks apart (DR8); N2's, P's and the shared columns' contacts use the channel under P (k = 9, 10, 11 with rows of 0.46 um) |
| p_top | 4.69 um | ntap bottom 4.96 - 0.27 um |
| nwell_to_ndiff | 0.34 um | diff/tap.9 |
| nwell_over_pdiff | 0.18 um | diff/tap.8 |

With N2, every row is at most 0.46 um wide: N1 (0.75 - 1.21 um) leaves track 4 for its poly
contacts, N2 (2.485 - 2.945 um) tracks 7 and 8 for its contact strips and tracks 9 - 11 above
it, and P (4.23 - 4.69 um) track 11 at 0.32 um under it (licon.9 + psdm.5a). Rows of 0.42 um
gain no track. N2 takes no supply contact (it reaches neither rail; the placer forbids it);
an N1 and an N2 gate of one net on one site share a poly column across N1's channel (S1), and
a gate on VDD (SABL's always-on nfets, in N2) is tied by a fixed poly column up through the
empty P sites above it to a contact on track 13, whose li1 meets the ntap strip (grid.py).
A second PMOS row (P2) does not fit under one y_nw with N2: the nwell holds 3.285 + 0.18 to
4.69 um, 1.225 um, against two P rows of 0.42 um with a channel of staggered contacts between
them (0.32 + 0.68 + 0.32 um): 2.16 um.

## [devices]

| entry | value | why |
|---|---|---|
| types | pfet_01v8, nfet_01v8, nfet_01v8_lvt | R3 |
| model_prefix | sky130_fd_pr__ | the kit's model names |
| magic | pfet_01v8 = pmos, nfet_01v8 = nmos, nfet_01v8_lvt = nmoslvt | Magic device types of the sky130A tech |
| l | 0.15 um | R3; any other L is rejected |
| w_min | 0.42 um | R3; a smaller w_min in the table is rejected |
| w_grid | 0.01 um | R3: W is a multiple of 0.01 um (0.425 um is rejected) |

## [contacts]

| entry | value | why |
|---|---|---|
| licon | 0.17 um | licon size |
| licon_space | 0.17 um | licon.2 |
| licon_diff_enc | 0.06 um | licon.5c (0.04 um all round, 0.06 um in one direction; 0.06 um used in y) |
| licon_end_enc | 0.04 um | licon.5a, in x at a diffusion end |
| licon_gate_space | 0.055 um | licon.11 |
| li_over_licon | 0.08 um | li.5 |
| mcon | 0.17 um | mcon size |
| mcon_space | 0.19 um | mcon.2 |
| met1_over_mcon | 0.03 um | met1.4 (0.06 um in one direction, met1.5) |

## [spacing]

Two pieces of the router closer than these (square at corners) carry one net if both are used
(grid.py); the drawn layout is checked again against them (layout.spacing_violations).

| entry | value | why |
|---|---|---|
| diff | 0.27 um | diff/tap.3 |
| poly | 0.21 um | poly.2 |
| li1 | 0.17 um | li.3 |
| met1 | 0.14 um | met1.2 |
| met2 | 0.14 um | met2.2 |
| poly_diff | 0.075 um | poly.4 |

## [min_area]

| entry | value | why |
|---|---|---|
| li1 | 0.0561 um^2 | li.6 |
| met1 | 0.083 um^2 | met1.6 |
| met2 | 0.0676 um^2 | met2.6 |
| met1_hole | 0.14 um^2 | met1.7: a hole in met1 holds at least this. draw.fill_holes fills a smaller one with its ring's net. er_xornor_sablfc_x1's first build had two, of 0.0606 and 0.0573 um^2, which signoff's KLayout deck marked and Magic's DRC feedback did not (make views and signoff run of 2026-12-22) |

## [capacitance]

Copied from the extract section (`style ngspice`, `units microns`) of the kit's Magic tech
file, `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, as exact integers: area caps in
aF/um^2 x 100, perimeter and sidewall caps in aF/um x 100, sidewall offsets in grid units. In
grid units (0.005 um) a shape's capacitance is C = area_u x area + 200 x perim x perim_u, in
units of unit_aF = 2.5e-7 aF; no rounding anywhere, so the CP-SAT estimate and the z3 proof use
the same numbers (DR1, DR11). A float here is rejected (36.99 for 3699).

| entry | value | tech-file line |
|---|---|---|
| unit_aF | 2.5e-7 aF | (0.005 um)^2 x 0.01 aF/um^2 |
| poly_area | 10613 (106.13 aF/um^2) | `defaultareacap *poly active 106.13` |
| poly_perim | 5527 (55.27 aF/um) | `defaultsideoverlap *poly active nwell,pwell well 55.27` |
| poly_side | 1600 (16.0 aF/um) | `defaultsidewall *poly active 16.0` |
| li1_area | 3699 (36.99 aF/um^2) | `defaultareacap allli locali 36.99` |
| li1_perim | 4070 (40.70 aF/um) | `defaultsideoverlap allli locali nwell,pwell well 40.70` |
| li1_side | 2550 (25.5 aF/um) | `defaultsidewall allli locali 25.5 0.14` |
| li1_side_offset | 28 units (0.14 um) | same line |
| li1_over_diff | 5530 (55.3 aF/um^2) | `defaultoverlap allli locali allactivenonfet active 55.3` |
| li1_over_poly | 9416 (94.16 aF/um^2) | `defaultoverlap allli locali allpolynonres active 94.16` |
| met1_area | 2578 (25.78 aF/um^2) | `defaultareacap allm1 metal1 25.78` |
| met1_perim | 4057 (40.57 aF/um) | `defaultsideoverlap allm1 metal1 nwell,pwell well 40.57` |
| met1_side | 4400 (44 aF/um) | `defaultsidewall allm1 metal1 44 0.25` |
| met1_side_offset | 50 units (0.25 um) | same line |
| met1_over_li1 | 11420 (114.20 aF/um^2) | `defaultoverlap allm1 metal1 allli locali 114.20` |
| met1_over_poly | 4481 (44.81 aF/um^2) | `defaultoverlap allm1 metal1 allpolynonres active 44.81` |
| met1_over_diff | 3360 (33.6 aF/um^2) | `defaultoverlap allm1 metal1 allactivenonfet active 33.6` |
| met2_area | 1750 (17.5 aF/um^2) | `defaultareacap allm2 metal2 17.5` |
| met2_perim | 3776 (37.76 aF/um) | `defaultsideoverlap allm2 metal2 nwell,pwell well 37.76` |
| met2_side | 5000 (50 aF/um) | `defaultsidewall allm2 metal2 50 0.3` |
| met2_side_offset | 60 units (0.30 um) | same line |
| met2_over_met1 | 13386 (133.86 aF/um^2) | `defaultoverlap allm2 metal2 allm1 metal1 133.86` |
| met2_over_li1 | 3756 (37.56 aF/um^2) | `defaultoverlap allm2 metal2 allli locali 37.56` |

## [bounds]

| entry | value | why |
|---|---|---|
| rail_balance_pct | 2.0 % | extracted abs(C_T - C_F) over the smaller, each output pair, from signoff's extraction of the slice alone, coupling kept (R7) |
| solver_balance_pct | 0.50 % | b: 2 minus the larger model error of the dual-rail cells (1.494 points, er_s2d_x1), at least 0.5 (R8, DR1); see above |
| proof_tolerance_pct | 20 % | the solver's inequality must hold for every unit capacitance within +-20 % of the table's value |

## [clock]

| entry | value | why |
|---|---|---|
| tclk_ns | 4.0 ns | 250 MHz |
| precharge_ns | 2.0 ns | CLK = 0 |
| evaluate_ns | 2.0 ns | CLK = 1 |

## [study]

| entry | value | why |
|---|---|---|
| edge_ns | 0.05 ns | input transition by the Liberty's 20-80 % thresholds: one edge for the study, the Verilog delays and the Liberty (DR10) |
| ramp_ns | 0.083 ns | the same edge as a straight ramp from 0 to VDD (0.05 / 0.6) |
| load | the matching input pin of a second copy of the cell | pin-capacitance imbalance between rails shows in the measured current (DR9) |
| drivers | dual = er_s2d_x1, static = er_inv_x1 | each input rail driven by the project's own driver slice on a separately measured supply (DR9) |

## [solver]

"Work" is CP-SAT's deterministic time: a count of its basic operations, scaled to about a second
each on a reference machine. A solve limited by it ends at the same point on any machine and
under any load, which a limit in seconds would not (T3).

| entry | value | why |
|---|---|---|
| seed | 1 | reproducible CP-SAT runs |
| workers | 1 | a placement solve's one worker: the same search every run. Interleaved, the placement solves settled er_xornor_static_x1 on another placement, which routed at gap 0.448 against 0.135 (make search of 2026-12-21) |
| route_workers | 2 | a routing solve's workers, in CP-SAT's interleaved search (U5): they take turns in fixed batches, so a fixed count and batch size give the same route on any machine and under any load (the same route twice on each slice, and the same .mag bytes from two processes, tests/test_route.py). On every slice's recorded placement each routed at least as well as with one worker (layout notes, "SABL F X1 as images") |
| route_batch | 4 | the interleaved search's batch size |
| bands_per_placement | 8 | crossing bands tried a placement in `make search` (crossing.py), best placed first: both tracks where the crossing pair's gates take their pads, then the ends on the pair's own contacts and gates, then the shortest |
| search_work | 600 | one slice's `make search`, shared by every width and placement tried (T3); the search stops before a routing solve the rest can't pay for |
| place_work | 10 | the most one placement solve of the search may take |
| route_work | 20 | one routing solve: the build's one, and each of the search's, so that the build repeats the search's solve (same model, same hint, same limit). 10 until the imaged slices: their model (images, bars, the pair constraint) spends about 10 units in CP-SAT's presolve before the maze's route, given as a complete hint, is its first solution (er_xornor_wddl_x1, scratch runs of 2026-12-21) |
| pin_plans | 3 | pin plans the maze tries a band before it gives up: its own rule's (the output pair on k and k + 2, image pairs nested about them), then the cheapest by the distance from each bar's track to its net's pad tracks, counted for the net's own track and its image's. Its own rule put every input pair of er_xornor_sabl_x1 astride N2, and each of the pairs' four trees had to cross the row (56 to 206 pieces in conflict after 60 rounds on the floorplan); the second routed it until the grid kept licon.2 between poly contacts. Since then the third routes it under the band with xf low on met1 track 9 (D_N on track 9, D on 11) in 161 rounds of maze.ROUNDS' 240, where the first two do not (make search of 2026-12-21); in 60 rounds none of the first six plans routed under any of the four bands with k = 9 or 10 (scratch runs of 2026-12-21, layout notes, "SABL F X1 as images") |
| repair_work | 2 | one mending solve (route.Router.repair): a maze route that breaks a pair constraint, routed again by CP-SAT for one group of nets, every other net held. On er_xornor_sabl_x1's floorplan CP-SAT found no first solution in 300 units from an unmended route (scratch runs of 2026-12-21), and the mend by its first group, n2, took 0.055 units (tests/test_route.py, 2026-12-21) |
| repair_groups | 5 | groups tried before the route goes to CP-SAT unmended: each net with its image, those with most under the unbalanced pair's bars first, then the pair itself. 4 until er_xornor_sablfc_x1, whose maze route mends on the fifth, xt and xf (make search of 2026-12-22); the other slices mend on an earlier group or need none |
| placements_per_width | 6 placements | placements tried a width before the next width: a placement that does not route is excluded and the placer asked for the next, up to 6 at one width; each solve is listed in the search's report (build/search/CELL.json) |

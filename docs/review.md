# The project's review table

Each finding of the design review of the architecture (DR1-DR12) and of the second review of
the plan (cases S1-S3, filed as an issue) and of the review at the first landing (R0, T1-T5),
with the test or run that shows it handled, or
'not yet' with where it will be handled and its row on signoff/pending. A finding counts as
handled only where the named test or run covers it in full.

## Design review (DR1-DR12)

| id | finding, in short | status | shown by |
|---|---|---|---|
| DR1 | solver and z3 balanced only substrate terms; extraction keeps overlap and coupling | partly: capmodel.py has the overlap and sidewall terms (and Magic's fringe shielding); trim.py balances the first dual-rail cell's rails on that model after routing, and signoff's extraction gives 1.35 % on the grid-routed er_s2d_x1; the model error (1.338 points) sets b = 0.66 %; z3 refutes the balance over the +-20 % box; drop_balance (the trim left out) is caught at 19.7 %. The router's own pair constraint (rails as images) is not built | tests/test_balance.py, tests/test_capmodel.py, tests/test_prove.py; signoff spec `railcap_er_s2d_x1` and fault `drop_balance` in `make test`; signoff/pending `brief:figure:pair_constraint`, `brief:figure:proof_er_s2d_x1` |
| DR2 | generators wrote into the committed view folders | handled: generators write build/views/; `make views` copies; signoff's rebuilt check compares the two | `[[rebuilt]]` in signoff/slices.toml, run by `make test` |
| DR3 | column Verilog from the equations gives complementary outputs | not yet: no column | `brief:cell:er_piccolo_col_*` |
| DR4 | cut_discharge re-ran the whole study | not yet: no fully connected cell | `brief:fault:cut_discharge`, `brief:figure:fcsabl` |
| DR5 | one circuit a corner for the whole library is 23 times slower | not yet: no simulation session | `brief:figure:liberty` |
| DR6 | routing forbade overlap only within a track; pins off the met1 grid | handled on the grid router: every piece (wire, mcon with its pad, gate pad, pin) has its drawn shapes, and every pair of pieces that touch or come closer than a layer's spacing (measured square at corners, as Magic does) may carry one net only; a gap of one net must be filled by a third piece or the two are never both used; mcon.2 and via1-on-mcon are never-both rules; rails, taps and contact strips are fixed shapes. The drawn Layout is checked again shape by shape, notches of one net included | tests/test_grid.py (li1 0.16 um fails and 0.17 um passes; met1 0.13 and 0.14 um; a square corner; a notch; every unrelated pair of grid pieces drawn as two nets passes the check); signoff drc on every cell in `make test` |
| DR7 | the ntap stripe reached the box edge, where the nwell stops | handled: ntap 0.18 um inside the nwell's west, east and north edges; LEF from FIXED_BBOX | signoff drc and lef on er_inv_x1 and er_xornor_static_x1 |
| DR8 | two NMOS rows did not fit under y_nw 2.61; pin pads and areas | partly: staggered poly pads follow from poly spacing in the router's relations (two pads of neighbouring gates closer than 0.21 um, as on neighbouring tracks, are never both used); via1 pads 0.26 x 0.32 um; met2 pad area 0.083 um2 > 0.0676 um2. y_nw stays 2.83 until the SABL X1 DRC run | signoff drc on both cells; `brief:figure:y_nw`, `brief:figure:row_n2` |
| DR9 | equal loads and ideal sources hid the input charge | not yet: no study bench | `brief:figure:driver_current` |
| DR10 | two different edges under one name | partly: the rule table holds one edge (0.05 ns by 20-80 %, a 0.083 ns ramp from 0 to VDD), and the invariant bench's decks use that ramp; no Liberty or Verilog delays yet | rules/slice.toml [study]; epsilon_rail.bench; tests/test_invariants.py (the committed deck is what the generator writes) |
| DR11 | rounded unit caps; UNKNOWN left no layout | partly: the capacitance constants are exact integers from the tech file and the proof works in exact rationals (prove.py: a layout on the bound is proved, one grid unit past it refuted, a resource limit of 1 unknown); the router's objective uses the same integer terms (area, perimeter, overlap of fixed and routed shapes, sidewall; only the sidewall coefficient is rounded, to 2.5e-7 aF); INFEASIBLE or UNKNOWN is a named failure of the build that says to run `make search`, and the search's report lists every solve. The CP-SAT pair constraint that the proof would check is not built (next issue) | tests/test_prove.py; tests/test_route.py (the estimate and one sidewall term by hand; an unroutable fixture and a record that no longer fits are named failures); `brief:figure:pair_constraint` |
| DR12 | budgets added up past the plan | partly: each stage's time on this machine is in the README against section 12 | README, "Measured" |

## Second review of the plan (issue 6: cases S1-S3)

| id | case, in short | status | shown by |
|---|---|---|---|
| S1 | the converters' own data-dependent current swamps the leakage being ranked; nsd_ratio could never reach 0.5 | not built yet (no converter, no study bench). The rule is written into the plan's rows: two er_inv_x1 in series on every rail between converter and cell, whose supply is the input drivers' current; the converters' supply is left out | signoff/pending `brief:figure:driver_current`, `brief:cell:er_s2d_x1` |
| S2 | the rail-balance row counts only capacitors, so unequal output drains (AD/PD) pass | partly: the placer gives the two rails of a pair as many contacts in each row; the junction check at the same 2.0 % bound is not built | `brief:figure:railcap_junction` |
| S3 | rail mcons of two flipped slices 0.08 um apart against mcon.2's 0.19 um | fixed: rails 0.30 um inside the box, rail mcons centred 0.18 um from the edge (0.19 um apart across the junction), li1 tap stripes end 0.415 um from the edge so track 1 carries no li1 beside them. Magic's full DRC of the old rail on three flipped er_inv_x1 showed the mcon.2 errors; of the new rail, none | runs in docs/stacking.md; signoff's drc, lvs and logic on er_abut_column (two er_xornor_static_x1 and two er_inv_x1, flipped alternately) in every `make test` |

## Review at the first landing (R0, T1-T5)

| id | finding, in short | status | shown by |
|---|---|---|---|
| R0 | the first router (li1 vertical, met1 horizontal, one NoOverlap2D) found no WDDL F X1 at up to 25 sites and made slices 2.0 to 3.7 times the kit's area; trim balanced er_s2d_x1 but z3 refuted it | partly: the router is the grid graph of architecture section 5 (li1 and met1 both ways, nets as multi-commodity flows, rules as local relations), and every landed cell is built on it, narrower or as wide as before (er_pcbuf_x4 11 -> 7 sites, er_s2d_x1 15 -> 13, er_xornor_static_x1 12 -> 11 at the kit's widths); er_xornor_wddl_x1 routes at 20 sites in a trial search. Rail pairs as images and the pair constraint are the next issue's; the proof still refutes er_s2d_x1 | README "Measured"; signoff drc, lvs, pex, lef on every cell in `make test`; `brief:cell:er_xornor_wddl_x1`, `brief:figure:pair_constraint`, `brief:figure:proof_er_s2d_x1` |
| T1 | SABL given setup arcs before CLK | not yet: no SABL cell, no Liberty | `brief:cell:er_xornor_sabl_x1`, `brief:figure:liberty` |
| T2 | images keep y, so pin bars cross one half only | not yet: no images (next issue) | `brief:figure:pair_constraint` |
| T3 | the conflict limit was per solve, not per slice | handled: `make search` (outside CI) spends one budget of CP-SAT work a slice (solver.search_work) over every width and placement, stops before a routing solve it can't pay for, and records the settled width and placement in cells/NAME.toml with its run; `make views`, and so CI, builds from the record with one routing solve of solver.route_work, the search's own limit, so it repeats the search's result. Second rows (P2, N2), which WDDL's area aim needs, are not built | tests/test_search.py (one budget; the record replaces the last and loads), tests/test_route.py (same layout twice; a record that no longer fits or routes is a named failure that says to run `make search`); `brief:figure:row_n2` |
| T4 | fc-SABL loads A with two gates and A_N with one | not yet: no fully connected cell | `brief:cell:er_xornor_sablfc_x1` |
| T5 | SABL's precharge energy on CLK was never counted | not yet: no study bench | `brief:figure:energy_split` |

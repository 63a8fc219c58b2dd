# The project's review table

Each finding of the design review of the architecture (DR1-DR12) and of the second review of
the plan (cases S1-S3, filed as an issue), with the test or run that shows it handled, or
'not yet' with where it will be handled and its row on signoff/pending. A finding counts as
handled only where the named test or run covers it in full.

## Design review (DR1-DR12)

| id | finding, in short | status | shown by |
|---|---|---|---|
| DR1 | solver and z3 balanced only substrate terms; extraction keeps overlap and coupling | partly: capmodel.py has the overlap and sidewall terms (and Magic's fringe shielding); trim.py balances the first dual-rail cell's rails on that model after routing, and signoff's extraction gives 0.057 % on er_s2d_x1; the model error (1.045 points) set b = 0.95 %; z3 refutes the balance over the +-20 % box; drop_balance (the trim left out) is caught at 37.8 %. The router's own pair constraint (mirrors) is not built | tests/test_balance.py, tests/test_capmodel.py, tests/test_prove.py; signoff spec `railcap_er_s2d_x1` and fault `drop_balance` in `make test`; signoff/pending `brief:figure:pair_constraint`, `brief:figure:proof_er_s2d_x1` |
| DR2 | generators wrote into the committed view folders | handled: generators write build/views/; `make views` copies; signoff's rebuilt check compares the two | `[[rebuilt]]` in signoff/slices.toml, run by `make test` |
| DR3 | column Verilog from the equations gives complementary outputs | not yet: no column | `brief:cell:er_piccolo_col_*` |
| DR4 | cut_discharge re-ran the whole study | not yet: no fully connected cell | `brief:fault:cut_discharge`, `brief:figure:fcsabl` |
| DR5 | one circuit a corner for the whole library is 23 times slower | not yet: no simulation session | `brief:figure:liberty` |
| DR6 | routing forbade overlap only within a track; pins off the met1 grid | handled for the routed shapes: every rectangle is a box in AddNoOverlap2D on its layer, grown by half the spacing; pins on met1 tracks 2-13 with 0.26 x 0.32 um via1 pads; rails and tap stripes are fixed boxes. The drawn Layout is checked again shape by shape | tests/test_place.py (spacing check on the drawn slice, a hand-built Layout 0.13 um apart fails, 0.14 um passes); signoff drc on both cells |
| DR7 | the ntap stripe reached the box edge, where the nwell stops | handled: ntap 0.18 um inside the nwell's west, east and north edges; LEF from FIXED_BBOX | signoff drc and lef on er_inv_x1 and er_xornor_static_x1 |
| DR8 | two NMOS rows did not fit under y_nw 2.61; pin pads and areas | partly: staggered poly pads follow from poly spacing in the no-overlap model; via1 pads 0.26 x 0.32 um; met2 pad area 0.083 um2 > 0.0676 um2. y_nw stays 2.83 until the SABL X1 DRC run | signoff drc on both cells; `brief:figure:y_nw`, `brief:figure:row_n2` |
| DR9 | equal loads and ideal sources hid the input charge | not yet: no study bench | `brief:figure:driver_current` |
| DR10 | two different edges under one name | partly: the rule table holds one edge (0.05 ns by 20-80 %, a 0.083 ns ramp from 0 to VDD), and the invariant bench's decks use that ramp; no Liberty or Verilog delays yet | rules/slice.toml [study]; epsilon_rail.bench; tests/test_invariants.py (the committed deck is what the generator writes) |
| DR11 | rounded unit caps; UNKNOWN left no layout | partly: the capacitance constants are exact integers from the tech file and the proof works in exact rationals (prove.py: a layout on the bound is proved, one grid unit past it refuted, a resource limit of 1 unknown); the placer stops with the cell's name on INFEASIBLE or UNKNOWN and its report lists every solve; the trim balances on the same exact numbers the proof reads. The router's own estimate (area and perimeter only) is not the proof's model | tests/test_prove.py, tests/test_trim.py, tests/test_place.py; `brief:figure:pair_constraint` |
| DR12 | budgets added up past the plan | partly: each stage's time on this machine is in the README against section 12 | README, "Measured" |

## Second review of the plan (issue 6: cases S1-S3)

| id | case, in short | status | shown by |
|---|---|---|---|
| S1 | the converters' own data-dependent current swamps the leakage being ranked; nsd_ratio could never reach 0.5 | not built yet (no converter, no study bench). The rule is written into the plan's rows: two er_inv_x1 in series on every rail between converter and cell, whose supply is the input drivers' current; the converters' supply is left out | signoff/pending `brief:figure:driver_current`, `brief:cell:er_s2d_x1` |
| S2 | the rail-balance row counts only capacitors, so unequal output drains (AD/PD) pass | partly: the placer gives the two rails of a pair as many contacts in each row; the junction check at the same 2.0 % bound is not built | `brief:figure:railcap_junction` |
| S3 | rail mcons of two flipped slices 0.08 um apart against mcon.2's 0.19 um | fixed: rails 0.30 um inside the box, rail mcons centred 0.18 um from the edge (0.19 um apart across the junction), li1 tap stripes end 0.415 um from the edge so track 1 carries no li1 beside them. Magic's full DRC of the old rail on three flipped er_inv_x1 showed the mcon.2 errors; of the new rail, none | runs in docs/stacking.md; signoff's drc, lvs and logic on er_abut_column (two er_xornor_static_x1 and two er_inv_x1, flipped alternately) in every `make test` |

# The project's review table

Each finding of the design review of the architecture (DR1-DR12) and of the second review of
the plan (cases S1-S3, filed as an issue), of the review at the first landing (R0, T1-T5) and
of the reviews after the third and sixth landings (R1, U1-U5; R2, R3, V1-V5), with the test
or run that shows it handled, or 'not yet' with where it will be handled and its row on
signoff/pending. A finding counts as handled only where the named test or run covers it in
full.

## Design review (DR1-DR12)

| id | finding, in short | status | shown by |
|---|---|---|---|
| DR1 | solver and z3 balanced only substrate terms; extraction keeps overlap and coupling | handled on the two imaged dual-rail cells: each is laid out as one half and its mirror image (image.py: devices, wires, via1s with mirrored met1 pads, and pins as full-width met2 bars, each its own mirror), and the CP-SAT pair constraint bounds each pair within b at every corner of the +-20 % box on the router's estimate (area, perimeter, overlap, sidewall, bars over routed and fixed shapes); trim.py is gone. Extracted by signoff: er_xornor_wddl_x1 1.15 %, er_s2d_x1 0.79 % (rows `railcap_*` pass; 1.18 % and 1.50 % before issue 10); the model error of 1.49 points (er_s2d_x1, issue 9) set b = 0.50 %, the floor; z3 proves every pair of both cells. drop_balance (constraint and images left out) is caught since the converter's search of issue 10: signoff's fault run rebuilds er_s2d_x1 at 23.43 % (0.30 % on the record before, then a listed miss) | tests/test_image.py, tests/test_balance.py, tests/test_prove.py; signoff spec `railcap_er_xornor_wddl_x1`, `railcap_er_s2d_x1` and the drop_balance fault in `make test` |
| DR2 | generators wrote into the committed view folders | handled: generators write build/views/; `make views` copies; signoff's rebuilt check compares the two | `[[rebuilt]]` in signoff/slices.toml, run by `make test` |
| DR3 | column Verilog from the equations gives complementary outputs | not yet: no column | `brief:cell:er_piccolo_col_*` |
| DR4 | cut_discharge re-ran the whole study | partly: the fcsabl bench holds er_xornor_sabl_x1 and er_xornor_sablfc_x1 alone and signoff re-simulates it at each corner (nsd_ratio 1.96 at tt, 1.94 at ss; undischarged 0); the study's flag uses the same rule (study.flags). tests/faults/cut_discharge.patch is in signoff's fault list, but fcsabl_nsd_ratio already fails on the clean design, so signoff holds the fault as unable to catch anything until that row passes | tests/test_fcsabl.py, tests/test_study.py (the flag rule), tests/test_faults.py; `slices:faults:cut_discharge`, `slices:spec:fcsabl_nsd_ratio` |
| DR5 | one circuit a corner for the whole library is 23 times slower | handled: the study (sim.py) and the characterisation (characterise.py) run one ngspice session a cell and corner, one process and one thread each, as many side by side as there are cores (sim.run_sessions); each cell is its own circuit, on the netlist `signoff extract` writes; the characterisation sets sources and loads with `alter` (alterparam needs reset, which reloads the kit's models, about 8 s a point) | tests/test_study.py; tests/test_liberty.py (the recorded netlist hashes against a fresh extraction; one delay and one transition against a deck of its own); `make study`, `make lib`; signoff arcs on every cell at tt and ss |
| DR6 | routing forbade overlap only within a track; pins off the met1 grid | handled on the grid router: every piece (wire, mcon with its pad, gate pad, pin) has its drawn shapes, and every pair of pieces that touch or come closer than a layer's spacing (measured square at corners, as Magic does) may carry one net only; a gap of one net must be filled by a third piece or the two are never both used; mcon.2, licon.2 between two poly contacts (two gates of one net whose pads jog toward each other: Magic's DRC feedback in `make views` found two on the first build of er_xornor_sabl_x1) and via1-on-mcon are never-both rules; rails, taps and contact strips are fixed shapes. The drawn Layout is checked again shape by shape, notches of one net included | tests/test_grid.py (li1 0.16 um fails and 0.17 um passes; met1 0.13 and 0.14 um; poly contacts 0.165 um apart clash and 0.17 um do not, in the grid and in the drawn check; a square corner; a notch; every unrelated pair of grid pieces drawn as two nets passes the check); signoff drc on every cell in `make test` |
| DR7 | the ntap stripe reached the box edge, where the nwell stops | handled: ntap 0.18 um inside the nwell's west, east and north edges; LEF from FIXED_BBOX | signoff drc and lef on er_inv_x1 and er_xornor_static_x1 |
| DR8 | two NMOS rows did not fit under y_nw 2.61; pin pads and areas | handled: a second NMOS row N2 above N1 (rows.n2_bottom 2.485 um) leaves N1 a channel of three tracks, so its poly contacts stagger two tracks apart (poly.2 in the router's relations); an N2 gate over an N1 gate of another net hangs its endcap into that channel, and the placer keeps two such sites from standing side by side; y_nw settled at 3.285 um by signoff drc of er_xornor_sabl_x1 (clean; 3.280 um fails diff/tap.9); via1 pads 0.26 x 0.32 um; met2 pad area 0.083 um2 > 0.0676 um2. The SABL slice routes on its floorplan and passes signoff drc and lvs (signoff run of 2026-12-22) | tests/test_place.py (a device named in N2 is drawn there; an unknown row fails; N2 takes no supply contact; the same layout twice), tests/test_grid.py (S1 columns, the VDD tie, no supply contact in N2); scratch signoff drc runs of 2026-12-21 (layout notes, "Second NMOS row and SABL X1"); `brief:figure:row_p2` |
| DR9 | equal loads and ideal sources hid the input charge | partly: in the study every input rail passes two er_inv_x1 in series on a supply of their own, which the in-context figures count (bench.study_netlist); each output rail carries 5 fF, not a second copy's input pin | tests/test_study.py (inputs through the drivers, CLK through the buffer); docs/study.md; `brief:figure:study_output_load` |
| DR10 | two different edges under one name | handled: the rule table holds one edge (0.05 ns by 20-80 %, a 0.083 ns ramp from 0 to VDD), the invariant and study benches' sources use that ramp, and the Liberty's index holds it as a grid point (input transition by 20-80 %, a straight ramp, as signoff's arcs check drives it), from which the Verilog specify delays are taken | rules/slice.toml [study]; epsilon_rail.characterisation.bench; tests/test_invariants.py; tests/test_liberty.py (each specify delay is its table's entry at 0.05 ns and 5 fF); signoff arcs |
| DR11 | rounded unit caps; UNKNOWN left no layout | handled: the capacitance constants are exact integers from the tech file and the proof works in exact rationals (prove.py: a layout on the bound is proved, one grid unit past it refuted, a resource limit of 1 unknown); the router's estimate uses the same integer terms, with the sidewall term rounded to the unit and the pair constraint's coefficients rounded to 0.01 aF (route.py: in 2.5e-7 aF they reach 1e16 and CP-SAT's presolve takes minutes), a term and its image alike, so images cancel exactly; the proof reads the drawn layout's exact terms and proves both imaged cells at b = 0.50 %. INFEASIBLE or UNKNOWN is a named failure of the build that says to run `make search` | tests/test_prove.py; tests/test_route.py; tests/test_image.py (the pair constraint turns down fixed routes that differ by more than b); build/proof/*.json checked by tests/test_balance.py |
| DR12 | budgets added up past the plan | partly: each stage's time on this machine is in the README against section 12 | README, "Measured" |

## Second review of the plan (issue 6: cases S1-S3)

| id | case, in short | status | shown by |
|---|---|---|---|
| S1 | the converters' own data-dependent current swamps the leakage being ranked; nsd_ratio could never reach 0.5 | handled in the study: each converter that feeds a dual-rail cell has a supply of its own that no figure counts, and two er_inv_x1 in series on every rail between it and the cell carry the input charge on the drivers' supply, which the in-context figures count | bench.study_netlist; tests/test_study.py (the converter on VCONV, the drivers on VDRV); docs/study.md |
| S2 | the rail-balance row counts only capacitors, so unequal output drains (AD/PD) pass | handled by a project test: junction.py adds each rail's drain and source junctions (AD, PD from signoff's extraction, the kit's zero-bias cj, cjsw and cjswg of the tt models) to its wire capacitance; on wire plus junction er_xornor_wddl_x1 is 0.89 % and er_s2d_x1 1.03 %, within 2.0 %; the junctions are equal on both rails of both cells (images) | tests/test_junction.py (a fixture at 3.0 % in both orders, a hand calculation of one device, garbled lines fail, both cells held at 2.0 %) |
| S3 | rail mcons of two flipped slices 0.08 um apart against mcon.2's 0.19 um | fixed: rails 0.30 um inside the box, rail mcons centred 0.18 um from the edge (0.19 um apart across the junction), li1 tap stripes end 0.415 um from the edge so track 1 carries no li1 beside them. Magic's full DRC of the old rail on three flipped er_inv_x1 showed the mcon.2 errors; of the new rail, none | runs in docs/stacking.md; signoff's drc, lvs and logic on er_abut_column (two er_xornor_static_x1 and two er_inv_x1, flipped alternately) in every `make test` |

## Review at the first landing (R0, T1-T5)

| id | finding, in short | status | shown by |
|---|---|---|---|
| R0 | the first router (li1 vertical, met1 horizontal, one NoOverlap2D) found no WDDL F X1 at up to 25 sites and made slices 2.0 to 3.7 times the kit's area; trim balanced er_s2d_x1 but z3 refuted it | partly: the router is the grid graph of architecture section 5 (li1 and met1 both ways, nets as multi-commodity flows, rules as local relations), and every landed cell is built on it, narrower or as wide as before (er_pcbuf_x4 11 -> 7 sites, er_xornor_static_x1 12 -> 11 at the kit's widths); er_xornor_wddl_x1 is in the library at 20 sites, its placement's lower bound, and er_s2d_x1 at 16 (13 before it was laid out as images); the pair constraint is in the model and z3 proves both cells (DR1, T2). The WDDL area aim (the kit-built 40.04 um2) waits for second rows | layout notes, "The grid router against the first" and "Rail pairs as images"; signoff drc, lvs, pex, lef on every cell in `make test`; `brief:cell:er_xornor_wddl_x1`, `brief:figure:pair_constraint`, `brief:figure:proof_er_s2d_x1` |
| T1 | SABL given setup arcs before CLK | handled: a SABL slice is characterised as domino logic (characterise.domino_arcs). Each input rail has a rise-only, positive-unate arc to the output rail it raises, taken in evaluation after CLK has risen, one a complete state of the other pairs; CLK has a rise and fall arc to each output rail under each complete state; no rail pair has a setup. The invariant bench runs every vector once more with the rails 0.3 ns after CLK; `invariants_er_xornor_sabl_x1` counts 0 at tt and ss. Setup and hold stay on the converter's single-rail D alone (characterise.constraints) | tests/test_liberty.py (a SABL output falls by the clock alone; a rail is measured only after CLK has risen; a missing CLK arc fails the writer; one SABL arc against a deck of its own); tests/test_invariants.py; signoff's liberty, arcs and logic items on both SABL slices |
| T2 | images keep y, so pin bars cross one half only | handled: an imaged slice's pins are met2 bars across the whole slice (each its own mirror), reached by via1s whose met1 pads have mirrored pads of the image net, and the output pair's bars stand two tracks apart in a stack of bars symmetric about them, so both rails are crossed alike; a test compares the model terms, term by term, and the drawn halves under the image map. xt/xf of er_xornor_wddl_x1 are equal term by term; its Y/Y_N differ by the other nets' wires under their two bars (met2 over met1 -5.2 aF, over li1 +0.9 aF, met2 area +0.3 aF), listed; er_s2d_x1's Y/Y_N are equal term by term since its search of 2026-12-21 (issue 10) | tests/test_image.py; signoff/pending `brief:figure:images_er_xornor_wddl_x1` |
| T3 | the conflict limit was per solve, not per slice | handled: `make search` (outside CI) spends one budget of CP-SAT work a slice (solver.search_work) over every width and placement, stops before a routing solve it can't pay for, and records the settled width and placement in cells/NAME.toml with its run; `make views`, and so CI, builds from the record with one routing solve of solver.route_work, the search's own limit, so it repeats the search's result. N2 is built (placer, grid, router); it narrows no library slice, whose P rows set their widths, and P2 does not fit under the one y_nw (make search of every slice, 2026-12-21, layout notes, "Second NMOS row and SABL X1") | tests/test_search.py (one budget; the record replaces the last and loads), tests/test_route.py (same layout twice; a record that no longer fits or routes is a named failure that says to run `make search`); `brief:figure:row_p2`, `brief:figure:wddl_x1_area` |
| T4 | fc-SABL loads A with two gates and A_N with one | partly: pincap.py measures each input rail's pin capacitance on signoff's extraction (charge over swing in ngspice, tt), checked against a hand calculation of one gate from the kit's model card (within 10 %); a test holds each input pair of the library's dual-rail cells within 2.0 % or lists it. er_xornor_wddl_x1 misses on A/A_N and B/B_N, er_xornor_sabl_x1 on all three pairs, 14.99 to 44.56 %, er_xornor_sablfc_x1 on A/A_N and D/D_N, 10.36 and 15.44 % (tests/test_pincap.py, 2026-12-22; all listed) | tests/test_pincap.py; `brief:figure:pincap_er_xornor_wddl_x1`, `brief:figure:pincap_er_xornor_sabl_x1`, `brief:figure:pincap_er_xornor_sablfc_x1` |
| T5 | SABL's precharge energy on CLK was never counted | handled in the benches: a clocked cell's CLK comes through er_pcbuf_x4 on a supply of its own, counted in context, and E, E_pre and E_eval are given with and without it (tt, run study-20261222T004601Z: the converter 142.59 fJ in context, 72.43 fJ without the buffer; er_xornor_sabl_x1 280.43 and 201.46 fJ) | docs/study.md; tests/test_study.py; signoff's `study_er_xornor_sabl_x1` |

## Review after the third landing (R1, U1-U5)

| id | finding, in short | status | shown by |
|---|---|---|---|
| R1 | SABL with only its sense amplifier and inverters imaged did not route under the pair constraint | handled: er_xornor_sabl_x1 is described under the A/B map (footer and A_N/B_N stack each split into mirrored halves, MON2 on the axis, dummy gates on A and B); image.py checks every map device by device and at the switch level. The placer's placements did not route; a floorplan drawn by hand, with its band, routes under the pair constraint (the third pin plan, 161 maze rounds, Router.repair for Y/Y_N), and the cell is in signoff's library: drc, lvs, pex, lef, original, rebuilt and logic pass, its rails extract at 1.10 %, its invariants count 0 at tt and ss. z3 proves Y/Y_N and mt/mf and refutes xt/xf (U1). Its first build found two gaps that the grid now closes: licon.2 between poly contacts, and the footer node w left in two unjoined mirrored halves | tests/test_image.py, tests/test_topology.py, tests/test_route.py (the recorded route, w joined, the mend, the proof or its listed row), tests/test_grid.py (licon.2), tests/test_search.py (the floorplan and its band); signoff run of 2026-12-22; `brief:figure:proof_er_xornor_sabl_x1` |
| U1 | the two crossings of the cross-coupled pair lay on different tracks, with different neighbours | partly: crossing.py builds the band (two neighbouring met1 tracks, mirrored spans, li1 across both tracks at each end, a zone of four tracks kept free, bars over both tracks or neither), the search tries bands for each placement and records the one that routes; two crossings built as half turns see equal terms, and a wire beside one of them is refused; the maze keeps the pair's other wires from meeting the band's vertices, whose mirrors would land on the other crossing's track. SABL's layout carries a band (xf low on met1 track 9), but capmodel takes each crossing's sidewall and fringe from the first shape in its line of sight, up to 8 um away, and what the pair draws in the zone, and beyond it, differs for the two crossings: z3 refutes xt/xf (3.33 %, met1 sidewall -111.57 aF; on the route before, +64.83 aF the other way). A zone symmetric about the band's middle line and closed on its outer tracks is not built | tests/test_crossing.py, tests/test_route.py; `brief:figure:proof_er_xornor_sabl_x1` |
| U2 | A has one gate and A_N two, each with its own stub and via | partly: MDA and MDB give A and B two gates each, the placer puts each dummy in the half opposite its net's other gate, and the pin capacitances are measured (T4). Each gate with its own via to its bar is not built: the router joins a net's gates as it finds cheapest | tests/test_topology.py, tests/test_place.py, tests/test_pincap.py; `brief:figure:pincap_er_xornor_wddl_x1`, `brief:figure:gate_vias` |
| U3 | fc-SABL's discharge device has no partner under the A/B map | handled: er_xornor_sablfc_x1 has MCA (na to n1, gated by A) and MCB (nb to n1, gated by B), images of each other under the A/B map, in place of the dummy gates, so each input rail carries two gates; every DPDN node is joined to mt or mf in all 8 evaluations, where er_xornor_sabl_x1 leaves na and nb floating for A = B = 1. The slice is laid out as images and in signoff's library | tests/test_topology.py (the discharge rule, two gates a rail, the switch-level function); image.check in every build; signoff in every `make test` |
| U4 | CI's limit is 60 min, the plan allowed 75 | not met since issue 39: signoff alone took 64 min 39 s on 8 cores, most of it the 72 mismatch samples; README "Measured" gives each stage's time | README "Measured"; `brief:figure:ci_time` |
| U5 | interleaved CP-SAT repeats itself only for fixed workers and batch size | handled: routing solves use CP-SAT's interleaved search with the table's two workers and batches of four (rules/slice.toml [solver]); placement solves stay on one worker. On every slice's recorded placement it routed at least as well as one worker did; the build repeats the search | tests/test_route.py (the same layout twice in one process, and one slice built twice from scratch in two processes with equal .mag bytes); layout notes, "SABL F X1 as images" |

## Review after the sixth landing (R2, R3, V1-V5)

| id | finding, in short | status | shown by |
|---|---|---|---|
| R2 | no cell shown to route: abutment and routed N/A, OpenROAD placed none of the CLASS BLOCK slices and its router stopped on an off-grid pin (DRT-0416) | handled: every slice is a row cell (CLASS CORE on er_slice, SYMMETRY X), with two fillers; `make block` places and routes every row cell in OpenROAD on er_slice rows (flow/block.tcl), with no router violation, and merges its GDS in Magic. signoff's abutment and routed checks pass (Magic and KLayout DRC, LVS, every cell as drawn): 136 side-by-side junctions in 16 rows and LVS of 133 devices in the signoff run of 2026-12-22 on issue 22's tree; 171 and 160 with er_xornor_sablfc_x1 in the whole signoff run of 2026-12-22 | tests/test_block.py; signoff's abutment and routed in every `make test` |
| R3 | SABL X1's xt/xf refuted: the band's free outer tracks let the crossings face different far shapes | not yet: the shields are not built in either SABL slice. The pair's own wiring runs on the band's outer tracks in the zone, and the router routes no VSS to join a shield to the rail | `brief:figure:proof_er_xornor_sabl_x1` |
| V1 | with the kit's unithddbl, signoff frames each slice with the kit's tap, whose rails put VDD in the middle | handled: the site er_slice (0.46 x 5.44, CLASS CORE) of rules/slice.toml [site], written to lef/er_site.lef, named by every slice's LEF and by the block's rows | tests/test_row.py (the site LEF, each slice's CLASS, SITE and SYMMETRY); signoff's lef and abutment |
| V2 | Magic's grown implants stop 0.015 to 0.055 inside the box, so abutted slices break nsdm.1 and psdm.1 | handled: MASKHINTS_PSDM and MASKHINTS_NSDM carry the tap implants to the west, east and rail edges (draw.row_properties); er_inv_x1's GDS shows both full width and to the rail edge (docs/rules.md, implant edges) | tests/test_row.py (the hints); signoff's abutment in every `make test` (above and below, each cell against itself and a sample of the others; 171 side-by-side junctions in 17 rows in the whole signoff run of 2026-12-22) |
| V3 | a shield on the band's outer track lies under Y_N's bar and under no Y bar | not yet: built with the shields of R3 (issue 23) | `brief:figure:proof_er_xornor_sabl_x1` |
| V4 | SYMMETRY X Y let the placer turn cells to MY, two east edges meeting with their pin bars on the same tracks | handled: SYMMETRY X in the site and every slice's LEF; the block's rows alternate N and FS, and its placement holds only N and FS | tests/test_block.py (orientations on hand-made DEFs and on the built block's DEF); tests/test_row.py |
| V5 | one site can't hold a contacted tap (diff/tap.1, licon.7) | handled: er_fill_x1 has rails, nwell and implants only, er_fill_x4 both tap stripes; draw.filler refuses taps on one site. Both are in signoff's library (drc, lvs, lef, original, abutment) and fill the block's gaps | tests/test_row.py; signoff in every `make test` |

## Issue 39 (filed by a session)

| id | finding, in short | status | shown by |
|---|---|---|---|
| I39 | SABL decided wrongly under the kit's mismatch at ss, and with one input pair late | handled: n1 and n2 precharged to VDD; no broken cycle at tt or ss | signoff rows `mismatch_*` and `skew_*` |

# Layout notes: how the slices and the block were placed and routed

How each part of the layout flow was reached, issue by issue, with the figures of each step
and the run that made them. Each cell's current figures are in the README, "The cells and their
figures"; the Liberty and the study have notes of their own (Liberty notes, study notes).

## Placement and routing

Each slice is a row of 0.46 um sites, one PMOS row and one NMOS row, 5.44 um tall (architecture
section 5):

- `make search` (src/epsilon_rail/search.py): for each width from the least that holds every
  row, CP-SAT places the devices (place.py: diffusion sharing, least half-perimeter wire
  length), then routes the placement; the first that routes is recorded in the cell's
  description as its `[placement]` table, with the run that settled it. One budget of CP-SAT
  work a slice (rules/slice.toml `[solver]`), shared by every width and placement tried (T3).
- `make views` (build.py) builds each cell from its record with one routing solve; a record
  that no longer fits the description, or no longer routes, is a named failure that says to
  run `make search`.
- The router (grid.py, route.py) is a grid graph: vertices where the site-boundary columns
  cross the 0.34 um tracks, on li1 and on met1, both layers in both directions; edges, mcons,
  gate pads (a poly pad jogged onto a boundary, or on the gate with its li1 along the track)
  and pins (via1 and a met2 bar to the east edge) are its pieces. Each net is a flow in CP-SAT
  from one terminal to each of the others (the multi-commodity form of the SMT-based cell
  generators); each design rule is a local relation between two pieces found from their drawn
  shapes and the rule table (touching or closer than the spacing: one net; a gap of one net:
  filled by a third piece, or never both; mcon.2, licon.2 between poly contacts and via1 on
  mcon: never both; one pin a track). The objective is the critical nets' capacitance by the
  capacitance model's integer terms (area, perimeter, overlap, sidewall).
- A negotiated-congestion maze route on the same pieces and relations (maze.py) is CP-SAT's
  starting point (a hint); from it, the one solve returns OPTIMAL or FEASIBLE with its gap.
  Without the hint, at the same limit, CP-SAT found no route for er_xornor_static_x1 or
  er_s2d_x1 (UNKNOWN) and a worse one for er_pcbuf_x4 (gap 0.66 against 0.32); at six times
  the limit, er_xornor_static_x1 got a route with gap 0.76 (against 0.16) in 386 s. Runs of
  2026-12-21 on the recorded placements, `route.Router(grid).solve(work)` with no hint, from a
  scratch script that is not committed.
- A dual-rail slice whose two rails have one structure names its image in its description
  (`[image]`, image.py): it is laid out as one half and its mirror, its pins are met2 bars
  across the slice, and CP-SAT bounds each rail pair within b at every corner of the +-20 %
  box; an image-aware maze route (maze.ImageMaze) gives the first solution. See "Rail pairs
  as images" below. The map may exchange input rails too (SABL: A with B), and a device that
  is its own image stands on the axis, on the middle site of an odd width. A pair that must
  cross the axis (SABL's sense nodes) crosses in a band (crossing.py): the search tries bands
  for each placement and records the one that routes, with the pin plan the maze routed under
  (maze.ImageMaze.pin_plans). A description may carry a floorplan drawn by hand, the only
  placement its search tries.
- A maze route that breaks a pair constraint is mended before CP-SAT starts from it:
  route.Router.repair routes a group of nets again with the rest held (rules/slice.toml
  [solver] repair_work, repair_groups).
- CP-SAT: a fixed seed and a limit of its deterministic time (a count of its work, not
  seconds), the same in the search and the build, so that the build repeats the search.
  Placement solves take one worker; routing solves CP-SAT's interleaved search, two workers
  in batches of four (U5). The search passes over a route whose rail pairs z3 does not prove;
  when the budget ends with no route proved, it records the first route and names z3's
  verdict in the record's run (the proof test then fails on it unless it is listed).

## The grid router against the first (issue 8)

Sites, area and extracted wiring, before (the first router: li1 vertical, met1 horizontal,
every shape a box in one NoOverlap2D) and after (the grid router). Before: `.ci/run` on a clean
clone of 9ae9385 (its layouts are f2f6013's), 2026-12-20, signoff's figures and
build/place/NAME.json. After: `make search` and `make views` of 2026-12-21 on the final tree,
and signoff's figures in the CI run of 145502a (CELL.area_um2, CELL.wiring_fF).

| cell | sites before | after | area before | after | the kit's | after / kit | wiring before | after |
|---|---|---|---|---|---|---|---|---|
| er_inv_x1 | 3 | 3 | 7.507 um2 | 7.507 um2 | inv_1: 3.75 um2 | 2.00 | 1.914 fF | 1.887 fF |
| er_xornor_static_x1 | 12 (W 0.50 / 0.75 um) | 11 (the kit's X1 W, 0.65 / 1.00 um) | 30.029 um2 | 27.526 um2 | nor2_1 + xor2_1: 12.51 um2 | 2.20 | 11.023 fF | 8.897 fF |
| er_s2d_x1 | 15 | 13 (16 since laid out as images, 40.038 um2; below) | 37.536 um2 | 32.531 um2 | no single kit cell (two NOR2, three inverters) | | 15.987 fF | 10.151 fF |
| er_pcbuf_x4 | 11 | 7 | 27.526 um2 | 17.517 um2 | buf_4: 7.51 um2 | 2.33 | 6.671 fF | 4.845 fF |
| er_abut_column (two static, two inv) | | | 120.115 um2 | 110.106 um2 | | | 24.700 fF | 20.464 fF |

Each cell's width is now the least that holds its rows (place.lower_bound_sites): the diffusion
chains of the busier row, two empty sites between chains and one at each edge. The slices are
5.44 um tall (two hd rows) with one PMOS and one NMOS row, so a cell of one hd row's width
costs twice the kit's area. er_xornor_static_x1's P row forms two chains (its odd nets are nab,
ndn, pu3 and Y), so 7 devices + 2 + 2 = 11 sites is its least width with one row of each type;
the aim of at most 10 sites is not met (signoff/pending `brief:figure:static_x1_sites`).

CP-SAT, each solve one worker, seed 1, limited by deterministic work (rules/slice.toml
[solver]); seconds are what that work took on this machine, never a limit. `make search`:
build/search/NAME.json of its run of 2026-12-21 on the final tree; the CI build: the routing
solve in build/place/NAME.json of `make views` of 2026-12-21 (the build's whole stage, with
its Python and proof, in build/views/times.json: 11, 41, 73 and 44 s). These are the grid
router's figures of issue 8, at route_work 10; the imaged cells' are below.

| cell | search: placement (status, conflicts, work, s) | search: routing (status, gap, conflicts, work, s) | build: routing (status, gap, conflicts, work, s) | model: pieces, variables |
|---|---|---|---|---|
| er_inv_x1 | OPTIMAL, 0, 0.0, 0.01 s | OPTIMAL, 0, 9194, 1.9, 9.0 s | OPTIMAL, 0, 9194, 1.9, 9.4 s | 135, 1161 |
| er_xornor_static_x1 | OPTIMAL, 5771, 0.4, 1.2 s | FEASIBLE, 0.157, 77, 10.0, 37.7 s | FEASIBLE, 0.157, 77, 10.0, 36.1 s | 850, 20021 |
| er_s2d_x1 | OPTIMAL, 52828, 5.4, 15.4 s | FEASIBLE, 0.181, 134, 10.0, 56.4 s | FEASIBLE, 0.181, 134, 10.0, 59.4 s | 957, 18798 |
| er_pcbuf_x4 | OPTIMAL, 62, 0.0, 0.05 s | FEASIBLE, 0.318, 666, 10.0, 40.3 s | FEASIBLE, 0.318, 666, 10.0, 40.5 s | 439, 8689 |

Before, each cell took 2 to 30 solves (the first router's placements at up to three widths, each
with its routing solve), all OPTIMAL, 0 to 31,813 conflicts, 0.8 to 38 s (build/place/NAME.json
of the clean-clone run of 9ae9385). Every search above settled at its first width and first
placement, within 1.9 to 15.5 of its 600 units of work; the build repeats the search's routing
solve to the same status, gap and conflicts. From the maze route it starts at, CP-SAT lowered
the objective by 1.1 % (er_inv_x1, then proved optimal), 0.45 % (er_xornor_static_x1), 0.005 %
(er_s2d_x1) and 2.7 % (er_pcbuf_x4); the gaps are what is left between its route and its bound
(the maze routes' objectives: the same model with every piece fixed to the maze's, scratch
runs of 2026-12-21, not committed).

## Rail pairs as images (issue 9)

er_xornor_wddl_x1 and er_s2d_x1 are each one half and its mirror image (epsilon_rail.image): the
placer fixes each image device at the mirror of its partner; the router ties every piece to its
mirror with the image net (D and D_N, xt and xf, Y and Y_N exchanged); pins are met2 bars across
the slice, each its own mirror, reached by via1s whose met1 pads have a pad of the image net at
their mirror; the output pair's bars stand two tracks apart in a stack symmetric about them; and
the pair constraint holds each pair within b = 0.50 % at every corner of the +-20 % box of unit
capacitances, on the router's estimate. The converter's six inverter devices have no image: they
sit in the middle (the spine), whose wires are not imaged. trim.py is gone: no cell needs it.
Figures from `make search` and `make views` of 2026-12-21 (build/search/NAME.json,
build/place/NAME.json), the z3 proofs (build/proof/NAME.json), and the signoff run of
2026-12-21 on the same views (SIGNOFF OPEN, only pending rows failing).

| cell | sites (its least) | area | kit-built | search: placement; routing (status, gap, conflicts, work, s) | build: routing |
|---|---|---|---|---|---|
| er_xornor_wddl_x1 | 20 (20) | 50.05 um2 | 2 x (o21a_1 + and3_1 + or2_1): 40.04 um2 | FEASIBLE, 64192 conflicts, 10.0; FEASIBLE, 0.447, 452, 20.0, 101.7 s in all | FEASIBLE, 0.447, 452, 20.0, 56.8 s |
| er_s2d_x1 | 16 (14: no placement with the spine clear of the halves) | 40.04 um2 (32.53 at 13 sites before) | | OPTIMAL, 1702, 0.07; FEASIBLE, 0.239, 128, 20.0, 53.6 s in all | FEASIBLE, 0.239, 128, 20.0, 50.7 s |

| cell, pair | model C_T, C_F | model mismatch | extracted C_T, C_F | extracted | with junctions | z3 over the box |
|---|---|---|---|---|---|---|
| er_xornor_wddl_x1, Y / Y_N | 2.1959, 2.2000 fF | 0.186 % | 2.5420, 2.5719 fF | 1.179 % | 0.894 % | proved at b = 0.50 % |
| er_xornor_wddl_x1, xt / xf | 1.4939, 1.4939 fF | 0 (equal term by term) | | | | proved |
| er_s2d_x1, Y / Y_N | 1.8207, 1.8206 fF | 0.006 % | 2.0313, 2.0618 fF | 1.500 % | 1.028 % | proved |

| cell | invariant violations (R7), tt_025C_1v80 | ss_100C_1v60 | bound | run |
|---|---|---|---|---|
| er_s2d_x1 (5 cycles: every ordered pair of D values once, after a warm-up) | 0 | 0 | 0 | signoff run of 2026-12-21, `invariants_er_s2d_x1` |
| er_xornor_wddl_x1 (65 cycles: every ordered pair of (A, B, D) once) | 0 | 0 | 0 | same run, `invariants_er_xornor_wddl_x1` |

The model errors (1.49 points on er_s2d_x1, 0.99 on er_xornor_wddl_x1) set b to its floor, 0.50 %
(rules/slice.toml; the slice rule table, "The balance bound b, from the model error"). xt and xf
see equal terms, term by term; each output pair differs by a few aF in some terms (WDDL: the other
nets' wires under the two bars; the converter: its spine), listed in signoff/pending.
drop_balance, which leaves the pair constraint and the images out, was run once on a copy:
er_s2d_x1 then extracts at 0.30 %, under 2.0 %, and er_xornor_wddl_x1 no longer routes from its
record; the fault is not caught (signoff/pending `slices:faults:drop_balance`). Since issue 10 the
converter's new route has its output rails equal term by term, and drop_balance is caught (below).

## Second NMOS row and SABL X1 (issue 10)

The placer, the grid and the router take a second NMOS row, N2, above N1 (rules/slice.toml [rows];
the slice rule table, [rows]): N1 stays on the ptap stripe in every slice, N1's poly contacts
stagger in a channel of three tracks under N2, N2's and P's use the channel under P; an N1 and an
N2 gate of one net on one site share a poly column (S1); N2 takes no supply contact; an always-on
nfet's gate (on VDD) is tied by a fixed poly column through the empty P sites above it to the ntap
strip; no two neighbouring N1 gates both sit under an N2 gate of another net (their contacts would
need one track). Image devices keep a site outside the centre devices' span, whatever its width
(image.py, place.py), and a net with terminals on both sides of the spine (SABL's cross-coupled
sense nodes) is routed freely, under the pair constraint.

er_xornor_sabl_x1 (cells/er_xornor_sabl_x1.toml, 22 devices: sense amplifier, DPDN of
F = D xor NOR(A,B), clocked footer, output inverters; every device 0.46 um) computes F at the
switch level, and precharges to 0/0 (tests/test_topology.py). In issue 10 no placement of
it routed under the pair constraint (issue 17 laid it out, below).
Scratch runs of 2026-12-21 (not committed; layouts routed with the pair constraint left out,
only to judge the rows, the tie and the circuit after extraction):

| figure | value | run |
|---|---|---|
| least sites (the placer's bound; with the N1-under-N2 rule) | 13; 14, 16, 18 INFEASIBLE, 20 FEASIBLE | CP-SAT placement, 10 units each: make search and scratch runs of 2026-12-21 |
| `make search` | no record: six placements at each of 20, 22 and 24 sites, every routing UNKNOWN within 20 units; 541.1 of the slice's 600 units | make search of 2026-12-21, build/search/er_xornor_sabl_x1.json |
| area at 20 sites | 50.05 um2 (er_xornor_wddl_x1 50.05, er_xornor_static_x1 27.53, the kit-built WDDL F 40.04) | the 20-site placement of the scratch runs of 2026-12-21; the other slices: make search of 2026-12-21; the kit's: the issue 9 table above |
| routing with the pair constraint (b = 0.50 %) | UNKNOWN at 20 units (0 conflicts: still in presolve); also with CP-SAT's linearization_level 0 or its presolve off (1792 and 40 conflicts); UNKNOWN at 100 units (0 conflicts) for the one-MON description with MA, MB, MAN, MBN in N2 | scratch solves of the 20-site placement, the maze route as hint |
| routing without it | FEASIBLE, gap 0.578, 20 units | scratch solve of 2026-12-21, the pair constraint left out (Router balance=False) |
| model mismatch without it: Y/Y_N, xt/xf, mt/mf | 4.92 %, 16.06 %, 23.44 % | build.pair_terms on that layout |
| signoff drc, lvs | clean, clean (18 and 20 sites) | signoff on a scratch configuration |
| extracted Y/Y_N (railcap) | 4.36 %, over the 2.0 % row | same |
| invariant violations, tt / ss, 73 cycles (8 with the input rails 0.3 ns after CLK) | 0 / 0 | same, `invariants_er_xornor_sabl_x1` |
| the same with one always-on nfet (MON, L 0.15 um) instead of three in series | 9 / 9 (A = B = D = 0 every time: Y_N up) | the 18-site layout's extraction |
| MON in series, edited into that netlist: 2, 3, 4 devices | 4 at tt; 0 / 0; 0 / 0 | ngspice on the edited netlist |
| nwell edge y_nw | 3.285 um clean; 3.280 um: diff/tap.9 18 times (18 sites), 22 times (20 sites) | signoff drc with the nwell edge moved in the .mag |

The converter, searched again, routes with its output rails equal term by term (model 0.000 %,
proved; the terms its spine left unequal before are gone): signoff's extraction gives 0.786 %
(1.500 % before), and the drop_balance fault, which rebuilds it without the pair constraint and
the images, makes it 23.43 %, so the fault is caught and its pending row is gone;
er_xornor_wddl_x1 keeps its route and extracts at 1.152 % (1.179 % with the nwell edge at 2.83
um); invariants 0 at tt and ss for both (signoff run of 2026-12-21 on these views, SIGNOFF OPEN).
The larger model error is now 0.97 points (WDDL), which would allow b = 1.03 %; b stays 0.50 %
until a slice needs more.

`make search` of every library slice with the second-row placer and y_nw = 3.285 um
(2026-12-21, build/search/NAME.json): no slice changes width; the routing gaps are the
route_work of 20 units' (the records before were made at 10 units, except the imaged ones).

| cell | sites before, after | area | routing before | routing after |
|---|---|---|---|---|
| er_inv_x1 | 3, 3 | 7.51 um2 | OPTIMAL | OPTIMAL, 1.5 units |
| er_pcbuf_x4 | 7, 7 | 17.52 um2 | FEASIBLE, gap 0.318 | FEASIBLE, gap 0.307 |
| er_xornor_static_x1 | 11, 11 | 27.53 um2 | FEASIBLE, gap 0.157 | FEASIBLE, gap 0.135 |
| er_s2d_x1 | 16, 16 (14: INFEASIBLE) | 40.04 um2 | FEASIBLE, gap 0.239 | FEASIBLE, gap 0.382 |
| er_xornor_wddl_x1 | 20, 20 | 50.05 um2 | FEASIBLE, gap 0.447 | FEASIBLE, gap 0.447 |

N2 narrows none of them: each one's P row sets its least width (er_xornor_wddl_x1 20 sites,
er_xornor_static_x1 11, place.lower_bound_sites), and a second PMOS row does not fit under the
one y_nw that two NMOS rows need (the slice rule table, [rows]). The area aims (WDDL at or under
40.04 um2, static at or under 12.51 um2) stay pending.

## SABL F X1 as images (issue 17)

er_xornor_sabl_x1 is now described under the map D/D_N, A/B, A_N/B_N, xt/xf, mt/mf, Y/Y_N,
mo1/mo2, na/nb (cells/er_xornor_sabl_x1.toml, 27 devices, every one 0.46 um): the footer and
the A_N/B_N stack are each two mirrored halves in parallel, MON2 is its own image on the axis,
and the dummy gates MDA and MDB give every input rail two gates. image.py checks a map device
by device (a device whose image is no device, or one the map keeps in place, is a named
failure) and at the switch level (under the mapped vector each output rail takes its partner's
value); the WDDL and converter maps pass, the converter naming its unimaged inverters as
`centre`. The placer mirrors the map on an odd width (MON2 on the middle site), keeps each
dummy in the half opposite its net's other gate, and, where a pair must cross, keeps every
other unfixed net in one half. The crossing pair runs in a band (crossing.py): two
neighbouring tracks of one layer over mirrored spans, li1 (or met1) across both tracks at each
end, a zone of four tracks kept free of other nets, bars over both band tracks or neither.

It routes on a floorplan drawn by hand and stands in the library: signoff's drc, lvs, pex,
lef, original, rebuilt and logic pass on it (logic with the configured legal and precharge),
its output rails extract at 1.10 % (`railcap_er_xornor_sabl_x1`, under the 2.0 % row), and its
invariant bench counts 0 at tt and ss, inputs on time and 0.3 ns late (signoff run of
2026-12-22). z3 proves Y/Y_N and mt/mf and refutes xt/xf (below); its Liberty is not built
(characterise.py refuses a domino cell). The floorplan ([floorplan] in the description;
`make search` searches a cell that has one on it alone, under the band it names) puts the
output inverters at the edges, so that Y and Y_N climb their own columns, keeps no N1 gate
under an N2 gate of another net beside another such site, and sets MXT and MXF beside the
always-on chain, sharing mt and mf with it. Its route needs pin plans that place each input
pair near its gates' pad tracks (maze.ImageMaze.pin_plans; the maze's own rule put every
input pair astride N2), the band kept from the pair's other wires, and the mend
(route.Router.repair, which routes one group of nets again with the rest held).

The first build, on the route of the band with xt low (make views of 2026-12-21), drew two
faults that no check before signoff had seen:

- Two poly contacts of xf, 0.06 um apart, on the pads of MPX (site 8, jogged east) and MXT
  (site 9), which overlap in poly (Magic's DRC feedback in `make views`: licon.2, twice).
  The grid now holds any two poly contacts closer than licon.2 never both, whatever their
  nets; two pads jogged onto one boundary share one contact and stay allowed (grid.py), and
  the drawn-layout check looks for licon.2 as well (layout.py). Under the rule
  er_xornor_static_x1 and er_pcbuf_x4 route otherwise (gap 0.101 and 0.126, against 0.099
  and 0.123); `make search` settles the same placements, and their Liberty was made again
  (`make search` and make lib's characterisation and liberty steps of 2026-12-21).
- The footer node w is its own image and has no bar. The maze counted a contact as reached
  when the mirror of a path in the other half reached it, so w was two unjoined halves, and
  CP-SAT held every mend INFEASIBLE in presolve (make search and scratch runs of 2026-12-21,
  under the band with xf low). The maze now counts, for such a net, only
  what joins its first terminal (ImageMaze.satisfied).

Under both mends the maze routes the floorplan under the band with xf low on met1 track 9, with
the third pin plan, in 161 rounds: maze.ROUNDS went from 60 to 240 and solver.pin_plans from 2 to
3, which change no other slice (each routes under its first plan in fewer rounds; signoff's
rebuilt check passes on each in the CI runs of 89a25f8 and 32214d0).

| figure | value | run |
|---|---|---|
| sites and area | 23 sites, 57.56 um2 (er_xornor_wddl_x1 50.05, er_xornor_static_x1 27.53, the kit-built WDDL F 40.04) | make search of 2026-12-21 |
| search and build | maze route in 161 rounds; Y/Y_N broken on the router's model, mended by routing A and B again (OPTIMAL, 1.07 units; the groups A_N/B_N and w INFEASIBLE); CP-SAT FEASIBLE, gap 0.515, 26.65 units, 1 conflict; the build repeats it | make search of 2026-12-21, make views of 2026-12-22 |
| model C_T and C_F (capmodel), z3 over the +-20 % box at b = 0.50 % | Y/Y_N 3111.42 / 3110.32 aF proved; mt/mf 547.77 / 547.77 aF proved; xt/xf 3331.70 / 3442.62 aF refuted | make views of 2026-12-22, build/proof |
| extracted Y/Y_N | 1.10 % | signoff run of 2026-12-22, `railcap_er_xornor_sabl_x1` |
| invariant violations, tt / ss | 0 / 0 | the same, `invariants_er_xornor_sabl_x1` |
| before the mends: the band with xt low, the second pin plan | a route in 24 rounds, mended by routing n2 again, CP-SAT FEASIBLE at gap 0.512; z3 refuted Y/Y_N (3133.22 / 3141.72 aF) and xt/xf (2673.44 / 2588.14 aF) | make views of 2026-12-21 |
| with both mends, 60 rounds | no route: six pin plans under each of the four bands with k = 9 or 10 end with no way for xf, or 8 to 158 pieces in conflict | scratch runs of 2026-12-21 |
| CP-SAT from an unmended maze route (band with xf low, output bars on tracks 7 and 9, Y/Y_N 1.02 % apart on the model) | UNKNOWN at 20 and at 300 units (11 conflicts); with the pair constraint left out, FEASIBLE at gap 0.515 in 27.0 units | scratch runs of 2026-12-21 |

z3 refutes xt/xf on the met1 sidewall (-111.57 aF of their -110.92 aF difference; every
other term within 1.3 aF), with every unit cap at 80 % of the table's. Capmodel takes each edge's
sidewall and fringe from the first shape in its line of sight, up to 8 um away, and the
band's zone keeps other nets off tracks k - 1 to k + 2 but leaves what the pair draws there,
and what lies beyond, unlike for the two crossings. A zone that gave both crossings equal
terms would need its met1 symmetric about the band's middle line as well as about the axis,
and its outer tracks closed over the band's span; that is not built. Earlier figures:

| figure | value | run |
|---|---|---|
| least width the placer finds | 17 sites (13 by the rows' bound; 13 and 15 INFEASIBLE) | placement solves of 2026-12-21 |
| area at 17 sites | 42.54 um2 (er_xornor_wddl_x1 50.05, er_xornor_static_x1 27.53, the kit-built WDDL F 40.04) | the same |
| `make search` | no record: 13 and 15 sites have no placement; ten placements (six at 17 sites, four at 19), eight bands each, all met1 on tracks 4, 5, 9 or 10; 52 routing solves INFEASIBLE, 26 UNKNOWN at 20 units (0 conflicts, still in presolve); the maze route found for none; 582.0 of 600 units, 52 min | make search of 2026-12-21, build/search/er_xornor_sabl_x1.json |
| scratch band probes, 19, 21 and 23 sites | in the channel under P, CP-SAT proved most bands INFEASIBLE (a zone of four met1 tracks over the axis left an image pair's pins no via1 column their windows hold, or two gates' pads one track); the rest UNKNOWN at 300 units (190 to 449 conflicts, 19 min each); the maze route ends 60 rounds with 60 to 220 pieces in conflict (200 rounds: 124) | scratch scripts of 2026-12-21, not committed |
| invariant bench on the description's CDL, 73 cycles (8 with the input rails 0.3 ns late) | 0 at tt_025C_1v80, 0 at ss_100C_1v60 | ngspice on cdl of the split description, no layout, 2026-12-21 |

Input rail pairs (T4, pincap.py: charge over swing on signoff's extraction, tt, every other input
at 0): er_xornor_wddl_x1's A/A_N 6.271/6.765 fF (7.89 %), B/B_N 6.955/6.465 fF (7.59 %), D/D_N
6.640/6.670 fF (0.46 %), the first two listed; er_xornor_sabl_x1's A/A_N 6.569/4.544 fF (44.56 %),
B/B_N 6.513/5.150 fF (26.48 %), D/D_N 4.084/4.696 fF (14.99 %), all three listed
(tests/test_pincap.py, 2026-12-21, and for SABL 2026-12-22). The measurement against a hand
calculation from the kit's model card on one nfet gate of W 0.5 um (the channel over the swing
above vth0, plus the two overlaps): 0.629 fF measured, 0.599 fF by hand, 4.9 % apart
(tests/test_pincap.py, 2026-12-21).

Interleaved CP-SAT (U5) on every slice's recorded placement, route_work 20: two workers in
batches of four against one worker; the same route twice in each case.

| cell | one worker: status, gap | interleaved: status, gap, conflicts, work | run |
|---|---|---|---|
| er_inv_x1 | OPTIMAL | OPTIMAL, 5577, 1.6 | make search of 2026-12-21, both |
| er_pcbuf_x4 | FEASIBLE, 0.307 | FEASIBLE, 0.123, 53, 20.1 | same |
| er_xornor_static_x1 | FEASIBLE, 0.135 | FEASIBLE, 0.099, 4, 20.2 | same |
| er_s2d_x1 | FEASIBLE, 0.382 | FEASIBLE, 0.371, 10, 24.1 | same |
| er_xornor_wddl_x1 | FEASIBLE, 0.447 | FEASIBLE, 0.330, 10, 26.4 | same |

The placements are the records' (the search settled on its first placement again); the
drawn layouts of er_s2d_x1 and er_xornor_wddl_x1 did not change (their rails extract as
before, 0.79 % and 1.15 %), those of er_inv_x1, er_pcbuf_x4 and er_xornor_static_x1 did.
With the placement solves interleaved too, er_xornor_static_x1 settled on another placement
that routed at gap 0.448, so placement stays on one worker. The search now passes over a route
whose pairs z3 does not prove: without that, er_s2d_x1 (whose placer had a rule it now keeps
for crossing slices only) settled on a placement whose route z3 refuted, and with it alone on
18 sites.

## SABL F X1 with a fully connected DPDN (issue 23)

er_xornor_sablfc_x1 is er_xornor_sabl_x1 with MCA (na to n1, gated by A) and MCB (nb to n1,
gated by B) in place of the two dummy gates: images of each other under the A/B map, and each
input rail keeps two gates. topology.undischarged shows every DPDN node joined to mt or mf in all
8 evaluations; in er_xornor_sabl_x1, na and nb float for A = B = 1. The slice takes SABL's
floorplan with N1's west half placed again by the placement model (MCA can't take a dummy's
site). Its maze route breaks xt/xf and mends on the fifth group, xt and xf themselves, so
solver.repair_groups went from 4 to 5.

The first build drew two met1 rings, of xt and of xf, round holes of 0.0606 and 0.0573 um2,
under met1.7's 0.14 um2: signoff's KLayout deck marked them in the slice, in the abutment rows
and in the block, and Magic's DRC did not. draw.fill_holes now fills such a hole with its ring's
net (tests/test_layout.py); no other slice has one.

| figure | value | run |
|---|---|---|
| sites and area | 23 sites, 57.56 um2 (er_xornor_sabl_x1 the same, er_xornor_wddl_x1 50.05) | make search of 2026-12-22 |
| search and build | maze route in 170 rounds, mended by routing xt and xf again (OPTIMAL, 1.40 units; the four groups before it INFEASIBLE); CP-SAT FEASIBLE, gap 0.558, 26.78 units | make search and make views of 2026-12-22 |
| model C_T and C_F, z3 at b = 0.50 % | Y/Y_N 3212.09 / 3211.73 aF proved; mt/mf 843.44 / 845.88 aF proved; xt/xf 3355.29 / 3439.79 aF refuted | make views of 2026-12-22, build/proof |
| extracted Y/Y_N | 0.13 % | signoff run of 2026-12-22, `railcap_er_xornor_sablfc_x1` |
| invariant violations, tt / ss, inputs on time and 0.3 ns late | 0 / 0 | the same, `invariants_er_xornor_sablfc_x1` |
| input pairs' pin capacitances (T4, 2.0 %), A/A_N, B/B_N, D/D_N | 5.399/4.893 fF (10.36 %), 5.452/5.507 fF (1.01 %), 4.156/4.797 fF (15.44 %); two listed | tests/test_pincap.py, 2026-12-22 |

The fcsabl bench, which holds both SABL slices on one deck, and the check of one driver's
energy in the study's context are in the study notes, "The fully connected SABL on one deck".

Not built yet, each a row of signoff/pending: the VSS shields of the crossing band (R3, V3),
and the domino Liberty. The review's surviving mutants are cases in tests/cases; what the full
flow made of each is in the brief:figure:mutants row.

## SABL with its DPDN's shared nodes precharged (issue 39)

Both SABL slices carry MPD1 and MPD2 (n1 to VDD while CLK is 0) and MPD3 and MPD4 (n2), each
pair two mirrored halves, since n1 and n2 are their own images. Why the nodes are precharged is
in the cells' descriptions and the study notes, "Decisions of the SABL slices".

The four pfets made both slices 25 sites wide. No P gate can stand over an N2 gate of another
net: the channel under P has three pad tracks, and with two pads in one column CP-SAT's presolve
proves the route INFEASIBLE (a pfet over MD2 at 23 sites). At 23 sites the P row has two free
sites outside N2's gate columns, and MPYN, MPC, MPX and two precharge pfets can't be chained
into them. The extra site goes between MD2 and MXT: MPD1 stands beside MPYN (VDD shared), MPD3
beside MPC, and the band moves to met1 track 10. N1's west half differs by cell: in
er_xornor_sabl_x1 it is one chain, MDB, MF1, MBN1, MAN1 (VSS, w, na, n2), which the placement
model chose with P and N2 held, since na joins only MBN1 and MAN1 and must be their shared
diffusion; in er_xornor_sablfc_x1, MF2 and MBN1 then MCA and MAN1, as before.

| figure | er_xornor_sabl_x1 | er_xornor_sablfc_x1 | run |
|---|---|---|---|
| sites and area | 25, 62.56 um2 | 25, 62.56 um2 | make search of 2026-12-23 |
| search | maze route in 109 rounds, mended by routing xt and xf again; CP-SAT FEASIBLE, gap 0.558, 28.37 units | maze route in 188 rounds, mended by routing CLK again; CP-SAT FEASIBLE, gap 0.567, 27.05 units | the same |
| z3 over the +-20 % box at b = 0.50 % | Y/Y_N and mt/mf proved; xt/xf refuted (3258.75 against 3233.32 aF) | xt/xf and mt/mf proved; Y/Y_N refuted (3277.87 against 3287.37 aF) | make views of 2026-12-23, build/proof |
| extracted Y/Y_N, xt/xf, mt/mf | 0.65 %, 0.46 %, 0.06 % | 0.41 %, 0.08 %, 0.08 % | benches/railcap.py on `signoff extract` of 2026-12-23 |
| signoff drc, lvs | clean; 31 devices and 11 ports match | the same | signoff run of 2026-12-23 |

Floorplans that left the maze in conflict after its 240 rounds, at 25 and 27 sites, and the
23-site attempts are in the commit that laid the slices out.

## The routed block (issue 22)

Every slice is a row cell on the site er_slice, one hd site wide and a slice tall (0.46 x
5.44 um, rules/slice.toml [site], lef/er_site.lef). Its LEF says CLASS CORE, SITE er_slice and
SYMMETRY X, written by Magic from the properties draw.py gives the layout; the fillers are CORE
SPACER, and er_abut_column stays CLASS BLOCK. The same properties carry the tap implants out to
the west, east and rail edges (MASKHINTS; the slice rule table, "Implant edges of a written GDS").

- Pins. Magic's LEF writer puts everything joined to a port under its PIN, down to li1. A
  router that reached a pin there, inside the slice's wiring, left met2 spacing faults in a
  trial block, so each signal pin keeps its met2 bar and the rest joins OBS
  (views.signal_pins_on). `lef write` runs without -hide, which left via1 pads out of both PIN
  and OBS and failed signoff's lef cover item.
- Netlist (flow/er_block.v, block.py). er_pcbuf_x4 drives every CLK, one er_s2d_x1 each for A,
  B and D gives the rail pairs, two er_inv_x1 in series drive each input of the static cell,
  and every output rail is a block pin. A row cell of signoff/slices.toml that the block has
  no place for, or leaves out, fails naming it; so does a master no LEF describes, before
  OpenROAD starts.
- OpenROAD (flow/block.tcl). The kit's hd tech LEF, the site LEF, the cells' LEFs and the tt
  Liberty; a floorplan on er_slice rows that flip every second row (N, FS); pdngen's met1
  followpins, 0.60 um wide since each slice's rail lies 0.30 um inside its edge, and met4
  stripes; pins on met3 and met2; placement with two free sites east of every cell; the
  fillers; routing on met2 to met5; DEF and ODB. The pins are met2 bars ending on the east
  edge, on 0.34 um tracks, and a via onto a bar between two others breaks met2.2, so the
  router leaves along the bar into the gap: without the padding, 6 violations were left in a
  trial run of 2026-12-22.
- GDS (flow/merge.tcl). Magic reads each cell's GDS as it is, then the tech LEF and the DEF,
  and writes the block. signoff's [routed] judges the ODB and the GDS.

| figure | issue 22 | with er_xornor_sablfc_x1 |
|---|---|---|
| core | 24.84 x 21.76 um, 540.518 um2; 4 rows of 54 sites | 27.14 x 27.20 um, 738.208 um2; 5 rows of 59 sites |
| utilisation (cells without fillers over the core) | 58.8 % | 50.85 % |
| instances | er_inv_x1 6, er_s2d_x1 3, er_pcbuf_x4 1, er_xornor_static_x1 1, er_xornor_wddl_x1 1, er_xornor_sabl_x1 1; fillers er_fill_x4 14, er_fill_x1 33 | the same and er_xornor_sablfc_x1 1; er_fill_x4 28, er_fill_x1 33 |
| wire length, vias | 420 um (met2 145, met3 211, met4 63), 67 vias | 510 um (met2 158, met3 261, met4 90), 73 vias |
| router violations | 0, after 27, 6 and 11 in the first three of its four iterations | 0, after 25, 10, 6, 3 and 3 in the first five of six |
| OpenROAD wall time | 34.8 s, of which pin access 32 s | 77.4 s |
| signoff abutment | 136 side-by-side junctions in 16 rows, no violation | 171 junctions in 17 rows, no violation |
| signoff routed | 11 of 11 items: each of the 8 masters as drawn, LVS 133 devices, Magic and KLayout DRC clean; 60 instances | 12 of 12 items, LVS 160 devices; 75 instances |

Runs: `make block` of 2026-12-22 (build/block/report.json and openroad.log) and
`signoff run signoff/slices.toml --only routed,lef,drc,abutment` of 2026-12-22 on the tree of
issue 22; `make block` and a whole `signoff run` of 2026-12-22 with er_xornor_sablfc_x1 in
the library. signoff's routed check notes that the block's timing, antennas and density are
not checked.

# epsilon-rail

A library of pitch-matched full-custom SKY130 slices for one hiding-logic question: which
topology of F = D xor NOR(A,B), one output bit of the Piccolo 4-bit S-box, leaks least in its
supply current, and at what cost in area, delay and energy, judged on extracted netlists at
tt and ss. Python describes each cell's transistors (cells/*.toml), places and routes them with
OR-Tools CP-SAT, writes Magic .mag layouts and CDL; Magic gives the LEF; `signoff` judges.
The plan is the architecture document (requirements R1-R17) and its design review (DR1-DR12).

Status: er_inv_x1, er_xornor_static_x1 (static CMOS, X1, at the kit's X1 widths), WDDL F X1
(er_xornor_wddl_x1), the single-to-dual-rail converter er_s2d_x1 and the precharge clock buffer
er_pcbuf_x4 are laid out by the grid router (below) and pass signoff's drc, lvs, pex, lef,
original and logic checks (logic against their functional Verilog at tt and ss, WDDL with its
legal input rails); an abutted column of slices passes the same. The two dual-rail cells are
laid out as one half and its mirror image, under the CP-SAT pair constraint; z3 proves each of
their rail pairs balanced over the +-20 % box, and their output rails meet the 2.0 % row after
extraction (WDDL 1.15 %, converter 0.79 %, signoff run of 2026-12-21 after issue 10; 1.18 % and
1.50 % before, then 0.89 % and 1.03 % with the output drains' junctions added). Their invariant benches (every vector through precharge and evaluation on the extracted
netlist) count no violation at tt or ss. The planted drop_balance fault is caught: without the
pair constraint and the images the converter extracts at 23.43 %. The placer and router take a second NMOS row (N2) and the nwell edge is settled
(3.285 um). SABL F X1 is laid out under the A/B map on a floorplan drawn by hand (issue
17) and passes signoff, its output rails at 1.10 % extracted; z3 refutes its xt/xf pair
(below, "SABL F X1 as images"). SABL F X1 with a fully connected DPDN
(er_xornor_sablfc_x1, issue 23) is built from the same floorplan with its two discharge devices
as images; it is in signoff's library, and z3 refutes its xt/xf as SABL's, for the same
reason. The study runs on the built cells: `make study` gives their
energies, NED, NSD, rms and delays at tt and ss in context, and ranks SABL first, the fully
connected SABL second (flagged), then WDDL and static CMOS at both corners (docs/study.md;
below, "The study"). Every library cell but the two SABL slices and the fillers has Liberty at
tt and ss and a Verilog model with its specify block, which signoff's liberty, arcs and logic
checks pass (below, "Liberty"). Every slice is a row cell on the project's site er_slice,
with two fillers (er_fill_x4, er_fill_x1); `make block` places and routes all of them in
OpenROAD, and signoff's abutment and routed checks pass (below, "The routed block").
Everything of the plan not built or not met yet is a row of signoff/pending, which CI prints
whole.

## Set-up and use on a fresh machine

    make study     # the main job: the views, one ngspice session per corner, the figures, docs/study.md
    make test      # what CI runs: the views, the routed block, pytest, then signoff
    make search    # outside CI: settle each slice's width and placement, recorded in cells/NAME.toml

Both `make study` and `make test` first make the set-up (tools/setup.sh, run again only when
pyproject.toml or the script changes): Magic, Netgen, ngspice and Icarus Verilog from Debian
where missing (as root), and a venv inside the clone (.venv) with the package and its pinned
dependencies (pyproject.toml). `.ci/run` checks that the machine has `signoff` and the process
kit, calls `make test` and prints signoff/pending. Other targets: `make views` (rebuild and copy
the views into the committed layout/, cdl/, lef/, verilog/), `make block` (the routed block,
and its netlist copied to flow/er_block.v), `make layout`, `make extract`,
`make sim` (the study's sessions alone), `make lib` (outside CI: the Liberty, below),
`make signoff`, `make clean`; `make column` says it is not built yet.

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

## Tools the project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: DRC (KLayout deck and
  Magic), LVS (Magic and Netgen), extraction, LEF, originality and the rebuilt views, over
  signoff/slices.toml. Only a last line of **SIGNOFF PASS** is signed off. `make test` lets CI
  through on SIGNOFF PASS or SIGNOFF OPEN (everything that fails is on signoff/pending); it
  is not a sign-off.
- Magic 8.3 with the sky130A tech from `$PDK_ROOT`, for the LEF and GDS views (tcl/views.tcl).
- OpenROAD, in batch, for the routed block (flow/block.tcl), with the kit's hd tech LEF from
  `$PDK_ROOT`; `.ci/run` checks that it is installed.
- Python 3.11 or newer with OR-Tools CP-SAT, z3, numpy and pytest (pinned in pyproject.toml).
- Icarus Verilog for the functional-model test; KLayout's Python module (`$PYTHON_EXE`) for the
  layout pictures (src/epsilon_rail/picture.py).

## Layout

```
rules/slice.toml        the rule table (architecture section 3); docs/rules.md renders it
cells/*.toml            topology descriptions (section 4), each with its recorded placement;
                        cells/arrays/abut.toml: abutted arrays
src/epsilon_rail/       rules topology function cdl geometry image crossing place grid route
                        maze search build draw layout mag capmodel prove junction pincap stack
                        verilog views block bench sim measure study report picture
tcl/views.tcl           Magic batch: DRC count as feedback, LEF (FIXED_BBOX), GDS
flow/                   the routed block: er_block.v (generated), block.tcl (OpenROAD), merge.tcl (Magic)
tools/setup.sh          the set-up that make runs first: Debian tools where missing, .venv
layout/ cdl/ lef/ verilog/   generated views, committed, each headed as generated;
                        lef/er_site.lef the site
benches/                signoff's bench decks, schedules and post scripts (invariants, study, railcap)
signoff/                slices.toml (the configuration), pending (every open item)
docs/                   rules.md, review.md (the project's review table), study.md (generated), stacking.md
tests/                  pytest, fixtures, faults
```

## Measured

Each figure names the run that made it. Machine: this workplace's `chip` machine, 8 cores
(the plan's budgets are for 2); every CP-SAT solve and Magic run uses one core, and `make views`
builds as many layouts at a time as there are cores.

| what | figure | budget (section 12, 2 cores) | run |
|---|---|---|---|
| the whole CI run (`.ci/run` on a clean clone, empty HOME): set-up, views, the routed block, pytest, signoff with its study benches and its two faults | 15 min 22 s with er_xornor_sablfc_x1 (10 min 59 s on 69df46a, the routed block without it; 21 min 46 s on 89a25f8, whose pytest routed SABL's floorplan again) | 60 min, planned to 50 (U4) | clean clone of 5dfdb0f, 2026-12-22 |
| `make build-block` in that run: OpenROAD (floorplan to routed DEF and ODB) | 83.0 s (30.1 s on 69df46a, four rows) | part of 60 min | same run |
| pytest in that run (663 tests) | 378 s | part of 60 min | same run |
| building er_xornor_sabl_x1's layout (161 maze rounds, the mend, one CP-SAT solve, the proof) | 288.7 s | part of 60 min | same run (build/views/times.json) |
| pytest (538 tests; the SABL route's tests route the floorplan again) | 773.5 s | part of 60 min | same run |
| signoff, its spec benches (the invariants and the four study benches at both corners) | 126 s | part of 60 min | same run |
| the drop_balance fault | 67 s | under 5 min | same run |
| `make study` on a fresh clone (no venv): set-up, views, extraction, both sessions, figures | 3 min 50 s | 20 min | clean clone of 90154fa, 2026-12-21 |
| one CP-SAT routing solve of an imaged slice (20 units of work) | 50.7 s (er_s2d_x1), 56.8 s (er_xornor_wddl_x1) | under 2 min | `make views` of 2026-12-21 |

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

### Rail pairs as images (issue 9)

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

The model errors (1.49 points on er_s2d_x1, 0.99 on er_xornor_wddl_x1) set b to its floor,
0.50 % (rules/slice.toml, docs/rules.md). xt and xf see equal terms, term by term; each output
pair differs by a few aF in some terms (WDDL: the other nets' wires under the two bars; the
converter: its spine), listed in signoff/pending. drop_balance, which leaves the pair
constraint and the images out, was run once on a copy: er_s2d_x1 then extracts at 0.30 %,
under 2.0 %, and er_xornor_wddl_x1 no longer routes from its record; the fault is not caught
(signoff/pending `slices:faults:drop_balance`). Since issue 10 the converter's new route has its
output rails equal term by term, and drop_balance is caught (below).

### Second NMOS row and SABL X1 (issue 10)

The placer, the grid and the router take a second NMOS row, N2, above N1 (rules/slice.toml
[rows], docs/rules.md): N1 stays on the ptap stripe in every slice, N1's poly contacts stagger
in a channel of three tracks under N2, N2's and P's use the channel under P; an N1 and an N2
gate of one net on one site share a poly column (S1); N2 takes no supply contact; an always-on
nfet's gate (on VDD) is tied by a fixed poly column through the empty P sites above it to the
ntap strip; no two neighbouring N1 gates both sit under an N2 gate of another net (their
contacts would need one track). Image devices keep a site outside the centre devices' span,
whatever its width (image.py, place.py), and a net with terminals on both sides of the spine
(SABL's cross-coupled sense nodes) is routed freely, under the pair constraint.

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
the images, makes it 23.43 %, so the fault is caught and its pending row is gone; er_xornor_wddl_x1 keeps its route and extracts at 1.152 % (1.179 % with the
nwell edge at 2.83 um); invariants 0 at tt and ss for both (signoff run of 2026-12-21 on these
views, SIGNOFF OPEN). The larger model error is now 0.97 points (WDDL), which would allow
b = 1.03 %; b stays 0.50 % until a slice needs more.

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
one y_nw that two NMOS rows need (docs/rules.md [rows]). The area aims (WDDL at or under
40.04 um2, static at or under 12.51 um2) stay pending.

### SABL F X1 as images (issue 17)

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

Under both mends the maze routes the floorplan under the band with xf low on met1 track 9,
with the third pin plan, in 161 rounds: maze.ROUNDS went from 60 to 240 and solver.pin_plans
from 2 to 3, which change no other slice (each routes under its first plan in fewer rounds; signoff's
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

Input rail pairs (T4, pincap.py: charge over swing on signoff's extraction, tt, every other
input at 0): er_xornor_wddl_x1's A/A_N 6.271/6.765 fF (7.89 %), B/B_N 6.955/6.465 fF
(7.59 %), D/D_N 6.640/6.670 fF (0.46 %), the first two listed; er_xornor_sabl_x1's A/A_N
6.569/4.544 fF (44.56 %), B/B_N 6.513/5.150 fF (26.48 %), D/D_N 4.084/4.696 fF (14.99 %),
all three listed (tests/test_pincap.py, 2026-12-21, and for SABL 2026-12-22). The measurement against a hand calculation from the kit's model card on one
nfet gate of W 0.5 um (the channel over the swing above vth0, plus the two overlaps): 0.629 fF
measured, 0.599 fF by hand, 4.9 % apart (tests/test_pincap.py, 2026-12-21).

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

### SABL F X1 with a fully connected DPDN (issue 23, in progress)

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

The fcsabl bench (benches/fcsabl.sp and fcsabl.py) holds both SABL slices in the study's
context on one deck, and signoff runs it at each corner:

| figure | tt | ss | run |
|---|---|---|---|
| in-context NSD(E), er_xornor_sabl_x1 / er_xornor_sablfc_x1 | 0.0062134 / 0.012204 | 0.0062948 / 0.012188 | signoff run of 2026-12-22, `fcsabl` |
| nsd_ratio (locked max 0.5) | 1.964 | 1.936 | the same |
| undischarged (locked max 0) | 0 | 0 | the same |
| the same with cut_discharge applied | 3.214 and 0 | 3.113 and 0 | a scratch copy, 2026-12-22 |

The plain cell's NSD on this deck matches the study's (0.0062134 against 0.0062136 at tt).
Taking MCA and MCB out raises the ratio, but the DPDN nodes they leave floating sit near 0 V,
so undischarged stays 0. Because fcsabl_nsd_ratio already fails on the clean design, signoff
holds cut_discharge as unable to catch anything; it is pending.

One driver's energy is checked against a second simulation: in er_xornor_static_x1's context
A's two inverters draw 19.190 fJ in a cycle where A rises, and the same two inverters alone
driving the cell draw 19.191 fJ (tests/test_study.py, 2026-12-22, within 5 %).

Not built yet, each a row of signoff/pending: the VSS shields of the crossing band (R3, V3),
and the domino Liberty. The review's
surviving mutants are cases in tests/cases; what the full flow made of each is in the
brief:figure:mutants row.

### The routed block (issue 22)

Every slice is a row cell on the site er_slice, one hd site wide and a slice tall (0.46 x
5.44 um, rules/slice.toml [site], lef/er_site.lef). Its LEF says CLASS CORE, SITE er_slice and
SYMMETRY X, written by Magic from the properties draw.py gives the layout; the fillers are CORE
SPACER, and er_abut_column stays CLASS BLOCK. The same properties carry the tap implants out to
the west, east and rail edges (MASKHINTS; docs/rules.md, implant edges).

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

### Liberty (issue 12)

`make lib` (outside CI) extracts every library cell with `signoff extract`, characterises it in
one ngspice session per corner (characterise.py), writes lib/er_tt_025C_1v80.lib and
lib/er_ss_100C_1v60.lib (liberty.py) and builds the views again, so that each Verilog model
takes a specify block from the typical Liberty. CI reads the committed files: signoff's
liberty, arcs and logic checks judge them on every cell but the abutment array, and
tests/test_liberty.py holds each cell's recorded netlist hash to a fresh extraction.
A domino cell (SABL: a clock and input rail pairs, characterise.domino) is refused: its
rails may rise after CLK and its outputs hold when they fall, which the arcs here (an
output that follows each edge of its input) do not describe. Its characterisation is
pending (`brief:figure:liberty_er_xornor_sabl_x1`).

- Session: one ngspice process and one thread a corner, the corners side by side, each cell its
  own circuit sourced in turn. Sources and loads change with `alter`; `alterparam` would need
  `reset`, which reloads the kit's models (about 8 s a point).
- Tables: 5 x 5, input transition 0.01 to 1.0 ns by 20-80 % (a straight ramp), load 0.5 to
  30 fF; delay 50 % to 50 %, transition 20 % to 80 %. The study point (0.05 ns, 5 fF) is a grid
  point, and the specify delays are its entries.
- One arc a side state: each `when` names one state of the other inputs (rail pairs never at 1
  and 1), so an arc's delay is that state's, the slowest its `when` allows. 38 arcs in all.
- Internal energy: the supply's energy over each half of the point's transient, less leakage
  and the load's C VDD^2 where the output rises. Pin capacitance: the charge the input takes
  over its swing at the study point, the mean over every legal side state, whether the input
  switches an output there or not. Leakage: every legal state, the power all sources give at
  the operating point.
- The converter's D: setup before CLK rises and hold after it falls, where the rail that must
  stay at 0 peaks at 10 % of VDD, over a sweep of 10 ps steps. signoff's arcs check does not
  simulate these (its function stores nothing), so a test of our own stands in
  (signoff/pending `brief:figure:setup_hold_er_s2d_x1`).

| figure | tt_025C_1v80 | ss_100C_1v60 | run |
|---|---|---|---|
| `make lib`'s characterisation, both corners side by side | 24 min 25 s (38 arcs, 950 points, 72 pin charges, 324 sweep points a corner) | the same run | make lib's steps of 2026-12-21 on this machine, with a CI run on its cores part of the time; 19 min 55 s in a first run without the pin charges and the sweep |
| converter setup, D rising / falling | 16.1 / -16.3 ps | 26.5 / -31.2 ps | the same |
| converter hold, D rising / falling | -91.0 / -139.9 ps | -135.8 / -204.0 ps | the same |
| signoff liberty, arcs, logic | 63, 470 and 37 items passed | | the CI run of 9ba798c on a clean clone, 2026-12-21 |

signoff's arcs check against its own ngspice runs, the worst item of each cell over both
corners (delay and transition at a grid point and at the bends it finds; capacitance, energy
and leakage as a ratio, capacitance against the far end of the range signoff's runs span),
read from build/signoff/slices/report.json of the signoff run of 2026-12-21 on the Liberty
committed in 9ba798c:

| cell | delay | transition | capacitance | energy | leakage |
|---|---|---|---|---|---|
| er_inv_x1 | 0.20 % (0.5 ps) | 0.81 % (0.08 ps) | 1.000 | 1.003 | 1.000 |
| er_pcbuf_x4 | 0.06 % (0.1 ps) | 0.42 % (0.3 ps) | 1.000 | 1.000 | 1.000 |
| er_xornor_static_x1 | 2.51 % (3.4 ps) | 2.05 % (2.4 ps) | 1.166 | 1.007 | 1.000 |
| er_s2d_x1 | 1.13 % (3.0 ps) | 2.72 % (2.8 ps) | 1.130 | 1.004 | 1.000 |
| er_xornor_wddl_x1 | 3.09 % (8.7 ps) | 1.02 % (0.7 ps) | 1.087 | 1.007 | 1.000 |

The check allows 5 % or 2 ps for delays and transitions and a factor of 1.35 for the rest. The
loosest is the capacitance of er_xornor_static_x1's B at ss: 3.23 fF in the Liberty against
2.77 to 3.68 fF in signoff's runs. B takes a third more charge where it switches Y (A at 0)
than where it does not. Taken over the arcs' states alone, as in the first Liberty of
2026-12-21, the figure was 3.68 fF, 1.33 times the low end.

### The study (issue 11)

`make study` runs one ngspice session per corner (epsilon_rail.sim: one process, one thread,
each cell its own circuit, the kit's models and `signoff extract`'s netlists, the kit's
spinit beside it), measures (measure.py) and ranks (study.py), and writes docs/study.md, which
holds every figure of the built cells at tt and ss with the run that made it. Each input rail
of the cell passes two er_inv_x1 on a supply of their own, dual-rail pairs come from er_s2d_x1
(its supply left out), CLK of a clocked cell comes through er_pcbuf_x4 on a supply of its own,
and each output rail carries 5 fF. The figures in short, run study-20261222T004601Z of a881b9d:

| cell | corner | E in context fJ (E_pre / E_eval) | NSD(E) cell, context | rms, rms_dd in context uA | worst delay ps |
|---|---|---|---|---|---|
| er_xornor_static_x1 | tt | 46.95 (0.06 / 46.89) | 0.8203, 0.5718 | 30.66, 17.48 | 286.9 |
| er_xornor_wddl_x1 | tt | 188.17 (92.44 / 95.72) | 0.0521, 0.0329 | 68.96, 5.23 | 239.2 |
| er_xornor_sabl_x1 | tt | 280.43 (131.23 / 149.20), 201.46 without the buffer | 0.0152, 0.0062 | 85.42, 3.31 | 411.9 |
| er_s2d_x1 | tt | 142.59 (74.17 / 68.42), 72.43 without the buffer | 0.1774, 0.1438 | 52.67, 11.94 | 196.4 |
| er_xornor_static_x1 | ss | 37.97 (0.09 / 37.88) | 0.8142, 0.5695 | 23.26, 13.50 | 409.6 |
| er_xornor_wddl_x1 | ss | 150.90 (74.00 / 76.90) | 0.0547, 0.0334 | 50.27, 4.51 | 378.9 |
| er_xornor_sabl_x1 | ss | 222.73 (104.08 / 118.66), 159.61 without the buffer | 0.0153, 0.0063 | 60.76, 2.94 | 691.6 |
| er_s2d_x1 | ss | 113.89 (58.98 / 54.91), 57.78 without the buffer | 0.1758, 0.1438 | 39.06, 8.90 | 281.8 |

At both corners SABL ranks first, WDDL second and static CMOS third. WDDL's in-context NSD(E)
is 17 times smaller than static CMOS's and its data-dependent rms a third, at four times the
energy and 1.8 times the area. SABL's NSD(E) in context is about a fifth of WDDL's and its
data-dependent rms two thirds, at 1.5 times WDDL's energy in context (the clock buffer
included), 1.15 times its area and 1.7 times its worst delay (a D_N rise to Y_N). The paper's
rms (the current's deviation from its cycle mean) grows from static CMOS to WDDL to SABL,
whose every cycle swings both halves and the clock, so the derived DPA ratio, printed in
docs/study.md under its line, is 0.20 for WDDL and 0.13 for SABL at tt.

With er_xornor_sablfc_x1 (run study-20261222T053455Z of d636611, issue 23) the other cells'
figures are as above. The fully connected cell ranks second at both corners, after SABL: in
context at tt it takes 289.94 fJ (138.86 / 151.08), NSD(E) 0.0184 alone and 0.0122 in context,
rms 88.77 and rms_dd 3.86 uA, worst delay 446.2 ps (B_N rise to Y_N rise). Its in-context NSD(E)
is 1.96 times SABL's at tt and 1.94 times at ss, so the study flags it (the bound is under half).
Each input's drivers now have a supply of their own, and sigma(E) splits by supply. At tt the
context's sigma is 1.743 fJ for SABL and 3.539 fJ for the fully connected cell: the cell alone
1.273 against 1.571, the clock buffer 0.099 against 0.604, and the drivers of A, B and D 2.135,
2.396 and 2.695 against 1.642, 1.543 and 2.763 (docs/study.md). On the two cells' schematics
(no wiring, the drivers extracted) the fcsabl deck gives a ratio of 1.406 at tt (a scratch
run of 2026-12-22), so the miss is in the network as sized, and the wiring adds to it.

| figure | value | run |
|---|---|---|
| `make study` on a fresh clone (set-up, views, extraction, both sessions, figures) | 3 min 50 s, against the plan's 20 min | clean clone of 90154fa, 2026-12-21 |
| signoff's re-simulation (`study_<cell>` benches, 108 stretch figures) against docs/study.md | the greatest difference 0.0004 % (printing's rounding) | `signoff run --only spec` of 90154fa against the make study run above |
| the same before the kit's spinit stood beside the session | 1.18 %, on the near-zero E_pre of the static cell at ss (0.0865 against 0.0875 fJ): signoff's runs take the kit's hsa mode | runs of 2026-12-21 on 9e1f62c |
| energy on er_inv_x1 against a hand calculation (C VDD^2, C = its extracted capacitors on Y, both drains' junctions at zero bias and 5 fF: 21.70 fJ) | 24.30 fJ in each evaluation, 12 % over; -0.92 fJ in each precharge, when Y falls | tests/test_study.py, 2026-12-21 |
| the worst delay against ngspice's own .meas on one arc (er_inv_x1, A fall to Y rise) | 61.93 ps both | the same |

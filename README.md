# epsilon-rail

A library of pitch-matched full-custom SKY130 slices built for one hiding-logic question. We
take F = D xor NOR(A,B), one output bit of the Piccolo 4-bit S-box, and ask which topology leaks
least in its supply current, and at what cost in area, delay and energy. Every figure is judged
on extracted netlists at tt and ss.

Python describes each cell's transistors (cells/*.toml), places and routes them with OR-Tools
CP-SAT, and writes Magic .mag layouts and CDL. Magic gives the LEF, and `signoff` judges. The
plan is the architecture document (requirements R1-R17) and its design review (DR1-DR12).

## What the library is

Every cell is a row cell on the project's site er_slice, which is one hd site wide and two hd
rows tall (0.46 x 5.44 um). A slice has a PMOS row, an NMOS row and, where it needs one, a
second NMOS row.

| cell | what it is |
|---|---|
| er_xornor_static_x1 | F in static CMOS at the kit's X1 widths |
| er_xornor_wddl_x1 | F in WDDL, dual rail, laid out as one half and its mirror image |
| er_xornor_sabl_x1 | F in SABL (sense amplifier, DPDN with its shared nodes precharged, clocked footer), laid out as images under the A/B map on a floorplan drawn by hand |
| er_xornor_sablfc_x1 | er_xornor_sabl_x1 with a fully connected DPDN (MCA and MCB in place of the two dummy gates) |
| er_s2d_x1 | the single-to-dual-rail converter, laid out as images |
| er_inv_x1 | inverter, the study's input driver |
| er_pcbuf_x4 | the precharge clock buffer |
| er_fill_x4, er_fill_x1 | fillers for the routed block's gaps |
| er_abut_column | two er_xornor_static_x1 and two er_inv_x1 abutted, flipped alternately, judged as a cell of its own |

er_inv_x1, er_xornor_static_x1, er_xornor_wddl_x1, er_s2d_x1, er_pcbuf_x4, er_xornor_sabl_x1
and the abutted column pass signoff's drc, lvs, pex, lef, original and logic checks. The logic
check holds each cell to its functional Verilog at tt and ss, with the legal input rails of the
dual-rail cells and the precharge of SABL. er_xornor_sablfc_x1 is in signoff's library too, and
signoff/pending lists what it does not meet yet. Every library cell has Liberty at tt and ss
(the fillers an area and supplies alone) and a datasheet; every cell with logic has a Verilog
model whose specify block comes from the typical Liberty. The SABL slices are characterised as
domino logic: each input rail's rise in evaluation, and the clock's rise and fall.

For the dual-rail cells we hold each rail pair to a balance bound under the CP-SAT pair
constraint, and z3 proves the pair balanced over the +-20 % box of unit capacitances. Their
output rails are judged once more after extraction, against the 2.0 % row. Their invariant
benches run every vector through precharge and evaluation on the extracted netlist. Two more
benches hold each SABL slice's decisions: the study's context under the kit's local mismatch,
and each input pair in turn arriving late.

`make block` places and routes every row cell in OpenROAD into one routed block, and signoff's
abutment and routed checks judge it.

The study runs each F cell in context at tt and ss. Each input rail passes two er_inv_x1,
dual-rail pairs come from er_s2d_x1, CLK comes through er_pcbuf_x4, and each output rail carries
5 fF. It gives energies, NED, NSD, rms and delays, and ranks the cells. At both corners SABL
ranks first, the fully connected SABL second (flagged, since its NSD(E) is not under half of
SABL's), then WDDL, then static CMOS.

Everything of the plan not built or not met yet is a row of signoff/pending, which CI prints
whole.

How a slice is made, in short (the layout notes give the whole account):

- `make search` settles each slice's width and placement on one budget of CP-SAT work, and
  records them in the cell's description with the run that settled them.
- `make views` builds each cell from that record with one routing solve, on the same fixed seed
  and work limit, so the build repeats the search.
- The router is a grid graph on li1 and met1, each net a flow in CP-SAT and each design rule a
  local relation between two pieces. A negotiated-congestion maze route is CP-SAT's starting
  point.
- A dual-rail slice is laid out as one half and its mirror. A pair that must cross the axis
  runs in a band, and a maze route that breaks a pair constraint is mended before CP-SAT starts.

## Set-up and use on a fresh machine

    make study     # the main job: the views, one ngspice session a cell and corner, the figures
    make test      # what CI runs: the views, the pictures, the routed block, pytest, signoff
    make search    # outside CI: settle each slice's width and placement

`make test` is the project's test command; `.ci/run` checks that the machine has `signoff`, the
process kit and OpenROAD, calls `make test` and prints signoff/pending.

Every target that runs Python first makes the set-up (tools/setup.sh, run again only when
pyproject.toml or the script changes). It installs Magic, Netgen, ngspice and Icarus Verilog
from Debian where missing (as root), and a venv inside the clone (.venv) with the package and
its pinned dependencies (pyproject.toml).

| target | what it does |
|---|---|
| `make setup` | the set-up alone |
| `make search` | outside CI: each slice's width and placement, recorded in cells/NAME.toml (`CELLS=` names some, by bare name or path) |
| `make views` | every view into build/views/, then copied into the committed layout/, cdl/, lef/ and verilog/ |
| `make build-views` | every view into build/views/ only |
| `make layout` | the layouts only (.mag and build/place/NAME.json) |
| `make block` | the routed block into build/block/, its netlist copied to flow/er_block.v (`make build-block` leaves flow/ alone) |
| `make test` | the views, the pictures, the routed block, pytest, then signoff (CI's command) |
| `make sim` | the study's ngspice sessions alone |
| `make study` | the sessions, the figures, the ranking and docs/study.md |
| `make extract` | `signoff extract` of every cell |
| `make signoff` | the routed block, then `signoff run` |
| `make lib` | outside CI: extraction, one characterisation session a cell and corner, the Liberty, then the views again so that each Verilog model takes its specify block |
| `make datasheets` | the study, then docs/datasheets/NAME.md for every library cell |
| `make pictures` | every cell's layout picture into build/pictures/ and docs/img/ (`make build-pictures` leaves docs/ alone) |
| `make clean` | removes build/ |

`make column` says it is not built yet and prints its pending rows. CI reads the committed
Liberty; only `make lib` writes it.

## Tools the project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: DRC (KLayout deck and
  Magic), LVS (Magic and Netgen), extraction, LEF, originality and the rebuilt views, over
  signoff/slices.toml. Only a last line of **SIGNOFF PASS** is signed off. `make test` lets CI
  through on SIGNOFF PASS or SIGNOFF OPEN (everything that fails is on signoff/pending); it
  is not a sign-off.
- Magic 8.3 with the sky130A tech from `$PDK_ROOT`, for the LEF and GDS views (tcl/views.tcl).
- OpenROAD, in batch, for the routed block (flow/block.tcl), with the kit's hd tech LEF from
  `$PDK_ROOT`; `.ci/run` checks that it is installed.
- Python 3.11 or newer with OR-Tools CP-SAT, z3, numpy, pytest, KLayout's module (the layout
  pictures) and matplotlib (the datasheets' current plots), pinned in pyproject.toml.
- Icarus Verilog for the functional-model test.

## Where results are written

| path | what | written by |
|---|---|---|
| build/study/study.json, build/study/study.csv | every figure of the study, with the run id and the commit | `make study` |
| docs/study.md | the study's figures and ranking at tt and ss, with the run that made them (generated, not edited by hand) | `make study` |
| docs/datasheets/NAME.md | one datasheet a library cell | `make datasheets` |
| lib/er_tt_025C_1v80.lib, lib/er_ss_100C_1v60.lib | the Liberty of each corner | `make lib` |
| docs/img/NAME.png | each cell's layout picture | `make pictures` |
| layout/, cdl/, lef/, verilog/ | the committed views, each headed as generated; lef/er_site.lef is the site | `make views` |
| build/block/ | the routed block's DEF, ODB, GDS, report.json and openroad.log | `make block` |
| build/search/NAME.json, build/place/NAME.json, build/proof/NAME.json | each search, each routing solve, each z3 proof | `make search`, `make views` |
| build/signoff.out | signoff's output in `make test` | `make test` |

## The cells and their figures

Each figure names the run that made it. Areas are set against the kit's hd cells of the same
function. The study's figures are in context, counting the cell, its input drivers and its
clock buffer.

### er_xornor_static_x1

| figure | value | run |
|---|---|---|
| sites, area | 11 sites (the kit's X1 W, 0.65 / 1.00 um), 27.526 um2; the kit's nor2_1 + xor2_1 take 12.51 um2, so 2.20 times. The aim of at most 10 sites is not met (signoff/pending `brief:figure:static_x1_sites`) | `make search` and `make views` of 2026-12-21 on the final tree, and signoff's figures in the CI run of 145502a |
| study at tt / ss | E 46.95 / 37.97 fJ, NSD(E) 0.5718 / 0.5695, rms_dd 17.48 / 13.50 uA, worst delay 286.9 / 409.6 ps | run study-20261222T004601Z of a881b9d |
| Liberty against signoff's own runs, worst of both corners | delay 2.51 % (3.4 ps), transition 2.22 % (2.6 ps), capacitance 1.177 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

### er_xornor_wddl_x1

| figure | value | run |
|---|---|---|
| sites, area | 20 sites (its least), 50.05 um2; the kit-built WDDL F, 2 x (o21a_1 + and3_1 + or2_1), takes 40.04 um2 | `make search` of 2026-12-21 |
| rail pairs under z3 at b = 0.50 % | Y/Y_N proved; xt/xf proved, equal term by term | `make views` of 2026-12-21 (build/proof/NAME.json) |
| extracted Y/Y_N | 1.152 % | signoff run of 2026-12-21 after issue 10 |
| invariant violations, tt / ss | 0 / 0 | the same, `invariants_er_xornor_wddl_x1` |
| input rail pairs' pin capacitances (T4 asks 2.0 %) | A/A_N 7.89 %, B/B_N 7.59 %, D/D_N 0.46 % | tests/test_pincap.py, 2026-12-21 |
| study at tt / ss | E 188.17 / 150.90 fJ, NSD(E) 0.0329 / 0.0334, rms_dd 5.23 / 4.51 uA, worst delay 239.2 / 378.9 ps | run study-20261222T004601Z of a881b9d |
| Liberty against signoff's own runs, worst of both corners | delay 3.09 % (8.7 ps), transition 2.58 % (6.8 ps), capacitance 1.087 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

### er_xornor_sabl_x1

| figure | value | run |
|---|---|---|
| sites, area | 25 sites, 62.56 um2 | make search of 2026-12-23 |
| rail pairs under z3 at b = 0.50 % | Y/Y_N and mt/mf proved; xt/xf refuted (3258.75 against 3233.32 aF) | make views of 2026-12-23, build/proof |
| extracted Y/Y_N | 0.65 % | signoff run of 2026-12-23 on 45d5611, `railcap_er_xornor_sabl_x1` |
| invariant violations, tt / ss, every input rail from an ideal source at CLK's rise, then all 0.3 ns after it, on nominal devices | 0 / 0 | the same, `invariants_er_xornor_sabl_x1` |
| wrong outputs and broken cycles in the study's context under the kit's mismatch, 36 samples a corner, tt / ss | 0 / 0 in every sample; slowest decision after CLK 638 to 710 ps / 1024 to 1160 ps | the same, `mismatch_er_xornor_sabl_x1_*` |
| input timing on nominal devices: each pair 0.3, 0.5 and 0.7 ns after the other two, tt / ss | 0 wrong, 0 broken of 576 cycles at each; the latest pair 801 / 758 ps after CLK, a skew of 703 ps; slowest decision 1258 / 1504 ps | the same, `skew_er_xornor_sabl_x1`, and run study-20261223T095919Z (the tree of 45d5611 before its commit) |
| input rail pairs' pin capacitances | A/A_N 45.96 %, B/B_N 30.78 %, D/D_N 16.94 % | pincap.py, 2026-12-23 |
| study at tt / ss | E 339.62 / 269.28 fJ (245.32 / 194.13 without the clock buffer), NSD(E) 0.0052 / 0.0063, rms_dd 3.99 / 3.61 uA, worst delay 482.7 / 793.4 ps | run study-20261223T095919Z (the tree of 45d5611 before its commit) |
| Liberty, domino (24 arcs), against signoff's own runs, worst of both corners | delay 0.29 % (1.8 ps), transition 0.64 % (1.3 ps), capacitance 1.185 times, energy 1.013 times | signoff run of 2026-12-23 on 45d5611 on make lib run lib-20261223T081435Z (the same tree) |
| A rising to Y (B = 0, D = 1) at the study point, tt, against a deck of its own | 444.857 ps in the Liberty, 444.804 ps in the deck; transition 232.23 / 232.22 ps | tests/test_liberty.py, 2026-12-23 |

### er_xornor_sablfc_x1

| figure | value | run |
|---|---|---|
| sites, area | 25 sites, 62.56 um2 | make search of 2026-12-23 |
| rail pairs under z3 at b = 0.50 % | xt/xf and mt/mf proved; Y/Y_N refuted (3277.87 against 3287.37 aF) | make views of 2026-12-23, build/proof |
| extracted Y/Y_N | 0.41 % | signoff run of 2026-12-23 on 45d5611, `railcap_er_xornor_sablfc_x1` |
| invariant violations, tt / ss, every input rail from an ideal source at CLK's rise, then all 0.3 ns after it, on nominal devices | 0 / 0 | the same, `invariants_er_xornor_sablfc_x1` |
| wrong outputs and broken cycles in the study's context under the kit's mismatch, 36 samples a corner, tt / ss | 0 / 0 in every sample; slowest decision after CLK 637 to 687 ps / 1023 to 1107 ps | the same, `mismatch_er_xornor_sablfc_x1_*` |
| input timing on nominal devices: each pair 0.3, 0.5 and 0.7 ns after the other two, tt / ss | 0 wrong, 0 broken of 576 cycles at each; the latest pair 800 / 756 ps after CLK, a skew of 703 ps; slowest decision 1256 / 1498 ps | the same, `skew_er_xornor_sablfc_x1`, and run study-20261223T095919Z (the tree of 45d5611 before its commit) |
| input rail pairs' pin capacitances | A/A_N 34.31 %, B/B_N 18.96 %, D/D_N 13.15 % | pincap.py, 2026-12-23 |
| study at tt / ss | E 355.18 / 281.96 fJ (257.28 / 203.97 without the clock buffer), NSD(E) 0.0088 / 0.0089, rms_dd 3.69 / 3.25 uA, worst delay 483.1 / 793.3 ps | run study-20261223T095919Z (the tree of 45d5611 before its commit) |
| its in-context NSD(E) over er_xornor_sabl_x1's on one deck, tt / ss (the locked row asks at most 0.5) | 1.684 / 1.406; undischarged DPDN nodes 0 | signoff run of 2026-12-23 on 45d5611, `fcsabl` |
| Liberty, domino (24 arcs), against signoff's own runs, worst of both corners | delay 0.14 % (1.2 ps), transition 0.64 % (1.3 ps), capacitance 1.184 times, energy 1.010 times | signoff run of 2026-12-23 on 45d5611 on make lib run lib-20261223T081435Z (the same tree) |

### er_s2d_x1

| figure | value | run |
|---|---|---|
| sites, area | 16 sites, 40.04 um2; 14 sites have no placement with the spine clear of the halves | make search of 2026-12-21 |
| Y/Y_N | model equal term by term, proved by z3; extracted 0.786 % | signoff run of 2026-12-21 after issue 10 |
| invariant violations, tt / ss | 0 / 0 | the same, `invariants_er_s2d_x1` |
| the drop_balance fault (no pair constraint, no images) | caught: Y/Y_N extracts at 23.43 % | the same |
| study at tt / ss | E 142.59 / 113.89 fJ (72.43 / 57.78 without the clock buffer), NSD(E) 0.1438 at both, rms_dd 11.94 / 8.90 uA, worst delay 196.4 / 281.8 ps | run study-20261222T004601Z of a881b9d |
| D's setup, rising / falling, tt and ss | 16.1 / -16.3 ps and 26.5 / -31.2 ps | make lib's steps of 2026-12-21 |
| D's hold, rising / falling, tt and ss | -91.0 / -139.9 ps and -135.8 / -204.0 ps | the same |
| Liberty against signoff's own runs, worst of both corners | delay 1.13 % (3.0 ps), transition 2.72 % (2.8 ps), capacitance 1.130 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

### er_inv_x1

| figure | value | run |
|---|---|---|
| sites, area | 3 sites, 7.507 um2; the kit's inv_1 takes 3.75 um2, so 2.00 times | `make search` and `make views` of 2026-12-21 on the final tree, and signoff's figures in the CI run of 145502a |
| Liberty against signoff's own runs, worst of both corners | delay 0.20 % (0.5 ps), transition 0.81 % (0.08 ps), energy 1.003 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

### er_pcbuf_x4

| figure | value | run |
|---|---|---|
| sites, area | 7 sites, 17.517 um2; the kit's buf_4 takes 7.51 um2, so 2.33 times | `make search` and `make views` of 2026-12-21 on the final tree, and signoff's figures in the CI run of 145502a |
| Liberty against signoff's own runs, worst of both corners | delay 0.07 % (0.1 ps), transition 0.42 % (0.3 ps) | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

### er_fill_x4, er_fill_x1 and er_abut_column

The fillers have no devices and no logic. Their LEF class is CORE SPACER, and their Liberty
group holds the area and the supplies alone, with `dont_use`.

| cell | sites, area | notes | run |
|---|---|---|---|
| er_fill_x4 | 4 sites | rails, nwell, implants and both tap stripes, so that a row of fillers stays tapped | its description |
| er_fill_x1 | 1 site | rails, nwell and implants only, since one site can't hold a contacted ntap; its neighbours carry the taps | its description |
| er_abut_column | 110.106 um2 | LEF CLASS BLOCK; signoff's drc and lvs judge its junctions with the rest of the library | `make search` and `make views` of 2026-12-21 on the final tree, and signoff's figures in the CI run of 145502a |

## Measured

Each figure names the run that made it. Machine: this workplace's `chip` machine, 8 cores
(the plan's budgets are for 2); every CP-SAT solve, Magic run and ngspice session uses one
core, and `make views` builds as many layouts at a time as there are cores. Side by side the
sessions slow each other: one mismatch sample takes 99 s alone and 244 to 371 s with seven
others beside it (2026-12-23).

| what | figure | budget (section 12, 2 cores) | run |
|---|---|---|---|
| `signoff run`, whole | 64 min 39 s, of which spec 3505 s and the two faults 373 s; each other check under 1 min | the whole CI run 60 min, planned to 50 (U4): not met (signoff/pending `brief:figure:ci_time`) | signoff run of 2026-12-23 on 45d5611 |
| its mismatch bench: 36 samples of the fcsabl deck at each corner | about 40 min; 72 samples of 99 s alone are 119 min of one core, 60 min on 2 | part of 60 min | the same, and one sample alone |
| pytest (744 tests) | 871.6 s, beside `make datasheets` | part of 60 min | pytest of 2026-12-23 on 45d5611's tree |
| `make build-block`: OpenROAD, floorplan to routed DEF and ODB | 89.3 s | under 5 min | the same day |
| `make datasheets`: views current, extraction, 14 study and input-timing sessions on 8 cores, figures, sheets | 12 min 58 s, beside pytest; each input-timing session at tt 632 to 650 s | `make study` 20 min | run study-20261223T095919Z |
| `make lib`: views, extraction, 14 characterisation sessions on 8 cores, the Liberty, the views again | 8 min 36 s | 60 min | make lib run lib-20261223T081435Z |
| one CP-SAT routing solve of an imaged slice (20 units of work) | 50.7 s (er_s2d_x1), 56.8 s (er_xornor_wddl_x1) | under 2 min | `make views` of 2026-12-21 |

## How each part was reached

The history of each part, with every intermediate figure and its run, is kept in notes by
subject.

- docs/notes/layout.md covers placement and routing in full, the grid router against the first
  router, rail pairs as images, the second NMOS row, the SABL layouts and the routed block.
  Comments elsewhere cite its sections by title, such as "SABL F X1 as images".
- docs/notes/liberty.md covers how the Liberty is characterised and how it compares with
  signoff's own runs.
- docs/notes/study.md covers the study's set-up, its figures in short, its checks and the fcsabl
  bench.
- docs/notes/flow.md covers how the make targets report progress, warnings and failures.

## Repository layout

```
rules/slice.toml        the rule table (architecture section 3); docs/rules.md describes it
cells/*.toml            topology descriptions (section 4), each with its recorded placement;
                        cells/arrays/abut.toml: abutted arrays
src/epsilon_rail/       the generator: rules topology function ports cdl geometry image
                        crossing place grid route maze search build draw layout mag capmodel
                        prove junction stack views block picture
src/epsilon_rail/characterisation/   bench sim measure study report characterise liberty
                        verilog pincap datasheet
tcl/views.tcl           Magic batch: DRC count as feedback, LEF (FIXED_BBOX), GDS
flow/                   the routed block: er_block.v (generated), block.tcl (OpenROAD),
                        merge.tcl (Magic)
tools/setup.sh          the set-up that make runs first: Debian tools where missing, .venv
layout/ cdl/ lef/ verilog/   generated views, committed, each headed as generated;
                        lef/er_site.lef the site
lib/                    the Liberty of each corner (make lib)
benches/                signoff's bench decks, schedules and post scripts (invariants, study,
                        railcap, fcsabl, decisions and skew)
signoff/                slices.toml (the configuration), pending (every open item)
docs/                   rules.md (the slice rule table), review.md (the project's review table),
                        stacking.md, notes/ (how each part was reached); study.md, datasheets/
                        and img/ (generated)
tests/                  pytest; cases/ (the inputs the tests are written on), faults/
```

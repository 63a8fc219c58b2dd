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
| er_xornor_sabl_x1 | F in SABL (sense amplifier, DPDN, clocked footer), laid out as images under the A/B map on a floorplan drawn by hand |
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
benches run every vector through precharge and evaluation on the extracted netlist.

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
| sites, area | 23 sites, 57.56 um2 | make search of 2026-12-21 |
| rail pairs under z3 at b = 0.50 % | Y/Y_N and mt/mf proved; xt/xf refuted on the met1 sidewall | make views of 2026-12-22, build/proof |
| extracted Y/Y_N | 1.10 % | signoff run of 2026-12-22, `railcap_er_xornor_sabl_x1` |
| invariant violations, tt / ss, inputs on time and 0.3 ns late | 0 / 0 | the same, `invariants_er_xornor_sabl_x1` |
| input rail pairs' pin capacitances | A/A_N 44.56 %, B/B_N 26.48 %, D/D_N 14.99 % | tests/test_pincap.py, 2026-12-22 |
| study at tt / ss | E 280.43 / 222.73 fJ (201.46 / 159.61 without the clock buffer), NSD(E) 0.0062 / 0.0063, rms_dd 3.31 / 2.94 uA, worst delay 411.9 / 691.6 ps | run study-20261222T004601Z of a881b9d |
| Liberty, domino (24 arcs), against signoff's own runs, worst of both corners | delay 0.10 % (0.4 ps), transition 0.74 % (0.8 ps), capacitance 1.148 times, energy 1.043 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |
| A rising to Y (B = 0, D = 1) at the study point, tt, against a deck of its own | 411.666 ps in the Liberty, 411.664 ps in the deck; transition 211.56 / 211.53 ps | tests/test_liberty.py, 2026-12-22 |

### er_xornor_sablfc_x1

| figure | value | run |
|---|---|---|
| sites, area | 23 sites, 57.56 um2 | make search of 2026-12-22 |
| rail pairs under z3 at b = 0.50 % | Y/Y_N and mt/mf proved; xt/xf refuted, as in er_xornor_sabl_x1 | make views of 2026-12-22, build/proof |
| extracted Y/Y_N | 0.13 % | signoff run of 2026-12-22, `railcap_er_xornor_sablfc_x1` |
| invariant violations, tt / ss, inputs on time and 0.3 ns late | 0 / 0 | the same, `invariants_er_xornor_sablfc_x1` |
| input rail pairs' pin capacitances | A/A_N 10.36 %, B/B_N 1.01 %, D/D_N 15.44 % | tests/test_pincap.py, 2026-12-22 |
| study at tt | E 289.94 fJ, NSD(E) 0.0122, rms_dd 3.86 uA, worst delay 446.2 ps | run study-20261222T053455Z of d636611 |
| its in-context NSD(E) over er_xornor_sabl_x1's on one deck, tt / ss (the locked row asks at most 0.5) | 1.964 / 1.936; undischarged DPDN nodes 0 | signoff run of 2026-12-22, `fcsabl` |
| Liberty, domino (24 arcs), against signoff's own runs, worst of both corners | delay 0.13 % (0.8 ps), transition 0.69 % (1.6 ps), capacitance 1.149 times, energy 1.029 times | signoff run of 2026-12-22 on make lib run lib-20261222T160922Z |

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
| `make lib`: views, extraction, 14 characterisation sessions on 8 cores, the Liberty, the views again | 9 min 21 s | 60 min | make lib run lib-20261222T160922Z of d5bfb8e |
| `make study` on a fresh clone (no venv): set-up, views, extraction, both sessions, figures | 3 min 50 s | 20 min | clean clone of 90154fa, 2026-12-21 |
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
                        railcap, fcsabl)
signoff/                slices.toml (the configuration), pending (every open item)
docs/                   rules.md (the slice rule table), review.md (the project's review table),
                        stacking.md, notes/ (how each part was reached); study.md, datasheets/
                        and img/ (generated)
tests/                  pytest; cases/ (the inputs the tests are written on), faults/
```

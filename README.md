# epsilon-rail

A library of pitch-matched full-custom SKY130 slices for one hiding-logic question: which
topology of F = D xor NOR(A,B), one output bit of the Piccolo 4-bit S-box, leaks least in its
supply current, and at what cost in area, delay and energy, judged on extracted netlists at
tt and ss. Python describes each cell's transistors (cells/*.toml), places and routes them with
OR-Tools CP-SAT, writes Magic .mag layouts and CDL; Magic gives the LEF; `signoff` judges.
The plan is the architecture document (requirements R1-R17) and its design review (DR1-DR12).

Status: er_inv_x1, er_xornor_static_x1 (static CMOS, X1), the single-to-dual-rail converter
er_s2d_x1 and the precharge clock buffer er_pcbuf_x4 pass signoff's drc, lvs, pex, lef, original and logic checks (logic against
their functional Verilog at tt and ss), and an abutted column of slices passes the same. The
converter's output rails meet the 2.0 % balance row after extraction (0.057 %), by trim metal
sized on the capacitance model; the planted drop_balance fault is caught; and its invariant
bench (every vector through precharge and evaluation on the extracted netlist) counts no
violation at tt or ss. Everything of the plan not
built or not met yet is a row of signoff/pending, which CI prints whole.

## Set-up and use on a fresh machine

    make study     # the main job: builds the layouts and views; says which study figures are not built yet
    make test      # what CI runs (.ci/run installs first): pytest, the views, then signoff

`.ci/run` makes a venv inside the clone, installs the package with its pinned dependencies
(pyproject.toml), installs Magic, Netgen, ngspice and Icarus Verilog from Debian if they are
missing, and runs `make test`. Other targets: `make views` (rebuild and copy the views into the
committed layout/, cdl/, lef/, verilog/), `make layout`, `make extract`, `make signoff`,
`make clean`; `make sim`, `make lib` and `make column` say they are not built yet.

## Tools the project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: DRC (KLayout deck and
  Magic), LVS (Magic and Netgen), extraction, LEF, originality and the rebuilt views, over
  signoff/slices.toml. Only a last line of **SIGNOFF PASS** is signed off. `make test` lets CI
  through on SIGNOFF PASS or SIGNOFF OPEN (everything that fails is on signoff/pending); it
  is not a sign-off.
- Magic 8.3 with the sky130A tech from `$PDK_ROOT`, for the LEF and GDS views (tcl/views.tcl).
- Python 3.11 or newer with OR-Tools CP-SAT, z3, numpy and pytest (pinned in pyproject.toml).
- Icarus Verilog for the functional-model test; KLayout's Python module (`$PYTHON_EXE`) for the
  layout pictures (src/epsilon_rail/picture.py).

## Layout

```
rules/slice.toml        the rule table (architecture section 3); docs/rules.md renders it
cells/*.toml            topology descriptions (section 4); cells/arrays/abut.toml: abutted arrays
src/epsilon_rail/       rules topology function cdl place route draw layout mag stack verilog views picture
tcl/views.tcl           Magic batch: DRC count as feedback, LEF (FIXED_BBOX), GDS for pictures
layout/ cdl/ lef/ verilog/   generated views, committed, each headed as generated
signoff/                slices.toml (the configuration), pending (every open item)
docs/                   rules.md, review.md (the project's review table)
tests/                  pytest, fixtures
```

## Measured

Each figure names the run that made it. Machine: this workplace's `chip` machine, 8 cores
(the plan's budgets are for 2); every solver and Magic run uses one core.

| what | figure | budget (section 12, 2 cores) | run |
|---|---|---|---|
| the whole CI run (`.ci/run` on a clean clone, empty HOME): venv, views, pytest, signoff with its fault | 4 min 34 s | 75 min | clean clone of commit 8d065c7, 2026-12-20 |
| pytest (256 tests) | 23.9 s | part of 75 min | same run |
| CP-SAT, er_inv_x1 (placement and routing) | 1.2 s | under 2 min a slice | same run, build/views/times.json |
| CP-SAT, er_xornor_static_x1 | 17 s | under 2 min a slice | same run |
| CP-SAT, er_s2d_x1 (placements at 13 to 15 sites, each routed; then trim and proof) | 71 s | under 2 min a slice | same run |
| CP-SAT, er_pcbuf_x4 | 2.6 s | under 2 min a slice | same run |
| Magic views (DRC count, LEF, GDS), each cell | about 2 s | part of 75 min | same run |
| signoff run, all checks, five cells | about 2 min, of which the drop_balance fault 75 s | part of 75 min; a fault under 5 min | same run |

Every solve is limited by a count of conflicts (rules/slice.toml [solver]), never by seconds:
the times above are what those counts took on this machine.

| cell | area (signoff CELL.area_um2) | the kit's | ratio | run |
|---|---|---|---|---|
| er_inv_x1 | 7.507 um2 (1.38 x 5.44 um) | sky130_fd_sc_hd__inv_1: 3.75 um2 | 2.00 | CI run of commit f5d85a1, signoff's figures line |
| er_xornor_static_x1 | 30.029 um2 (5.52 x 5.44 um) | sky130_fd_sc_hd__nor2_1 + xor2_1: 12.51 um2 | 2.40 | same run, and again in the CI run of b3f289a |
| er_s2d_x1 | 37.536 um2 (6.90 x 5.44 um) | no single kit cell: it holds two NOR2 and three inverters | | CI run of b3f289a, signoff's figures line |
| er_pcbuf_x4 | 27.526 um2 (5.06 x 5.44 um) | sky130_fd_sc_hd__buf_4: 7.51 um2 (2.76 x 2.72 um, the kit's LEF) | 3.67 | `signoff run ... --only drc,lvs,pex,lef,original,logic`, 2026-12-20 |

The slices are 5.44 um tall (two hd rows) with one PMOS and one NMOS row, so a cell of one
hd row's width costs twice its area; er_inv_x1 is exactly the kit's inverter width. The
static F slice is 12 sites wide where the kit's two cells are 7: the router draws li1 only
vertically and met1 only horizontally, which leaves fewer ways through the channel between the
rows than the kit's hand layouts use. Its widths are NMOS 0.50 um and PMOS 0.75 um (the kit's
X1 is 0.65 / 1.00 um): at the kit's widths a trial run routed it only at 15 sites, 37.5 um2
(signoff/pending `brief:figure:static_x1_widths`).

| cell | output rails, extracted (signoff's railcap bench) | mismatch | bound (R7) | run |
|---|---|---|---|---|
| er_s2d_x1, untrimmed (as routed) | C(Y) 1.61 fF, C(Y_N) 2.22 fF | 37.8 % | 2.0 %: fails | CI run of b3f289a; again as the drop_balance fault's catch |
| er_s2d_x1, trimmed (trim.py: 4.14 um of met1 on Y) | C(Y) 2.2367 fF, C(Y_N) 2.2380 fF | 0.057 % | 2.0 %: met | `make test`, 2026-12-20, `railcap_er_s2d_x1` |

| cell | invariant violations (R7), tt_025C_1v80 | ss_100C_1v60 | bound | run |
|---|---|---|---|---|
| er_s2d_x1 (5 cycles: every ordered pair of D values once, after a warm-up) | 0 | 0 | 0 | `make test`, 2026-12-20, `invariants_er_s2d_x1` |

The trim balances the rails at the table's unit capacitances; z3 refutes the balance over the
plan's +-20 % box at b = 0.95 % (build/proof/er_s2d_x1.json; signoff/pending
`brief:figure:proof_er_s2d_x1`): the two rails are made of different kinds of capacitance, so
only a mirror layout would hold the balance over the box.

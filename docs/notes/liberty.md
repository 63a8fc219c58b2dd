# Liberty notes

How the Liberty of each corner is made, and how it compares with signoff's own runs.

## Liberty (issue 12)

`make lib` (outside CI) extracts every library cell with `signoff extract`, characterises it in
one ngspice session per corner (characterise.py), writes lib/er_tt_025C_1v80.lib and
lib/er_ss_100C_1v60.lib (liberty.py) and builds the views again, so that each Verilog model
takes a specify block from the typical Liberty. CI reads the committed files: signoff's
liberty, arcs and logic checks judge them on every cell but the abutment array, and
tests/test_liberty.py holds each cell's recorded netlist hash to a fresh extraction.
A domino cell (SABL: a clock and input rail pairs, characterise.domino) was refused until
issue 24: its rails may rise after CLK and its outputs hold when they fall, which the arcs
here (an output that follows each edge of its input) do not describe.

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

## Domino cells, fillers and one session a cell (issue 24)

The SABL slices are characterised as domino logic (architecture section 6, T1):

- Rail arcs: each input rail rising in evaluation to the output rail it raises, one arc for
  each complete state of the other pairs, with CLK at 1 and the rail's partner at 0. Each is a
  positive-unate arc with rise tables alone. The rail falls in precharge, after CLK has already
  lowered the output, so its fall is no arc. 16 such arcs a slice.
- The stimulus raises CLK first, at the study edge, and the rail 1 ns after CLK's edge ends. An
  evaluating cell's latch has more than one DC solution (see leakage below), so each transient
  starts from precharge; and a rail that moves in precharge is not what the arc describes.
- Clock arcs: CLK to each output rail under each of the 8 complete states. Its rise evaluates
  and its fall precharges, so each has both edges. 8 such arcs a slice, 24 arcs in all.
- Pin capacitance: a rail's charge as it rises in evaluation and as it falls in precharge,
  under the 4 complete states of the other pairs; CLK's under the 8 states.
- Leakage: precharge with every rail at 0, then precharge and evaluation under each complete
  state, 17 states. In evaluation the latch has more than one DC solution, since its two sides
  meet through the always-on chain. Even with a nodeset on the outputs, the operating point
  took the wrong state for 4 of the 8 (fully connected) and 3 (plain), and a metastable one
  (both outputs between 0.09 and 0.33 V, 42 uW) for 2 in each. So the evaluation states run a transient from precharge in the arcs' 2 ps step and
  take the mean power from 10 to 20 ns. Read at 6 ns, before settling, the figure was off by up
  to 0.33 nW against signoff's 143.5 pW; the mean from 20 to 40 ns agrees to five digits, as does
  the operating point wherever it took the right state (scratch runs of 2026-12-22).
- The Verilog model's specify block gives a rail arc as an edge-sensitive path with one delay,
  `(posedge A => (Y +: A)) = d`, since the rail's fall moves no output.
- liberty.py refuses a domino cell whose output has no CLK arc with both edges, or whose rail
  arc has a fall table or is not positive unate.

The fillers get a Liberty group with their area and supplies, no pins, `dont_use` and
`dont_touch`. The characterisation runs one ngspice session a cell and corner, each on one
thread, as many side by side as there are cores, the longest first.

| figure | value | run |
|---|---|---|
| `make lib`, whole (views, extraction, 14 sessions on 8 cores, Liberty, views again) | 8 min 36 s, against the plan's 60 minutes | make lib run lib-20261223T081435Z, on the tree committed as 45d5611 |
| its longest session | er_xornor_wddl_x1 at ss, 543 s; the SABL slices 396 to 412 s each | make lib run lib-20261222T160922Z of d5bfb8e |
| timing groups a corner | 88 over 7 cells, 24 of them each SABL slice's | lib-20261223T081435Z, counted in lib/er_tt_025C_1v80.lib |
| signoff's liberty, arcs and logic on er_xornor_sabl_x1, both corners | 11, 249 and 8 items passed | signoff run of 2026-12-23 on 45d5611 (SIGNOFF OPEN, on rows already pending) |
| the same on er_xornor_sablfc_x1 | 11, 250 and 8 items passed | the same |
| worst against signoff's runs, er_xornor_sabl_x1 | delay 0.29 % (1.8 ps), transition 0.64 % (1.3 ps), capacitance 1.185, energy 1.013 | the same, build/signoff/slices/report.json |
| worst against signoff's runs, er_xornor_sablfc_x1 | delay 0.14 % (1.2 ps), transition 0.64 % (1.3 ps), capacitance 1.184, energy 1.010 | the same |

# Liberty notes

How the Liberty of each corner is made, and how it compares with signoff's own runs.

## Liberty (issue 12)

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

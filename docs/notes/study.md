# Study notes

How the study was built and checked, with its figures in short. Every figure of the last run
is on the generated page "The study", which `make study` writes; these notes do not repeat it.

## The study (issue 11)

`make study` runs one ngspice session per corner (then epsilon_rail.sim, now
epsilon_rail.characterisation.sim: one process, one thread, each cell its own circuit, the kit's
models and `signoff extract`'s netlists, the kit's spinit beside it), measures (measure.py) and ranks (study.py), and writes the page "The study", which holds
every figure of the built cells at tt and ss with the run that made it. Each input rail of the
cell passes two er_inv_x1 on a supply of their own, dual-rail pairs come from er_s2d_x1 (its
supply left out), CLK of a clocked cell comes through er_pcbuf_x4 on a supply of its own, and each
output rail carries 5 fF. The figures in short, run study-20261222T004601Z of a881b9d:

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
whose every cycle swings both halves and the clock, so the derived DPA ratio, printed on
that page under its line, is 0.20 for WDDL and 0.13 for SABL at tt.

With er_xornor_sablfc_x1 (run study-20261222T053455Z of d636611, issue 23) the other cells'
figures are as above. The fully connected cell ranks second at both corners, after SABL: in
context at tt it takes 289.94 fJ (138.86 / 151.08), NSD(E) 0.0184 alone and 0.0122 in context,
rms 88.77 and rms_dd 3.86 uA, worst delay 446.2 ps (B_N rise to Y_N rise). Its in-context NSD(E)
is 1.96 times SABL's at tt and 1.94 times at ss, so the study flags it (the bound is under half).
Each input's drivers now have a supply of their own, and sigma(E) splits by supply. At tt the
context's sigma is 1.743 fJ for SABL and 3.539 fJ for the fully connected cell: the cell alone
1.273 against 1.571, the clock buffer 0.099 against 0.604, and the drivers of A, B and D 2.135,
2.396 and 2.695 against 1.642, 1.543 and 2.763 (the page "The study"). On the two cells' schematics
(no wiring, the drivers extracted) the fcsabl deck gives a ratio of 1.406 at tt (a scratch
run of 2026-12-22), so the miss is in the network as sized, and the wiring adds to it.

| figure | value | run |
|---|---|---|
| `make study` on a fresh clone (set-up, views, extraction, both sessions, figures) | 3 min 50 s, against the plan's 20 min | clean clone of 90154fa, 2026-12-21 |
| signoff's re-simulation (`study_<cell>` benches, 108 stretch figures) against the page "The study" | the greatest difference 0.0004 % (printing's rounding) | `signoff run --only spec` of 90154fa against the make study run above |
| the same before the kit's spinit stood beside the session | 1.18 %, on the near-zero E_pre of the static cell at ss (0.0865 against 0.0875 fJ): signoff's runs take the kit's hsa mode | runs of 2026-12-21 on 9e1f62c |
| energy on er_inv_x1 against a hand calculation (C VDD^2, C = its extracted capacitors on Y, both drains' junctions at zero bias and 5 fF: 21.70 fJ) | 24.30 fJ in each evaluation, 12 % over; -0.92 fJ in each precharge, when Y falls | tests/test_study.py, 2026-12-21 |
| the worst delay against ngspice's own .meas on one arc (er_inv_x1, A fall to Y rise) | 61.93 ps both | the same |

## The fully connected SABL on one deck (issue 23)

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


## Decisions of the SABL slices (issue 39)

A SABL slice must decide from the path its DPDN closes, whatever the order in which its input
pairs arrive and whatever the kit's mismatch does to its latch. Two benches hold it to that,
each cycle judged over its whole halves by benches/decisions.py (architecture section 6, M2):
in precharge each output rail falls under 10 % of VDD and stays there; in evaluation exactly
the function's rail rises past 90 % by the end, and its partner stays under 10 % from the
clock's edge on. Each prints wrong outputs, cycles that break a rule, and the slowest decision,
CLK's rise to the output rail's, 50 % to 50 %.

- `mismatch`: the fcsabl deck (both slices in the study's context), run by signoff with the
  kit's local mismatch on every device, 36 samples at each corner.
- `skew_NAME`: one slice alone on nominal devices, CLK through er_pcbuf_x4, each rail through
  1 kOhm from a source with the study edge. Nine copies side by side, one for each input pair
  and lateness: that pair switches 0.3, 0.5 or 0.7 ns after the other two, which switch
  0.2 ns after the source clock. `make study` runs it too, and each SABL datasheet states the
  timing it holds.

Both slices precharge the DPDN's shared nodes n1 and n2 to VDD while CLK is 0 (their
descriptions say why). Signoff run of 2026-12-23:

| figure | er_xornor_sabl_x1, tt / ss | er_xornor_sablfc_x1, tt / ss |
|---|---|---|
| mismatch: wrong outputs and broken cycles, every sample | 0 / 0 | 0 / 0 |
| mismatch: slowest decision over the samples, ps | 638 to 710 / 1024 to 1160 | 637 to 687 / 1023 to 1107 |
| skew: wrong outputs and broken cycles of 576 | 0 / 0 | 0 / 0 |
| skew: latest input rail after CLK, ps | 801 / 758 | 800 / 756 |
| skew: slowest decision after CLK, ps | 1258 / 1504 | 1256 / 1498 |

The widest skew between rails in one evaluation is 703.4 to 703.5 ps in every skew run. A late pair
decides about 0.46 ns (tt) and 0.75 ns (ss) after it arrives, whichever pair it is.

# Abutted slices: the rail junction (second review, case 3)

A column flips every second slice about the x axis, so two slices meet VSS to VSS or VDD to
VDD, and each rail mcon faces its mirror image across the junction. mcon.2 asks 0.19 um
between mcons.

| rail inside the box | rail mcon centre from the edge | mcons across the junction | Magic full DRC of a flipped column | run |
|---|---|---|---|---|
| 0.24 um (architecture default) | 0.12 um | 0.24 - 0.17 = 0.07 um | 12 errors: mcon.2 (8 boxes), li.3 (20), li.c2 (8) | run 1 |
| 0.30 um (rules/slice.toml) | 0.18 um | 0.36 - 0.17 = 0.19 um | 0 | run 2 |
| 0.30 um | 0.18 um | 0.19 um | 0 (er_xornor_static_x1, er_inv_x1, er_xornor_static_x1, er_xornor_static_x1) | run 3 |

Runs of 2026-12-20, Magic 8.3.629, `drc style drc(full)`, on the column flattened by
tcl/stack_drc.tcl: three er_inv_x1 (runs 1 and 2) or four slices (run 3), written by
`python -m epsilon_rail.stack` and placed by CP-SAT with each rule table. Run 1 used a copy of
rules/slice.toml with rails.inside 0.24 um, the rail mcons 0.12 um from the edge and the li1 tap
stripes reaching down to 0.035 um (so that they cover those mcons); the copy is not committed.
The li.3 errors of run 1 are the tap stripes' li1 facing each other across the junction.

The case now stands as a cell of signoff's configuration: er_abut_column (cells/arrays/abut.toml:
two er_xornor_static_x1 and two er_inv_x1, flipped alternately), whose drc and lvs signoff
judges with the rest of the library on every `make test`.

# Flow notes

How the make targets report what they do, and what a newcomer's run of 09e7233 asked of them.

## Repairs from a newcomer's run (issue 25)

- Before placement, `make views` and `make search` run the switch-level check of each
  description (topology.function_warning). Where the network no longer computes its function,
  they name the first vector and output that differ and go on, so that a planted fault is still
  judged by signoff on its layout (architecture section 5).
- A failed search ends on one line: each solve as sites/what/status, and the first cause a
  solve gave. Every solve stays in build/search/NAME.json. A net that meets fewer than two
  device terminals (topology.dangling) stops the search before any solve, since no placement
  can route it.
- A description whose style does not fit its clock and rail pairs is refused at load: WDDL
  takes rail pairs in and out, SABL the same with a clock, the converter single-rail inputs to
  pairs under a clock, static CMOS and the buffer neither.
- `make search CELLS=NAME` takes bare names, as `make views` does.
- Errors give widths in um, a missing rule key names rules/slice.toml, and
  `python -m epsilon_rail.build` reports a bad description in one line, with no traceback.
- `make views` prints a line as each cell's placement and Magic run starts and ends, with its
  time; `make sim` and `make lib` do so for each cell and corner, `make search` for each cell.
  Lines of parallel jobs are written whole, under one lock.
- `make sim` runs one ngspice session a cell and corner, as `make lib` does (sim.run_sessions),
  instead of one a corner.
- `make study` prints the ranking at each corner and what it wrote. It leaves docs/study.md as
  it is where the new page differs only in the run's name, and `make datasheets` does the same
  for each sheet (sim.write_if_changed).
- The characterisation (bench, sim, measure, study, report, characterise, liberty, verilog,
  pincap, datasheet) is the subpackage epsilon_rail.characterisation. Each cell's output
  functions and port directions moved from verilog.py to ports.py, which the generator, the
  Verilog writer and the Liberty share, so liberty.py and verilog.py no longer import each
  other; report.py no longer imports study.py. tests/test_imports.py finds no circle in the
  package, and no generator module that imports the characterisation.
- The test inputs the project wrote moved from tests/fixtures/ to tests/cases/. None was taken
  from elsewhere, so tests/fixtures/ is gone.

| figure | value | run |
|---|---|---|
| `make study` on a fresh clone, empty HOME (set-up with the venv, views, extraction, 10 sessions, figures) | 3 min 43 s, against the plan's 20 minutes | clone of a65c779, 2026-12-22 |
| `git status` after it, and after a second `make study` (88 s) | clean both times; docs/study.md left as it is | the same |
| `make datasheets` in the working tree (study and sheets) | 1 min 11 s; every sheet left as it is | a8479f2, 2026-12-22 |
| a deleted MND2 in er_xornor_static_x1 to its named warning | 0.2 s in `make views` (then refused for its stale record, at 1.0 s); 0.9 s in `make search` | scratch copy of a8479f2, 2026-12-22 |
| the same search to its end | 1003.6 s of solves (123, every routing solve NO_MODEL) to "first cause, at 11 sites (routing): net pd1 has 1 terminal(s)"; with the dangling-net check, 0.6 s and no solve | the same copy, before and after the check |

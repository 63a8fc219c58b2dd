"""Post script of the decision benches of the SABL slices (architecture section 6, M2): wrong
outputs and broken dual-rail rules, each cycle judged over its whole halves.

    python3 benches/decisions.py benches/skew_NAME.json [--waves FILE] [--vdd V]
    python3 benches/decisions.py benches/fcsabl.json [--waves FILE] [--vdd V]

Reads the waveforms the deck wrote with wrdata ($SIGNOFF_DIR/skew.txt, or the fcsabl deck's
fcsabl.txt; the schedule's columns) and judges each tagged copy of its cell: wrong (cycles where
the function's partner rail rose past 90 %), violations (cycles that break any rule: precharge
to 10 % and held, exactly the function's rail past 90 %, its partner under 10 % from the clock
edge on) and slowest_ps (the clock's rise to the latest decision, 50 % to 50 %). For the fcsabl
deck it prints each figure of each cell (wrong_plain, wrong_fc, ...); for an input-timing bench
the figures of its copies as one (counts added, times the greatest), with latest_ps (the last
input rail after CLK) and skew_ps (the widest spread of the rails' rises in one evaluation).
Then the first broken cycles of each copy on lines of their own. A missing, garbled or short
waveform, or a cycle with no clock edge, fails.
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
# standard library only, for the machine's python3
from epsilon_rail.characterisation import measure  # noqa: E402

SHOWN = 10


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        sch, vdd, waves = measure.post_inputs(__doc__, "skew.txt", argv)
        if "late" not in sch and "--waves" not in argv:
            waves = waves.with_name("fcsabl.txt")
        times, cols = measure.read(waves, sch["columns"])
        results = {t: measure.decision_figures(sch, times, cols, vdd, t) for t in sch["tags"]}
    except (measure.MeasureError, KeyError, TypeError, IndexError) as e:
        print(f"decisions: {e}", file=sys.stderr)
        return 1
    if "late" in sch:
        shown = {"": measure.worst_of({tag: f for tag, (f, _) in results.items()})}
    else:
        shown = {f"_{tag}": f for tag, (f, _) in results.items()}
    for suffix, f in shown.items():
        for k, v in f.items():
            print(f"{k}{suffix} = {v:.6g}" if isinstance(v, float) else f"{k}{suffix} = {v}")
    for tag, (_, broken) in results.items():
        for line in broken[:SHOWN]:
            print(f"broken {tag}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

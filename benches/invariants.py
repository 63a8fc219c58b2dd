"""Post script of the invariant bench (R7): count the cycles that break the dual-rail rules.

    python3 benches/invariants.py benches/invariants_NAME.json [--waves FILE] [--vdd V]

Reads the waveforms that the deck wrote with wrdata ($SIGNOFF_DIR/invariants.txt: for each
output rail, in the schedule's order, a column pair time, voltage) and the schedule written by
epsilon_rail.characterisation.bench. A judged cycle is a violation when, at the end of its
precharge half, any output rail is above 10 % of VDD; or, at the end of its evaluation half, not exactly one rail of
each output pair is above 90 % of VDD; or the rail that is up is not the one the function
gives. Prints `violations = N` (cycles, each counted once) and one line per broken cycle.
A missing, unreadable or truncated waveform file, or a schedule time past its end, fails.
The reading and the judging are epsilon_rail.characterisation.measure's, which the study shares.
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
# standard library only, for the machine's python3
from epsilon_rail.characterisation import measure  # noqa: E402


def main(argv=None) -> int:
    try:
        sch, vdd, waves = measure.post_inputs(__doc__, "invariants.txt", argv)
        rails = [r for pair in sch["pairs"] for r in pair]
        times, volts = measure.read(waves, rails)
        bad = measure.violations(sch, times, volts, vdd)
    except (measure.MeasureError, KeyError, TypeError) as e:
        print(f"invariants: {e}", file=sys.stderr)
        return 1
    for line in bad:
        print(line)
    print(f"violations = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

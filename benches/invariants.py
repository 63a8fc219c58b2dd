"""Post script of the invariant bench (R7): count the cycles that break the dual-rail rules.

    python3 benches/invariants.py benches/invariants_NAME.json [--waves FILE] [--vdd V]

Reads the waveforms that the deck wrote with wrdata ($SIGNOFF_DIR/invariants.txt: for each
output rail, in the schedule's order, a column pair time, voltage) and the schedule written by
epsilon_rail.bench. A judged cycle is a violation when, at the end of its precharge half, any
output rail is above 10 % of VDD; or, at the end of its evaluation half, not exactly one rail of
each output pair is above 90 % of VDD; or the rail that is up is not the one the function
gives. Prints `violations = N` (cycles, each counted once) and one line per broken cycle.
A missing, unreadable or truncated waveform file, or a schedule time past its end, fails.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

LOW, HIGH = 0.10, 0.90


def fail(why: str):
    print(f"invariants: {why}", file=sys.stderr)
    sys.exit(1)


def read_waves(path: Path, rails: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        fail(f"no waveforms: {e}")
    times, volts = [], {r: [] for r in rails}
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 * len(rails):
            fail(f"{path.name} line {n}: {len(parts)} columns, not {2 * len(rails)}")
        try:
            nums = [float(p) for p in parts]
        except ValueError:
            fail(f"{path.name} line {n}: not numbers: {line[:60]}")
        times.append(nums[0])
        for i, r in enumerate(rails):
            volts[r].append(nums[2 * i + 1])
    if len(times) < 2:
        fail(f"{path.name}: no waveform")
    return times, volts


def at(times, values, t) -> float:
    """Linear interpolation at t; t past the last point fails (a cut-short run)."""
    if t > times[-1] or t < times[0]:
        fail(f"time {t * 1e9:.3f} ns is outside the waveforms ({times[0] * 1e9:.3f} to "
             f"{times[-1] * 1e9:.3f} ns): the run was cut short")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def violations(schedule: dict, times, volts, vdd: float) -> list[str]:
    out = []
    eps = 1e-12          # judge just before each half ends, never on the next edge
    for k, c in enumerate(schedule["cycles"]):
        if not c["judged"]:
            continue
        why = []
        tp = c["t_precharge_end_ns"] * 1e-9 - eps
        for pair in schedule["pairs"]:
            for r in pair:
                v = at(times, volts[r], tp)
                if v > LOW * vdd:
                    why.append(f"{r} at {v:.3f} V at the end of precharge")
        te = c["t_evaluate_end_ns"] * 1e-9 - eps
        for t, f in schedule["pairs"]:
            up = [r for r in (t, f) if at(times, volts[r], te) > HIGH * vdd]
            if len(up) != 1:
                why.append(f"{len(up)} rails of ({t}, {f}) up at the end of evaluation")
            elif c["expect"][up[0]] != 1:
                why.append(f"{up[0]} up where the function gives {t} = {c['expect'][t]}")
        if why:
            out.append(f"cycle {k} {c['vector']}: " + "; ".join(why))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("schedule")
    ap.add_argument("--waves", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        sch = json.loads(Path(a.schedule).read_text())
        rails = [r for pair in sch["pairs"] for r in pair]
        sch["cycles"][0]["t_evaluate_end_ns"]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as e:
        fail(f"bad schedule {a.schedule}: {e}")
    vdd = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        fail("no VDD: give --vdd or run under signoff (SIGNOFF_VDD)")
    waves = Path(a.waves) if a.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / "invariants.txt"
    times, volts = read_waves(waves, rails)
    bad = violations(sch, times, volts, float(vdd))
    for line in bad:
        print(line)
    print(f"violations = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The study's figures from a run's waveforms (architecture section 8; R4, R7).

Definitions, as the plan fixes them:
  cycle k      the precharge half after vector v(k - 1), then the evaluation half with v(k);
               cycle 0 is the warm-up, cycles 1 to 64 hold the 64 ordered transitions.
  E_pre, E_eval  VDD x IAV x T_half over each half, IAV the mean supply current over it, that
               is VDD times the charge the supply delivers in the half; E = E_pre + E_eval.
  NED, NSD     (max - min) / max and sigma / mu (sigma of the population) over the 64 cycles.
  rms          the square root of the mean over the 64 cycles of (1 / T) x the integral over
               the cycle of (i - its cycle mean)^2 (the current-flattening paper's measure).
  rms_dd       the same of the data-dependent part: i minus the mean over the 64 cycles of i at
               the same time in the cycle, on a grid of DD_POINTS a cycle (beyond the brief).
  delay        50 % of VDD on an input pin to 50 % on an output pin, within one half; each
               output edge takes the last input edge before it in that half, and the worst is
               named by its arc (pin and edge to pin and edge, the other inputs' values).
Integrals are trapezoids over ngspice's own time points, cut at the half's ends by linear
interpolation. Currents are what a supply delivers (ngspice's i(V) negated).

Standard library only: signoff's post script (benches/study.py) runs it under the machine's
python3. A missing, short, garbled or unsorted waveform, or a time outside it, is a
MeasureError, never a zero.
"""

from __future__ import annotations

import bisect
import math
from pathlib import Path

DD_POINTS = 4000          # grid points a cycle for rms_dd (1 ps at TCLK 4 ns)
LOW, HIGH = 0.10, 0.90    # invariants: a rail at most 10 % of VDD, or at least 90 %


class MeasureError(RuntimeError):
    pass


# -- waveforms ------------------------------------------------------------------------------------
def read(path, names: list[str]) -> tuple[list[float], dict]:
    """ngspice wrdata: one line a time point, a (time, value) column pair a vector, in the
    order of names. Returns (times, {name: values})."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise MeasureError(f"no waveforms: {e}") from None
    times, cols = [], {n: [] for n in names}
    for k, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 * len(names):
            raise MeasureError(f"{Path(path).name} line {k}: {len(parts)} columns, not "
                               f"{2 * len(names)}")
        try:
            nums = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{Path(path).name} line {k}: not numbers: {line[:60]}") from None
        if any(math.isnan(x) for x in nums):
            raise MeasureError(f"{Path(path).name} line {k}: not a number")
        if times and nums[0] < times[-1]:
            raise MeasureError(f"{Path(path).name} line {k}: time runs backwards")
        times.append(nums[0])
        for i, n in enumerate(names):
            cols[n].append(nums[2 * i + 1])
    if len(times) < 2:
        raise MeasureError(f"{Path(path).name}: no waveform")
    return times, cols


SLACK = 1e-14             # seconds: a half's end computed in floating point may pass the
                          # run's last point by rounding


def _check(times, t):
    if t < times[0] - SLACK or t > times[-1] + SLACK:
        raise MeasureError(f"time {t * 1e9:.3f} ns is outside the waveform ({times[0] * 1e9:.3f} "
                           f"to {times[-1] * 1e9:.3f} ns): the run was cut short")


def at(times, values, t) -> float:
    """Linear interpolation at t."""
    _check(times, t)
    i = bisect.bisect_right(times, t)
    if i >= len(times):
        return values[-1]
    if i == 0:
        return values[0]
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def integral(times, values, a, b) -> float:
    """Trapezoid integral of values over [a, b], the ends cut by interpolation."""
    _check(times, a)
    _check(times, b)
    a, b = max(a, times[0]), min(b, times[-1])
    i, j = bisect.bisect_right(times, a), bisect.bisect_left(times, b)
    pts = [(a, at(times, values, a))] + list(zip(times[i:j], values[i:j])) + [(b, at(times, values, b))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pts, pts[1:]))


# -- energies, their spread, rms ---------------------------------------------------------------------
def energies(times, current, vdd: float, starts: list[float], half: float) -> list[tuple]:
    """(E_pre, E_eval) in joules of each cycle starting at starts (precharge first)."""
    return [(vdd * integral(times, current, t0, t0 + half),
             vdd * integral(times, current, t0 + half, t0 + 2 * half)) for t0 in starts]


def ned(values) -> float:
    values = list(values)
    if not values or max(values) <= 0:
        raise MeasureError("NED of no energy")
    return (max(values) - min(values)) / max(values)


def nsd(values) -> float:
    values = list(values)
    if not values:
        raise MeasureError("NSD of no energy")
    mu = sum(values) / len(values)
    if mu <= 0:
        raise MeasureError("NSD of no energy")
    return math.sqrt(sum((v - mu) ** 2 for v in values) / len(values)) / mu


def rms(times, current, starts: list[float], tclk: float) -> float:
    """sqrt(mean over cycles of (1/T) integral of (i - cycle mean)^2), in amperes."""
    total = 0.0
    for t0 in starts:
        mean = integral(times, current, t0, t0 + tclk) / tclk
        i, j = max(0, bisect.bisect_right(times, t0) - 1), bisect.bisect_left(times, t0 + tclk) + 1
        ts, sq = times[i:j], [(v - mean) ** 2 for v in current[i:j]]
        total += integral(ts, sq, t0, t0 + tclk) / tclk
    return math.sqrt(total / len(starts))


def rms_dd(times, current, starts: list[float], tclk: float, points: int = DD_POINTS) -> float:
    """The rms of i minus its mean over the cycles at each time in the cycle, on a grid of
    `points` a cycle."""
    grid = [[at(times, current, t0 + tclk * (j + 0.5) / points) for j in range(points)]
            for t0 in starts]
    mean = [sum(col) / len(grid) for col in zip(*grid)]
    return math.sqrt(sum((v - m) ** 2 for row in grid for v, m in zip(row, mean))
                     / (len(grid) * points))


# -- delays -------------------------------------------------------------------------------------------
def crossings(times, values, level: float, a: float, b: float) -> list[tuple]:
    """(time, +1 rising or -1 falling) where values cross level within [a, b)."""
    out = []
    i0 = max(1, bisect.bisect_left(times, a))
    for i in range(i0, len(times)):
        if times[i] >= b:
            break
        v0, v1 = values[i - 1], values[i]
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            t = times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0)
            if t >= a:
                out.append((t, 1 if v1 > v0 else -1))
    return out


def delays(times, volts: dict, inputs: list[str], outputs: list[str], halves: list[tuple],
           vdd: float) -> list[tuple]:
    """(delay, arc) of every output edge: halves are (start, end, vector text); each output
    crossing of 50 % VDD takes the last input crossing before it in the same half."""
    edge = {1: "rise", -1: "fall"}
    out = []
    for a, b, side in halves:
        ins = sorted((t, s, p) for p in inputs for t, s in crossings(times, volts[p], vdd / 2, a, b))
        for o in outputs:
            for t, s in crossings(times, volts[o], vdd / 2, a, b):
                before = [x for x in ins if x[0] < t]
                if before:
                    ti, si, p = before[-1]
                    out.append((t - ti, f"{p} {edge[si]} -> {o} {edge[s]} ({side})"))
    return out


def worst(items: list[tuple]) -> tuple:
    """The greatest (delay, arc); ties go to the first."""
    if not items:
        raise MeasureError("no arc: no output edge follows an input edge")
    best = items[0]
    for x in items[1:]:
        if x[0] > best[0]:
            best = x
    return best


# -- signoff's post scripts --------------------------------------------------------------------------
def post_inputs(doc: str, waves_name: str, argv=None) -> tuple[dict, float, Path]:
    """The schedule, VDD and waveform file of a post script (benches/*.py): the schedule from
    the command line, VDD from --vdd or signoff's SIGNOFF_VDD, the waves from --waves or
    $SIGNOFF_DIR/waves_name. A schedule that does not read, or no VDD, is a MeasureError."""
    import argparse
    import json
    import os
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("schedule")
    ap.add_argument("--waves", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        sch = json.loads(Path(a.schedule).read_text())
        sch["cycles"][0]["t_evaluate_end_ns"]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as e:
        raise MeasureError(f"bad schedule {a.schedule}: {e}") from None
    vdd = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("no VDD: give --vdd or run under signoff (SIGNOFF_VDD)")
    waves = Path(a.waves) if a.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / waves_name
    return sch, float(vdd), waves


# -- invariants (R7) ------------------------------------------------------------------------------------
def violations(schedule: dict, times, volts: dict, vdd: float) -> list[str]:
    """Judged cycles that break the dual-rail rules: an output rail above 10 % of VDD at the end
    of precharge; at the end of evaluation not exactly one rail of each pair above 90 %, or
    not the one the function gives. One line a broken cycle."""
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


# -- decisions of a domino cell (issue 39; architecture section 6, M2) -------------------------------
def _rise(times, values, level, a, b):
    """The first time values rise through level within [a, b), or None."""
    return next((t for t, s in crossings(times, values, level, a, b) if s > 0), None)


def _span(times, values, a, b) -> list[float]:
    """The values over [a, b] in time order, the ends interpolated."""
    i, j = bisect.bisect_right(times, a), bisect.bisect_left(times, b)
    return [at(times, values, a)] + list(values[i:j]) + [at(times, values, b)]


def _held(times, values, level, a, b) -> bool:
    """Whether values fall to level within [a, b] and stay at or under it to b."""
    span = _span(times, values, a, b)
    first = next((k for k, v in enumerate(span) if v <= level), None)
    return first is not None and max(span[first:]) <= level


def decisions(schedule: dict, times, volts: dict, vdd: float, clock: str = "CLK") -> dict:
    """Each judged cycle of a domino cell judged over its whole halves (M2): in precharge each
    output rail falls to 10 % of VDD and stays there; in evaluation exactly one rail of each
    pair rises past 90 % by the end, it is the function's, and its partner stays under 10 %
    from the clock edge on. Returns broken (a line a cycle), wrong (cycles where the
    function's partner rose past 90 %), decided (cycles whose function rail rose past 50 %)
    and slowest (seconds from the clock's rise through 50 % to the latest such rail's, with
    its cycle). volts holds the clock and every output rail."""
    out = {"broken": [], "wrong": 0, "decided": 0, "slowest": None}
    eps = 1e-12          # judge just before each half ends, never on the next edge
    for k, c in enumerate(schedule["cycles"]):
        if not c["judged"]:
            continue
        pre_end = c["t_precharge_end_ns"] * 1e-9 - eps
        eval_end = c["t_evaluate_end_ns"] * 1e-9 - eps
        pre_start = pre_end - (eval_end - pre_end)
        why = []
        for pair in schedule["pairs"]:
            for r in pair:
                if not _held(times, volts[r], LOW * vdd, pre_start, pre_end):
                    why.append(f"{r} not held under 10 % in precharge")
        edge = _rise(times, volts[clock], vdd / 2, pre_end - (eval_end - pre_end) / 2, eval_end)
        if edge is None:
            raise MeasureError(f"cycle {k}: {clock} does not rise through 50 % near "
                               f"{pre_end * 1e9:.3f} ns")
        for t, f in schedule["pairs"]:
            good, other = (t, f) if c["expect"][t] else (f, t)
            if at(times, volts[other], eval_end) > HIGH * vdd:
                out["wrong"] += 1
                why.append(f"{other} up where the function gives {t} = {c['expect'][t]}")
            elif max(_span(times, volts[other], edge, eval_end)) > LOW * vdd:
                why.append(f"{other} over 10 % in evaluation")
            if at(times, volts[good], eval_end) <= HIGH * vdd:
                why.append(f"{good} not past 90 % at the end of evaluation")
            up = _rise(times, volts[good], vdd / 2, edge, eval_end)
            if up is not None:
                out["decided"] += 1
                if out["slowest"] is None or up - edge > out["slowest"][0]:
                    out["slowest"] = (up - edge, k)
        if why:
            out["broken"].append(f"cycle {k} {c['vector']}: " + "; ".join(why))
    if out["slowest"] is None:
        raise MeasureError("no cycle decided: no output rail rose through 50 % in evaluation")
    return out


def arrivals(schedule: dict, times, volts: dict, vdd: float, rails: list[str],
             clock: str = "CLK") -> tuple[float, float]:
    """(latest, widest) in seconds over the judged cycles: the last input rail's rise through
    50 % after the clock's, and the spread of the rails' rises within one evaluation."""
    latest = widest = None
    for k, c in enumerate(schedule["cycles"]):
        if not c["judged"]:
            continue
        pre_end = c["t_precharge_end_ns"] * 1e-9
        eval_end = c["t_evaluate_end_ns"] * 1e-9
        edge = _rise(times, volts[clock], vdd / 2, pre_end - (eval_end - pre_end) / 2, eval_end)
        ups = [u for u in (_rise(times, volts[r], vdd / 2, pre_end - (eval_end - pre_end) / 2,
                                 eval_end) for r in rails) if u is not None]
        if edge is None or not ups:
            raise MeasureError(f"cycle {k}: {clock} or no input rail rises near "
                               f"{pre_end * 1e9:.3f} ns")
        late, wide = max(ups) - edge, max(ups) - min(ups)
        latest = late if latest is None or late > latest else latest
        widest = wide if widest is None or wide > widest else widest
    if latest is None:
        raise MeasureError("no judged cycle")
    return latest, widest


def decision_figures(sch: dict, times, cols: dict, vdd: float, tag: str) -> tuple[dict, list]:
    """(figures, broken lines) of one tagged copy of a decision bench (the fcsabl deck's plain
    or fc, an input-timing bench's A300 ...), whose columns end in _tag: wrong, violations and
    slowest_ps; for a copy of an input-timing bench (the schedule's late) also latest_ps and
    skew_ps (arrivals)."""
    suffix = f"_{tag}"
    pairs = [[r + suffix for r in pair] for pair in sch["pairs"]]
    cycles = [dict(c, expect={r + suffix: v for r, v in c["expect"].items()}) for c in sch["cycles"]]
    d = decisions({"cycles": cycles, "pairs": pairs}, times, cols, vdd, "CLK" + suffix)
    f = {"wrong": d["wrong"], "violations": len(d["broken"]), "slowest_ps": d["slowest"][0] * 1e12}
    if tag in sch.get("late", {}):
        latest, widest = arrivals(sch, times, cols, vdd, [r + suffix for r in sch["inputs"]],
                                  sch["clock"] + suffix)
        f.update(latest_ps=latest * 1e12, skew_ps=widest * 1e12)
    return f, d["broken"]


def worst_of(copies: dict) -> dict:
    """The figures of a bench's copies as one: counts added, times the greatest."""
    out = {}
    for f in copies.values():
        for k, v in f.items():
            out[k] = out.get(k, 0) + v if k in ("wrong", "violations") else max(out.get(k, v), v)
    return out

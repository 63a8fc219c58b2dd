"""Characterisation of the library's cells for Liberty (architecture section 6; DR5): `make lib`.

For each corner of the specification, build/lib/CORNER/ holds a circuit and a session a cell
(NAME.cir: the kit's models, libs.tech/combined, section tt or ss; the netlist `signoff extract`
wrote; a pulse source on each input and a capacitor on each output; NAME.sp: sets its sources
and load with `alter` for every point and destroys each plot once measured):

  arcs      each input port to each output port it switches, at every side state of the other
            inputs that lets it (rail pairs never both at 1): a transient a grid point (input
            transition x output load), the input rising and then falling as a straight ramp;
            delay from 50 % to 50 %, output transition from 20 % to 80 %, the energy the
            supply gives beyond leakage and the load's C VDD^2 (internal power);
  domino    a clocked cell of rail pairs (SABL): each input rail rising in evaluation to the
            output rail it raises, under each complete state of the other pairs, the rise
            alone (the rail falls in precharge, where the clock has already lowered the
            output); the clock under each complete state, its rise evaluating and its fall
            precharging. The clock rises before the rail, which never moves in precharge;
  pin capacitance  each input rising and falling at the study point under every legal side
            state, whether it switches an output or not: the charge it takes over its swing.
            Its Liberty figure is the mean over the states (where it switches an output, the
            Miller charge adds to it). A domino rail rises in evaluation and falls in precharge;
  leakage   every legal static state: the power all sources give at the operating point. A
            domino cell's: precharge with every rail at 0, and precharge and evaluation under
            each complete state;
  setup and hold of a clocked cell's single-rail inputs (the converter's D): D moves a time S
            before CLK rises (setup) or after it falls (hold), over a sweep of S; the wrong
            rail, the output that must stay 0, peaks over 10 % of VDD once S is too short (a
            glitch on a rail that the dual-rail cells after it count as a transition). The
            constraint is the S where the peak crosses 10 %, between two points of the sweep.

Each side state is its own arc, so a `when` of Liberty names one state and its delay is that
state's. One ngspice process a cell and corner, one thread each, as many side by side as there
are cores. The measures go to build/lib/CORNER/measures.json with the run's name, from which
liberty.py writes the Liberty.

    python -m epsilon_rail.characterisation.characterise [NAME ...] [--jobs N]
                                                        (default: every cell of the library)
"""

from __future__ import annotations

import argparse
import datetime
import hashlib
import itertools
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, function as fn, ports as ports_mod, rules as rules_mod, topology
from . import sim

LIB = "build/lib"
# Index grid: input transition (20 % to 80 %, ns) and output load (pF). The study point
# (architecture section 8: a 0.05 ns edge, 5 fF) is a grid point, so the specify delays are
# table entries.
SLEWS_NS = [0.01, 0.05, 0.15, 0.4, 1.0]
LOADS_PF = [0.0005, 0.002, 0.005, 0.012, 0.03]
STUDY = (1, 2)
START_NS = 0.1             # the first edge
SETTLE_NS = 5.0            # after each edge, before the next and before the end
STEP_PS = 2                # the transient's largest time step
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# Setup and hold: both edges at the study edge, 5 fF on each output, the sweep of S
CONSTRAINT_NS = [round(-0.3 + 0.01 * k, 2) for k in range(81)]     # -0.3 to 0.5 ns
CLOCK_AT_NS = 1.0
CONSTRAINT_STOP_NS = 4.0
GLITCH = 0.1               # of VDD: the wrong rail's peak that a constraint allows
# Domino: a rail rises this long after the clock's edge has ended; leakage in evaluation is
# the mean power over this window after the clock rose (ns)
EVALUATE_NS = 1.0
LEAK_WINDOW_NS = (10.0, 20.0)
# Cells of the library that Liberty does not describe
NOT_CELLS = {"er_abut_column": "an array of abutted slices that checks their junctions"}


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str                   # the input that switches
    out: str                   # the output it switches
    positive: bool             # the output follows the input (else it is inverted)
    state: tuple               # ((port, level), ...) of the other inputs, in port order
    rise_only: bool = False    # a domino rail arc: the output rises and never falls by it

    def when(self) -> str:
        return " & ".join(p if v else f"!{p}" for p, v in self.state)

    def record(self) -> dict:
        return {"pin": self.pin, "out": self.out,
                "sense": "positive_unate" if self.positive else "negative_unate",
                "when": self.when(), "state": dict(self.state),
                "edges": ["rise"] if self.rise_only else ["rise", "fall"]}


def ports(cell) -> tuple[list[str], list[str]]:
    dirs = ports_mod.directions(cell)
    return ([p for p, d in dirs.items() if d == "input"],
            [p for p, d in dirs.items() if d == "output"])


def legal(cell, values: dict) -> bool:
    """No rail pair of an input at 1 and 1 (their rails rise one at a time, from 0 and 0)."""
    return not any(values.get(t) and values.get(f)
                   for i in cell.inputs for t, f in [cell.rails.get(i, (i, None))] if f)


def states(cell, inputs: list[str]) -> list[dict]:
    return [v for v in (dict(zip(inputs, bits))
                        for bits in itertools.product((0, 1), repeat=len(inputs)))
            if legal(cell, v)]


def sides(cell, pin: str) -> list[dict]:
    """The side states of the other inputs that are legal with the pin at 0 and at 1."""
    others = [q for q in ports(cell)[0] if q != pin]
    return [side for side in states(cell, others)
            if legal(cell, {**side, pin: 0}) and legal(cell, {**side, pin: 1})]


def arcs(cell) -> list[Arc]:
    """Every (input, output, side state) in which the output follows the input or its
    inverse; a domino cell's are domino_arcs."""
    if domino(cell):
        return domino_arcs(cell)
    inputs, outputs = ports(cell)
    trees = ports_mod.trees(cell)
    out = []
    for o in outputs:
        for p in inputs:
            for side in sides(cell, p):
                y0, y1 = fn.evaluate(trees[o], {**side, p: 0}), fn.evaluate(trees[o], {**side, p: 1})
                if y0 != y1:
                    out.append(Arc(p, o, bool(y1), tuple(side.items())))
    return out


def cap_cases(cell) -> list[tuple[str, dict]]:
    """(input, side state) for every input and every side state legal around it; a domino
    cell's rails under each complete state of the other pairs, the partner at 0, and its clock
    under each complete state."""
    if domino(cell):
        return ([(p, side) for p, side in rail_sides(cell)]
                + [(cell.clock, s) for s in complete(cell)])
    return [(p, side) for p in ports(cell)[0] for side in sides(cell, p)]


def leak_states(cell) -> list[dict]:
    """Every legal static state; a domino cell's are precharge with every rail at 0, then
    precharge and evaluation under each complete state."""
    if not domino(cell):
        return states(cell, ports(cell)[0])
    inputs = ports(cell)[0]
    zero = {p: 0 for p in inputs}
    out = [zero]
    for clock in (0, 1):
        out += [{p: {**s, cell.clock: clock}[p] for p in inputs} for s in complete(cell)]
    return out


# DOMINO CELLS

def domino(cell) -> bool:
    """A clocked cell whose inputs are rail pairs (SABL): its rails rise only in evaluation and
    its outputs fall only with the clock (architecture section 6, T1)."""
    return bool(cell.clock) and any(p in cell.rails for p in cell.inputs if p != cell.clock)


def complete(cell) -> list[dict]:
    """Every state of the input pairs with one rail of each at 1, in port order."""
    pairs = [cell.rails[i] for i in cell.inputs]
    out = []
    for bits in itertools.product((1, 0), repeat=len(pairs)):
        levels = {}
        for (t, f), b in zip(pairs, bits):
            levels[t], levels[f] = b, 1 - b
        out.append({p: levels[p] for p in ports(cell)[0] if p in levels})
    return out


def rail_sides(cell) -> list[tuple[str, dict]]:
    """(rail, side state) for each input rail in evaluation: the clock at 1, the rail's partner
    at 0 and every other pair complete."""
    inputs = ports(cell)[0]
    out = []
    for i in cell.inputs:
        pair = cell.rails[i]
        for p in pair:
            partner = pair[1 - pair.index(p)]
            seen = []
            for s in complete(cell):
                side = {q: s[q] for q in inputs if q in s and q not in pair}
                if side not in seen:
                    seen.append(side)
            out += [(p, {q: {**side, partner: 0, cell.clock: 1}[q] for q in inputs if q != p})
                    for side in seen]
    return out


def domino_arcs(cell) -> list[Arc]:
    """Each input rail rising in evaluation to the output rail it raises (one rise-only arc a
    side state; the rail's fall in precharge moves no output), then the clock to each output
    rail under each complete state: its rise evaluates, its fall precharges. A rail that lowers
    an output as it rises is no domino cell and fails."""
    _, outputs = ports(cell)
    trees = ports_mod.trees(cell)
    out = []
    for p, side in rail_sides(cell):
        for o in outputs:
            y0, y1 = fn.evaluate(trees[o], {**side, p: 0}), fn.evaluate(trees[o], {**side, p: 1})
            if y0 and not y1:
                raise CharError(f"{cell.name}: {p} rising lowers {o} at {side}: not domino")
            if y1 and not y0:
                out.append(Arc(p, o, True, tuple(side.items()), rise_only=True))
    for s in complete(cell):
        for o in outputs:
            y0 = fn.evaluate(trees[o], {**s, cell.clock: 0})
            y1 = fn.evaluate(trees[o], {**s, cell.clock: 1})
            if y0 != y1:
                out.append(Arc(cell.clock, o, bool(y1), tuple(s.items())))
    return out


@dataclass(frozen=True)
class Constraint:
    pin: str                   # the single-rail input
    clock: str
    kind: str                  # setup_rising or hold_falling
    rise: bool                 # the input's edge
    wrong: tuple               # outputs that must stay 0 across it

    def record(self) -> dict:
        return {"pin": self.pin, "related": self.clock, "type": self.kind,
                "edge": "rise" if self.rise else "fall", "wrong": list(self.wrong)}


def constraints(cell) -> list[Constraint]:
    """A clocked cell's single-rail inputs against its clock: setup before it rises, hold after
    it falls, for each edge of the input. Rail pairs have none: they rise after the clock as
    they come (architecture section 6)."""
    if not cell.clock:
        return []
    trees = ports_mod.trees(cell)
    _, outputs = ports(cell)
    out = []
    for p in cell.inputs:
        if cell.rails.get(p):
            continue
        others = [q for q in ports(cell)[0] if q not in (p, cell.clock)]
        if others:
            raise CharError(f"{cell.name}: setup and hold of {p} with other inputs "
                            f"({' '.join(others)}) are not built")
        for kind in ("setup_rising", "hold_falling"):
            for rise in (True, False):
                new = {cell.clock: 1, p: int(rise)}
                # setup: evaluation under the new value; hold: the evaluation the early
                # change would bring, whose rising rail must stay at 0
                wrong = tuple(o for o in outputs if fn.evaluate(trees[o], new) == (kind == "hold_falling"))
                if kind == "hold_falling":
                    wrong = tuple(o for o in wrong
                                  if fn.evaluate(trees[o], {cell.clock: 1, p: int(not rise)}) == 0)
                out.append(Constraint(p, cell.clock, kind, rise, wrong))
    return out


def subckt_ports(netlist: Path, name: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist.name}: no .subckt {name}")


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


# CIRCUIT AND SESSION

def circuit(cell, corner: dict, netlist: Path, pdk_root: str) -> str:
    inputs, outputs = ports(cell)
    order = subckt_ports(netlist, cell.name)
    if sorted(order) != sorted(inputs + outputs + ["VDD", "VSS"]):
        raise CharError(f"{cell.name}: the extracted ports {order} are not the cell's")
    lines = [f"* characterisation of {cell.name} at {corner['name']}: generated by "
             "epsilon_rail.characterisation.characterise",
             f".lib {pdk_root}/{sim.MODELS} {corner['process']}", f".temp {corner['temp']}",
             f".include {netlist}",
             f"X0 {' '.join(order)} {cell.name}",
             f"VVDD VDD 0 {corner['vdd']}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 pulse(0 0 1e-10 1e-11 1e-11 1e-9 1)" for p in inputs]
    lines += [f"C{o} {o} 0 0" for o in outputs]
    return "\n".join(lines + [".end"]) + "\n"


def times(slew_ns: float) -> tuple[float, float, float, float]:
    """(ramp, rise start, fall start, stop) in seconds for a 20-80 % transition."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9
    t1 = START_NS * 1e-9
    t2 = t1 + ramp + SETTLE_NS * 1e-9
    return ramp, t1, t2, t2 + ramp + SETTLE_NS * 1e-9


def _num(x: float) -> str:
    return f"{x:.6g}"


def _pulse(port, lo, hi, ramp, t1, t2) -> str:
    return (f"alter @v{port}[pulse] = [ {_num(lo)} {_num(hi)} {_num(t1)} {_num(ramp)} "
            f"{_num(ramp)} {_num(t2 - t1 - ramp)} 1 ]")


def arc_lines(cell, k: int, arc: Arc, vdd: float) -> list[str]:
    """One arc over the grid: `ARC cell k i j` then delay, transition and supply charge of the
    output edge that the input's rise brings, and the same for its fall."""
    inputs, outputs = ports(cell)
    half, lo, hi = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    lines = []
    for i, slew in enumerate(SLEWS_NS):
        ramp, t1, t2, stop = times(slew)
        for q in inputs:
            if q == arc.pin:
                lines.append(_pulse(q, 0, vdd, ramp, t1, t2))
            else:
                level = vdd * dict(arc.state)[q]
                lines.append(_pulse(q, level, level, ramp, t1, t2))
        for j, load in enumerate(LOADS_PF):
            lines += [f"alter c{o} {_num(load * 1e-12 if o == arc.out else 0)}" for o in outputs]
            lines.append(f"tran {STEP_PS}e-12 {_num(stop)} 0 {STEP_PS}e-12")
            for tag, edge_in, edge_out in (("a", "rise", first), ("b", "fall", second)):
                a, b = (lo, hi) if edge_out == "rise" else (hi, lo)
                lines += [
                    f"meas tran d{tag} trig v({arc.pin}) val={_num(half)} {edge_in}=1 "
                    f"targ v({arc.out}) val={_num(half)} {edge_out}=1",
                    f"meas tran s{tag} trig v({arc.out}) val={_num(a)} {edge_out}=1 "
                    f"targ v({arc.out}) val={_num(b)} {edge_out}=1"]
            lines += [f"meas tran q{tag} integ i(vvdd) from={_num(frm)} to={_num(to)}"
                      for tag, frm, to in (("a", t1, t2), ("b", t2, stop))]
            lines += [f"echo ARC {cell.name} {k} {i} {j} $&da $&sa $&qa $&db $&sb $&qb",
                      "destroy all"]
    return lines


def clock_times(slew_ns: float) -> tuple[float, float, float, float, float]:
    """A domino rail's edge after the clock's: (clock ramp, clock rise, rail ramp, rail rise,
    stop) in seconds. The clock rises first at the study edge and the rail starts from
    precharge, since an evaluating cell's latch has more than one DC solution (leak_lines) and
    a rail moving in precharge is no arc."""
    clock_ramp = SLEWS_NS[STUDY[0]] / (SLEW_HIGH - SLEW_LOW) * 1e-9
    tc = START_NS * 1e-9
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9
    t1 = tc + clock_ramp + EVALUATE_NS * 1e-9
    return clock_ramp, tc, ramp, t1, t1 + ramp + SETTLE_NS * 1e-9


def rise_lines(cell, k: int, arc: Arc, vdd: float) -> list[str]:
    """One domino rail arc over the grid: `RISE cell k i j` then delay, transition and supply
    charge of the output's rise as the rail rises in evaluation."""
    inputs, outputs = ports(cell)
    half, lo, hi = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    state = dict(arc.state)
    lines = []
    for i, slew in enumerate(SLEWS_NS):
        clock_ramp, tc, ramp, t1, stop = clock_times(slew)
        for q in inputs:
            if q == arc.pin:
                lines.append(_pulse(q, 0, vdd, ramp, t1, stop + 1e-9))
            elif q == cell.clock:
                lines.append(_pulse(q, 0, vdd, clock_ramp, tc, stop + 1e-9))
            else:
                lines.append(_pulse(q, vdd * state[q], vdd * state[q], ramp, t1, stop + 1e-9))
        for j, load in enumerate(LOADS_PF):
            lines += [f"alter c{o} {_num(load * 1e-12 if o == arc.out else 0)}" for o in outputs]
            lines += [f"tran {STEP_PS}e-12 {_num(stop)} 0 {STEP_PS}e-12",
                      f"meas tran d trig v({arc.pin}) val={_num(half)} rise=1 "
                      f"targ v({arc.out}) val={_num(half)} rise=1",
                      f"meas tran s trig v({arc.out}) val={_num(lo)} rise=1 "
                      f"targ v({arc.out}) val={_num(hi)} rise=1",
                      f"meas tran q integ i(vvdd) from={_num(t1)} to={_num(stop)}",
                      f"echo RISE {cell.name} {k} {i} {j} $&d $&s $&q", "destroy all"]
    return lines


def rail_cap_lines(cell, k: int, pin: str, side: dict, vdd: float) -> list[str]:
    """`CAP cell k` of a domino rail: its charge as it rises in evaluation, then as it falls
    once the clock has fallen (precharge), every output loaded alike."""
    inputs, outputs = ports(cell)
    clock_ramp, tc, ramp, t1, t2 = clock_times(SLEWS_NS[STUDY[0]])
    t3 = t2 + clock_ramp + EVALUATE_NS * 1e-9
    stop = t3 + ramp + SETTLE_NS * 1e-9
    lines = []
    for q in inputs:
        if q == pin:
            lines.append(_pulse(q, 0, vdd, ramp, t1, t3))
        elif q == cell.clock:
            lines.append(_pulse(q, 0, vdd, clock_ramp, tc, t2))
        else:
            lines.append(_pulse(q, vdd * side[q], vdd * side[q], ramp, t1, t3))
    lines += [f"alter c{o} {_num(LOADS_PF[STUDY[1]] * 1e-12)}" for o in outputs]
    return lines + [f"tran {STEP_PS}e-12 {_num(stop)} 0 {STEP_PS}e-12",
                    f"meas tran ca integ i(v{pin}) from={_num(t1)} to={_num(t2)}",
                    f"meas tran cb integ i(v{pin}) from={_num(t3)} to={_num(stop)}",
                    f"echo CAP {cell.name} {k} $&ca $&cb", "destroy all"]


def cap_lines(cell, k: int, pin: str, side: dict, vdd: float) -> list[str]:
    """`CAP cell k` and the charge the input takes over its rise and over its fall, at the
    study point, every output loaded alike."""
    if domino(cell) and pin != cell.clock:
        return rail_cap_lines(cell, k, pin, side, vdd)
    inputs, outputs = ports(cell)
    ramp, t1, t2, stop = times(SLEWS_NS[STUDY[0]])
    lines = [_pulse(q, 0, vdd, ramp, t1, t2) if q == pin else
             _pulse(q, vdd * side[q], vdd * side[q], ramp, t1, t2) for q in inputs]
    lines += [f"alter c{o} {_num(LOADS_PF[STUDY[1]] * 1e-12)}" for o in outputs]
    lines += [f"tran {STEP_PS}e-12 {_num(stop)} 0 {STEP_PS}e-12",
              f"meas tran ca integ i(v{pin}) from={_num(t1)} to={_num(t2)}",
              f"meas tran cb integ i(v{pin}) from={_num(t2)} to={_num(stop)}",
              f"echo CAP {cell.name} {k} $&ca $&cb", "destroy all"]
    return lines


def leak_lines(cell, k: int, state: dict, vdd: float) -> list[str]:
    """`LEAK cell k` and the power every source gives at the operating point. A domino cell in
    evaluation has a latch with more than one DC solution (its sides meet through the
    always-on chain), and the operating point may take the wrong one or the metastable one:
    it evaluates from precharge instead, in the arcs' time step, and its power is the mean over
    a window once settled. On both SABL slices at tt that mean equals, to five digits, the one
    from 20 to 40 ns and the operating point where it took the right state (scratch run of
    2026-12-22); read at 6 ns, before settling, it was off by up to 0.3 nW."""
    terms = [f"{_num(vdd)}*vvdd#branch"] + [f"{_num(vdd)}*v{q}#branch"
                                            for q, v in state.items() if v]
    if domino(cell) and state.get(cell.clock):
        clock_ramp, tc, _, _, _ = clock_times(SLEWS_NS[STUDY[0]])
        frm, to = LEAK_WINDOW_NS
        lines = [_pulse(q, 0, vdd, clock_ramp, tc, 2 * to * 1e-9) if q == cell.clock else
                 _pulse(q, vdd * v, vdd * v, 1e-11, 1e-10, 2 * to * 1e-9) for q, v in state.items()]
        return lines + [f"tran {STEP_PS}e-12 {_num(to * 1e-9)} 0 {STEP_PS}e-12",
                        f"let pw = -({' + '.join(terms)})",
                        f"meas tran pl avg pw from={_num(frm * 1e-9)} to={_num(to * 1e-9)}",
                        f"echo LEAK {cell.name} {k} $&pl", "destroy all"]
    lines = [_pulse(q, vdd * v, vdd * v, 1e-11, 1e-10, 1e-9) for q, v in state.items()]
    return lines + ["op", f"let pw = -({' + '.join(terms)})",
                    f"echo LEAK {cell.name} {k} $&pw", "destroy all"]


def constraint_lines(cell, k: int, c: Constraint, vdd: float) -> list[str]:
    """`CON cell k n` and the wrong rails' peak, for each S of the sweep."""
    _, outputs = ports(cell)
    ramp = SLEWS_NS[STUDY[0]] / (SLEW_HIGH - SLEW_LOW) * 1e-9
    tc, stop = CLOCK_AT_NS * 1e-9, CONSTRAINT_STOP_NS * 1e-9
    lines = [f"alter c{o} {_num(LOADS_PF[STUDY[1]] * 1e-12)}" for o in outputs]
    old, new = (0, vdd) if c.rise else (vdd, 0)
    clock = (0, vdd) if c.kind == "setup_rising" else (vdd, 0)
    for n, s_ns in enumerate(CONSTRAINT_NS):
        td = tc - s_ns * 1e-9 if c.kind == "setup_rising" else tc + s_ns * 1e-9
        lines += [_pulse(c.clock, *clock, ramp, tc, stop + 1e-9),
                  _pulse(c.pin, old, new, ramp, td, stop + 1e-9),
                  f"tran {STEP_PS}e-12 {_num(stop)} 0 {STEP_PS}e-12"]
        lines += [f"meas tran p{m} max v({o}) from=0 to={_num(stop)}" for m, o in enumerate(c.wrong)]
        lines += [f"echo CON {cell.name} {k} {n} "
                  + " ".join(f"$&p{m}" for m in range(len(c.wrong))), "destroy all"]
    return lines


def session(cells: list, vdd: float) -> str:
    lines = ["* characterisation session: generated by epsilon_rail.characterisation.characterise",
             ".control", "set num_threads=1"]
    for cell in cells:
        lines.append(f"source {cell.name}.cir")
        for k, arc in enumerate(arcs(cell)):
            lines += (rise_lines if arc.rise_only else arc_lines)(cell, k, arc, vdd)
        for k, st in enumerate(leak_states(cell)):
            lines += leak_lines(cell, k, st, vdd)
        for k, (pin, side) in enumerate(cap_cases(cell)):
            lines += cap_lines(cell, k, pin, side, vdd)
        for k, c in enumerate(constraints(cell)):
            lines += constraint_lines(cell, k, c, vdd)
        lines.append("remcirc")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE SESSION

def _value(word: str, what: str) -> float:
    try:
        x = float(word)
    except ValueError:
        raise CharError(f"{what}: {word!r} is no number (a measure that failed)") from None
    if not math.isfinite(x):
        raise CharError(f"{what}: {word}")
    return x


def parse(log: str, cells: list, corner: dict, hashes: dict) -> dict:
    """The session's log as measures: per cell its arcs' tables (ns, pJ, pF) and leakage
    states (nW). A missing point, a failed measure or a stray field fails."""
    vdd = corner["vdd"]
    got_arc, got_leak, got_con, got_cap = {}, {}, {}, {}
    for n, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("ARC", "RISE", "LEAK", "CON", "CAP"):
            continue
        if words[0] == "CAP":
            if len(words) != 5:
                raise CharError(f"session log line {n}: {len(words) - 3} of 2 charges: {line}")
            got_cap[words[1], int(words[2])] = [_value(w, f"session log line {n}") for w in words[3:]]
            continue
        if words[0] == "CON":
            if len(words) < 5:
                raise CharError(f"session log line {n}: no peak: {line}")
            got_con[words[1], int(words[2]), int(words[3])] = [
                _value(w, f"session log line {n}") for w in words[4:]]
            continue
        if words[0] in ("ARC", "RISE"):
            want = 6 if words[0] == "ARC" else 3
            if len(words) != 5 + want:
                raise CharError(f"session log line {n}: {len(words) - 5} of {want} measures: "
                                f"{line}")
            key = (words[0], words[1], int(words[2]), int(words[3]), int(words[4]))
            got_arc[key] = [_value(w, f"session log line {n}") for w in words[5:]]
        else:
            if len(words) != 4:
                raise CharError(f"session log line {n}: no leakage figure: {line}")
            got_leak[words[1], int(words[2])] = _value(words[3], f"session log line {n}")
    out = {"corner": corner, "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF, "cells": {}}
    for cell in cells:
        inputs, outputs = ports(cell)
        leak = []
        for k, st in enumerate(leak_states(cell)):
            if (cell.name, k) not in got_leak:
                raise CharError(f"{cell.name}: no leakage for state {st}")
            leak.append({"state": st, "power_nw": got_leak[cell.name, k] * 1e9})
        leak_of = {tuple(sorted(r["state"].items())): r["power_nw"] for r in leak}
        recs = []
        for k, arc in enumerate(arcs(cell)):
            edges = ("rise",) if arc.rise_only else ("rise", "fall")
            tab = {f"{kind}_{e}" if kind == "cell" else f"{e}_{kind}":
                   [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                   for e in edges for kind in ("cell", "transition", "power")}
            before = dict(arc.state) | {arc.pin: 0}
            after = dict(arc.state) | {arc.pin: 1}
            p_lo = leak_of[tuple(sorted(before.items()))] * 1e-9 if not arc.rise_only else 0.0
            p_hi = leak_of[tuple(sorted(after.items()))] * 1e-9
            for i, slew in enumerate(SLEWS_NS):
                ramp, t1, t2, stop = times(slew)
                for j, load in enumerate(LOADS_PF):
                    key = ("RISE" if arc.rise_only else "ARC", cell.name, k, i, j)
                    if key not in got_arc:
                        raise CharError(f"{cell.name}: arc {arc.pin} -> {arc.out} "
                                        f"({arc.when() or 'no side input'}): no point "
                                        f"{slew} ns, {load} pF")
                    cv2 = load * 1e-12 * vdd * vdd
                    if arc.rise_only:
                        d, sl, q = got_arc[key]
                        _, _, _, t1, stop = clock_times(slew)
                        e = -vdd * q - p_hi * (stop - t1) - cv2
                        tab["cell_rise"][i][j] = d * 1e9
                        tab["rise_transition"][i][j] = sl * 1e9
                        tab["rise_power"][i][j] = e * 1e12
                        continue
                    da, sa, qa, db, sb, qb = got_arc[key]
                    # energy from the supply in each half, less leakage and the load's charge
                    ea = -vdd * qa - p_hi * (t2 - t1)
                    eb = -vdd * qb - p_lo * (stop - t2)
                    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
                    for edge, d, s, e in ((first, da, sa, ea), (second, db, sb, eb)):
                        tab[f"cell_{edge}"][i][j] = d * 1e9
                        tab[f"{edge}_transition"][i][j] = s * 1e9
                        tab[f"{edge}_power"][i][j] = (e - (cv2 if edge == "rise" else 0)) * 1e12
            recs.append({**arc.record(), "tables": tab})
        caps = {p: {"rise": [], "fall": []} for p in inputs}
        for k, (pin, side) in enumerate(cap_cases(cell)):
            if (cell.name, k) not in got_cap:
                raise CharError(f"{cell.name}: no charge of {pin} at {side}")
            ca, cb = got_cap[cell.name, k]
            caps[pin]["rise"].append(-ca / vdd * 1e12)
            caps[pin]["fall"].append(cb / vdd * 1e12)
        cons = []
        for k, c in enumerate(constraints(cell)):
            sweep = []
            for n, s_ns in enumerate(CONSTRAINT_NS):
                peaks = got_con.get((cell.name, k, n))
                if peaks is None or len(peaks) != len(c.wrong):
                    raise CharError(f"{cell.name}: {c.kind} of {c.pin} ({'rise' if c.rise else 'fall'}): "
                                    f"no peak at {s_ns} ns")
                sweep.append((s_ns, max(peaks)))
            cons.append({**c.record(), "value_ns": least_time(sweep, GLITCH * vdd,
                                                              f"{cell.name} {c.kind} {c.pin}"),
                         "sweep": sweep})
        out["cells"][cell.name] = {"inputs": inputs, "outputs": outputs, "arcs": recs,
                                   "pin_cap_pf": caps, "leakage": leak, "constraints": cons,
                                   "netlist_sha256": hashes[cell.name]}
        if domino(cell):
            out["cells"][cell.name]["domino"] = {"clock": cell.clock}
    return out


def least_time(sweep: list, limit: float, what: str) -> float:
    """The S (ns) from which on every longer S of the sweep keeps the peak at or under the
    limit: where the peak crosses it, interpolated between the two points around it. A sweep
    whose longest S is past the limit, or whose shortest is not, fails (it does not hold the
    crossing)."""
    sweep = sorted(sweep)
    if sweep[-1][1] > limit:
        raise CharError(f"{what}: the peak is {sweep[-1][1]:.3f} V at the sweep's longest "
                        f"{sweep[-1][0]} ns, past {limit:.3f} V")
    for (s0, p0), (s1, p1) in zip(reversed(sweep[:-1]), reversed(sweep[1:])):
        if p0 > limit:
            return round(s0 + (s1 - s0) * (p0 - limit) / (p0 - p1), 4)
    raise CharError(f"{what}: the peak stays under {limit:.3f} V down to the sweep's shortest "
                    f"{sweep[0][0]} ns")


# RUN

def left_out(root: Path = ROOT) -> dict[str, str]:
    """Library cells with no characterisation, each with the reason."""
    R = rules_mod.load()
    out = {c: why for c, why in NOT_CELLS.items() if c in sim.library(root)}
    for c in sim.library(root):
        if c not in out and topology.load(root / "cells" / f"{c}.toml", R).style == "filler":
            out[c] = "a filler slice, with no logic: liberty.py writes its group (area, no pins)"
    return out


def described(root: Path = ROOT) -> list[str]:
    """Library cells that the Liberty, the pictures and the datasheets describe: all but the
    arrays."""
    return [c for c in sim.library(root) if c not in NOT_CELLS]


def library_cells(root: Path = ROOT) -> list[str]:
    skip = left_out(root)
    return [c for c in sim.library(root) if c not in skip]


def write(names: list[str], R, root: Path = ROOT, pdk_root: str | None = None) -> dict:
    """build/lib/CORNER/ of each corner: a circuit and a session a cell (NAME.cir, NAME.sp).
    Returns corner -> (folder, corner)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set: the kit's models are the machine's")
    cells = [topology.load(root / "cells" / f"{n}.toml", R) for n in names]
    nets = {n: (root / sim.EXTRACTED / f"{n}.spice").resolve() for n in names}
    missing = [n for n, p in nets.items() if not p.exists()]
    if missing:
        raise CharError(f"no extracted netlist of {' '.join(missing)}: run `signoff extract`")
    hashes = {n: sha256(p) for n, p in nets.items()}
    out = {}
    for corner in sim.corners(root):
        folder = root / LIB / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        for c in cells:
            (folder / f"{c.name}.cir").write_text(circuit(c, corner, nets[c.name], pdk_root))
            (folder / f"{c.name}.sp").write_text(session([c], corner["vdd"]))
        (folder / "cells.json").write_text(json.dumps({"cells": names, "hashes": hashes}) + "\n")
        sim.spiceinit(folder, pdk_root)
        out[corner["name"]] = (folder, corner)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.characterisation.characterise",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="sessions side by side, each on one thread (default: every core)")
    args = ap.parse_args(argv)
    R = rules_mod.load()
    names = args.cells or library_cells()
    for name, why in ([] if args.cells else sorted(left_out().items())):
        print(f"characterise: {name} left out: {why}")
    stamp = {"run": datetime.datetime.now(datetime.timezone.utc).strftime("lib-%Y%m%dT%H%M%SZ"),
             "commit": sim.commit()}
    try:
        sim.extract(names)
        folders = write(names, R)
        cells = [topology.load(ROOT / "cells" / f"{n}.toml", R) for n in names]
        # the longest sessions first, so that the last to start are short
        work = sorted(((folders[c][0], n, c) for c in folders for n in names),
                      key=lambda job: -len(session([cells[names.index(job[1])]], 1.8)))
        codes = sim.run_sessions(work, "characterise", args.jobs)
        failed = [f"{n} at {c} (build/lib/{c}/{n}.log)" for (n, c), code in codes.items() if code]
        if failed:
            raise CharError(f"ngspice failed: {', '.join(failed)}")
        for name, (folder, corner) in folders.items():
            hashes = json.loads((folder / "cells.json").read_text())["hashes"]
            log = "".join((folder / f"{n}.log").read_text() for n in names)
            measures = {**stamp, **parse(log, cells, corner, hashes)}
            (folder / "measures.json").write_text(json.dumps(measures, indent=1) + "\n")
            print(f"characterise: {stamp['run']} of {stamp['commit']} at {name}: "
                  f"{sum(len(c['arcs']) for c in measures['cells'].values())} arcs, "
                  f"{len(names)} cells, build/lib/{name}/measures.json")
    except (CharError, sim.SimError, topology.TopologyError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

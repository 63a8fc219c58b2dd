"""Write the invariant bench of a dual-rail slice (R7; architecture, sections 3 and 8), and the
study bench of a cell in context (section 8).

    python -m epsilon_rail.characterisation.bench cells/er_s2d_x1.toml --out benches
    python -m epsilon_rail.characterisation.bench cells/er_xornor_wddl_x1.toml --out benches --study

writes benches/invariants_NAME.sp (a plain ngspice deck for signoff: it instantiates the cell
by name and feeds it from {vdd}) and benches/invariants_NAME.json (the schedule the post script
benches/invariants.py judges the waveforms by). Every input vector runs through precharge and
evaluation cycles of TCLK = 4 ns (precharge half: CLK = 0, dual-rail inputs 0/0; evaluation
half: CLK = 1, the vector on the rails); a single-rail input (the converter's D) changes at the
start of precharge. Edges are the study edge: a 0.083 ns ramp from 0 to VDD. Each output rail
carries 5 fF, the study point's load. The vectors run in a de Bruijn order, so every ordered
pair of vectors follows once.

A SABL slice evaluates like domino logic (architecture section 6, review finding T1): its input
rails may rise after CLK, and it still gives F. Its bench runs every vector once more after the
de Bruijn cycles, with the input rails rising LATE_NS after CLK; those cycles are judged alike.
With --skew, a SABL slice's input-timing bench (benches/skew_NAME.sp and .json): the cell alone,
each input pair in turn arriving 0.3, 0.5 and 0.7 ns after the other two, judged by
benches/decisions.py.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import function as fn
from .. import rules as rules_mod
from .. import topology

LOAD_FF = 5
LATE_NS = 0.3          # input rails this long after CLK rises (architecture section 6, T1)
DOMINO = ("sabl", "sablfc")


def de_bruijn(n_bits: int) -> list[int]:
    """Every ordered pair of the 2**n_bits vectors once, as a sequence whose first vector is
    a warm-up: an Euler circuit of the complete digraph with loops (Hierholzer)."""
    k = 2 ** n_bits
    unused = {a: list(range(k)) for a in range(k)}
    stack, circuit = [0], []
    while stack:
        a = stack[-1]
        if unused[a]:
            stack.append(unused[a].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    assert len(circuit) == k * k + 1
    return circuit


def schedule(cell, R) -> dict:
    if not cell.rails.get(cell.outputs[0]):
        raise ValueError(f"{cell.name}: no output rails: the invariant bench is for dual-rail cells")
    half = R.get("clock.precharge_ns")
    assert half == R.get("clock.evaluate_ns")
    inputs = cell.inputs
    seq = de_bruijn(len(inputs))
    tree = {o: fn.parse(e) for o, e in cell.function.items()}
    cycles = []
    for k, v in enumerate(seq):
        vec = {p: (v >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}
        t0 = k * 2 * half
        expect = {}
        for o, (t, f) in ((o, cell.rails[o]) for o in cell.outputs):
            val = fn.evaluate(tree[o], vec)
            expect[t], expect[f] = val, 1 - val
        cycles.append({"vector": vec, "t_precharge_end_ns": t0 + half,
                       "t_evaluate_end_ns": t0 + 2 * half, "expect": expect,
                       "judged": k > 0, "late_ns": 0.0})   # cycle 0 is the warm-up
    if cell.style in DOMINO:
        for v in range(2 ** len(inputs)):
            late = dict(cycles[seq.index(v)], judged=True, late_ns=LATE_NS)
            k = len(cycles)
            late.update(t_precharge_end_ns=k * 2 * half + half, t_evaluate_end_ns=(k + 1) * 2 * half)
            cycles.append(late)
    return {"cell": cell.name, "tclk_ns": 2 * half,
            "pairs": [cell.rails[o] for o in cell.outputs], "cycles": cycles}


def _pwl(points, ramp):
    """PWL text of a 0/1 waveform given as [(time_ns, level)], edges of `ramp` ns."""
    out, last = ["0 0"], 0
    for t, level in points:
        if level != last:
            a, b = ("0", "{vdd}") if level else ("{vdd}", "0")
            out.append(f"{t:.4f}n {a} {t + ramp:.4f}n {b}")
            last = level
    return "PWL(" + " ".join(out) + ")"


def deck(cell, R, sch) -> str:
    half = R.get("clock.precharge_ns")
    ramp = R.get("study.ramp_ns")
    waves = {}                                 # net -> [(t, level)]
    for k, c in enumerate(sch["cycles"]):
        t0 = k * 2 * half
        if cell.clock:
            waves.setdefault(cell.clock, []).extend([(t0, 0), (t0 + half, 1)])
        for p, v in c["vector"].items():
            if p in cell.rails:                # dual rail: 0/0 in precharge, the value in evaluation
                t, f = cell.rails[p]
                te = t0 + half + c["late_ns"]
                waves.setdefault(t, []).extend([(t0, 0), (te, v)])
                waves.setdefault(f, []).extend([(t0, 0), (te, 1 - v)])
            else:                              # single rail: set at the start of precharge
                waves.setdefault(p, []).append((t0 + 0.1, v))
    end = len(sch["cycles"]) * 2 * half
    rails = [r for pair in sch["pairs"] for r in pair]
    lines = [f"* invariants of {cell.name}: generated by epsilon_rail.characterisation.bench from "
             f"cells/{cell.name}.toml; do not edit",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for net in sorted(waves):
        lines.append(f"V{net} {net} 0 {_pwl(sorted(waves[net]), ramp)}")
    ports = " ".join(cell.ports)
    lines.append(f"X1 {ports} {cell.name}")
    lines += [f"Cl{r} {r} 0 {LOAD_FF}f" for r in rails]
    lines += [f".tran 5p {end:.3f}n", ".control", "set num_threads=1", "run",
              "wrdata invariants.txt " + " ".join(f"v({r})" for r in rails), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -- the study (architecture sections 3 and 8) ----------------------------------------------------
# Supplies: the cell's own (Vcell), the drivers of each input pin or rail pair (VdrvA, VdrvB,
# VdrvD: two er_inv_x1 in series on every rail of it), the clock buffer's (Vbuf: er_pcbuf_x4 on
# a clocked cell's CLK) and the converters' (Vconv, left out of every figure: second review,
# case 1). Each input's drivers have a supply of their own, so that sigma(E) splits by supply
# (architecture section 8).
SUPPLIES = {"cell": "Vcell", "clock": "Vbuf", "converters": "Vconv"}


def supply(current: str) -> str:
    """The voltage source of a schedule's current: cell, clock or drivers_PIN."""
    if current.startswith("drivers_"):
        return f"Vdrv{current.removeprefix('drivers_')}"
    return SUPPLIES[current]


DRIVER, CONVERTER, CLOCK_BUFFER = "er_inv_x1", "er_s2d_x1", "er_pcbuf_x4"


def study_schedule(cell, R) -> dict:
    """The study's cycles (the de Bruijn order of the invariant bench, every ordered pair of
    vectors once after a warm-up), the columns of its waveform file, and what the measures
    need: the cell's input pins and output rails, the supplies."""
    half = R.get("clock.precharge_ns")
    seq = de_bruijn(len(cell.inputs))
    tree = {o: fn.parse(e) for o, e in cell.function.items()}
    cycles = []
    for k, v in enumerate(seq):
        vec = {p: (v >> (len(cell.inputs) - 1 - i)) & 1 for i, p in enumerate(cell.inputs)}
        expect = {}
        for o in cell.outputs:
            val = fn.evaluate(tree[o], vec)
            rails = cell.rails.get(o, [o])
            expect.update(zip(rails, (val, 1 - val)))
        cycles.append({"vector": vec, "t_start_ns": k * 2 * half,
                       "t_precharge_end_ns": k * 2 * half + half,
                       "t_evaluate_end_ns": (k + 1) * 2 * half, "expect": expect,
                       "judged": k > 0})
    pins = [r for p in cell.inputs for r in cell.rails.get(p, [p])]
    if cell.clock:
        pins.append(cell.clock)
    outs = [r for o in cell.outputs for r in cell.rails.get(o, [o])]
    currents = ["cell"] + [f"drivers_{p}" for p in cell.inputs] + ["clock"]
    sch = {"cell": cell.name, "tclk_ns": 2 * half, "half_ns": half, "load_fF": LOAD_FF,
           "dual": bool(cell.rails.get(cell.outputs[0])), "clocked": bool(cell.clock),
           "pairs": [cell.rails[o] for o in cell.outputs if o in cell.rails],
           "inputs": pins, "outputs": outs, "currents": currents,
           "columns": [f"i_{c}" for c in currents] + pins + outs, "cycles": cycles}
    if cell.style == "sablfc":           # the study's flag reads the DPDN nodes (section 8)
        sch["dpdn"] = [f"x1.{n}" for n in cell.dpdn_nodes]
        sch["columns"] += sch["dpdn"]
    return sch


def _inst(name, cell, conn) -> str:
    return f"X{name} {' '.join(conn[p] for p in cell.ports)} {cell.name}"


def study_netlist(cell, R, sch, drivers: dict) -> list[str]:
    """The study circuit of a cell in context, as netlist lines (no models, no subcircuits):
    every input rail through two er_inv_x1 in series on Vdrv (a dual-rail pair from an
    er_s2d_x1 on Vconv, fed D at the start of precharge); a static input set at the start of
    evaluation; CLK of a clocked cell through er_pcbuf_x4 on Vbuf; 5 fF on each output rail.
    drivers: {name: Cell} of er_inv_x1, er_s2d_x1 and er_pcbuf_x4."""
    half, ramp = R.get("clock.precharge_ns"), R.get("study.ramp_ns")
    inv, conv, buf = drivers[DRIVER], drivers[CONVERTER], drivers[CLOCK_BUFFER]
    lines = [f"{v} {v.upper()} 0 {{vdd}}" for v in [supply(c) for c in sch["currents"]]
             + [SUPPLIES["converters"]]] + ["Vss VSS 0 0"]
    waves = {}
    clock = [(c["t_start_ns"], 0) for c in sch["cycles"]] + \
            [(c["t_start_ns"] + half, 1) for c in sch["cycles"]]
    lines.append(f"Vclk clk_src 0 {_pwl(sorted(clock), ramp)}")
    for p in cell.inputs:
        for c in sch["cycles"]:
            t = c["t_start_ns"] + (0.1 if p in cell.rails or cell.clock else half)
            waves.setdefault(p, []).append((t, c["vector"][p]))
        lines.append(f"V{p}src {p}_src 0 {_pwl(sorted(waves[p]), ramp)}")
        if p in cell.rails:                  # a converter, then two inverters on each rail
            t, f = cell.rails[p]
            lines.append(_inst(f"c{p}", conv, {"D": f"{p}_src", "CLK": "clk_src", "Y": f"{t}_c",
                                              "Y_N": f"{f}_c", "VDD": "VCONV", "VSS": "VSS"}))
            heads = [(t, f"{t}_c"), (f, f"{f}_c")]
        else:
            heads = [(p, f"{p}_src")]
        rail = supply(f"drivers_{p}").upper()
        for pin, head in heads:
            lines.append(_inst(f"d{pin}a", inv, {"A": head, "Y": f"{pin}_m", "VDD": rail,
                                                  "VSS": "VSS"}))
            lines.append(_inst(f"d{pin}b", inv, {"A": f"{pin}_m", "Y": pin, "VDD": rail,
                                                  "VSS": "VSS"}))
    if cell.clock:
        lines.append(_inst("buf", buf, {"A": "clk_src", "Y": cell.clock, "VDD": "VBUF",
                                         "VSS": "VSS"}))
    conn = {p: p for p in cell.ports}
    conn["VDD"] = "VCELL"
    lines.append(_inst("1", cell, conn))
    lines += [f"Cl{r} {r} 0 {LOAD_FF}f" for r in sch["outputs"]]
    end = len(sch["cycles"]) * 2 * half
    lines.append(f".tran 5p {end:.3f}n 0 5p")
    return lines


def study_vectors(sch) -> str:
    """The wrdata vectors, in the order of the schedule's columns."""
    return " ".join([f"i({supply(c)})" for c in sch["currents"]]
                    + [f"v({n})" for n in sch["inputs"] + sch["outputs"] + sch.get("dpdn", [])])


def study_deck(cell, R, sch, drivers) -> str:
    """The study bench of a cell for signoff (a plain deck: it instantiates the cells by name
    and feeds them from {vdd}; signoff supplies models and netlists)."""
    lines = [f"* study of {cell.name}: generated by epsilon_rail.characterisation.bench from "
             f"cells/{cell.name}.toml; do not edit"] + study_netlist(cell, R, sch, drivers)
    lines += [".control", "set num_threads=1", "run", f"wrdata study.txt {study_vectors(sch)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -- the fcsabl bench (architecture section 8, DR4) ------------------------------------------------
# er_xornor_sabl_x1 and er_xornor_sablfc_x1, each in the study's context of its own (supplies,
# converters, drivers, clock buffer, loads), on one deck with the same stimuli. Every element and
# node of a context carries its tag, so that the two circuits share nothing but ground.
FCSABL = {"plain": "er_xornor_sabl_x1", "fc": "er_xornor_sablfc_x1"}


def tagged(lines: list[str], tag: str) -> list[str]:
    """Netlist lines (V, C, R and X elements) with each element and node named apart by _tag;
    ground (0) is kept. A line of another kind is a ValueError."""
    out = []
    for ln in lines:
        words = ln.split()
        kind = words[0][0].upper()
        if kind in "VCR":
            nodes, rest = words[1:3], words[3:]
        elif kind == "X":
            nodes, rest = words[1:-1], words[-1:]
        else:
            raise ValueError(f"tagged: {ln[:40]!r} is not a V, C, R or X element")
        out.append(" ".join([f"{words[0]}_{tag}"] + [n if n == "0" else f"{n}_{tag}" for n in nodes]
                            + rest))
    return out


def fcsabl_schedule(cells: dict, R) -> dict:
    """The study's cycles, and the deck's columns: each context's currents (the cell, each
    input's drivers, the clock buffer), input pins and output rails, tagged, then the fully
    connected cell's DPDN nodes (v(x1_fc.NODE))."""
    plain, fc = cells["plain"], cells["fc"]
    sch = study_schedule(plain, R)
    if study_schedule(fc, R)["cycles"] != sch["cycles"] or plain.ports != fc.ports:
        raise ValueError(f"{plain.name} and {fc.name} differ in ports or cycles: one deck "
                         "can't drive both alike")
    columns = [f"{c}_{t}" for t in FCSABL for c in sch["columns"]]
    dpdn = [f"x1_fc.{n}" for n in fc.dpdn_nodes]
    return {"cells": {t: c.name for t, c in cells.items()}, "tclk_ns": sch["tclk_ns"],
            "half_ns": sch["half_ns"], "load_fF": LOAD_FF, "tags": list(FCSABL),
            "currents": sch["currents"], "inputs": sch["inputs"], "outputs": sch["outputs"],
            "pairs": sch["pairs"], "dpdn": dpdn, "columns": columns + dpdn, "cycles": sch["cycles"]}


def fcsabl_deck(cells: dict, R, sch, drivers) -> str:
    """The fcsabl bench for signoff: both contexts, tagged, one transient, one wrdata."""
    lines = ["* fcsabl: er_xornor_sabl_x1 and er_xornor_sablfc_x1 in the study's context; "
             "generated by epsilon_rail.characterisation.bench; do not edit"]
    for tag, cell in cells.items():
        body = study_netlist(cell, R, study_schedule(cell, R), drivers)
        lines += tagged([ln for ln in body if not ln.startswith(".tran")], tag)
    tran = [ln for ln in body if ln.startswith(".tran")]      # the same for both: one cycle list
    vectors = []
    for t in cells:
        vectors += [f"i({supply(c)}_{t})" for c in sch["currents"]]
        vectors += [f"v({n}_{t})" for n in sch["inputs"] + sch["outputs"]]
    vectors += [f"v({n})" for n in sch["dpdn"]]
    lines += tran + [".control", "set num_threads=1", "run", f"wrdata fcsabl.txt {' '.join(vectors)}",
                     ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -- input timing of a domino cell (architecture section 6, T1) --------------------------------------
# The cell alone on nominal devices: CLK through er_pcbuf_x4 from the source clock, each input
# rail from its own source through SOURCE_OHMS with the study edge, 5 fF on each output rail. One
# copy of that circuit for each input pair and lateness, tagged as PAIR and the lateness in ps
# (A300): that pair's rails switch LATE_PAIR_NS after the others', which switch ON_TIME_NS
# after the source clock's edge (about 0.08 ns after the cell's CLK at tt), falling in
# precharge and rising in evaluation. The copies run side by side over the study's 65 cycles:
# one transient of 585 cycles stopped ngspice with "timestep too small" near 1990 ns
# (er_xornor_sablfc_x1 at tt, a scratch run of 2026-12-23), where 65 cycles run clean.
ON_TIME_NS = 0.2
LATE_PAIR_NS = (0.3, 0.5, 0.7)
SOURCE_OHMS = 1000


def skew_schedule(cell, R) -> dict:
    """The input-timing bench's cycles (the study's), its copies (tags, each with its late pair
    and lateness) and the columns of its waveform file: each copy's CLK, input rails and output
    rails, tagged."""
    if cell.style not in DOMINO:
        raise ValueError(f"{cell.name}: the input-timing bench is for domino cells (SABL)")
    sch = study_schedule(cell, R)
    late = {f"{p}{round(ns * 1000)}": [p, ns] for p in cell.inputs for ns in LATE_PAIR_NS}
    rails = [r for p in cell.inputs for r in cell.rails[p]]
    columns = [f"{n}_{tag}" for tag in late for n in [cell.clock] + rails + sch["outputs"]]
    return {"cell": cell.name, "tclk_ns": sch["tclk_ns"], "half_ns": sch["half_ns"],
            "load_fF": LOAD_FF, "on_time_ns": ON_TIME_NS, "source_ohms": SOURCE_OHMS,
            "pairs": sch["pairs"], "clock": cell.clock, "inputs": rails,
            "outputs": sch["outputs"], "tags": list(late), "late": late, "columns": columns,
            "cycles": sch["cycles"]}


def skew_netlist(cell, R, sch, buffer) -> list[str]:
    """The input-timing circuit as netlist lines (no models, no subcircuits): the supplies and
    the source clock, then each copy, tagged; buffer is the Cell of er_pcbuf_x4."""
    half, ramp = R.get("clock.precharge_ns"), R.get("study.ramp_ns")
    clock = sorted([(c["t_start_ns"], 0) for c in sch["cycles"]]
                   + [(c["t_start_ns"] + half, 1) for c in sch["cycles"]])
    lines = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vclk clk_src 0 {_pwl(clock, ramp)}"]
    for tag, (late, late_ns) in sch["late"].items():
        copy = [_inst("buf", buffer, {"A": "clk_src", "Y": cell.clock, "VDD": "VDD", "VSS": "VSS"})]
        for p in cell.inputs:
            d = sch["on_time_ns"] + (late_ns if p == late else 0.0)
            for rail, level in zip(cell.rails[p], (lambda v: v, lambda v: 1 - v)):
                wave = []
                for c in sch["cycles"]:
                    wave += [(c["t_start_ns"] + d, 0), (c["t_start_ns"] + half + d,
                                                         level(c["vector"][p]))]
                copy += [f"V{rail} {rail}_src 0 {_pwl(sorted(wave), ramp)}",
                         f"R{rail} {rail}_src {rail} {sch['source_ohms']}"]
        copy.append(_inst("1", cell, {p: p for p in cell.ports}))
        copy += [f"Cl{r} {r} 0 {LOAD_FF}f" for r in sch["outputs"]]
        keep = {"clk_src", "VDD", "VSS"}
        lines += [_untag(ln, tag, keep) for ln in tagged(copy, tag)]
    end = len(sch["cycles"]) * 2 * half
    lines.append(f".tran 5p {end:.3f}n")
    return lines


def _untag(line: str, tag: str, keep: set) -> str:
    """A tagged line with the nets of keep given back their own names."""
    return " ".join(w[:-len(tag) - 1] if w.endswith(f"_{tag}") and w[:-len(tag) - 1] in keep
                    else w for w in line.split())


def skew_vectors(sch) -> str:
    return " ".join(f"v({n})" for n in sch["columns"])


def skew_deck(cell, R, sch, buffer) -> str:
    """The input-timing bench of a domino cell for signoff (a plain deck, as the study's)."""
    lines = [f"* input timing of {cell.name}: generated by epsilon_rail.characterisation.bench "
             f"from cells/{cell.name}.toml; do not edit"] + skew_netlist(cell, R, sch, buffer)
    lines += [".control", "set num_threads=1", "run", f"wrdata skew.txt {skew_vectors(sch)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="benches")
    ap.add_argument("--study", action="store_true", help="the study benches instead")
    ap.add_argument("--skew", action="store_true",
                    help="the input-timing benches of domino cells instead")
    ap.add_argument("--fcsabl", action="store_true",
                    help="the fcsabl bench of the two SABL cells named (plain, then fully connected)")
    a = ap.parse_args(argv)
    R = rules_mod.load()
    out = Path(a.out)
    if a.fcsabl:
        if len(a.cells) != 2:
            ap.error("--fcsabl takes the plain and the fully connected SABL cell")
        cells = dict(zip(FCSABL, (topology.load(c, R) for c in a.cells)))
        wrong = [c.name for t, c in cells.items() if c.name != FCSABL[t]]
        if wrong:
            ap.error(f"--fcsabl takes {' and '.join(FCSABL.values())}, in that order")
        root = Path(a.cells[0]).resolve().parent
        drivers = {n: topology.load(root / f"{n}.toml", R) for n in (DRIVER, CONVERTER, CLOCK_BUFFER)}
        sch = fcsabl_schedule(cells, R)
        (out / "fcsabl.sp").write_text(fcsabl_deck(cells, R, sch, drivers))
        (out / "fcsabl.json").write_text(json.dumps(sch, indent=1) + "\n")
        print(f"bench: wrote fcsabl.sp and .json ({len(sch['cycles'])} cycles)")
        return 0
    for path in a.cells:
        cell = topology.load(path, R)
        if a.skew:
            buffer = topology.load(Path(path).resolve().parent / f"{CLOCK_BUFFER}.toml", R)
            sch = skew_schedule(cell, R)
            (out / f"skew_{cell.name}.sp").write_text(skew_deck(cell, R, sch, buffer))
            kind = "skew"
        elif a.study:
            root = Path(path).resolve().parent
            drivers = {n: topology.load(root / f"{n}.toml", R)
                       for n in (DRIVER, CONVERTER, CLOCK_BUFFER)}
            sch = study_schedule(cell, R)
            (out / f"study_{cell.name}.sp").write_text(study_deck(cell, R, sch, drivers))
            kind = "study"
        else:
            sch = schedule(cell, R)
            (out / f"invariants_{cell.name}.sp").write_text(deck(cell, R, sch))
            kind = "invariants"
        (out / f"{kind}_{cell.name}.json").write_text(json.dumps(sch, indent=1) + "\n")
        print(f"bench: wrote {kind}_{cell.name}.sp and .json ({len(sch['cycles'])} cycles)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

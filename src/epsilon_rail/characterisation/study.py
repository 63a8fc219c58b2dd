"""The study (architecture section 8; R4-R7): figures from the session's waveforms, the ranking,
docs/study.md. `make study` runs the session first (epsilon_rail.characterisation.sim).

For each cell and corner, from build/sim/CORNER/NAME.txt and its schedule:
  currents   cell (its own supply), context (the cell, its input drivers and its clock buffer)
             and context without the clock buffer; the converters' supply is left out (S1)
  figures    E, E_pre, E_eval (fJ, means over the judged cycles); NED and NSD of E, E_eval and
             E_pre; rms and rms_dd (uA) (measure.py); sigma(E) in fJ of each supply (the cell,
             each input's drivers, the clock buffer) and of the context; for the cell, the
             worst delay and its arc, for a dual-rail cell the cycles that break the
             invariants (R7), and for a fully connected cell its DPDN nodes left charged
  flags      a broken invariant; a fully connected cell past a locked fcsabl row
The ranking orders the candidates of F at each corner by NSD(E) in context, then NED(E), rms,
E, worst delay and area (least first), and ranks each column alone too. The derived DPA ratio is
printed only under the line that says what it is. Outputs: build/study/study.json and
study.csv (with the run id and the commit), docs/study.md.

    python -m epsilon_rail.characterisation.study [--no-docs]
                                                   [--against build/signoff/slices/spec/values.csv]
"""

from __future__ import annotations

import argparse
import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

from .. import ROOT, rules as rules_mod
from . import liberty, measure, report, sim

OUT = "build/study"
DOC = "docs/study.md"
CANDIDATES = ["er_xornor_static_x1", "er_xornor_wddl_x1", "er_xornor_sabl_x1", "er_xornor_sablfc_x1"]
FULLY_CONNECTED = {"er_xornor_sablfc_x1": "er_xornor_sabl_x1"}   # and the plain cell it is judged against
CURRENTS = ("cell", "context", "context_noclock")    # the figures' currents, of parts()


def parts(sch: dict) -> dict[str, list[str]]:
    """Each figure current's columns: the cell's own supply; in context the cell, the drivers
    of every input (a supply each) and the clock buffer; and context without the buffer."""
    cols = [f"i_{c}" for c in sch["currents"]]
    if cols[0] != "i_cell" or cols[-1] != "i_clock":
        raise StudyError(f"the schedule's currents {sch['currents']} are not cell, drivers, clock")
    return {"cell": cols[:1], "context": cols, "context_noclock": cols[:-1]}


# The ranking's columns, in its order: (figure, current); least is best in each.
COLUMNS = [("NSD_E", "context"), ("NED_E", "context"), ("rms_uA", "context"),
           ("E_fJ", "context"), ("delay_ps", None), ("area_um2", None)]


class StudyError(RuntimeError):
    pass


def figures(sch: dict, times, cols: dict) -> dict:
    """Every figure of one cell at one corner."""
    vdd = sch["corner"]["vdd"]
    half, tclk = sch["half_ns"] * 1e-9, sch["tclk_ns"] * 1e-9
    judged = [c for c in sch["cycles"] if c["judged"]]
    starts = [c["t_start_ns"] * 1e-9 for c in judged]
    out = {"currents": {}}
    out["mean_fJ"], out["sigma_fJ"] = split(sch, times, cols, vdd, starts, half)
    for name, columns in parts(sch).items():
        cur = [-sum(vals) for vals in zip(*(cols[p] for p in columns))]
        e = measure.energies(times, cur, vdd, starts, half)
        pre, ev = [a for a, _ in e], [b for _, b in e]
        tot = [a + b for a, b in e]
        f = {"E_fJ": mean(tot) * 1e15, "E_pre_fJ": mean(pre) * 1e15, "E_eval_fJ": mean(ev) * 1e15,
             "NED_E": measure.ned(tot), "NSD_E": measure.nsd(tot),
             "NED_E_eval": measure.ned(ev), "NSD_E_eval": measure.nsd(ev),
             "NED_E_pre": measure.ned(pre), "NSD_E_pre": measure.nsd(pre),
             "rms_uA": measure.rms(times, cur, starts, tclk) * 1e6,
             "rms_dd_uA": measure.rms_dd(times, cur, starts, tclk) * 1e6}
        out["currents"][name] = f
        if name == "context":
            out["sigma_fJ"]["context"] = sigma(tot) * 1e15
    halves = []
    for c in judged:
        side = " ".join(f"{k}={v}" for k, v in c["vector"].items())
        t0 = c["t_start_ns"] * 1e-9
        halves += [(t0, t0 + half, side), (t0 + half, t0 + tclk, side)]
    d, arc = measure.worst(measure.delays(times, cols, sch["inputs"], sch["outputs"], halves, vdd))
    out["delay_ps"], out["arc"] = d * 1e12, arc
    if sch["dual"]:
        out["violations"] = len(measure.violations(sch, times, cols, vdd))
    if sch.get("dpdn"):
        out["undischarged"] = len(undischarged(sch, times, cols, vdd))
    return out


def split(sch: dict, times, cols: dict, vdd: float, starts: list[float], half: float) -> tuple:
    """({supply: mean E in fJ}, {supply: sigma(E) in fJ}) over the cycles at starts, for each of
    the schedule's currents (section 8: the cell, each input's drivers, the clock buffer)."""
    means, sigmas = {}, {}
    for part in sch["currents"]:
        e = [a + b for a, b in measure.energies(times, [-i for i in cols[f"i_{part}"]], vdd,
                                                 starts, half)]
        means[part], sigmas[part] = mean(e) * 1e15, sigma(e) * 1e15
    return means, sigmas


def undischarged(sch: dict, times, cols: dict, vdd: float) -> list[str]:
    """Each (judged cycle, DPDN node) above 10 % of VDD at the end of the evaluation."""
    left = []
    for c in (c for c in sch["cycles"] if c["judged"]):
        t = c["t_evaluate_end_ns"] * 1e-9
        for node in sch["dpdn"]:
            v = measure.at(times, cols[node], t)
            if v > measure.LOW * vdd:
                side = " ".join(f"{k}={x}" for k, x in c["vector"].items())
                left.append(f"{node} {v:.3f} V at {c['t_evaluate_end_ns']:.1f} ns ({side})")
    return left


FCSABL_ROWS = "signoff/slices.limits.toml"       # the locked rows fcsabl_nsd_ratio, fcsabl_undischarged


def fcsabl_bounds(root: Path = ROOT) -> dict[str, float]:
    """figure -> max of the locked fcsabl rows (architecture section 8): nsd_ratio, undischarged."""
    rows = tomllib.loads((root / FCSABL_ROWS).read_text()).get("spec", [])
    out = {r["figure"].split(".", 1)[1]: r["max"] for r in rows
           if r.get("figure", "").startswith("fcsabl.")}
    if set(out) != {"nsd_ratio", "undischarged"}:
        raise StudyError(f"{FCSABL_ROWS}: the fcsabl rows are {sorted(out)}, not nsd_ratio and "
                         "undischarged")
    return out


def fcsabl_flags(figures: dict, bounds: dict) -> list[str]:
    """The flags of a fully connected SABL cell (section 8): each fcsabl figure past its locked
    max. A figure the bench did not give is a StudyError, never a pass."""
    absent = sorted(set(bounds) - set(figures))
    if absent:
        raise StudyError(f"the fcsabl bench gave no {' '.join(absent)}")
    return [f"{k} {figures[k]:.6g} over its max {bounds[k]:g}" for k in sorted(bounds)
            if figures[k] > bounds[k]]


def fcsabl_figures(sch: dict, times, cols: dict) -> dict:
    """The fcsabl bench's figures (section 8): each cell's in-context NSD(E) (nsd_plain,
    nsd_fc), their ratio nsd_ratio, and undischarged, the count of (cycle, DPDN node) of the
    fully connected cell above 10 % of VDD at the end of a judged evaluation; `left` names
    them (at most ten)."""
    vdd = sch["corner"]["vdd"]
    half = sch["half_ns"] * 1e-9
    judged = [c for c in sch["cycles"] if c["judged"]]
    starts = [c["t_start_ns"] * 1e-9 for c in judged]
    out = {}
    for tag in sch["tags"]:
        cur = [-sum(vals) for vals in zip(*(cols[f"{p}_{tag}"] for p in parts(sch)["context"]))]
        out[f"nsd_{tag}"] = measure.nsd([a + b for a, b in
                                         measure.energies(times, cur, vdd, starts, half)])
    out["nsd_ratio"] = out["nsd_fc"] / out["nsd_plain"]
    left = undischarged(sch, times, cols, vdd)
    out["undischarged"] = len(left)
    out["left"] = left[:10]
    return out


def flags(cells: dict, bounds: dict, held: dict | None = None) -> list[str]:
    """The study's flags at one corner (section 8): a dual-rail cell that breaks an invariant in
    the study's context or in its input-timing run (held), and a fully connected cell past a
    locked fcsabl row against its plain cell's figures."""
    out = [f"{c}: {f['violations']} cycles break the dual-rail rules" for c, f in cells.items()
           if f.get("violations")]
    out += [f"{c}: {f['violations']} cycles of its input-timing run break the dual-rail rules"
            for c, f in (held or {}).items() if f["violations"]]
    for fc, plain in FULLY_CONNECTED.items():
        if fc not in cells:
            continue
        if plain not in cells or "undischarged" not in cells[fc]:
            raise StudyError(f"{fc}: its flags need {plain}'s figures and its own DPDN nodes")
        ratio = (cells[fc]["currents"]["context"]["NSD_E"]
                 / cells[plain]["currents"]["context"]["NSD_E"])
        out += [f"{fc}: {x}" for x in fcsabl_flags({"nsd_ratio": ratio,
                                                     "undischarged": cells[fc]["undischarged"]},
                                                    bounds)]
    return out


def mean(values) -> float:
    values = list(values)
    return sum(values) / len(values)


def sigma(values) -> float:
    """The population's standard deviation, as NSD's (measure.nsd)."""
    values = list(values)
    mu = mean(values)
    return (sum((v - mu) ** 2 for v in values) / len(values)) ** 0.5


def ranking(rows: dict) -> dict:
    """rows: {cell: {column key: value}} with keys as in COLUMNS. The order by the columns in
    turn (least first), and each column's own order."""
    keys = [f"{f}.{c}" if c else f for f, c in COLUMNS]
    for cell, r in rows.items():
        missing = [k for k in keys if k not in r]
        if missing:
            raise StudyError(f"{cell}: no {' '.join(missing)} to rank")
    order = sorted(rows, key=lambda cell: [rows[cell][k] for k in keys] + [cell])
    alone = {k: sorted(rows, key=lambda cell: (rows[cell][k], cell)) for k in keys}
    return {"order": order, "columns": alone}


def rank_rows(cells: dict, area: dict) -> dict:
    """The ranking's rows of one corner: {cell: {key: value}}."""
    rows = {}
    for cell, f in cells.items():
        r = {"delay_ps": f["delay_ps"], "area_um2": area[cell]}
        for fig, cur in COLUMNS:
            if cur:
                r[f"{fig}.{cur}"] = f["currents"][cur][fig]
        rows[cell] = r
    return rows


def area_um2(name: str, root: Path = ROOT) -> float:
    """The committed LEF's SIZE, width x height, as the Liberty takes it."""
    try:
        return liberty.lef_area(root / "lef" / f"{name}.lef", name)
    except (liberty.LibertyError, OSError) as e:
        raise StudyError(str(e)) from None


def collect(names: list[str], root: Path = ROOT) -> dict:
    """{corner: {cell: figures}} from build/sim."""
    out = {}
    for corner in sim.corners(root):
        folder = root / sim.SIM / corner["name"]
        out[corner["name"]] = {}
        for n in names:
            try:
                sch = json.loads((folder / f"{n}.json").read_text())
            except (OSError, ValueError) as e:
                raise StudyError(f"{corner['name']}/{n}: no schedule: {e}: run `make sim`") from None
            try:
                times, cols = measure.read(folder / f"{n}.txt", sch["columns"])
                out[corner["name"]][n] = figures(sch, times, cols)
            except measure.MeasureError as e:
                raise StudyError(f"{corner['name']}/{n}: {e}") from None
    return out


def timing(names: list[str], root: Path = ROOT) -> dict:
    """{corner: {cell: figures}} of the domino cells' input-timing runs in build/sim (sim.runs):
    wrong, violations, slowest_ps, latest_ps and skew_ps over the run's copies
    (measure.decision_figures, measure.worst_of), the judged cycles, the late pairs and
    latenesses, and the first broken cycles. A missing run fails."""
    R = rules_mod.load(root / "rules" / "slice.toml")
    out = {}
    for corner in sim.corners(root):
        folder = root / sim.SIM / corner["name"]
        out[corner["name"]] = {}
        for run, (cell, _, skew) in sim.runs(names, R).items():
            if not skew:
                continue
            try:
                sch = json.loads((folder / f"{run}.json").read_text())
                times, cols = measure.read(folder / f"{run}.txt", sch["columns"])
                copies = {t: measure.decision_figures(sch, times, cols, corner["vdd"], t)
                          for t in sch["tags"]}
            except (OSError, ValueError) as e:
                raise StudyError(f"{corner['name']}/{run}: {e}: run `make sim`") from None
            except measure.MeasureError as e:
                raise StudyError(f"{corner['name']}/{run}: {e}") from None
            judged = sum(c["judged"] for c in sch["cycles"]) * len(copies)
            broken = [f"{t}: {line}" for t, (_, lines) in copies.items() for line in lines]
            out[corner["name"]][cell.name] = {
                **measure.worst_of({t: f for t, (f, _) in copies.items()}), "cycles": judged,
                "broken": broken[:10], "late": sorted({p for p, _ in sch["late"].values()}),
                "late_ns": sorted({ns for _, ns in sch["late"].values()})}
    return out


def agreement(values_csv: Path, data: dict) -> list[tuple]:
    """signoff's re-simulated study figures (its spec/values.csv: row, where, value) against the
    study's: (relative difference, row, corner, signoff's value, the study's), greatest first.
    A study row of signoff's with no figure of the study's, or none at all, is a StudyError."""
    out = []
    for line in Path(values_csv).read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if not row.startswith("study_"):
            continue
        cell = next((c for c in data["figures"].get(where, {}) if row.startswith(f"study_{c}_")), None)
        if cell is None:
            raise StudyError(f"signoff's {row} at {where}: no such cell in the study's run")
        key = row[len(f"study_{cell}_"):]
        f = data["figures"][where][cell]
        cur = next((c for c in sorted(CURRENTS, key=len, reverse=True) if key.startswith(c + "_")),
                   None)
        if key.startswith("sigma_") and key.endswith("_fJ"):
            ours = f["sigma_fJ"].get(key[len("sigma_"):-len("_fJ")])
        else:
            ours = f["currents"].get(cur, {}).get(key[len(cur) + 1:]) if cur else f.get(key)
        if ours is None:
            raise StudyError(f"signoff's {row} at {where}: the study has no {key}")
        theirs = float(value)
        out.append((abs(theirs - ours) / max(abs(ours), 1e-30), row, where, theirs, ours))
    if not out:
        raise StudyError(f"{values_csv}: no study row")
    return sorted(out, reverse=True)


def pending_rows(root: Path = ROOT) -> list[str]:
    return [line for line in (root / "signoff" / "pending").read_text().splitlines()
            if line.startswith(("brief:figure:", "brief:cell:er_xornor_"))]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.characterisation.study",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--no-docs", action="store_true", help="leave docs/study.md as it is")
    ap.add_argument("--against", metavar="VALUES_CSV",
                    help="compare signoff's re-simulated figures (build/signoff/slices/spec/"
                         "values.csv) with build/study/study.json, and stop")
    args = ap.parse_args(argv)
    if args.against:
        try:
            rows = agreement(Path(args.against), json.loads((ROOT / OUT / "study.json").read_text()))
        except (StudyError, OSError, ValueError) as e:
            print(f"study: {e}", file=sys.stderr)
            return 1
        d, row, where, theirs, ours = rows[0]
        print(f"study: {len(rows)} figures; the greatest difference {100 * d:.4f} % ({row} at "
              f"{where}: signoff {theirs:.6g}, study {ours:.6g})")
        return 0
    names = sim.built_cells()
    try:
        result = collect(names)
        held = timing(names)
        area = {n: area_um2(n) for n in names}
        run = {"run": datetime.datetime.now(datetime.timezone.utc).strftime("study-%Y%m%dT%H%M%SZ"),
               "commit": sim.commit(), "cells": names,
               "pending": [c for c in sim.STUDY_CELLS if c not in names]}
        ranks = {corner: ranking(rank_rows({c: f for c, f in cells.items() if c in CANDIDATES},
                                           area))
                 for corner, cells in result.items()}
        flagged = {corner: flags(cells, fcsabl_bounds(), held[corner])
                   for corner, cells in result.items()}
    except StudyError as e:
        print(f"study: {e}", file=sys.stderr)
        return 1
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    data = {**run, "area_um2": area, "figures": result, "timing": held, "ranking": ranks,
            "flags": flagged}
    (out / "study.json").write_text(json.dumps(data, indent=1) + "\n")
    write_csv(out / "study.csv", data)
    print(f"study: {run['run']} of {run['commit']}: {' '.join(names)}")
    for corner, r in ranks.items():
        print(f"study: ranking at {corner}: "
              + ", ".join(f"{k}. {c}" for k, c in enumerate(r["order"], 1)))
    for corner, lines in flagged.items():
        for line in lines:
            print(f"study: flag at {corner}: {line}")
    for corner, cells in held.items():
        for c, f in cells.items():
            print(f"study: input timing of {c} at {corner}: {f['violations']} of {f['cycles']} "
                  f"cycles broken, {f['wrong']} wrong; slowest decision {f['slowest_ps']:.0f} ps "
                  f"after CLK")
    print(f"study: wrote {OUT}/study.json and {OUT}/study.csv")
    if not args.no_docs:
        if sim.write_if_changed(ROOT / DOC, report.markdown(data)):
            print(f"study: wrote {DOC}")
        else:
            print(f"study: {DOC} left as it is: it differs only in the run's name")
    print("study: still pending:")
    for line in pending_rows():
        print(f"  {line[:160]}")
    return 0


def write_csv(path: Path, data: dict) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["run", "commit", "corner", "cell", "current", "figure", "value"])
        for corner, cells in data["figures"].items():
            for cell, f in cells.items():
                for cur, figs in f["currents"].items():
                    for k, v in figs.items():
                        w.writerow([data["run"], data["commit"], corner, cell, cur, k, f"{v:.6g}"])
                for part, v in f["sigma_fJ"].items():
                    w.writerow([data["run"], data["commit"], corner, cell, part,
                                "sigma_E_fJ", f"{v:.6g}"])
                for k in ("delay_ps", "arc", "violations", "undischarged"):
                    if k in f:
                        w.writerow([data["run"], data["commit"], corner, cell, "", k, f[k]])


if __name__ == "__main__":
    sys.exit(main())

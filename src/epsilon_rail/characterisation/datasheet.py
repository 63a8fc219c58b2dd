"""Datasheets of the library's cells (architecture section 8, outputs): docs/datasheets/NAME.md
for every library cell, `make datasheets`.

Each sheet holds the cell's function, its pins with their capacitance, its size, the delay,
transition and internal energy of each arc at the study point, its leakage, a layout picture
(docs/img, `make pictures`) and, where they exist, the study's figures with a supply-current plot
over a few cycles (docs/datasheets/img/NAME_current.png) and the rail balance of a dual-rail
output. Every figure names the run it comes from: the Liberty's make lib run or the study's
run, whose extraction the rail balance reads. A cell that a corner's Liberty does not describe,
a missing source or one that names no run fails.

    python -m epsilon_rail.characterisation.datasheet [NAME ...]    (default: every library cell)
"""

from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from .. import ROOT, ports, rules as rules_mod, topology
from . import characterise, liberty, sim, verilog

OUT = "docs/datasheets"
PLOTS = "docs/datasheets/img"
STUDY = "build/study/study.json"
PICTURES = "docs/img"
PLOT_CYCLES = 4
RUN = re.compile(r"make lib run (\S+) of commit (\S+);")
STYLES = {"static": "static CMOS", "wddl": "WDDL (wave dynamic differential logic)",
          "sabl": "SABL (sense-amplifier based logic)",
          "sablfc": "SABL with a fully connected pull-down network",
          "converter": "single-rail to dual-rail converter", "buffer": "precharge clock buffer",
          "filler": "filler"}


class DatasheetError(RuntimeError):
    pass


# SOURCES

def libraries(root: Path = ROOT) -> dict:
    """corner -> (Liberty group, run, commit) of each corner's committed Liberty."""
    out = {}
    for corner in sim.corners(root):
        path = liberty.path(corner["name"], root)
        if not path.exists():
            raise DatasheetError(f"no {path.relative_to(root)}: run make lib")
        text = path.read_text()
        run = RUN.search(text)
        if not run:
            raise DatasheetError(f"{path.relative_to(root)} names no make lib run: run make lib")
        out[corner["name"]] = (liberty.read(text), run.group(1), run.group(2))
    return out


def study(root: Path = ROOT) -> dict:
    """The study's run; none, or one with no name, fails."""
    path = root / STUDY
    if not path.exists():
        raise DatasheetError(f"no {STUDY}: run make study")
    data = json.loads(path.read_text())
    if not data.get("run") or not data.get("commit"):
        raise DatasheetError(f"{STUDY} names no run: run make study")
    return data


def group(libs: dict, name: str) -> dict:
    """corner -> the cell's Liberty group; a corner without one fails, naming the cell."""
    out = {}
    for corner, (lib, _, _) in libs.items():
        found = lib.find("cell", name)
        if len(found) != 1:
            raise DatasheetError(f"{name}: the Liberty of {corner} does not describe it "
                                 "(run make lib, or list the cell in signoff/pending)")
        out[corner] = found[0]
    return out


def study_point(lib) -> tuple[int, int]:
    (tpl,) = lib.find("lu_table_template", liberty.DELAY)
    return (verilog._position(tpl.complex["index_1"][0], verilog.STUDY_EDGE_NS, "the Liberty"),
            verilog._position(tpl.complex["index_2"][0], verilog.STUDY_LOAD_PF, "the Liberty"))


def rail_balance(name: str, netlist: Path, rails: tuple) -> tuple[float, float, float]:
    """(C_T, C_F in fF, mismatch %) of an output pair by benches/railcap.py."""
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "railcap.py"), *rails,
                          "--netlist", str(netlist)], capture_output=True, text=True)
    got = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or set(got) != {"C_T_fF", "C_F_fF", "mismatch_pct"}:
        raise DatasheetError(f"{name}: railcap failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    return float(got["C_T_fF"]), float(got["C_F_fF"]), float(got["mismatch_pct"])


# TABLES

def arcs(groups: dict, points: dict) -> list[dict]:
    """Each (related pin, output, output edge) with its slowest side state at the study point:
    delay, transition and internal energy at each corner."""
    rows = {}
    for corner, g in groups.items():
        i, j = points[corner]
        for pin in g.find("pin"):
            powers = {(p.attrs.get("related_pin"), p.attrs.get("when", "")): p
                      for p in pin.find("internal_power")}
            for t in pin.find("timing"):
                if t.attrs.get("timing_type") in verilog.CHECKS:
                    continue
                related, when = t.attrs["related_pin"], t.attrs.get("when", "")
                for edge in ("rise", "fall"):
                    table = t.find(f"cell_{edge}")
                    if not table:
                        continue
                    power = powers.get((related, when))
                    if power is None or not power.find(f"{edge}_power"):
                        raise DatasheetError(f"{g.args[0]} {related} -> {pin.args[0]} ({when}): "
                                             f"no {edge}_power at {corner}")
                    figure = {"delay": liberty.table_at(table[0], i, j) * 1e3,
                              "transition": liberty.table_at(t.find(f"{edge}_transition")[0], i, j) * 1e3,
                              "energy": liberty.table_at(power.find(f"{edge}_power")[0], i, j) * 1e3,
                              "when": when}
                    key = (related, pin.args[0], edge)
                    row = rows.setdefault(key, {})
                    if corner not in row or figure["delay"] > row[corner]["delay"]:
                        row[corner] = figure
    return [{"pin": k[0], "out": k[1], "edge": k[2], **v} for k, v in rows.items()]


def _sentence(text: str) -> str:
    return text[:1].upper() + text[1:]


def _f(x: float, digits: int = 1) -> str:
    return f"{x:.{digits}f}"


def sheet(cell, groups: dict, libs: dict, size: tuple, data: dict,
          balance: tuple | None, plot: str | None) -> str:
    width, height = size
    area = width * height
    corners = list(groups)
    points = {c: study_point(libs[c][0]) for c in corners}
    runs = sorted({(libs[c][1], libs[c][2]) for c in corners})
    lib_runs = ", ".join(f"make lib run {r} of commit {k}" for r, k in runs)
    files = ", ".join(f"lib/er_{c}.lib" for c in corners)
    name = cell.name
    out = ["<!-- generated by epsilon_rail.characterisation.datasheet (make datasheets); do not "
           "edit -->", "",
           f"# {name}", "",
           _sentence(STYLES.get(cell.style, cell.style)
                     + ("" if cell.style == "filler" else f", drive X{cell.drive}") + ".")]
    out += ["", f"![layout of {name}](../img/{name}.png)", "",
            f"Liberty: {files}, {lib_runs}.", ""]

    # FUNCTION AND PINS
    dirs = ports.directions(cell)
    if cell.style != "filler":
        out += ["## Function", "", "| output | function |", "|---|---|"]
        out += [f"| {o} | `{e}` |" for o, e in verilog.assigns(cell).items()]
        if cell.clock:
            out += ["", f"Outputs are 0 while {cell.clock} is 0 (precharge) and evaluate while it "
                    "is 1."]
        out += ["", "## Pins", "",
                "| pin | direction | " + " | ".join(f"capacitance fF, {c}" for c in corners) + " |",
                "|---|---|" + "---|" * len(corners)]
        for p, d in dirs.items():
            caps = []
            for c in corners:
                pin = groups[c].find("pin", p)
                caps.append(_f(float(pin[0].attrs["capacitance"]) * 1e3, 2)
                            if d == "input" and pin else "")
            out.append(f"| {p} | {d} | " + " | ".join(caps) + " |")
    out += ["", "## Size", "",
            f"{width:.2f} x {height:.2f} um, {area:.2f} um2 (LEF).", ""]
    if cell.style == "filler":
        out += ["A filler: supplies only, no pins and no arcs; its Liberty group gives the area "
                "and keeps synthesis from choosing it.", ""]
        return "\n".join(out) + "\n"

    # TIMING, ENERGY, LEAKAGE
    rows = arcs(groups, points)
    out += ["## Delay, transition and energy at the study point", "",
            f"Input edge {verilog.STUDY_EDGE_NS} ns (20 % to 80 %), {verilog.STUDY_LOAD_PF * 1e3:g} fF "
            "on the output; the slowest side state of each arc, with its condition at "
            f"{corners[0]}. Energy is the internal energy, less leakage and the load's C VDD^2.", "",
            "| from | to | edge | condition | " + " | ".join(
                f"delay ps, {c} | transition ps, {c} | energy fJ, {c}" for c in corners) + " |",
            "|---|---|---|---|" + "---|---|---|" * len(corners)]
    for r in rows:
        missing = [c for c in corners if c not in r]
        if missing:
            raise DatasheetError(f"{name}: {r['pin']} -> {r['out']} {r['edge']} has no arc at "
                                 f"{' '.join(missing)}")
        out.append(f"| {r['pin']} | {r['out']} | {r['edge']} | {r[corners[0]]['when'] or '-'} | "
                   + " | ".join(f"{_f(r[c]['delay'])} | {_f(r[c]['transition'])} | "
                                f"{_f(r[c]['energy'], 2)}" for c in corners) + " |")
    out += ["", "| leakage nW | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, pick in (("mean of the states", None), ("least state", min), ("greatest state", max)):
        vals = []
        for c in corners:
            g = groups[c]
            if pick is None:
                vals.append(float(g.attrs["cell_leakage_power"]))
            else:
                vals.append(pick(float(x.attrs["value"]) for x in g.find("leakage_power")))
        out.append(f"| {label} | " + " | ".join(_f(v, 3) for v in vals) + " |")
    out.append("")

    # STUDY
    if name in data.get("cells", []):
        out += study_section(name, data, plot)
    if any(name in cells for cells in data.get("timing", {}).values()):
        out += timing_section(name, data)
    if balance is not None:
        t, f, pct = balance
        rails = cell.rails[cell.outputs[0]]
        out += ["## Rail balance", "",
                "Wiring capacitance of the output rails, by benches/railcap.py on the netlist "
                f"`signoff extract` wrote for study run {data['run']}: "
                f"{rails[0]} {_f(t, 3)} fF, {rails[1]} {_f(f, 3)} fF, mismatch {_f(pct, 2)} %.", ""]
    return "\n".join(out) + "\n"


def study_section(name: str, data: dict, plot: str | None) -> list[str]:
    out = ["## Study figures", "",
           f"`make study` run {data['run']} of commit {data['commit']} (architecture section 8: "
           "the de Bruijn sequence, TCLK 4 ns, the study edge and load; in context with the "
           "input drivers and clock buffer).", "",
           "| figure | " + " | ".join(data["figures"]) + " |", "|---|" + "---|" * len(data["figures"])]
    figs = {c: data["figures"][c][name] for c in data["figures"]}

    def row(label, get, digits):
        out.append(f"| {label} | " + " | ".join(_f(get(f), digits) for f in figs.values()) + " |")

    row("E fJ, cell", lambda f: f["currents"]["cell"]["E_fJ"], 2)
    row("E_pre fJ, cell", lambda f: f["currents"]["cell"]["E_pre_fJ"], 2)
    row("E_eval fJ, cell", lambda f: f["currents"]["cell"]["E_eval_fJ"], 2)
    row("E fJ, in context", lambda f: f["currents"]["context"]["E_fJ"], 2)
    row("NED(E), cell", lambda f: f["currents"]["cell"]["NED_E"], 4)
    row("NED(E), in context", lambda f: f["currents"]["context"]["NED_E"], 4)
    row("NSD(E), cell", lambda f: f["currents"]["cell"]["NSD_E"], 4)
    row("NSD(E), in context", lambda f: f["currents"]["context"]["NSD_E"], 4)
    row("rms uA, in context", lambda f: f["currents"]["context"]["rms_uA"], 2)
    row("sigma(E) fJ, cell", lambda f: f["sigma_fJ"]["cell"], 3)
    row("sigma(E) fJ, in context", lambda f: f["sigma_fJ"]["context"], 3)
    row("worst delay ps", lambda f: f["delay_ps"], 1)
    out.append("")
    if plot:
        out += [f"![supply current of {name}](img/{Path(plot).name})", "",
                f"The cell's own supply current over the first {PLOT_CYCLES} judged cycles at "
                f"{next(iter(data['figures']))}, same run.", ""]
    return out


def timing_section(name: str, data: dict) -> list[str]:
    """The input timing a domino cell holds, from the study run's input-timing runs."""
    held = {c: cells[name] for c, cells in data["timing"].items() if name in cells}
    if set(held) != set(data["figures"]):
        raise DatasheetError(f"{name}: the study run has its input timing at "
                             f"{' '.join(held) or 'no corner'} only")
    first = next(iter(held.values()))
    late = ", ".join(f"{x:g}" for x in first["late_ns"])
    ok = all(f["violations"] == 0 for f in held.values())
    out = ["## Input timing", "",
           f"`make study` run {data['run']} of commit {data['commit']}: the cell alone on nominal "
           "devices, CLK through er_pcbuf_x4, each input rail through 1 kOhm from a source with "
           f"the study edge; every ordered pair of vectors with each of the pairs "
           f"{', '.join(first['late'])} in turn {late} ns after the other two, which switch "
           "0.2 ns after the source clock. "
           + ("It computes F in every judged cycle at each corner, with its rails held to the "
              "dual-rail rules over each whole half." if ok else
              "Some cycles break the dual-rail rules (below): the timing is not held."), "",
           "| figure | " + " | ".join(held) + " |", "|---|" + "---|" * len(held)]

    def row(label, get):
        out.append(f"| {label} | " + " | ".join(get(f) for f in held.values()) + " |")

    row("latest input pair after CLK, ps", lambda f: _f(f["latest_ps"], 0))
    row("widest skew between pairs, ps", lambda f: _f(f["skew_ps"], 0))
    row("judged cycles", lambda f: str(f["cycles"]))
    row("wrong outputs", lambda f: str(f["wrong"]))
    row("cycles breaking the dual-rail rules", lambda f: str(f["violations"]))
    row("slowest decision after CLK, ps", lambda f: _f(f["slowest_ps"], 0))
    out.append("")
    return out


def current_plot(name: str, corner: str, png: Path, root: Path = ROOT) -> None:
    """The cell's supply current over the first judged cycles of its study waveform."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from . import measure
    folder = root / sim.SIM / corner
    sch = json.loads((folder / f"{name}.json").read_text())
    times, cols = measure.read(folder / f"{name}.txt", sch["columns"])
    judged = [c for c in sch["cycles"] if c["judged"]][:PLOT_CYCLES]
    if len(judged) < PLOT_CYCLES:
        raise DatasheetError(f"{name}: {len(judged)} judged cycles, not {PLOT_CYCLES}")
    t0 = judged[0]["t_start_ns"]
    t1 = t0 + PLOT_CYCLES * sch["tclk_ns"]
    pts = [(t * 1e9, -i * 1e6) for t, i in zip(times, cols["i_cell"]) if t0 <= t * 1e9 <= t1]
    fig, ax = plt.subplots(figsize=(6.4, 2.4), dpi=100)
    ax.plot([p[0] for p in pts], [p[1] for p in pts], linewidth=0.8, color="#2060ff")
    for c in judged:
        ax.axvline(c["t_start_ns"], color="#999999", linewidth=0.5)
    ax.set_xlabel("time, ns")
    ax.set_ylabel("supply current, uA")
    ax.set_title(f"{name}, {corner}", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)


# RUN

def write(names: list[str], root: Path = ROOT) -> list[Path]:
    R = rules_mod.load()
    libs = libraries(root)
    data = study(root)
    cells = {n: topology.load(root / "cells" / f"{n}.toml", R) for n in names}
    groups = {n: group(libs, n) for n in names}
    texts = {}
    for n, cell in cells.items():
        size = liberty.lef_size(root / "lef" / f"{n}.lef", n)
        balance = None
        out = cell.outputs[0] if cell.outputs else None
        if out in cell.rails:
            netlist = root / sim.EXTRACTED / f"{n}.spice"
            if not netlist.exists():
                raise DatasheetError(f"{n}: no {sim.EXTRACTED}/{n}.spice: run make study")
            balance = rail_balance(n, netlist, tuple(cell.rails[out]))
        plot = None
        if n in data.get("cells", []):
            plot = f"{PLOTS}/{n}_current.png"
            current_plot(n, next(iter(data["figures"])), root / plot, root)
        texts[n] = sheet(cell, groups[n], libs, size, data, balance, plot)
    runs = [run for _, run, _ in libs.values()]
    done = []
    for n, text in texts.items():
        path = root / OUT / f"{n}.md"
        if stale(path, runs):
            path.write_text(text)
            done.append(path)
        elif sim.write_if_changed(path, text):
            done.append(path)
    return done


def stale(path: Path, runs: list[str]) -> bool:
    """A sheet that names another Liberty than the committed one is written again, even where
    no figure of its cell changed: its runs' names are what it was read from."""
    return path.exists() and any(run not in path.read_text() for run in runs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.characterisation.datasheet",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    names = args.cells or characterise.described()
    try:
        written = write(names)
        for p in written:
            print(f"datasheet: wrote {p.relative_to(ROOT)}")
        if len(written) < len(names):
            print(f"datasheet: {len(names) - len(written)} sheet(s) left as they are: they "
                  "differ only in the study runs' names")
    except (DatasheetError, liberty.LibertyError, sim.SimError, topology.TopologyError,
            OSError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The routed block (architecture section 9; `make block`): every row cell of the library
placed and routed by OpenROAD on er_slice rows, its GDS merged from the cells' own.

Stages: the structural netlist (build/block/er_block.v; --commit copies it to flow/er_block.v),
the masters checked against the LEFs, OpenROAD in batch on flow/block.tcl (floorplan, rows that
flip every second row, met1 followpins, pins, placement, fillers, routing; DEF and ODB), the
placement checked on the DEF, then Magic on flow/merge.tcl (the cells' GDS, read as they are, and
the DEF's wires). build/block/report.json holds the block's figures. Any failure names its stage
and, for OpenROAD, OpenROAD's own error lines; the exit status is then 1.

The netlist is wired as a designer would: the precharge clock buffer drives every CLK, the
converters give the dual-rail inputs, each input of a static F cell comes through two
inverters in series (the study's drivers, architecture section 3), and every output is a pin.

    python -m epsilon_rail.block [--netlist-only] [--commit]
"""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from . import function as fn
from . import rules as rules_mod
from . import topology
from . import ports
from .characterisation.bench import CLOCK_BUFFER, CONVERTER, DRIVER

NAME = "er_block"
OUT = "build/block"
COMMITTED = "flow/er_block.v"
CONFIG = "signoff/slices.toml"
F = "D ^ !(A | B)"
INPUTS = ("a", "b", "d")              # the block's single-rail inputs, for F's A, B and D
CLOCK = "clk"
ORIENTS = {"N", "FS"}                  # R0 and MX: rows flip about x, never about y (V4)
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"   # under $PDK_ROOT
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
LEF = "build/views/lef"
GDS = "build/gds"
LIBERTY = "lib/er_tt_025C_1v80.lib"


class BlockError(RuntimeError):
    pass


@dataclass
class Design:
    inputs: list[str]
    outputs: list[str]
    wires: list[str] = field(default_factory=list)
    instances: list[tuple] = field(default_factory=list)     # (master, name, {pin: net})
    fillers: list[str] = field(default_factory=list)

    def masters(self) -> set[str]:
        return {m for m, _, _ in self.instances}


# LIBRARY

def row_cells(root: Path = ROOT) -> list[str]:
    """The library's row cells, in signoff/slices.toml's order: row = true in [library], unless
    the cell's own [[cell]] says otherwise."""
    config = tomllib.loads((root / CONFIG).read_text())
    default = config["library"].get("row", False)
    own = {c["name"]: c.get("row", default) for c in config.get("cell", [])}
    return [n for n in config["library"]["cells"] if own.get(n, default)]


def load(names: list[str], root: Path = ROOT) -> dict:
    R = rules_mod.load()
    return {n: topology.load(root / "cells" / f"{n}.toml", R) for n in names}


def computes_f(cell) -> bool:
    """The cell's one logical output is F of its inputs A, B and D."""
    if sorted(cell.inputs) != ["A", "B", "D"] or list(cell.function) != ["Y"]:
        return False
    return fn.truth_table(cell.function["Y"], ["A", "B", "D"]) == fn.truth_table(F, ["A", "B", "D"])


# NETLIST

def design(cells: dict) -> Design:
    """The block of the given row cells; a cell it has no place for, or one it leaves out, is
    a BlockError naming it."""
    fillers = [n for n, c in cells.items() if c.style == "filler"]
    f_cells = [n for n, c in cells.items() if c.style != "filler" and computes_f(c)]
    roles = {CLOCK_BUFFER, CONVERTER, DRIVER}
    strays = [n for n in cells if n not in fillers and n not in f_cells and n not in roles]
    if strays:
        raise BlockError(f"{' '.join(strays)}: a row cell the block has no place for (neither F, "
                         "a filler, nor the clock buffer, converter or driver)")
    dual = [n for n in f_cells if cells[n].rails]
    static = [n for n in f_cells if not cells[n].rails]
    need = {CLOCK_BUFFER} if any(cells[n].clock for n in f_cells) or dual else set()
    need |= {CONVERTER} if dual else set()
    need |= {DRIVER} if static else set()
    absent = sorted(need - set(cells))
    if absent:
        raise BlockError(f"{' '.join(absent)}: the block needs it and the library lacks it")

    d = Design(list(INPUTS) + ([CLOCK] if CLOCK_BUFFER in need else []), [], fillers=fillers)
    if CLOCK_BUFFER in need:
        d.wires.append("clock")
        d.instances.append((CLOCK_BUFFER, "clock_buffer", {"A": CLOCK, "Y": "clock"}))
    for x in INPUTS if dual else ():
        d.wires += [f"{x}_true", f"{x}_false"]
        d.instances.append((CONVERTER, f"convert_{x}",
                            {"D": x, "CLK": "clock", "Y": f"{x}_true", "Y_N": f"{x}_false"}))
    for x in INPUTS if static else ():
        d.wires += [f"{x}_inverted", f"{x}_buffered"]
        d.instances.append((DRIVER, f"drive_{x}_first", {"A": x, "Y": f"{x}_inverted"}))
        d.instances.append((DRIVER, f"drive_{x}_second", {"A": f"{x}_inverted", "Y": f"{x}_buffered"}))
    for n in f_cells:
        c = cells[n]
        tag = n.removeprefix("er_xornor_")
        pins = {}
        for logical, x in zip(("A", "B", "D"), INPUTS):
            if c.rails:
                t, f = c.rails[logical]
                pins[t], pins[f] = f"{x}_true", f"{x}_false"
            else:
                pins[logical] = f"{x}_buffered"
        if c.clock:
            pins[c.clock] = "clock"
        for rail, suffix in zip(c.rails.get("Y", ["Y"]), ("", "_n")):
            pins[rail] = f"y_{tag}{suffix}"
            d.outputs.append(f"y_{tag}{suffix}")
        d.instances.append((n, f"f_{tag}", pins))
    left = [n for n in cells if n not in d.masters() and n not in fillers]
    if left:
        raise BlockError(f"{' '.join(left)}: a row cell the block leaves out")
    for master, name, pins in d.instances:
        want = set(ports.directions(cells[master]))
        if set(pins) != want:
            raise BlockError(f"{name}: {master}'s pins are {' '.join(sorted(want))}, "
                             f"the block wires {' '.join(sorted(pins))}")
    return d


def netlist(d: Design) -> str:
    lines = [f"// Generated by epsilon_rail.block from {CONFIG} and cells/*.toml; do not edit.",
             "// The routed block (architecture section 9): every row cell at least once, the",
             f"// fillers ({' '.join(d.fillers) or 'none'}) placed by OpenROAD in the gaps.",
             f"module {NAME} ({', '.join(d.inputs + d.outputs)});"]
    lines += [f"  input {p};" for p in d.inputs]
    lines += [f"  output {p};" for p in d.outputs]
    lines += [f"  wire {w};" for w in d.wires]
    for master, name, pins in d.instances:
        lines.append(f"  {master} {name} (" + ", ".join(f".{p}({n})" for p, n in pins.items()) + ");")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# CHECKS

def lef_macros(paths: list[Path]) -> dict[str, dict]:
    """MACRO name -> {'class': ..., 'site': ...} over the LEF files."""
    out = {}
    for p in paths:
        current = None
        for line in Path(p).read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                current = words[1]
                out[current] = {"class": None, "site": None}
            elif current and words[:1] == ["CLASS"]:
                out[current]["class"] = " ".join(words[1:]).rstrip(" ;")
            elif current and words[:1] == ["SITE"]:
                out[current]["site"] = words[1]
            elif words == ["END", current]:
                current = None
    return out


INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(")


def check_masters(text: str, macros: dict) -> None:
    """Every instance of the netlist names a master that a LEF describes."""
    unknown = sorted({m.group(1) for line in text.splitlines() if (m := INSTANCE.match(line))
                      and m.group(1) not in ("module", "input", "output", "wire")} - set(macros))
    if unknown:
        raise BlockError(f"the netlist names {' '.join(unknown)}, which no LEF of the library "
                         "describes")


COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)(.*?)(?:;|$)")
PLACED = re.compile(r"\+\s+(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def components(text: str) -> list[tuple]:
    """(instance, master, orient, x, y) of each placed component of a DEF text. A component
    line that doesn't parse, or a DEF without COMPONENTS, is a BlockError."""
    m = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise BlockError("the DEF has no COMPONENTS section")
    out, lines = [], [ln for ln in m.group(2).split(";") if ln.strip()]
    for ln in lines:
        c = COMPONENT.match(ln.strip())
        p = PLACED.search(ln)
        if not c or not p:
            raise BlockError(f"the DEF's component {ln.strip()[:60]!r} is not placed")
        out.append((c.group(1), c.group(2), p.group(4), int(p.group(2)), int(p.group(3))))
    if len(out) != int(m.group(1)):
        raise BlockError(f"the DEF says {m.group(1)} components and holds {len(out)}")
    return out


def check_placement(text: str, cells: list[str]) -> dict[str, int]:
    """Instances per master; every instance in R0 or MX (N, FS), and every row cell used."""
    comps = components(text)
    turned = [f"{i} ({o})" for i, _, o, _, _ in comps if o not in ORIENTS]
    if turned:
        raise BlockError(f"placed outside N and FS (rows flip about x only, V4): "
                         f"{' '.join(turned[:8])}")
    count = {}
    for _, master, _, _, _ in comps:
        count[master] = count.get(master, 0) + 1
    missing = [c for c in cells if c not in count]
    if missing:
        raise BlockError(f"the placed block holds no {' '.join(missing)}")
    return dict(sorted(count.items()))


# RUNS

def error_lines(log: str) -> list[str]:
    return [ln.strip() for ln in log.splitlines() if re.search(r"\[ERROR [A-Z]+-\d+\]|^Error", ln)]


def openroad(env: dict, out: Path, root: Path = ROOT) -> float:
    """flow/block.tcl in OpenROAD, batch; its wall time in seconds. A non-zero exit, or an
    error line in its log, is a BlockError that quotes OpenROAD."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(root / "flow" / "block.tcl")],
                         cwd=root, env={**os.environ, **env}, stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.perf_counter() - t0
    (out / "openroad.log").write_text(run.stdout)
    errors = error_lines(run.stdout)
    if run.returncode != 0 or errors:
        said = errors[:5] or run.stdout.strip().splitlines()[-3:] or ["(no output)"]
        raise BlockError(f"OpenROAD exited {run.returncode}: " + " | ".join(said))
    return seconds


def merge(def_path: Path, masters: list[str], gds_dir: Path, out: Path, root: Path = ROOT) -> None:
    """The block's GDS from the cells' GDS and the DEF's wires (flow/merge.tcl in Magic)."""
    missing = [m for m in masters if not (gds_dir / f"{m}.gds").exists()]
    if missing:
        raise BlockError(f"no GDS of {' '.join(missing)} in {shown(gds_dir)}: run make build-views")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set: Magic needs the kit's sky130A.magicrc")
    env = {**os.environ, "BLOCK_DEF": str(def_path), "BLOCK_GDS": str(out),
           "CELL_GDS": " ".join(str(gds_dir / f"{m}.gds") for m in masters),
           "TECH_LEF": str(Path(pdk) / TECH_LEF), "BLOCK": NAME}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGICRC),
                          str(root / "flow" / "merge.tcl")],
                         cwd=root, env=env, stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out.parent / "merge.log").write_text(run.stdout)
    errors = [ln for ln in run.stdout.splitlines() if ln.startswith("MERGE ERROR")]
    if errors or "MERGE DONE" not in run.stdout.splitlines() or not out.exists():
        raise BlockError(errors[0] if errors else f"Magic did not write {out.name} (exit "
                         f"{run.returncode}): {run.stdout.strip().splitlines()[-1:] or ''}")


FIGURES = ("core_area_um2", "utilisation_pct", "rows")
ROUTER = {"wire_length_um": r"^Total wire length = (\d+(?:\.\d+)?) um\.$",
          "vias": r"^Total number of vias = (\d+)\.$",
          "router_violations": r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$"}


def figures(log: str) -> dict:
    """The figures of an OpenROAD log: flow/block.tcl's `BLOCK name = value` lines, and the
    detailed router's last wire length, via count and violation count. A figure the log lacks
    is a BlockError."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^BLOCK (\w+) = (\S+)$", line)
        if m:
            got[m.group(1)] = float(m.group(2))
    for name, pattern in ROUTER.items():
        found = re.findall(pattern, log, re.M)
        if found:
            got[name] = float(found[-1]) if "." in found[-1] else int(found[-1])
    absent = [k for k in (*FIGURES, *ROUTER) if k not in got]
    if absent:
        raise BlockError(f"the OpenROAD log gives no {' '.join(absent)}")
    got["rows"] = int(got["rows"])
    return got


def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None, lef_dir: Path | None = None, out_dir: Path | None = None) -> int:
    """make block; lef_dir and out_dir stand in for build/views/lef and build/block (tests)."""
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.block", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist-only", action="store_true", help="write the netlist and stop")
    ap.add_argument("--commit", action="store_true", help=f"copy the netlist to {COMMITTED} (make block)")
    args = ap.parse_args(argv)
    lef_dir = lef_dir or ROOT / LEF
    out = out_dir or ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    stage = "netlist"
    try:
        names = row_cells()
        cells = load(names)
        d = design(cells)
        text = netlist(d)
        (out / f"{NAME}.v").write_text(text)
        print(f"block: {shown(out / (NAME + '.v'))}: {len(d.instances)} instances of "
              f"{len(d.masters())} cells; fillers {' '.join(d.fillers)}")
        if args.commit:
            (ROOT / COMMITTED).write_text(text)
            print(f"block: committed {COMMITTED}")
        if args.netlist_only:
            return 0

        stage = "masters"
        lefs = [lef_dir / f"{n}.lef" for n in names]
        absent = [p.name for p in lefs if not p.exists()]
        if absent:
            raise BlockError(f"no {' '.join(absent)} in {shown(lef_dir)}: run make build-views")
        check_masters(text, lef_macros(lefs))

        stage = "openroad"
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BlockError("PDK_ROOT is not set: OpenROAD reads the kit's hd tech LEF")
        env = {"BLOCK": NAME, "BLOCK_OUT": str(out), "BLOCK_NETLIST": str(out / f"{NAME}.v"),
               "TECH_LEF": str(Path(pdk) / TECH_LEF), "CELL_LEFS": " ".join(map(str, lefs)),
               "SITE_LEF": str(lef_dir / "er_site.lef"), "SITE": rules_mod.load().get("site.name"),
               "LIBERTY": LIBERTY, "FILLERS": " ".join(d.fillers)}
        seconds = openroad(env, out)
        found = figures((out / "openroad.log").read_text())
        if found["router_violations"]:
            raise BlockError(f"the detailed router left {found['router_violations']} violations "
                             f"({shown(out / 'drc.rpt')})")

        stage = "placement"
        count = check_placement((out / f"{NAME}.def").read_text(), names)

        stage = "merge"
        merge(out / f"{NAME}.def", sorted(count), ROOT / GDS, out / f"{NAME}.gds")
    except (BlockError, OSError, topology.TopologyError, rules_mod.RulesError) as e:
        print(f"block: {stage} FAILED: {e}", file=sys.stderr)
        return 1
    report = {"openroad_seconds": round(seconds, 1), **found, "instances": count}
    (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"block: {shown(out / NAME)}.def, .odb and .gds; " +
          ", ".join(f"{k} {v}" for k, v in report.items() if k != "instances"))
    print("block: instances " + ", ".join(f"{k} {v}" for k, v in count.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

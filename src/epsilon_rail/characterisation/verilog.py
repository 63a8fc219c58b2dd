"""Functional Verilog models, written from the topology description's stated function (R10).

One module a cell: ports in the description's order less the supplies, one continuous assign
an output port. A single-rail output is F itself; a dual-rail output over dual-rail inputs is
the monotone expansion of F over the rails (function.dual_rail), so that precharge (all rails
0) gives 0/0 as the transistors do; a dual-rail output of single-rail inputs (the converter)
is F and !F. A clocked cell's outputs are 0 while the clock is 0 (precharge) and follow the
function while it is 1, which is what topology.check_function asks of the network.

A cell that the Liberty of the typical corner describes (lib/er_tt_025C_1v80.lib, architecture
section 6) gets a specify block: each of its timing arcs as a path, under its `when` as the
path's condition, with the cell_rise and cell_fall entries at the study edge and load (section
8: 0.05 ns, 5 fF), which are grid points of the tables. A cell it does not describe has no
delays.

    python -m epsilon_rail.characterisation.verilog cells/*.toml --out build/views/verilog
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import ROOT
from .. import function as fn
from .. import ports as ports_mod
from .. import rules as rules_mod
from .. import topology
from . import liberty as liberty_mod

LIBERTY = "lib/er_tt_025C_1v80.lib"     # the corner of the specify delays
STUDY_EDGE_NS = 0.05
STUDY_LOAD_PF = 0.005


class VerilogError(ports_mod.PortError):
    pass


def assigns(cell) -> dict[str, str]:
    """Output port -> Verilog expression over the input ports."""
    return {port: fn.to_verilog(t) for port, t in ports_mod.trees(cell).items()}


def source(cell) -> str:
    """The description's path from the repository's root (cells/NAME.toml for a library cell),
    so that the text names no machine path."""
    try:
        return cell.path.resolve().relative_to(ROOT).as_posix()
    except (AttributeError, ValueError):
        return f"{cell.name}.toml"


def liberty(root: Path = ROOT):
    """The typical corner's Liberty, read; None where there is none yet."""
    path = root / LIBERTY
    return liberty_mod.read(path.read_text()) if path.exists() else None


def specify(cell, lib) -> list[str]:
    """The specify block of the cell from the Liberty group; [] where the Liberty has none."""
    groups = lib.find("cell", cell.name) if lib is not None else []
    if not groups:
        return []
    templates = {g.args[0]: g for g in lib.find("lu_table_template")}
    lines = ["  specify",
             f"    // cell_rise, cell_fall of {LIBERTY} at {STUDY_EDGE_NS} ns and "
             f"{STUDY_LOAD_PF} pF (the study point)"]
    checks = []
    edge_paths = False
    for pin in groups[0].find("pin"):
        for t in pin.find("timing"):
            if t.attrs.get("timing_type") in CHECKS:
                checks.append(_check(cell.name, pin.args[0], t))
                continue
            related = t.attrs["related_pin"]
            # a domino rail's arc has the rise alone: an edge-sensitive path whose one delay
            # is that rise, since the rail's fall moves no output
            names = ("cell_rise", "cell_fall") if t.find("cell_fall") else ("cell_rise",)
            entry = []
            for name in names:
                table = t.find(name)
                if len(table) != 1:
                    raise VerilogError(f"{cell.name}: {pin.args[0]} has {len(table)} {name}")
                tpl = templates.get(table[0].args[0])
                if tpl is None:
                    raise VerilogError(f"{cell.name}: no template {table[0].args[0]}")
                i = _position(tpl.complex["index_1"][0], STUDY_EDGE_NS, cell.name)
                j = _position(tpl.complex["index_2"][0], STUDY_LOAD_PF, cell.name)
                entry.append(liberty_mod.table_at(table[0], i, j))
            if len(entry) == 2:
                path = f"({related} => {pin.args[0]}) = ({entry[0]:.6g}, {entry[1]:.6g});"
            else:
                path = f"(posedge {related} => ({pin.args[0]} +: {related})) = {entry[0]:.6g};"
                if not edge_paths:
                    lines.append("    // a domino rail's arc: its rise, as the output's")
                edge_paths = True
            when = t.attrs.get("when")
            lines.append(f"    if ({fn.to_verilog(fn.parse(when))}) {path}" if when else f"    {path}")
    if checks:
        lines += ["    // setup and hold: the Liberty's scalar constraints (ns)"] + checks
    return lines + ["  endspecify"]


# Liberty's timing_type: the Verilog check, and the clock's edge
CHECKS = {"setup_rising": ("$setup", "posedge"), "hold_falling": ("$hold", "negedge")}


def _check(name: str, pin: str, t) -> str:
    """Setup or hold from their scalar tables: $setup(data edge, clock edge, limit) and
    $hold(clock edge, data edge, limit), one line an edge of the data."""
    task, clock_edge = CHECKS[t.attrs["timing_type"]]
    clock = t.attrs["related_pin"]
    parts = []
    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        g = t.find(table)
        if len(g) != 1:
            raise VerilogError(f"{name}: {pin} {t.attrs['timing_type']} has {len(g)} {table}")
        limit = float(g[0].complex["values"][0])
        args = ((f"{edge} {pin}", f"{clock_edge} {clock}") if task == "$setup"
                else (f"{clock_edge} {clock}", f"{edge} {pin}"))
        parts.append(f"    {task}({args[0]}, {args[1]}, {limit:.6g});")
    return "\n".join(parts)


def _position(index: str, value: float, name: str) -> int:
    values = [float(v) for v in index.split(",")]
    hits = [k for k, v in enumerate(values) if abs(v - value) <= 1e-9]
    if len(hits) != 1:
        raise VerilogError(f"{name}: {value} is no grid point of the index {index}")
    return hits[0]


def text(cell, lib=None) -> str:
    dirs = ports_mod.directions(cell)
    body = assigns(cell)
    missing = [p for p, d in dirs.items() if d == "output" and p not in body]
    if missing:
        raise VerilogError(f"{cell.name}: no function for output port(s) {' '.join(missing)}")
    ports = list(dirs)
    lines = [f"// generated by epsilon_rail.characterisation.verilog from {source(cell)}; "
             "do not edit"]
    if cell.style == "filler":
        return "\n".join(lines + ["// A filler slice: supplies only, no logic.",
                                   "`timescale 1ns / 1ps", "`celldefine",
                                   f"module {cell.name} ();", "endmodule", "`endcelldefine"]) + "\n"
    lines.append("// Functional model: the description's function as continuous assignments.")
    block = specify(cell, lib)
    lines.append(f"// Delays: {LIBERTY}, the study point." if block else
                 f"// No delays: {LIBERTY} does not describe the cell.")
    if cell.clock:
        lines.append(f"// Precharge while {cell.clock} = 0: every output is 0; "
                     f"{cell.clock} = 1 evaluates.")
    lines += ["`timescale 1ns / 1ps", "`celldefine",
              f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  {dirs[p]} {p};" for p in ports]
    lines += [f"  assign {p} = {body[p]};" for p in ports if dirs[p] == "output"]
    lines += block + ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.characterisation.verilog",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+", help="topology descriptions, cells/NAME.toml")
    ap.add_argument("--out", required=True, help="directory for NAME.v")
    args = ap.parse_args(argv)
    r = rules_mod.load()
    try:
        # every file checked and every model made before any write
        models = {}
        lib = liberty()
        for p in args.cells:
            cell = topology.load(p, r)
            models[cell.name] = text(cell, lib)
    except (topology.TopologyError, VerilogError, fn.FunctionError) as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, body in models.items():
        (out / f"{name}.v").write_text(body)
        print(f"verilog: wrote {out / (name + '.v')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

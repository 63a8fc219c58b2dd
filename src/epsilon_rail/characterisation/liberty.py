"""The library's Liberty (architecture section 6): lib/er_CORNER.lib from the measures that
characterise.py wrote (`make lib`), and a small reader for what is built from it (verilog.py's
specify blocks, the tests).

Each cell's group names the sha256 of the extracted netlist it was characterised on, so that a
Liberty older than its layout is found (tests/test_liberty.py), and the header names the make
lib run. Its area is the LEF's width times height. A domino cell's rail arcs have rise tables
alone; a filler's group has its area and supplies, no pins. Units: ns, pF, V, nW; energies in
pJ (pF x V^2).

    python -m epsilon_rail.characterisation.liberty    (every corner with build/lib/CORNER/measures.json)
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT, function as fn, ports, rules as rules_mod, topology
from . import characterise, sim

OUT = "lib"
DELAY = "er_delay"
ENERGY = "er_energy"
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POWER = {"rise": "rise_power", "fall": "fall_power"}
HASH = re.compile(r"/\* extracted netlist sha256 ([0-9a-f]{64})")


class LibertyError(ValueError):
    pass


def path(corner: str, root: Path = ROOT) -> Path:
    return root / OUT / f"er_{corner}.lib"


def lef_size(lef: Path, name: str) -> tuple[float, float]:
    m = re.search(r"MACRO\s+" + re.escape(name) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                  lef.read_text(), re.S)
    if not m:
        raise LibertyError(f"{lef.name}: no SIZE for {name}")
    return float(m.group(1)), float(m.group(2))


def lef_area(lef: Path, name: str) -> float:
    width, height = lef_size(lef, name)
    return round(width * height, 6)


# WRITING

def _num(x) -> str:
    if x is None or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise LibertyError(f"not a finite number: {x!r}")
    return f"{x:.6g}"


def _index(values, what) -> str:
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{what} is not strictly increasing: {values}")
    return ", ".join(_num(v) for v in values)


def _table(name, template, rows, n_i, n_j, where) -> list[str]:
    if len(rows) != n_i or any(len(r) != n_j for r in rows):
        raise LibertyError(f"{where}: {name} is not {n_i} x {n_j}")
    try:
        vals = ", ".join('"' + ", ".join(_num(v) for v in r) + '"' for r in rows)
    except LibertyError as e:
        raise LibertyError(f"{where}: {name}: {e}") from None
    return [f"{name} ({template}) {{", f"  values ({vals});", "}"]


def _indent(lines, n) -> list[str]:
    return [" " * n + x for x in lines]


def cell_group(name: str, m: dict, function: dict, area: float, n_i: int, n_j: int,
               max_load: float) -> list[str]:
    for key in ("inputs", "outputs", "arcs", "leakage", "netlist_sha256"):
        if key not in m:
            raise LibertyError(f"{name}: the measures lack {key}")
    if not m["leakage"]:
        raise LibertyError(f"{name}: no leakage state")
    out = [f"cell ({name}) {{",
           f"  /* extracted netlist sha256 {m['netlist_sha256']} (signoff extract) */",
           f"  area : {_num(area)};",
           f"  cell_leakage_power : "
           f"{_num(sum(r['power_nw'] for r in m['leakage']) / len(m['leakage']))};",
           "  pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
           "  pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
    for r in m["leakage"]:
        when = " & ".join(p if v else f"!{p}" for p, v in r["state"].items())
        out.append(f"  leakage_power () {{ when : \"{when}\"; value : {_num(r['power_nw'])}; }}")
    for p in m["inputs"]:
        caps = (m.get("pin_cap_pf") or {}).get(p) or {}
        if not caps.get("rise") or not caps.get("fall"):
            raise LibertyError(f"{name}: input {p} has no measured capacitance")
        rise = sum(caps["rise"]) / len(caps["rise"])
        fall = sum(caps["fall"]) / len(caps["fall"])
        out += [f"  pin ({p}) {{", "    direction : input;",
                f"    capacitance : {_num((rise + fall) / 2)};",
                f"    rise_capacitance : {_num(rise)};", f"    fall_capacitance : {_num(fall)};",
                "    related_power_pin : VDD;", "    related_ground_pin : VSS;"]
        out += _indent(constraint_groups(name, p, m.get("constraints", [])), 4) + ["  }"]
    clock = (m.get("domino") or {}).get("clock")
    for o in m["outputs"]:
        if o not in function:
            raise LibertyError(f"{name}: no function for output {o}")
        arcs = [a for a in m["arcs"] if a["out"] == o]
        if not arcs:
            raise LibertyError(f"{name}: output {o} has no arc")
        if clock:
            domino_arcs(name, clock, o, arcs)
        out += [f"  pin ({o}) {{", "    direction : output;",
                f"    function : \"{function[o]}\";", f"    max_capacitance : {_num(max_load)};",
                "    related_power_pin : VDD;", "    related_ground_pin : VSS;"]
        for a in arcs:
            where = f"{name} {a['pin']} -> {o} ({a['when']})"
            body = [f"related_pin : \"{a['pin']}\";", f"timing_sense : {a['sense']};",
                    "timing_type : combinational;"]
            if a["when"]:
                body += [f"when : \"{a['when']}\";", f"sdf_cond : \"{_sdf(a['when'])}\";"]
            for t in (t for e in edges(a, where) for t in TABLES[e]):
                if t not in a["tables"]:
                    raise LibertyError(f"{where}: no {t}")
                body += _table(t, DELAY, a["tables"][t], n_i, n_j, where)
            out += _indent(["timing () {"] + _indent(body, 2) + ["}"], 4)
        for a in arcs:
            where = f"{name} {a['pin']} -> {o} ({a['when']}) power"
            body = [f"related_pin : \"{a['pin']}\";"]
            if a["when"]:
                body.append(f"when : \"{a['when']}\";")
            for t in (POWER[e] for e in edges(a, where)):
                if t not in a["tables"]:
                    raise LibertyError(f"{where}: no {t}")
                body += _table(t, ENERGY, a["tables"][t], n_i, n_j, where)
            out += _indent(["internal_power () {"] + _indent(body, 2) + ["}"], 4)
        out.append("  }")
    return out + ["}"]


def edges(arc: dict, where: str) -> list[str]:
    """The output edges an arc has tables for: both, or the rise alone (a domino rail)."""
    got = arc.get("edges", ["rise", "fall"])
    if got not in (["rise", "fall"], ["rise"]):
        raise LibertyError(f"{where}: output edges {got} are neither both nor the rise alone")
    return got


def domino_arcs(name: str, clock: str, out: str, arcs: list) -> None:
    """A domino output rises from its input rails and from the clock, and falls by the clock
    alone (precharge): each arc of a rail is a positive-unate rise, and the clock has one
    with both edges."""
    if not any(a["pin"] == clock and a.get("edges", ["rise", "fall"]) == ["rise", "fall"]
               for a in arcs):
        raise LibertyError(f"{name}: output {out} of a domino cell has no arc from {clock} "
                           "with both edges")
    for a in arcs:
        if a["pin"] != clock and (a.get("edges") != ["rise"] or a["sense"] != "positive_unate"):
            raise LibertyError(f"{name}: {a['pin']} -> {out} ({a['when']}) of a domino cell is "
                               "not a positive-unate rise alone")


def filler_group(name: str, area: float) -> list[str]:
    """A filler slice: area and supplies, no pins, never chosen by synthesis."""
    return [f"cell ({name}) {{", f"  area : {_num(area)};", "  dont_touch : true;",
            "  dont_use : true;",
            "  pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
            "  pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }", "}"]


def constraint_groups(name: str, pin: str, cons: list) -> list[str]:
    """Setup and hold of an input against the clock, one scalar value an edge of the input."""
    out = []
    kinds = sorted({(c["related"], c["type"]) for c in cons if c["pin"] == pin})
    for related, kind in kinds:
        edges = {c["edge"]: c["value_ns"] for c in cons
                 if c["pin"] == pin and (c["related"], c["type"]) == (related, kind)}
        if set(edges) != {"rise", "fall"}:
            raise LibertyError(f"{name}: {kind} of {pin} lacks an edge ({sorted(edges)})")
        out += ["timing () {", f"  related_pin : \"{related}\";", f"  timing_type : {kind};",
                f"  rise_constraint (scalar) {{ values (\"{_num(edges['rise'])}\"); }}",
                f"  fall_constraint (scalar) {{ values (\"{_num(edges['fall'])}\"); }}", "}"]
    return out


def _sdf(when: str) -> str:
    """An SDF condition from a `when` of literals joined by &: a == 1'b1 && b == 1'b0."""
    terms = [t.strip() for t in when.split("&")]
    return " && ".join(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1" for t in terms)


def text(measures: dict, functions: dict, areas: dict, source: str,
         fillers: tuple = ()) -> str:
    """The whole Liberty of one corner; fillers are the filler slices, by name."""
    corner = measures.get("corner") or {}
    for key in ("name", "vdd", "temp"):
        if key not in corner:
            raise LibertyError(f"the measures name no corner {key}")
    for key in ("run", "commit"):
        if not measures.get(key):
            raise LibertyError(f"the measures name no {key} of make lib")
    slews = _index(measures.get("slews_ns"), "the input transition index")
    loads = _index(measures.get("loads_pf"), "the load index")
    n_i, n_j = len(measures["slews_ns"]), len(measures["loads_pf"])
    name = corner["name"]
    head = [f"/* generated by epsilon_rail.characterisation.liberty from {source}, make lib run "
            f"{measures['run']} of commit {measures['commit']}; do not edit */",
            f"library (er_{name}) {{",
            "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
            "  current_unit : \"1mA\";", "  pulling_resistance_unit : \"1kohm\";",
            "  leakage_power_unit : \"1nW\";", "  capacitive_load_unit (1, pf);",
            "  nom_process : 1.0;", f"  nom_voltage : {_num(corner['vdd'])};",
            f"  nom_temperature : {_num(corner['temp'])};",
            f"  operating_conditions ({name}) {{ process : 1.0; voltage : {_num(corner['vdd'])}; "
            f"temperature : {_num(corner['temp'])}; }}",
            f"  default_operating_conditions : {name};",
            "  voltage_map (VDD, " + _num(corner["vdd"]) + ");", "  voltage_map (VSS, 0);"]
    for edge in ("rise", "fall"):
        head += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                 f"  slew_lower_threshold_pct_{edge} : 20;",
                 f"  slew_upper_threshold_pct_{edge} : 80;"]
    head += ["  slew_derate_from_library : 1;", "  default_max_transition : "
             + _num(2 * measures["slews_ns"][-1]) + ";",
             f"  lu_table_template ({DELAY}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{slews}\");", f"    index_2 (\"{loads}\");", "  }",
             f"  power_lut_template ({ENERGY}) {{", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{slews}\");", f"    index_2 (\"{loads}\");", "  }"]
    body = []
    cells = measures.get("cells") or {}
    if not cells:
        raise LibertyError("the measures hold no cell")
    for cname in sorted(set(cells) | set(fillers)):
        if cname in fillers:
            if cname in cells or cname not in areas:
                raise LibertyError(f"{cname}: a filler with measures or with no area")
            body += _indent(filler_group(cname, areas[cname]), 2)
            continue
        if cname not in areas or cname not in functions:
            raise LibertyError(f"{cname}: no area or function")
        body += _indent(cell_group(cname, cells[cname], functions[cname], areas[cname], n_i, n_j,
                                  measures["loads_pf"][-1]), 2)
    return "\n".join(head + body + ["}"]) + "\n"


def functions(cell) -> dict:
    return {p: fn.to_liberty(t) for p, t in ports.trees(cell).items()}


def write(root: Path = ROOT) -> list[Path]:
    R = rules_mod.load()
    done = []
    for corner in sim.corners(root):
        src = root / "build" / "lib" / corner["name"] / "measures.json"
        if not src.exists():
            raise LibertyError(f"no {src.relative_to(root)}: run make lib")
        measures = json.loads(src.read_text())
        names = sorted(measures.get("cells") or {})
        cells = {n: topology.load(root / "cells" / f"{n}.toml", R) for n in names}
        fillers = tuple(n for n in characterise.left_out(root) if n not in characterise.NOT_CELLS)
        # the LEF signoff compares the area with: the views just built
        areas = {n: lef_area(root / "build" / "views" / "lef" / f"{n}.lef", n)
                 for n in names + list(fillers)}
        lib = text(measures, {n: functions(c) for n, c in cells.items()}, areas,
                   f"build/lib/{corner['name']}/measures.json, which "
                   "epsilon_rail.characterisation.characterise measured on signoff's extraction "
                   "(make lib)", fillers)
        out = path(corner["name"], root)
        out.parent.mkdir(exist_ok=True)
        out.write_text(lib)
        done.append(out)
    return done


# READING

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # simple attributes: name -> text
    complex: dict = field(default_factory=dict)   # complex attributes: name -> [args]
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]


TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def read(text_: str) -> Group:
    """The library group of a Liberty text; a syntax error is a LibertyError."""
    toks = [t for t in TOKEN.findall(text_) if t.strip() and not t.startswith("/*")]
    pos = 0

    def take(want=None):
        nonlocal pos
        if pos >= len(toks):
            raise LibertyError(f"Liberty ends early (wanted {want or 'more'})")
        t = toks[pos]
        if want is not None and t != want:
            raise LibertyError(f"Liberty: {want!r} wanted, {t!r} found (token {pos})")
        pos += 1
        return t

    def peek():
        if pos >= len(toks):
            raise LibertyError("Liberty ends early")
        return toks[pos]

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def args():
        take("(")
        out = []
        while peek() != ")":
            t = take()
            if t != ",":
                out.append(unq(t))
        take(")")
        return out

    def group(kind, a):
        g = Group(kind, a)
        take("{")
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                g.attrs[name] = unq(take())
                if peek() == ";":
                    take(";")
            else:
                a2 = args()
                if peek() == "{":
                    g.groups.append(group(name, a2))
                else:
                    g.complex[name] = a2
                    if peek() == ";":
                        take(";")
        take("}")
        return g

    kind = take()
    lib = group(kind, args())
    if pos != len(toks):
        raise LibertyError(f"Liberty: text after the library group (token {pos})")
    return lib


def hashes(lib_text: str) -> dict:
    """cell -> the sha256 its group names."""
    out = {}
    for m in re.finditer(r"cell \((\w+)\) \{\s*" + HASH.pattern, lib_text):
        out[m.group(1)] = m.group(2)
    return out


def table_at(g: Group, i: int, j: int) -> float:
    rows = g.complex.get("values")
    if rows is None:
        raise LibertyError(f"{g.kind}: no values")
    return float(rows[i].split(",")[j])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.characterisation.liberty",
                                 description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    try:
        for p in write():
            print(f"liberty: wrote {p.relative_to(ROOT)}")
    except (LibertyError, topology.TopologyError, OSError) as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

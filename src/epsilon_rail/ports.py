"""A cell's ports as its views see them: each output rail's function over the input ports, and
each port's direction, from the topology description (R10). The Verilog model, the Liberty,
the characterisation, the routed block's netlist and the layout's pins read them alike."""

from __future__ import annotations

from . import function as fn

SUPPLIES = ("VDD", "VSS")


class PortError(ValueError):
    pass


def trees(cell) -> dict[str, tuple]:
    """Output port -> the function's tree over the input ports (Liberty's function too)."""
    out = {}
    for o in cell.outputs:
        tree = fn.parse(cell.function[o])
        used = fn.variables(tree)
        railed = [v for v in used if v in cell.rails]
        if o in cell.rails:
            if railed and len(railed) == len(used):
                trees = [fn.parse(e) for e in fn.dual_rail(tree, cell.rails)]
            elif not railed:
                trees = [tree, ("not", tree)]
            else:
                raise PortError(f"{cell.name}: output {o} mixes dual-rail and single-rail "
                                   f"inputs ({' '.join(used)}); no model for that is built yet")
            pairs = zip(cell.rails[o], trees)
        else:
            if railed:
                raise PortError(f"{cell.name}: single-rail output {o} of dual-rail inputs "
                                   f"{' '.join(railed)}; no model for that is built yet")
            pairs = [(o, tree)]
        for port, t in pairs:
            # the clock gates each output rail: 0 in precharge, as check_function asks
            out[port] = ("and", [("var", cell.clock), t]) if cell.clock else t
    return out


def directions(cell) -> dict[str, str]:
    """Port -> input or output, every port but the supplies."""
    outs = {r for o in cell.outputs for r in cell.rails.get(o, [o])}
    ins = {r for i in cell.inputs for r in cell.rails.get(i, [i])}
    if cell.clock:
        ins.add(cell.clock)
    dirs = {}
    for p in cell.ports:
        if p in SUPPLIES:
            continue
        if p in outs and p in ins:
            raise PortError(f"{cell.name}: port {p} is both an input and an output")
        if p not in outs and p not in ins:
            raise PortError(f"{cell.name}: port {p} is no input, output, rail or clock")
        dirs[p] = "output" if p in outs else "input"
    return dirs

"""Rail balance on wire plus junction capacitance, from an extracted netlist (R7; second
review, case 2).

    python -m epsilon_rail.junction NETLIST T F

benches/railcap.py counts only capacitor elements, so two rails whose output drains differ in
area or perimeter (AD/PD) pass it. This is the second figure at the same bound: for each rail,
C_wire is every capacitor element with the rail on either terminal, once at its full value (the
railcap rule: a capacitor between the two rails counts for both), and C_junction is the
zero-bias diffusion capacitance of every transistor drain and source on the rail, from the
geometry Magic writes (AD, AS in um^2, PD, PS in um: the deck runs with scale 1e-6) and the
constants of the device's model in the kit at tt (JUNCTION below). Printed per rail in fF, with
mismatch_pct = 100 * |C_T - C_F| / min(C_T, C_F) on the totals.

Left out: the bias dependence of the junctions (mj, mjsw, mjswg, pb...), their temperature
dependence (tcj, tcjsw, tcjswg; the constants are at tnom = 30 C), and gate capacitance.
Any doubt is a named failure: no netlist, a line that does not parse, an element other than a
capacitor or a kit transistor, an unknown model, a hierarchical netlist, a rail without
capacitors or without a diffusion.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path


class JunctionError(ValueError):
    pass


class NetlistMissing(JunctionError):
    pass


class UnparsedLine(JunctionError):
    pass


class UnknownModel(JunctionError):
    pass


class HierarchicalNetlist(JunctionError):
    pass


class NoCapacitance(JunctionError):
    pass


@dataclass(frozen=True)
class Diode:
    """Zero-bias junction constants of one BSIM4 model card, in its own units."""
    cjs: float      # F/m^2, bottom (area)
    cjsws: float    # F/m, sidewall along field oxide
    cjswgs: float   # F/m, sidewall along the gate edge
    dwc: float      # m; dwj is not given, so it defaults to dwc: gate edge = W - 2 dwj


# The tt corner: sky130A/libs.tech/ngspice/sky130.lib.spice, section `.lib tt`, includes
# corners/tt.spice, which includes the model cards in sky130A/libs.ref/sky130_fd_pr/spice/:
#   sky130_fd_pr__nfet_01v8__tt.pm3.spice (directly),
#   sky130_fd_pr__pfet_01v8__tt.pm3.spice and sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice
#   (through their __tt.corner.spice, whose ajunction_mult/pjunction_mult no card reads).
# Every bin of a file (180, 108, 88 cards) gives the same cjs, cjsws, cjswgs and dwc; cjd,
# cjswd, cjswgd are not given, so the drain takes the source's values (BSIM4 defaults).
# tests/test_junction.py reads the kit and checks this table against it.
JUNCTION = {
    "sky130_fd_pr__nfet_01v8": Diode(1.339749237e-3, 3.67354204e-11, 2.38232788e-10, 0.0),
    "sky130_fd_pr__nfet_01v8_lvt": Diode(1.2094836e-3, 3.230311424e-11, 1.795291232e-10, 2.6e-8),
    "sky130_fd_pr__pfet_01v8": Diode(7.380194454e-4, 9.888892e-11, 2.39155046e-10, 0.0),
}

# SPICE number, scale suffix, optional "F" for farad: the railcap rule, for capacitor values.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)f?", re.I)
PLAIN = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.I)
# Magic's geometry, and nothing else: m=, nf= or mult= would change what AD/PD mean per device.
GEOMETRY = {"ad", "pd", "as", "ps", "w", "l"}


def logical_lines(text: str) -> list[str]:
    """Lines with comments dropped and '+' continuations joined to their element."""
    lines: list[str] = []
    for raw in text.splitlines():
        # ngspice inline comments: ';' anywhere, '$' after a blank (Magic's "$ **FLOATING").
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue            # a comment may sit between an element and its continuation
        if line.startswith("+"):
            if not lines:
                raise UnparsedLine("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def farads(text: str, line: str) -> float:
    m = VALUE.fullmatch(text)
    if not m:
        raise UnparsedLine(f"unparsable capacitor value {text!r}: {line}")
    return float(m[1]) * SCALE[m[2].lower()]


def gate_edge_um(dev: Diode, w_um: float) -> float:
    return w_um - 2 * dev.dwc * 1e6


def junction_fF(dev: Diode, area_um2: float, perim_um: float, w_um: float) -> float:
    """One drain or source at zero bias, as BSIM4 with permod = 1 (every card sets it) takes
    AD/PD: PD includes the gate edge, which is charged at cjswgs, the rest of PD at cjsws.
    Magic's PD does include it (a shared region between two 0.5 um gates 0.31 um apart gives
    each device pd = 0.81 = (2 * 0.5 + 2 * 0.31) / 2). 1 F/m^2 = 1e3 fF/um^2; 1 F/m = 1e9 fF/um."""
    edge = gate_edge_um(dev, w_um)
    return area_um2 * dev.cjs * 1e3 + (perim_um - edge) * dev.cjsws * 1e9 + edge * dev.cjswgs * 1e9


def _device(tok: list[str], line: str, subckts: set[str]):
    """(drain, source, model, geometry) of an X line of a kit transistor: Xn d g s b model k=v."""
    pos = [t for t in tok if "=" not in t]
    params = [t for t in tok if "=" in t]
    if len(pos) != 6 or tok[:6] != pos:
        raise UnparsedLine(f"not 'Xname d g s b model k=v ...': {line}")
    model = pos[5].lower()
    if model in subckts:
        raise HierarchicalNetlist(f"instance of the netlist's own subcircuit {pos[5]}: {line}")
    if model not in JUNCTION:
        raise UnknownModel(f"no junction constants for model {pos[5]!r}: {line}")
    geo = {}
    for p in params:
        key, _, value = p.partition("=")
        key = key.lower()
        if key not in GEOMETRY or key in geo or not PLAIN.fullmatch(value):
            raise UnparsedLine(f"device parameter {p!r} is not Magic's plain ad/pd/as/ps/w/l: "
                               f"{line}")
        geo[key] = float(value)
    if set(geo) != GEOMETRY:
        raise UnparsedLine(f"device without {sorted(GEOMETRY - set(geo))}: {line}")
    dev = JUNCTION[model]
    edge = gate_edge_um(dev, geo["w"])
    if edge <= 0 or geo["ad"] < 0 or geo["as"] < 0:
        raise UnparsedLine(f"device geometry out of range: {line}")
    for p in ("pd", "ps"):
        # permod = 1 reads PD/PS as including the gate edge; a shorter one would be clamped by
        # the simulator to zero sidewall, a sign the netlist does not mean what the model reads.
        if geo[p] < edge:
            raise UnparsedLine(f"{p} = {geo[p]} um is shorter than the gate edge {edge:.6g} um: "
                               f"{line}")
    return pos[1].lower(), pos[3].lower(), dev, geo


@dataclass(frozen=True)
class Rail:
    wire_fF: float
    junction_fF: float

    @property
    def total_fF(self) -> float:
        return self.wire_fF + self.junction_fF


@dataclass(frozen=True)
class Pair:
    t: Rail
    f: Rail

    @property
    def mismatch_pct(self) -> float:
        ct, cf = self.t.total_fF, self.f.total_fF
        return 100 * abs(ct - cf) / min(ct, cf)


def within(pct: float, bound: float) -> bool:
    """The rail-balance row: a mismatch at the bound passes, any above it fails."""
    return pct <= bound


def balance(netlist: Path | str, t: str, f: str) -> Pair:
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistMissing(f"cannot read netlist {path}: {e}") from None
    rails = (t.lower(), f.lower())               # SPICE names are case-insensitive
    if rails[0] == rails[1]:
        raise JunctionError(f"the two rails are the same net: {t}")
    lines = logical_lines(text)
    heads = [re.sub(r"\s*=\s*", "=", ln).split() for ln in lines]     # "ad = 1" -> "ad=1"
    subckts = {tok[1].lower() for tok in heads if tok[0].lower() == ".subckt" and len(tok) > 1}
    if sum(tok[0].lower() == ".subckt" for tok in heads) > 1:
        raise HierarchicalNetlist(f"{path}: more than one .subckt: rail names would be ambiguous")
    wire = dict.fromkeys(rails, 0.0)
    junc = dict.fromkeys(rails, 0.0)
    n_caps = dict.fromkeys(rails, 0)
    n_diff = dict.fromkeys(rails, 0)
    for tok, line in zip(heads, lines):
        head = tok[0].lower()
        if head in (".subckt", ".ends", ".end"):
            continue
        if head.startswith("c"):
            # Only "Cname n1 n2 value" or "... c=value": a model, m= or ic= is refused.
            if len(tok) != 4:
                raise UnparsedLine(f"unsupported capacitor line: {line}")
            value = tok[3][2:] if tok[3].lower().startswith("c=") else tok[3]
            ff = farads(value, line) * 1e15
            for r in {tok[1].lower(), tok[2].lower()} & set(rails):   # once per capacitor
                wire[r] += ff
                n_caps[r] += 1
        elif head.startswith("x"):
            drain, source, dev, g = _device(tok, line, subckts)
            if drain in rails:
                junc[drain] += junction_fF(dev, g["ad"], g["pd"], g["w"])
                n_diff[drain] += 1
            if source in rails:
                junc[source] += junction_fF(dev, g["as"], g["ps"], g["w"])
                n_diff[source] += 1
        else:
            # M, D, R, .include, .option...: a resistor splits a rail into nodes this sum
            # would miss; any other element or card carries what this file does not read.
            raise UnparsedLine(f"not a capacitor or a kit transistor: {line}")
    for name, r in zip((t, f), rails):
        if n_caps[r] == 0 or n_diff[r] == 0:
            raise NoCapacitance(f"rail {name} has {n_caps[r]} capacitors and {n_diff[r]} "
                                f"drains or sources in {path}")
    pair = Pair(Rail(wire[rails[0]], junc[rails[0]]), Rail(wire[rails[1]], junc[rails[1]]))
    if min(pair.t.total_fF, pair.f.total_fF) <= 0:
        raise NoCapacitance(f"a rail's capacitance sums to zero or less in {path}")
    return pair


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.junction",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("true_net")
    ap.add_argument("false_net")
    a = ap.parse_args(argv)
    try:
        p = balance(a.netlist, a.true_net, a.false_net)
    except JunctionError as e:
        print(f"junction: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    # Nothing is printed until every check has passed: no partial figures.
    for side, rail in (("T", p.t), ("F", p.f)):
        print(f"C_{side}_wire_fF = {rail.wire_fF:.10g}")
        print(f"C_{side}_junction_fF = {rail.junction_fF:.10g}")
        print(f"C_{side}_fF = {rail.total_fF:.10g}")
    print(f"mismatch_pct = {p.mismatch_pct:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Topology descriptions, cells/NAME.toml (architecture, section 4), and their logic check.

load() reads and checks a description against the rule table; every error names the file,
and the device and field where there is one. switch_level() and check_function() show, before
any layout exists, that the device list computes the stated function (R7).
"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from . import function as fn
from . import rules as rules_mod

STYLES = ("static", "wddl", "sabl", "sablfc", "buffer", "converter", "filler")
ROWS = ("P", "N1", "N2")
REQUIRED = ("name", "style", "drive", "ports", "inputs", "outputs", "nets", "function",
            "devices", "pairs", "critical")
OPTIONAL = ("rails", "clock", "dpdn_nodes", "image", "placement", "floorplan")
FILLER = ("name", "style", "drive", "ports", "sites", "taps")   # a filler slice's keys, all needed
FIELDS = ("name", "type", "d", "g", "s", "b", "W", "L", "row")


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    d: str
    g: str
    s: str
    b: str
    w: float          # um, as written
    l: float          # um
    row: str
    w_u: int          # W in grid units (exact)

    @property
    def pfet(self) -> bool:
        return self.type.startswith("pfet")


@dataclass
class Cell:
    name: str
    style: str
    drive: int
    ports: list[str]
    inputs: list[str]         # logical inputs; a dual-rail pin's rails are in `rails`
    outputs: list[str]        # logical outputs, the keys of `function`
    nets: list[str]           # internal nets
    function: dict[str, str]
    devices: list[Device]
    pairs: list[list[str]]
    critical: dict[str, float]
    rails: dict[str, list[str]] = field(default_factory=dict)
    clock: str | None = None
    dpdn_nodes: list[str] = field(default_factory=list)
    path: Path | None = None
    placement: dict | None = None   # [placement] as `make search` recorded it
    image: dict | None = None       # [image]: the rail pairs' halves (image.py reads it)
    floorplan: dict | None = None   # [floorplan]: a placement drawn by hand, tried first
    sites: int | None = None        # a filler's width in sites
    taps: bool = True               # a filler's tap stripes


_NUMBER = re.compile(r"\d+(\.\d+)?$")      # W and L: plain decimals in um


def _strings(raw, key, where) -> list[str]:
    v = raw[key]
    if not (isinstance(v, list) and all(isinstance(x, str) and x for x in v)):
        raise TopologyError(f"{where}: {key} is not a list of names")
    if len(set(v)) != len(v):
        raise TopologyError(f"{where}: {key} names a net twice")
    return v


def _device(line, r, known, where) -> Device:
    f = line.split() if isinstance(line, str) else []
    if len(f) != len(FIELDS):
        raise TopologyError(f"{where}: device line {line!r} has {len(f)} fields, "
                            f"not {len(FIELDS)} ({' '.join(FIELDS)})")
    at = f"{where}: device {f[0]}"
    if f[1] not in r.get("devices.types"):
        raise TopologyError(f"{at}: type {f[1]} is not one of {', '.join(r.get('devices.types'))}")
    for k, net in zip("dgsb", f[2:6]):
        if net not in known:
            raise TopologyError(f"{at}: {k} net {net} is neither a port nor an internal net")
    for k, v in (("W", f[6]), ("L", f[7])):
        if not _NUMBER.match(v):
            raise TopologyError(f"{at}: {k} {v!r} is not a number in um")
    try:
        w_u = rules_mod.check_width(r, f[6], f"{at}, field W")
    except rules_mod.RulesError as e:
        raise TopologyError(str(e)) from None
    if Fraction(f[7]) != Fraction(str(r.get("devices.l"))):
        raise TopologyError(f"{at}: L {f[7]} um is not {r.get('devices.l')} um (R3)")
    dev = Device(f[0], f[1], f[2], f[3], f[4], f[5], float(f[6]), float(f[7]), f[8], w_u)
    if dev.row not in ROWS:
        raise TopologyError(f"{at}: row {dev.row} is not one of {', '.join(ROWS)}")
    if dev.pfet != (dev.row == "P"):
        raise TopologyError(f"{at}: row {dev.row} for a {dev.type} (pfets in P, nfets in N1, N2)")
    if dev.b != ("VDD" if dev.pfet else "VSS"):
        raise TopologyError(f"{at}: b net {dev.b}; a {dev.type}'s body is "
                            f"{'VDD' if dev.pfet else 'VSS'}")
    if dev.d == dev.s and not dummy(dev):
        raise TopologyError(f"{at}: d and s are both {dev.d}; only a dummy gate (an nfet in N1 "
                            "with d = s = VSS) joins its drain to its source")
    return dev


def dummy(d: Device) -> bool:
    """A dummy gate (architecture section 4): an nfet in N1 whose drain and source are both
    VSS, on the lighter rail of an input pair, so that both rails load their drivers alike."""
    return not d.pfet and d.row == "N1" and d.d == d.s == "VSS"


# Style: (clock, input rail pairs, output rail pairs), each needed (True) or refused (False)
STYLE_PORTS = {"static": (False, False, False), "buffer": (False, False, False),
               "wddl": (False, True, True), "sabl": (True, True, True),
               "sablfc": (True, True, True), "converter": (True, False, True)}


def style_fits(style: str, inputs: list, outputs: list, rails: dict, clock, where: str) -> None:
    """The clock and rail pairs that the style has: WDDL's inputs and outputs are pairs, SABL's
    are too with a clock, the converter takes single-rail inputs to pairs under a clock, and
    static CMOS and the buffer have neither."""
    want_clock, want_in, want_out = STYLE_PORTS[style]
    problems = []
    if want_clock and not clock:
        problems.append("a clock, and names none")
    elif clock and not want_clock:
        problems.append(f"no clock, and names {clock}")
    for what, pins, want in (("inputs", [i for i in inputs if i != clock], want_in),
                             ("outputs", outputs, want_out)):
        wrong = [p for p in pins if (p in rails) != want]
        if wrong:
            problems.append(f"{what} as rail pairs, and {' '.join(wrong)} "
                            f"{'is' if len(wrong) == 1 else 'are'} single-rail" if want else
                            f"single-rail {what}, and {' '.join(wrong)} "
                            f"{'is a rail pair' if len(wrong) == 1 else 'are rail pairs'}")
    if problems:
        raise TopologyError(f"{where}: style {style!r} needs {'; '.join(problems)}")


def load(path, rules=None) -> Cell:
    path = Path(path)
    r = rules or rules_mod.load()
    where = str(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TopologyError(f"{where}: no such topology description") from None
    except tomllib.TOMLDecodeError as e:
        raise TopologyError(f"{where}: not valid TOML: {e}") from None
    if raw.get("style") == "filler":
        return _filler(raw, path, where)
    for k in REQUIRED:
        if k not in raw:
            raise TopologyError(f"{where}: missing key {k}")
    extra = set(raw) - set(REQUIRED) - set(OPTIONAL)
    if extra:
        raise TopologyError(f"{where}: unknown key(s) {', '.join(sorted(extra))}")
    # the name is the file's stem, so that cdl and the views can say where a cell came from
    if raw["name"] != path.stem or not raw["name"].startswith("er_"):
        raise TopologyError(f"{where}: name {raw['name']!r} is not er_... and the file's stem")
    if raw["style"] not in STYLES:
        raise TopologyError(f"{where}: style {raw['style']!r} is not one of {', '.join(STYLES)}")
    if not (type(raw["drive"]) is int and raw["drive"] > 0):
        raise TopologyError(f"{where}: drive {raw['drive']!r} is not a positive integer")
    ports, nets = _strings(raw, "ports", where), _strings(raw, "nets", where)
    inputs, outputs = _strings(raw, "inputs", where), _strings(raw, "outputs", where)
    for rail in ("VDD", "VSS"):
        if rail not in ports:
            raise TopologyError(f"{where}: ports lack {rail}")
    if set(ports) & set(nets):
        both = " ".join(sorted(set(ports) & set(nets)))
        raise TopologyError(f"{where}: {both} both port and internal net")
    known = set(ports) | set(nets)

    def check(names, what, among=known, kind="a port or an internal net"):
        if not isinstance(names, (list, dict)):
            raise TopologyError(f"{where}: {what} is not a list of names")
        for n in names:
            if n not in among:
                raise TopologyError(f"{where}: {what} net {n} is not {kind}")

    # dual-rail pins: logical pin -> [true rail, false rail], both ports
    rails = raw.get("rails", {})
    if not isinstance(rails, dict):
        raise TopologyError(f"{where}: rails is not a table of pin = [true rail, false rail]")
    check(rails, "rails", set(inputs) | set(outputs), "a logical input or output")
    for pin, pair in rails.items():
        if not (isinstance(pair, list) and len(pair) == 2 and pair[0] != pair[1]
                and all(isinstance(x, str) for x in pair)):
            raise TopologyError(f"{where}: rails.{pin} is not [true rail, false rail]")
        check(pair, f"rails.{pin}", set(ports), "a port")
    clock = raw.get("clock")
    if clock is not None:
        check([clock], "clock", set(ports), "a port")
    for pin in inputs + outputs:
        if pin not in ports and pin not in rails:
            raise TopologyError(f"{where}: pin {pin} is neither a port nor a pin with rails")

    func = raw["function"]
    if not isinstance(func, dict) or set(func) != set(outputs):
        got = sorted(func) if isinstance(func, dict) else func
        raise TopologyError(f"{where}: function outputs {got} are not outputs {outputs}")
    names = list(dict.fromkeys(inputs + ([clock] if clock else [])))
    for out, expr in func.items():
        try:
            fn.parse(expr, names)
        except fn.FunctionError as e:
            raise TopologyError(f"{where}: function.{out}: {e}") from None

    if not isinstance(raw["devices"], list) or not raw["devices"]:
        raise TopologyError(f"{where}: devices is not a list of device lines")
    devices = [_device(line, r, known, where) for line in raw["devices"]]
    seen = set()
    for d in devices:
        if d.name in seen:
            raise TopologyError(f"{where}: device {d.name} named twice")
        seen.add(d.name)
    used = {n for d in devices for n in (d.d, d.g, d.s, d.b)}
    for n in ports + nets:
        if n not in used:
            raise TopologyError(f"{where}: net {n} touches no device")

    pairs = raw["pairs"]
    if not (isinstance(pairs, list) and all(isinstance(p, list) and len(p) == 2 for p in pairs)):
        raise TopologyError(f"{where}: pairs is not a list of [net, net]")
    for p in pairs:
        check(p, "pairs")
    critical = raw["critical"]
    if not isinstance(critical, dict):
        raise TopologyError(f"{where}: critical is not a table of net = weight")
    check(critical, "critical")
    for n, wt in critical.items():
        if isinstance(wt, bool) or not isinstance(wt, (int, float)) or wt <= 0:
            raise TopologyError(f"{where}: critical.{n} weight {wt!r} is not a positive number")
    style_fits(raw["style"], inputs, outputs, rails, clock, where)
    dpdn = raw.get("dpdn_nodes", [])
    check(dpdn, "dpdn_nodes", set(nets), "an internal net")
    if raw["style"] == "sablfc" and not dpdn:
        raise TopologyError(f"{where}: a fully connected SABL cell names its DPDN's internal "
                            "nodes in dpdn_nodes, which the discharge rule reads")
    placement = _placement(raw.get("placement"), where)
    floorplan = _floorplan(raw.get("floorplan"), where)
    image = raw.get("image")
    if image is not None:
        if not (isinstance(image, dict) and {"kind", "nets"} <= set(image) <= {"kind", "nets", "centre"}
                and image["kind"] == "mirror" and isinstance(image["nets"], dict)):
            raise TopologyError(f"{where}: image is not a table of kind = \"mirror\", nets and "
                                "(optionally) centre")
        for a, b in image["nets"].items():
            check([a, b] if isinstance(b, str) else [a, repr(b)], "image.nets")
        centre = image.get("centre", [])
        if not (isinstance(centre, list) and all(isinstance(x, str) for x in centre)):
            raise TopologyError(f"{where}: image.centre is not a list of device names")
        for name in centre:
            if name not in seen:
                raise TopologyError(f"{where}: image.centre names {name}, which is no device")
    return Cell(raw["name"], raw["style"], raw["drive"], ports, inputs, outputs, nets, func,
                devices, pairs, critical, rails, clock, dpdn, path, placement, image, floorplan)


def _filler(raw, path, where) -> Cell:
    """A filler slice (architecture section 2): supplies, a width in sites, taps or none; no
    devices and no logic."""
    missing = [k for k in FILLER if k not in raw]
    if missing:
        raise TopologyError(f"{where}: missing key {', '.join(missing)} (a filler has "
                            f"{', '.join(FILLER)})")
    extra = set(raw) - set(FILLER)
    if extra:
        raise TopologyError(f"{where}: key(s) {', '.join(sorted(extra))} in a filler, which has "
                            "no devices and no logic")
    if raw["name"] != path.stem or not raw["name"].startswith("er_"):
        raise TopologyError(f"{where}: name {raw['name']!r} is not er_... and the file's stem")
    if raw["ports"] != ["VDD", "VSS"]:
        raise TopologyError(f"{where}: a filler's ports are [\"VDD\", \"VSS\"], not {raw['ports']!r}")
    if type(raw["sites"]) is not int or raw["sites"] < 1:
        raise TopologyError(f"{where}: sites {raw['sites']!r} is not a positive whole number")
    if type(raw["drive"]) is not int or raw["drive"] != raw["sites"]:
        raise TopologyError(f"{where}: drive {raw['drive']!r} is not the filler's sites "
                            f"({raw['sites']}), the kit's fill_N convention")
    if type(raw["taps"]) is not bool:
        raise TopologyError(f"{where}: taps {raw['taps']!r} is not true or false")
    return Cell(raw["name"], "filler", raw["drive"], list(raw["ports"]), [], [], [], {}, [], [],
                {}, path=path, sites=raw["sites"], taps=raw["taps"])


def _sites(rec, where, table):
    """(sites, {device: (site, flipped)}) of a [placement] or [floorplan] table."""
    if type(rec["sites"]) is not int or rec["sites"] < 3:
        raise TopologyError(f"{where}: {table}.sites {rec['sites']!r} is not a whole number >= 3")
    devs = rec["devices"]
    if not isinstance(devs, dict):
        raise TopologyError(f"{where}: {table}.devices is not a table of name = [site, flipped]")
    for name, v in devs.items():
        if not (isinstance(v, list) and len(v) == 2 and type(v[0]) is int and v[1] in (0, 1)
                and type(v[1]) is int):
            raise TopologyError(f"{where}: {table}.devices.{name} {v!r} is not [site, 0 or 1]")
    return rec["sites"], {k: (v[0], v[1]) for k, v in devs.items()}


def _floorplan(rec, where):
    """[floorplan]: sites and devices (name = [site, flipped]) of a placement drawn by hand;
    in an imaged cell one half and the devices on the axis, the image's map gives the rest,
    and a band (as [placement]'s) where a pair crosses the axis. The search tries it alone
    (search.py)."""
    if rec is None:
        return None
    if not (isinstance(rec, dict) and {"sites", "devices"} <= set(rec) <= {"sites", "devices", "band"}):
        raise TopologyError(f"{where}: floorplan is not a table of sites, devices and (where a "
                            "pair crosses the axis) band")
    band = rec.get("band")
    if band is not None and not _band_ok(band):
        raise TopologyError(f"{where}: floorplan.band is not a table of layer, track, low and "
                            "columns = [a, e]")
    sites, devices = _sites(rec, where, "floorplan")
    return {"sites": sites, "devices": devices, "band": band}


def _band_ok(band) -> bool:
    return (isinstance(band, dict) and set(band) == {"layer", "track", "low", "columns"}
            and isinstance(band["layer"], str) and type(band["track"]) is int
            and isinstance(band["low"], str) and isinstance(band["columns"], list)
            and len(band["columns"]) == 2 and all(type(x) is int for x in band["columns"]))


def _placement(rec, where):
    """[placement]: sites (an integer), devices (name = [site, flipped]) and run (what made
    it). Only the form is checked here; place.check_record checks it against the devices."""
    if rec is None:
        return None
    if not isinstance(rec, dict) or not {"sites", "devices", "run"} <= set(rec) <= {
            "sites", "devices", "run", "band", "pins"}:
        raise TopologyError(f"{where}: placement is not a table of sites, devices, run and "
                            "(where a pair crosses the axis) band and pins")
    pins = rec.get("pins")
    if pins is not None and not (isinstance(pins, dict) and pins and all(
            isinstance(n, str) and type(k) is int for n, k in pins.items())):
        raise TopologyError(f"{where}: placement.pins is not a table of net = track")
    band = rec.get("band")
    if band is not None and not _band_ok(band):
        raise TopologyError(f"{where}: placement.band is not a table of layer, track, low and "
                            "columns = [a, e]")
    if not isinstance(rec["run"], str) or not rec["run"]:
        raise TopologyError(f"{where}: placement.run does not say which run made it")
    sites, devices = _sites(rec, where, "placement")
    return {"sites": sites, "devices": devices, "run": rec["run"], "band": band, "pins": pins}


# --- switch-level logic check ---------------------------------------------------------------

def always_on(d: Device) -> bool:
    """An nfet whose gate is VDD between two nodes that are not supplies (SABL's MON1-3 between
    the DPDN's two tops): a resistor that shares charge between the nodes it joins. Whether the
    sense amplifier's race still goes to the side the DPDN discharges depends on its strength
    (one nfet of L 0.15 um lost it, cells/er_xornor_sabl_x1.toml), which the switch level, having
    no strengths, cannot judge: it leaves the device out, and the analogue invariant bench,
    which runs with it, judges the race."""
    return not d.pfet and d.g == "VDD" and not {d.d, d.s} & {"VDD", "VSS"}


def _reach(cell, fixed, state, net, definite) -> set:
    """Values of the driven nets (rails, inputs) that net reaches through conducting channels;
    with definite=False a device whose gate is unknown counts as conducting. Always-on devices
    are left out (always_on)."""
    seen, todo, found = {net}, [net], set()
    while todo:
        n = todo.pop()
        for d in cell.devices:
            if n not in (d.d, d.s) or always_on(d):
                continue
            g = fixed.get(d.g, state.get(d.g))
            if not (g == (0 if d.pfet else 1) or (g is None and not definite)):
                continue
            m = d.s if n == d.d else d.d
            if m in fixed:
                found.add(fixed[m])      # a driven net ends the path: never pass through a rail
            elif m not in seen:
                seen.add(m)
                todo.append(m)
    return found


def _step(cell, fixed, state) -> dict:
    new = {}
    for n in state:
        sure, maybe = _reach(cell, fixed, state, n, True), _reach(cell, fixed, state, n, False)
        if not maybe:
            new[n] = state[n]            # floating: a dynamic node keeps its charge
        elif len(maybe) == 1 and (sure == maybe or maybe == {state[n]}):
            new[n] = next(iter(maybe))   # driven; or kept, where the one value it may meet
            # is the charge it holds (a precharged node behind a gate not yet known)
        else:
            new[n] = None                # fighting, or hanging on an unknown gate
    return new


def switch_level(cell: Cell, vector: dict, init: dict | None = None) -> dict:
    """Net -> 0, 1 or None with the driven ports at vector (VDD = 1, VSS = 0).

    A node driven by both rails, or by none, is None; with init (the previous state of a
    dynamic cell) a node driven by none keeps its value from init. Ternary simulation
    (Eichelberger): first every node that would change goes to None, then the nodes settle,
    so the result doesn't depend on the order of evaluation and a race shows as None.
    """
    stray = set(vector) - set(cell.ports) | {n for n in ("VDD", "VSS") if n in vector}
    if stray:
        raise TopologyError(f"{cell.name}: vector drives {' '.join(sorted(stray))}, "
                            "not input ports")
    fixed = {"VDD": 1, "VSS": 0, **vector}
    state = {n: (init or {}).get(n) for n in cell.ports + cell.nets if n not in fixed}
    for phase in (0, 1):
        for _ in range(4 * len(state) + 4):
            new = _step(cell, fixed, state)
            if phase == 0:
                new = {n: (v if v == state[n] else None) for n, v in new.items()}
            if new == state:
                break
            state = new
        else:
            raise AssertionError("ternary simulation always settles")
    return {**state, **fixed}


def _ports(cell, values: dict, precharge: bool) -> dict:
    """Port values for logical values: complementary rails, or (0, 0) in precharge."""
    out = {}
    for pin, v in values.items():
        if pin in cell.rails:
            t, f = cell.rails[pin]
            out[t], out[f] = (0, 0) if precharge else (v, 1 - v)
        else:
            out[pin] = v
    return out


def check_function(cell: Cell) -> list[str]:
    """One line per input vector and output where the network differs from the function.

    Dual-rail pins get only legal vectors: complementary rails in evaluation, all rails 0 in
    precharge, where every output rail must be 0. A clocked cell precharges with the clock at
    0 and evaluates with it at 1, starting from the precharged state (its dynamic nodes hold
    their charge); a dual-rail cell without a clock (WDDL) precharges through its inputs.
    """
    logic = [p for p in cell.inputs if p != cell.clock]
    trees = {o: fn.parse(e) for o, e in cell.function.items()}
    errors = []

    def compare(phase, env, got, want):
        for o in cell.outputs:
            rails = cell.rails.get(o, [o])
            exp = [0] * len(rails) if want is None else [want[o], 1 - want[o]][:len(rails)]
            seen = [got[n] for n in rails]
            if seen != exp:
                line = (f"{cell.name}: {phase} {' '.join(f'{k}={v}' for k, v in env.items())}: "
                        f"{' '.join(rails)} = {' '.join(map(str, seen))}, expected "
                        f"{' '.join(map(str, exp))}")
                if line not in errors:       # precharge vectors repeat across evaluations
                    errors.append(line)

    for values in fn.vectors(logic):
        pre = None
        if cell.rails or cell.clock:
            env = {**values, **({cell.clock: 0} if cell.clock else {})}
            pre = switch_level(cell, _ports(cell, env, True))
            compare("precharge", _ports(cell, env, True), pre, None)
        env = {**values, **({cell.clock: 1} if cell.clock else {})}
        got = switch_level(cell, _ports(cell, env, False), pre if cell.clock else None)
        compare("evaluate", env, got, {o: fn.evaluate(trees[o], env) for o in cell.outputs})
    return errors


def dangling(cell: Cell) -> list[str]:
    """Internal nets that meet fewer than two device terminals (drain, gate, source): no wire
    can join them to anything, whatever the placement."""
    count = {n: 0 for n in cell.nets}
    for d in cell.devices:
        for n in (d.d, d.g, d.s):
            if n in count:
                count[n] += 1
    return [n for n, k in count.items() if k < 2]


def function_warning(cell: Cell) -> str | None:
    """Where the network no longer computes the description's function: the first vector and
    output that differ, and how many differ; None where it does. The flow places such a cell
    all the same, so that a planted fault is judged on its layout (architecture section 5)."""
    if cell.style == "filler":
        return None
    errors = check_function(cell)
    if not errors:
        return None
    first = errors[0].split(": ", 1)[1]
    return (f"the network does not compute its function: {first}"
            + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))


def dpdn_tops(cell: Cell) -> set[str]:
    """The DPDN's tops: the nets, supplies and dpdn_nodes aside, that a device joins to a node
    of the DPDN (SABL: mt and mf)."""
    inner = set(cell.dpdn_nodes)
    return {m for d in cell.devices if not always_on(d) for n, m in ((d.d, d.s), (d.s, d.d))
            if n in inner and m not in inner and m not in ("VDD", "VSS")}


def undischarged(cell: Cell) -> dict[str, list[str]]:
    """For each legal evaluation vector (CLK at 1, rails complementary), the nodes of dpdn_nodes
    that no conducting path inside the DPDN joins to one of its tops; vectors where every node
    is joined are left out. The fully connected style needs an empty result (section 8): a node
    left out keeps the charge of an earlier evaluation. A cell without dpdn_nodes or without
    tops is a TopologyError."""
    tops = dpdn_tops(cell)
    if not cell.dpdn_nodes or not tops:
        raise TopologyError(f"{cell.name}: no dpdn_nodes, or none joined to a top, to judge")
    inner = set(cell.dpdn_nodes)
    logic = [p for p in cell.inputs if p != cell.clock]
    out = {}
    for values in fn.vectors(logic):
        env = _ports(cell, values, False)
        if cell.clock:
            env[cell.clock] = 1
        on = [d for d in cell.devices if not always_on(d) and {d.d, d.s} <= inner | tops
              and env.get(d.g, {"VDD": 1, "VSS": 0}.get(d.g)) == (0 if d.pfet else 1)]
        joined, todo = set(tops), list(tops)
        while todo:
            n = todo.pop()
            for d in on:
                if n in (d.d, d.s):
                    m = d.s if n == d.d else d.d
                    if m not in joined:
                        joined.add(m)
                        todo.append(m)
        left = [n for n in cell.dpdn_nodes if n not in joined]
        if left:
            out[" ".join(f"{k}={v}" for k, v in values.items())] = left
    return out

"""railcap: capacitance balance of a dual-rail output, from an extracted netlist.

Usage: python3 benches/railcap.py TRUE_NET FALSE_NET [--netlist FILE]
A signoff command bench: the netlist defaults to $SIGNOFF_NETLIST.

Measures the total capacitance on each rail: every capacitor element (C line)
with the rail on either terminal counts once, at its full value, whether it
goes to ground, to a supply or to another net; a capacitor between the two
rails counts for both. Prints C_T_fF, C_F_fF and
mismatch_pct = 100 * |C_T - C_F| / min(C_T, C_F).

Leaves out everything that is not a capacitor element: the junction
capacitance that Magic writes as AD/PD/AS/PS on the transistors, and the
transistors' gate capacitance, are not counted; nor is any bias dependence.
It is a wiring-capacitance balance, not a load-capacitance balance.
Any doubt is a failure: no netlist, a capacitor line whose value or form
does not parse, a rail without capacitors, a zero sum, a hierarchical netlist.
"""

import argparse
import os
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# SPICE number, scale suffix, optional "F" for farad ("1fF"; a lone "1F" is femto, as in SPICE).
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)f?", re.I)


def fail(msg):
    sys.exit(f"railcap: {msg}")


def farads(text):
    m = VALUE.fullmatch(text)
    if not m:
        raise ValueError(text)
    return float(m[1]) * SCALE[m[2].lower()]


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined to their element."""
    lines = []
    for raw in text.splitlines():
        # ngspice inline comments: ';' anywhere, '$' after a blank (Magic's "$ **FLOATING").
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue            # a comment may sit between an element and its continuation
        if line.startswith("+"):
            if not lines:
                fail("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def rail_caps(lines, rails):
    """Sum in fF and capacitor count for each rail (lower-case names)."""
    total = {r: 0.0 for r in rails}
    count = {r: 0 for r in rails}
    subckts = 0
    for line in lines:
        tok = re.sub(r"\s*=\s*", "=", line).split()     # "c = 1f" -> "c=1f"
        head = tok[0].lower()
        subckts += head == ".subckt"
        if not head.startswith("c"):
            continue
        # Only "Cname n1 n2 value" or "... c=value": a model, m= or ic= would change
        # what the value means, so it is refused rather than half read.
        if len(tok) != 4:
            fail(f"unsupported capacitor line: {line}")
        value = tok[3][2:] if tok[3].lower().startswith("c=") else tok[3]
        try:
            ff = farads(value) * 1e15
        except ValueError:
            fail(f"unparsable capacitor value {value!r}: {line}")
        for r in {tok[1].lower(), tok[2].lower()} & set(rails):  # a set: once per capacitor
            total[r] += ff
            count[r] += 1
    if subckts > 1:
        fail(f"{subckts} .subckt blocks: not a flat netlist, rail names would be ambiguous")
    return total, count


def main():
    ap = argparse.ArgumentParser(description="Rail capacitance mismatch from an extracted netlist.")
    ap.add_argument("true_net")
    ap.add_argument("false_net")
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = ap.parse_args()
    if not args.netlist:
        fail("no netlist: give --netlist or set SIGNOFF_NETLIST")
    try:
        with open(args.netlist) as f:
            text = f.read()
    except OSError as e:
        fail(f"cannot read netlist: {e}")
    t, f = args.true_net.lower(), args.false_net.lower()    # SPICE is case-insensitive
    if t == f:
        fail(f"the two rails are the same net: {args.true_net}")
    total, count = rail_caps(logical_lines(text), (t, f))
    for name, r in ((args.true_net, t), (args.false_net, f)):
        if count[r] == 0:
            fail(f"rail {name} has no capacitor in {args.netlist}")
    low = min(total[t], total[f])
    if low <= 0:
        fail(f"rail capacitance sums to {low} fF: no mismatch to divide")
    # Nothing is printed until every check has passed: no partial figures.
    print(f"C_T_fF = {total[t]:.10g}")
    print(f"C_F_fF = {total[f]:.10g}")
    print(f"mismatch_pct = {100 * abs(total[t] - total[f]) / low:.10g}")


if __name__ == "__main__":
    main()

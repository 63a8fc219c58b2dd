"""The rail-balance proof (architecture section 5, DR11): z3 over the +-tolerance box.

For each output pair (T, F), every unit cap u_k of capmodel.KEYS is a real variable within
[(100 - tol) %, (100 + tol) %] of the table's integer, and C_T = sum(u_k * terms_T[k]),
C_F likewise (units of 2.5e-7 aF). z3 is asked whether 100 * |C_T - C_F| > b * min(C_T, C_F)
can hold anywhere in the box: unsat is "proved"; sat is "refuted" with the point it found;
unknown, a resource limit hit included, is "unknown". All numbers are exact rationals, so a
pair exactly on the bound is proved and one a grid unit past it is not. The work limit is
z3's rlimit, a count, never seconds.
"""

from __future__ import annotations

import json
from fractions import Fraction
from pathlib import Path

import z3

from . import ROOT, capmodel
from .layout import Layout
from .rules import Rules

PROOF_DIR = ROOT / "build" / "proof"
RLIMIT = 10_000_000          # z3 resource units a pair; a slice's pairs need far fewer


def exact(x) -> Fraction:
    """A percentage from the table or a caller as an exact rational (2.0 -> 2)."""
    return Fraction(str(x)) if isinstance(x, float) else Fraction(x)


def q(x: Fraction, ctx) -> z3.ArithRef:
    x = Fraction(x)
    return z3.RealVal(f"{x.numerator}/{x.denominator}", ctx)


def breaks(ct: Fraction, cf: Fraction, b: Fraction) -> bool:
    return 100 * abs(ct - cf) > b * min(ct, cf)


def prove_pair(tT: dict, tF: dict, R: Rules, b: Fraction, tol: Fraction, rlimit: int) -> dict:
    ctx = z3.Context()
    s = z3.Solver(ctx=ctx)
    s.set("rlimit", rlimit)
    keys = [k for k in capmodel.KEYS if tT[k] or tF[k]]
    u = {k: z3.Real(k, ctx) for k in keys}
    for k in keys:
        c = R.cap(k)
        s.add(u[k] >= q(c * (100 - tol) / 100, ctx), u[k] <= q(c * (100 + tol) / 100, ctx))
    ct = z3.Sum([u[k] * q(tT[k], ctx) for k in keys])
    cf = z3.Sum([u[k] * q(tF[k], ctx) for k in keys])
    d = ct - cf
    s.add(100 * z3.If(d >= 0, d, -d) > q(b, ctx) * z3.If(ct <= cf, ct, cf))
    verdict = s.check()
    if verdict == z3.unsat:
        return {"result": "proved"}
    if verdict == z3.unknown:
        return {"result": "unknown", "reason": s.reason_unknown()}
    m = s.model()
    point = {k: m.eval(u[k], model_completion=True).as_fraction() for k in keys}
    # Check z3's point with Fractions: a counterexample that does not break the bound is a bug.
    ct_x, cf_x = capmodel.dot(tT, R, _scale(point, R)), capmodel.dot(tF, R, _scale(point, R))
    if not breaks(ct_x, cf_x, b):
        raise RuntimeError(f"z3 gave a point that does not break the bound: {point}")
    unit = capmodel.unit_aF(R)
    return {"result": "refuted", "counterexample": {
        "u": {k: str(v) for k, v in point.items()},   # aF/um^2 x 100 or aF/um x 100, exact
        "C_T_aF": str(ct_x * unit), "C_F_aF": str(cf_x * unit)}}


def _scale(point: dict, R: Rules) -> dict:
    return {k: v / R.cap(k) for k, v in point.items()}


def prove(layout: Layout, pairs, R: Rules, b_pct, tolerance_pct=20, rlimit: int = RLIMIT) -> dict:
    """Prove every pair (T, F) of nets balanced within b_pct % over the tolerance box."""
    pairs = [tuple(p) for p in pairs]
    if not pairs:
        raise ValueError(f"{layout.cell}: no rail pairs to prove")
    b, tol = exact(b_pct), exact(tolerance_pct)
    if b < 0 or not 0 <= tol < 100:
        raise ValueError(f"{layout.cell}: bound {b_pct} % or tolerance {tolerance_pct} % out of range")
    everything = capmodel.all_terms(layout, R)
    unit = capmodel.unit_aF(R)
    rows = []
    for T, F in pairs:
        for net in (T, F):
            if net not in everything:
                raise ValueError(f"{layout.cell}: pair ({T}, {F}): no conducting shape of net {net!r}")
        tT, tF = everything[T], everything[F]
        ct, cf = capmodel.dot(tT, R) * unit, capmodel.dot(tF, R) * unit
        row = {"T": T, "F": F, "C_T_aF": round(float(ct), 3), "C_F_aF": round(float(cf), 3),
               "C_T_aF_exact": str(ct), "C_F_aF_exact": str(cf)}
        row.update(prove_pair(tT, tF, R, b, tol, rlimit))
        rows.append(row)
    verdicts = {r["result"] for r in rows}
    overall = ("proved" if verdicts == {"proved"} else
               "refuted" if "refuted" in verdicts else "unknown")
    return {"cell": layout.cell, "b_pct": str(b), "tolerance_pct": str(tol), "rlimit": rlimit,
            "pairs": rows, "result": overall}


def write(result: dict, path: Path | str = PROOF_DIR) -> Path:
    """Write the result to path/NAME.json (path: the proof folder, build/proof by default)."""
    out = Path(path) / f"{result['cell']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return out

"""Boolean functions of the topology descriptions (architecture, sections 2 and 4).

An expression has identifiers, ! & ^ | and parentheses, with precedence ! > & > ^ > | (as in
Verilog). It is parsed by hand, never eval()ed, into a small tree of tuples:
("var", name), ("not", x), and ("and" | "xor" | "or", [x, y, ...]).

The dual-rail expansion is derived here from the stated function, never from a transistor
network, so that a wrong network fails the logic check instead of rewriting its own
specification (architecture, section 2).
"""

from __future__ import annotations

import itertools
import re


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([!&|^()])")
MAX_INPUTS = 8        # the exact two-level minimisation is for cell-sized functions
_BINARY = [("|", "or"), ("^", "xor"), ("&", "and")]      # loosest first


def _tokens(expr: str) -> list[tuple[str, int]]:
    """(token, column from 0) pairs."""
    out, pos = [], 0
    while True:
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
        if pos == len(expr):
            return out
        m = _TOKEN.match(expr, pos)
        if not m:
            raise FunctionError(f"{expr!r}: unexpected character {expr[pos]!r} at column {pos + 1}")
        out.append((m.group(1) or m.group(2), pos))
        pos = m.end()


def parse(expr: str, names=None):
    """The tree of expr; with names given, any other identifier is an error."""
    if not isinstance(expr, str):
        raise FunctionError(f"{expr!r}: not a string")
    if expr.strip() == "":
        raise FunctionError(f"{expr!r}: empty expression")
    toks = _tokens(expr)
    i = 0

    def peek():
        return toks[i][0] if i < len(toks) else None

    def fail(what):
        where = f"column {toks[i][1] + 1}, found {toks[i][0]!r}" if i < len(toks) else "the end"
        raise FunctionError(f"{expr!r}: expected {what} at {where}")

    def binary(level):
        nonlocal i
        if level == len(_BINARY):
            return unary()
        sym, op = _BINARY[level]
        args = [binary(level + 1)]
        while peek() == sym:
            i += 1
            args.append(binary(level + 1))
        return args[0] if len(args) == 1 else (op, args)

    def unary():
        nonlocal i
        tok = peek()
        if tok == "!":
            i += 1
            return ("not", unary())
        if tok == "(":
            i += 1
            node = binary(0)
            if peek() != ")":
                fail("')'")
            i += 1
            return node
        if tok is not None and (tok[0].isalpha() or tok[0] == "_"):
            i += 1
            if names is not None and tok not in names:
                raise FunctionError(f"{expr!r}: unknown identifier {tok!r} "
                                    f"(known: {' '.join(names)})")
            return ("var", tok)
        fail("an identifier, '!' or '('")

    tree = binary(0)
    if i != len(toks):
        fail("an operator or the end")
    return tree


def variables(tree) -> list[str]:
    """Identifiers in order of first appearance."""
    if tree[0] == "var":
        return [tree[1]]
    kids = [tree[1]] if tree[0] == "not" else tree[1]
    return list(dict.fromkeys(v for k in kids for v in variables(k)))


def evaluate(tree, env: dict) -> int:
    op = tree[0]
    if op == "var":
        if tree[1] not in env:
            raise FunctionError(f"no value for {tree[1]!r}")
        return 1 if env[tree[1]] else 0
    if op == "not":
        return 1 - evaluate(tree[1], env)
    vals = [evaluate(k, env) for k in tree[1]]
    if op == "and":
        return int(all(vals))
    if op == "or":
        return int(any(vals))
    return sum(vals) % 2


def vectors(inputs) -> list[dict]:
    """All 2^n input vectors; the first input is the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def truth_table(expr, inputs) -> list[int]:
    """F at each vector of vectors(inputs): entry k is F at the binary number k."""
    tree = parse(expr, inputs) if isinstance(expr, str) else expr
    return [evaluate(tree, v) for v in vectors(inputs)]


def _text(tree, not_sym: str) -> str:
    # Every binary operation inside another operation gets parentheses, so the text reads the
    # same under Verilog's precedence and Liberty's (where ^ binds tighter than &).
    syms = {"and": " & ", "or": " | ", "xor": " ^ "}

    def go(t, top):
        if t[0] == "var":
            return t[1]
        if t[0] == "not":
            return not_sym + go(t[1], False)
        s = syms[t[0]].join(go(k, False) for k in t[1])
        return s if top else f"({s})"

    return go(tree, True)


def to_verilog(expr) -> str:
    return _text(parse(expr) if isinstance(expr, str) else expr, "~")


def to_liberty(expr) -> str:
    return _text(parse(expr) if isinstance(expr, str) else expr, "!")


# --- dual-rail expansion ------------------------------------------------------------------

def _primes(ones: list[tuple], n: int) -> list[tuple]:
    """Prime implicants (Quine-McCluskey); a cube is a tuple of 0, 1 or None (don't care)."""
    cubes, primes = set(ones), set()
    while cubes:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(cubes, key=str), 2):
            diff = [k for k in range(n) if a[k] != b[k]]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                merged.add(a[:diff[0]] + (None,) + a[diff[0] + 1:])
                used |= {a, b}
        primes |= cubes - used
        cubes = merged
    return sorted(primes, key=str)


def _cover(ones: list[tuple], primes: list[tuple]) -> list[tuple]:
    """The smallest set of primes covering every one (fewest products, then fewest literals):
    the essential primes, then the fewest of the others that cover what is left."""
    def covers(p, m):
        return all(p[k] is None or p[k] == m[k] for k in range(len(m)))
    essential = {next(p for p in primes if covers(p, m)) for m in ones
                 if sum(covers(p, m) for p in primes) == 1}
    left = [m for m in ones if not any(covers(p, m) for p in essential)]
    others = [p for p in primes if p not in essential]
    for size in range(len(others) + 1):
        fits = [c for c in itertools.combinations(others, size)
                if all(any(covers(p, m) for p in c) for m in left)]
        if fits:
            best = min(fits, key=lambda c: (sum(x is not None for p in c for x in p), str(c)))
            return sorted(essential | set(best), key=str)
    raise AssertionError("the primes always cover the ones")


def _terms(products: list[list[str]], rank) -> list[tuple[int, str]]:
    """A sum of products as (rank of the leading literal, text) terms, the most shared literal
    taken out first: D&A | D&B | D_N&A_N&B_N -> D & (A | B), D_N & A_N & B_N."""
    counts: dict[str, int] = {}
    for p in products:
        for lit in p:
            counts[lit] = counts.get(lit, 0) + 1
    lit = min(counts, key=lambda x: (-counts[x], rank(x)), default=None)
    if lit is None or counts[lit] == 1:
        return sorted((rank(p[0]), " & ".join(p)) for p in products)
    inner = [[x for x in p if x != lit] for p in products if lit in p]
    # a prime cover never holds lit alone next to lit & x (absorption), so no product is empty
    assert all(inner), products
    sub = _terms(inner, rank)
    head = f"{lit} & {_join(sub)}" if len(sub) == 1 else f"{lit} & ({_join(sub)})"
    return sorted([(rank(lit), head)] + _terms([p for p in products if lit not in p], rank))


def _join(terms) -> str:
    if len(terms) == 1:
        return terms[0][1]
    return " | ".join(f"({t})" if " " in t else t for _, t in terms)


def dual_rail(expr, rails: dict) -> tuple[str, str]:
    """The monotone expansion of F over rails: (true-rail expression, false-rail expression).

    rails maps each logical input to [true rail, false rail]. Each output is the minimal sum of
    products of F (and of !F) with x written as its true rail and !x as its false rail,
    shared literals factored out; in precharge (all rails 0) both expressions are 0.
    """
    tree = parse(expr) if isinstance(expr, str) else expr
    names = variables(tree)
    if len(names) > MAX_INPUTS:
        raise FunctionError(f"{expr!r}: more than {MAX_INPUTS} inputs for the exact expansion")
    for v in names:
        r = rails.get(v)
        if not (isinstance(r, (list, tuple)) and len(r) == 2
                and all(isinstance(x, str) for x in r)):
            raise FunctionError(f"{v!r}: no [true, false] rail pair")
    # literal order: the order of first appearance in F, the true rail before the false
    order = {rails[v][b]: 2 * k + b for k, v in enumerate(names) for b in (0, 1)}
    table = truth_table(tree, names)
    out = []
    for want in (1, 0):
        ones = [tuple(v[n] for n in names) for v, f in zip(vectors(names), table) if f == want]
        if not ones or len(ones) == len(table):
            raise FunctionError(f"{expr!r}: a constant function has no dual-rail expansion")
        cubes = _cover(ones, _primes(ones, len(names)))
        # x = 1 in a cube is x's true rail, x = 0 its false rail
        products = [sorted((rails[n][1 - b] for n, b in zip(names, c) if b is not None),
                           key=order.get) for c in cubes]
        out.append(_join(_terms(products, order.get)))
    return out[0], out[1]

"""The package's modules import one another without a circle (issue 25): the characterisation
is a subpackage, and the layout generator's modules never import it."""

import ast
from pathlib import Path

from epsilon_rail import ROOT

SRC = ROOT / "src"
GENERATOR = ("geometry", "place", "grid", "route", "maze", "draw", "build", "mag", "layout",
             "topology", "function", "rules", "image", "capmodel", "prove", "crossing", "ports")


def graph(src: Path) -> dict:
    """module -> the package's modules it imports, by relative import."""
    out = {}
    for f in sorted(src.rglob("*.py")):
        parts = f.relative_to(src).with_suffix("").parts
        package = parts[:-1]
        mod = ".".join(package if parts[-1] == "__init__" else parts)
        deps = set()
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = list(package[:len(package) - (node.level - 1)])
                target = base + (node.module.split(".") if node.module else [])
                for a in node.names:
                    whole = target + [a.name]
                    exists = (src.joinpath(*whole).with_suffix(".py").exists()
                              or src.joinpath(*whole, "__init__.py").exists())
                    deps.add(".".join(whole if exists else target))
        out[mod] = deps - {mod}
    return out


def circle(g: dict) -> list:
    """One circle of imports, as the modules round it, or []."""
    state, path = {}, []

    def visit(n):
        state[n] = "open"
        path.append(n)
        for d in sorted(g.get(n, ())):
            if state.get(d) == "open":
                return path[path.index(d):] + [d]
            if d not in state:
                found = visit(d)
                if found:
                    return found
        state[n] = "done"
        path.pop()
        return []

    for n in sorted(g):
        if n not in state:
            found = visit(n)
            if found:
                return found
    return []


def test_the_package_has_no_import_circle():
    g = graph(SRC)
    assert "epsilon_rail.characterisation.liberty" in g
    assert circle(g) == []


def test_the_layout_generator_does_not_import_the_characterisation():
    g = graph(SRC)
    for m in GENERATOR:
        assert not [d for d in g[f"epsilon_rail.{m}"] if ".characterisation" in d], m


def test_a_planted_circle_is_found(tmp_path):
    pkg = tmp_path / "er_pkg"
    (pkg / "sub").mkdir(parents=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "sub" / "__init__.py").write_text("")
    (pkg / "a.py").write_text("from .sub import b\n")
    (pkg / "sub" / "b.py").write_text("from .. import c\n")
    (pkg / "c.py").write_text("import os\n")
    assert circle(graph(tmp_path)) == []
    (pkg / "c.py").write_text("from . import a\n")
    assert circle(graph(tmp_path)) == ["er_pkg.a", "er_pkg.sub.b", "er_pkg.c", "er_pkg.a"]

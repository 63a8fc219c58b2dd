"""Rail balance of the built dual-rail slices (R7, DR1): the model error against signoff's
extraction on each, the bound b the larger error sets, and the z3 proofs. These read what `make build-views` wrote
(build/place/NAME.layout.json, build/views/, build/proof/): make test builds the views first."""

import json
import subprocess
import sys
from fractions import Fraction

import pytest

from epsilon_rail import ROOT, capmodel, rules
from epsilon_rail.layout import from_json

DUAL_RAIL = ("er_s2d_x1", "er_xornor_wddl_x1")   # b is set by the larger model error of these
RAILS = ("Y", "Y_N")


def built_layout(name):
    path = ROOT / "build" / "place" / f"{name}.layout.json"
    if not path.exists():
        pytest.fail(f"no {path.relative_to(ROOT)}: build the views first (make build-views)")
    return from_json(json.loads(path.read_text()))


def extracted_mismatch(name):
    """signoff's extraction of the built view, summed by the project's railcap bench."""
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", name], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    bench = subprocess.run([sys.executable, "benches/railcap.py", *RAILS, "--netlist",
                            f"build/extracted/{name}.spice"], cwd=ROOT, capture_output=True, text=True)
    assert bench.returncode == 0, bench.stderr
    figures = dict(line.split(" = ") for line in bench.stdout.splitlines())
    return (Fraction(figures["C_T_fF"]), Fraction(figures["C_F_fF"]),
            Fraction(figures["mismatch_pct"]))


def model_mismatch(layout, R):
    every = capmodel.all_terms(layout, R)
    ct, cf = capmodel.dot(every[RAILS[0]], R), capmodel.dot(every[RAILS[1]], R)
    unit_fF = capmodel.unit_aF(R) / 1000
    return ct * unit_fF, cf * unit_fF, 100 * abs(ct - cf) / min(ct, cf)


def bound_from(error_points) -> Fraction:
    """b = 2 minus the model error in percentage points, at least 0.5 (section 3)."""
    return max(Fraction(1, 2), 2 - error_points)


def test_bound_from_error():
    assert bound_from(Fraction(104, 100)) == Fraction(96, 100)
    assert bound_from(Fraction(3)) == Fraction(1, 2)          # never under 0.5
    assert bound_from(0) == 2


def test_b_is_set_by_the_larger_model_error_of_the_dual_rail_cells():
    R = rules.load()
    errors, lines = [], []
    for name in DUAL_RAIL:
        ct, cf, m_model = model_mismatch(built_layout(name), R)
        et, ef, m_ext = extracted_mismatch(name)
        errors.append(abs(m_model - m_ext))
        lines.append(f"{name}: model {float(ct):.4f}/{float(cf):.4f} fF ({float(m_model):.3f} %), "
                     f"extracted {float(et):.4f}/{float(ef):.4f} fF ({float(m_ext):.3f} %)")
    error = max(errors)
    b = Fraction(str(R.get("bounds.solver_balance_pct")))
    # rules/slice.toml records b to 0.01 %: it may not be looser than the measurement allows
    assert b <= bound_from(error) + Fraction(1, 200), (
        "; ".join(lines) + f": error {float(error):.3f} points, so b <= "
        f"{float(bound_from(error)):.3f} %, not {float(b)} %")


def test_larger_error_picks_the_worse_cell_in_either_order():
    assert bound_from(max(Fraction(2, 100), Fraction(99, 100))) == Fraction(101, 100)
    assert bound_from(max(Fraction(99, 100), Fraction(2, 100))) == Fraction(101, 100)


def pending_rows():
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line and not line.startswith("#"):
            rows.add(line.split()[0])
    return rows


def proof_problems(proofs, rows) -> list[str]:
    """A proof that is not `proved` is a problem unless signoff/pending lists it as
    brief:figure:proof_NAME; a listed one that is proved now is one too (a stale row)."""
    problems = []
    for p in proofs:
        try:
            result = json.loads(p.read_text())["result"]
        except (OSError, ValueError, KeyError) as e:
            problems.append(f"{p.stem}: unreadable proof: {e}")
            continue
        listed = f"brief:figure:proof_{p.stem}" in rows
        if result != "proved" and not listed:
            problems.append(f"{p.stem}: {result}, not listed")
        if result == "proved" and listed:
            problems.append(f"{p.stem}: proved, but still listed as a miss")
    return problems


def test_every_proof_is_proved_or_a_listed_miss():
    proofs = sorted((ROOT / "build" / "proof").glob("*.json"))
    assert proofs, "no build/proof/*.json: build the views first"
    assert proof_problems(proofs, pending_rows()) == []


@pytest.mark.parametrize("result, listed, bad", [
    ("proved", False, False), ("refuted", True, False), ("refuted", False, True),
    ("unknown", False, True), ("proved", True, True)])
def test_proof_rule(tmp_path, result, listed, bad):
    p = tmp_path / "er_x.json"
    p.write_text(json.dumps({"result": result}))
    rows = {"brief:figure:proof_er_x"} if listed else set()
    assert bool(proof_problems([p], rows)) == bad


def test_garbled_proof_is_a_problem(tmp_path):
    p = tmp_path / "er_x.json"
    p.write_text("{not json")
    assert proof_problems([p], set())

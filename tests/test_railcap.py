"""benches/railcap.py: rail capacitance sums and mismatch on hand-written netlists."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "railcap.py"), *args],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(*args):
    r = run(*args)
    assert r.returncode == 0, r.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}


def fails(r):
    # Loud: non-zero, a message on stderr, and no figure that could be judged.
    return r.returncode != 0 and "railcap:" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("t, f", [("Y", "Y_N"), ("Y_N", "Y")])
def test_three_percent_either_way(t, f):
    got = figures(t, f, "--netlist", str(CASES / "railcap_pair.spice"))
    c = {"Y": 1.000, "Y_N": 1.030}                      # fF, from the fixture's comments
    assert got["C_T_fF"] == pytest.approx(c[t], abs=1e-9)
    assert got["C_F_fF"] == pytest.approx(c[f], abs=1e-9)
    assert got["mismatch_pct"] == pytest.approx(3.0, abs=1e-9)


def test_coupling_between_rails_counts_for_both():
    got = figures("Y", "Y_N", "--netlist", str(CASES / "railcap_coupling.spice"))
    assert got["C_T_fF"] == pytest.approx(1.2, abs=1e-9)   # 1.0 + 0.2 fF
    assert got["C_F_fF"] == pytest.approx(1.0, abs=1e-9)   # 0.8 + 0.2 fF
    assert got["mismatch_pct"] == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("fixture", ["railcap_missing.spice", "railcap_badvalue.spice"])
def test_bad_netlist_fails(fixture):
    assert fails(run("Y", "Y_N", "--netlist", str(CASES / fixture)))


def test_missing_file_fails(tmp_path):
    assert fails(run("Y", "Y_N", "--netlist", str(tmp_path / "absent.spice")))


def test_no_netlist_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    assert fails(run("Y", "Y_N", env=env))

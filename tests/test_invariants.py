"""The invariant bench (R7): the post script on hand-made waveforms, and the committed decks
equal to what epsilon_rail.characterisation.bench writes now."""

import json
import subprocess
import sys

import pytest

from epsilon_rail import ROOT, rules, topology
from epsilon_rail.characterisation import bench

POST = ROOT / "benches" / "invariants.py"
VDD = 1.8
SCHEDULE = {"cell": "er_fixture", "tclk_ns": 4.0, "pairs": [["Y", "Y_N"]], "cycles": [
    {"vector": {"D": 0}, "t_precharge_end_ns": 2.0, "t_evaluate_end_ns": 4.0,
     "expect": {"Y": 0, "Y_N": 1}, "judged": False},
    {"vector": {"D": 1}, "t_precharge_end_ns": 6.0, "t_evaluate_end_ns": 8.0,
     "expect": {"Y": 1, "Y_N": 0}, "judged": True},
    {"vector": {"D": 0}, "t_precharge_end_ns": 10.0, "t_evaluate_end_ns": 12.0,
     "expect": {"Y": 0, "Y_N": 1}, "judged": True}]}


def waves(tmp_path, levels, end_ns=12.0):
    """levels: {time_ns: (v_Y, v_Y_N)} held from that time on; written as wrdata does."""
    times = [i * 0.05 for i in range(int(end_ns / 0.05) + 1)]
    marks = sorted(levels)
    rows = []
    for t in times:
        y, yn = levels[max(m for m in marks if m <= t)]
        rows.append(f"{t * 1e-9:.6e} {y:.6f} {t * 1e-9:.6e} {yn:.6f}")
    p = tmp_path / "invariants.txt"
    p.write_text("\n".join(rows) + "\n")
    return p


def clean():
    # precharge 0/0, then the function's rail up in each evaluation; a rail follows the clock
    # edge 0.1 ns late, as a slice does
    return {0: (0, 0), 2.1: (0, VDD), 4.1: (0, 0), 6.1: (VDD, 0), 8.1: (0, 0), 10.1: (0, VDD)}


def run(tmp_path, levels, schedule=SCHEDULE, end_ns=12.0):
    sch = tmp_path / "schedule.json"
    sch.write_text(json.dumps(schedule))
    w = waves(tmp_path, levels, end_ns)
    return subprocess.run([sys.executable, str(POST), str(sch), "--waves", str(w), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def count(out) -> int:
    assert out.returncode == 0, out.stderr
    return int(out.stdout.splitlines()[-1].split(" = ")[1])


def test_clean_run_is_zero(tmp_path):
    assert count(run(tmp_path, clean())) == 0


def test_rail_left_up_in_precharge(tmp_path):
    lv = clean()
    lv[4.1] = (0.2 * VDD, 0)                          # 20 % of VDD at the end of one precharge
    assert count(run(tmp_path, lv)) == 1


def test_both_rails_rising(tmp_path):
    lv = clean()
    lv[6.1] = (VDD, VDD)
    assert count(run(tmp_path, lv)) == 1


def test_wrong_value(tmp_path):
    lv = clean()
    lv[6.1] = (0, VDD)                               # D = 1 but the false rail rose
    assert count(run(tmp_path, lv)) == 1


@pytest.mark.parametrize("frac, bad", [(0.099, 0), (0.101, 1)])
def test_precharge_threshold_10_percent(tmp_path, frac, bad):
    lv = clean()
    lv[4.1] = (frac * VDD, 0)
    assert count(run(tmp_path, lv)) == bad


@pytest.mark.parametrize("frac, bad", [(0.901, 0), (0.899, 1)])
def test_evaluation_threshold_90_percent(tmp_path, frac, bad):
    lv = clean()
    lv[6.1] = (frac * VDD, 0)
    assert count(run(tmp_path, lv)) == bad


def test_missing_waveforms_fail(tmp_path):
    sch = tmp_path / "schedule.json"
    sch.write_text(json.dumps(SCHEDULE))
    out = subprocess.run([sys.executable, str(POST), str(sch), "--waves", str(tmp_path / "nokit.txt"),
                          "--vdd", str(VDD)], capture_output=True, text=True)
    assert out.returncode != 0 and "no waveforms" in out.stderr


def test_truncated_waveforms_fail(tmp_path):
    out = run(tmp_path, clean(), end_ns=7.0)          # cut short before the last evaluation
    assert out.returncode != 0 and "cut short" in out.stderr


def test_garbled_waveform_line_fails(tmp_path):
    sch = tmp_path / "schedule.json"
    sch.write_text(json.dumps(SCHEDULE))
    w = tmp_path / "w.txt"
    w.write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    out = subprocess.run([sys.executable, str(POST), str(sch), "--waves", str(w), "--vdd", str(VDD)],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "not numbers" in out.stderr


def test_de_bruijn_holds_every_pair_once():
    for bits in (1, 3):
        seq = bench.de_bruijn(bits)
        pairs = list(zip(seq, seq[1:]))
        assert len(pairs) == len(set(pairs)) == 4 ** bits


@pytest.mark.parametrize("name", ["er_s2d_x1", "er_xornor_wddl_x1", "er_xornor_sabl_x1"])
def test_committed_bench_is_current(name):
    R = rules.load()
    cell = topology.load(ROOT / "cells" / f"{name}.toml", R)
    sch = bench.schedule(cell, R)
    assert (ROOT / "benches" / f"invariants_{name}.sp").read_text() == bench.deck(cell, R, sch)
    assert json.loads((ROOT / "benches" / f"invariants_{name}.json").read_text()) == sch


def test_sabl_bench_runs_every_vector_again_with_late_inputs():
    # T1 (architecture section 6): SABL evaluates like domino logic; after the 65 de Bruijn
    # cycles each of the 8 vectors runs once with its input rails rising 0.3 ns after CLK
    R = rules.load()
    cell = topology.load(ROOT / "cells" / "er_xornor_sabl_x1.toml", R)
    sch = bench.schedule(cell, R)
    late = [c for c in sch["cycles"] if c["late_ns"]]
    assert len(sch["cycles"]) == 73 and len(late) == 8 and all(c["judged"] for c in late)
    assert sorted(tuple(c["vector"].values()) for c in late) == sorted(
        (a, b, d) for a in (0, 1) for b in (0, 1) for d in (0, 1))
    assert all(c["late_ns"] == bench.LATE_NS == 0.3 for c in late)
    # the first late cycle: CLK rises at 65 * 4 + 2 = 262 ns, its rails at 262.3 ns
    k = sch["cycles"].index(late[0])
    assert k == 65 and late[0]["t_precharge_end_ns"] == 262.0
    deck = bench.deck(cell, R, sch)
    rail = "A" if late[0]["vector"]["A"] else "A_N"
    line = next(ln for ln in deck.splitlines() if ln.startswith(f"V{rail} "))
    assert "262.3000n 0 262.3830n {vdd}" in line
    clk = next(ln for ln in deck.splitlines() if ln.startswith("VCLK "))
    assert "262.0000n 0 262.0830n {vdd}" in clk


@pytest.mark.parametrize("name", ["er_s2d_x1", "er_xornor_wddl_x1"])
def test_other_cells_have_no_late_cycles(name):
    R = rules.load()
    sch = bench.schedule(topology.load(ROOT / "cells" / f"{name}.toml", R), R)
    assert not any(c["late_ns"] for c in sch["cycles"])

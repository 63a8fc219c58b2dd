"""The decision benches of the SABL slices (issue 39): the input-timing bench's deck and
schedule, and the post script benches/decisions.py on hand-made waveforms, each rule just
either side of its limit, the slowest decision and the arrivals picked in both orders, and a
missing or garbled input failing."""

import json
import subprocess
import sys

import pytest

from epsilon_rail import ROOT, rules, topology
from epsilon_rail.characterisation import bench, measure, sim

R = rules.load()
POST = ROOT / "benches" / "decisions.py"
VDD = 1.8
SABL = ["er_xornor_sabl_x1", "er_xornor_sablfc_x1"]


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


# THE DECK

@pytest.mark.parametrize("name", SABL)
def test_committed_bench_is_current(name):
    c = cell(name)
    sch = bench.skew_schedule(c, R)
    deck = bench.skew_deck(c, R, sch, cell(bench.CLOCK_BUFFER))
    assert (ROOT / "benches" / f"skew_{name}.sp").read_text() == deck
    assert json.loads((ROOT / "benches" / f"skew_{name}.json").read_text()) == sch


def test_each_pair_in_turn_late_by_each_lateness():
    sch = bench.skew_schedule(cell("er_xornor_sabl_x1"), R)
    assert sch["late"] == {f"{p}{ps}": [p, ps / 1000] for p in "ABD" for ps in (300, 500, 700)}
    assert len(sch["cycles"]) == 65 and sum(c["judged"] for c in sch["cycles"]) == 64


def test_the_late_pair_switches_late_by_its_lateness_and_the_others_on_time():
    c = cell("er_xornor_sabl_x1")
    sch = bench.skew_schedule(c, R)
    lines = bench.skew_netlist(c, R, sch, cell(bench.CLOCK_BUFFER))
    # cycle 1 (A = B = D = 1 after the warm-up at 0): evaluation from 6 ns, then the
    # precharge of cycle 2 from 8 ns
    src = {ln.split()[0]: ln for ln in lines if ln.startswith("V")}
    assert "PWL(0 0 6.7000n 0 6.7830n {vdd} 8.7000n {vdd} 8.7830n 0" in src["VA_A500"]
    assert "PWL(0 0 6.2000n 0 6.2830n {vdd} 8.2000n {vdd} 8.2830n 0" in src["VB_A500"]
    assert "PWL(0 0 6.2000n 0 6.2830n {vdd}" in src["VD_A500"]
    assert "PWL(0 0 6.5000n 0 6.5830n {vdd} 8.5000n {vdd} 8.5830n 0" in src["VD_D300"]
    assert "RA_A500 A_src_A500 A_A500 1000" in lines


def test_the_copies_share_only_the_source_clock_and_the_supplies():
    c = cell("er_xornor_sablfc_x1")
    sch = bench.skew_schedule(c, R)
    lines = bench.skew_netlist(c, R, sch, cell(bench.CLOCK_BUFFER))
    elements = [ln.split() for ln in lines if ln[:1] in "VXCR"]
    shared = {"0", "clk_src", "VDD", "VSS"}
    for tag in sch["tags"]:
        mine = [w for w in elements if w[0].endswith(f"_{tag}")]
        nets = {n for w in mine for n in (w[1:-1] if w[0][0] == "X" else w[1:3])}
        assert mine and all(n in shared or n.endswith(f"_{tag}") for n in nets)
    assert len(elements) == len({w[0] for w in elements})


def test_only_domino_cells_have_the_bench():
    with pytest.raises(ValueError, match="domino"):
        bench.skew_schedule(cell("er_xornor_wddl_x1"), R)


def test_the_session_runs_the_input_timing_of_each_sabl_cell():
    runs = sim.runs(["er_xornor_wddl_x1", "er_xornor_sabl_x1"], R)
    assert list(runs) == ["er_xornor_wddl_x1", "er_xornor_sabl_x1", "skew_er_xornor_sabl_x1"]
    assert runs["skew_er_xornor_sabl_x1"][2] and not runs["er_xornor_sabl_x1"][2]


# THE POST SCRIPT ON HAND-MADE WAVEFORMS
# One copy, tag A300: a warm-up cycle, then two judged cycles (A = 1, then A = 0) with Y = A.
# CLK rises through 50 % at 2.05, 6.05 and 10.05 ns; the function's rail rises from 0 to VDD
# over 0.2 ns starting at rise[k] ns after that edge, and falls 0.3 ns into the next precharge.

CYCLES = [{"vector": {"A": a}, "t_start_ns": 4.0 * k, "t_precharge_end_ns": 4.0 * k + 2,
           "t_evaluate_end_ns": 4.0 * k + 4, "expect": {"Y": a, "Y_N": 1 - a}, "judged": k > 0}
          for k, a in enumerate((0, 1, 0))]
SCHEDULE = {"cell": "er_fixture", "tclk_ns": 4.0, "half_ns": 2.0, "pairs": [["Y", "Y_N"]],
            "clock": "CLK", "inputs": ["A", "A_N"], "outputs": ["Y", "Y_N"], "tags": ["A300"],
            "late": {"A300": ["A", 0.3]},
            "columns": ["CLK_A300", "A_A300", "A_N_A300", "Y_A300", "Y_N_A300"], "cycles": CYCLES}
STEP = 0.01


def ramp(t, t0, t1, lo, hi):
    if t <= t0:
        return lo
    if t >= t1:
        return hi
    return lo + (hi - lo) * (t - t0) / (t1 - t0)


def levels(rise=(0.4, 0.4), arrive=(0.3, 0.3), wrong=None, partner=0.0, top=VDD, floor=0.0):
    """{column: f(t in ns)} of the fixture: rise[k] is the decision time after CLK's 50 % in
    judged cycle k + 1, arrive[k] the input rail's; wrong puts the decision on the partner rail
    in that cycle; partner is the partner rail's peak in evaluation; top the rising rail's end
    value; floor the level a falling rail settles at in precharge."""
    def cycle(t):
        return min(int(t // 4), len(CYCLES) - 1)

    def clock(t):
        k = cycle(t)
        return ramp(t - 4 * k, 2.0, 2.1, 0, VDD)

    def rail(name):
        def f(t):
            k = cycle(t)
            c = CYCLES[k]
            if not c["judged"]:
                return 0.0
            i = k - 1
            up = ("Y" if c["vector"]["A"] else "Y_N") if wrong != k else \
                 ("Y_N" if c["vector"]["A"] else "Y")
            e = 4 * k + 2.05
            if name == up:
                return ramp(t, e + rise[i] - 0.1, e + rise[i] + 0.1, 0, top)
            return ramp(t, e + 0.5, e + 0.6, 0, partner) if partner else 0.0
        return f

    def after(f):
        # a rail holds its evaluation value into the next precharge, then falls: to floor
        # where it had risen past 90 %, to 0 otherwise; it leaves floor at the clock's edge
        def g(t):
            k = cycle(t)
            if t - 4 * k < 2.05 and k > 0:
                prev = f(4 * k - 1e-6)
                low = floor if prev > 0.9 * VDD else 0.0
                return ramp(t - 4 * k, 0.3, 0.4, prev, low)
            return f(t)
        return g

    def source(name):
        def f(t):
            k = cycle(t)
            c = CYCLES[k]
            if not c["judged"]:
                return 0.0
            on = c["vector"]["A"] == (name == "A")
            e = 4 * k + 2.05 + arrive[k - 1]
            return ramp(t, e - 0.05, e + 0.05, 0, VDD) if on else 0.0
        return f

    return {"CLK_A300": clock, "A_A300": source("A"), "A_N_A300": source("A_N"),
            "Y_A300": after(rail("Y")), "Y_N_A300": after(rail("Y_N"))}


def write(tmp_path, lv, end_ns=12.0, schedule=SCHEDULE):
    times = [round(k * STEP, 6) for k in range(int(end_ns / STEP) + 1)]
    rows = []
    for t in times:
        rows.append(" ".join(f"{t * 1e-9:.9e} {lv[c](t):.6f}" for c in schedule["columns"]))
    w = tmp_path / "skew.txt"
    w.write_text("\n".join(rows) + "\n")
    s = tmp_path / "schedule.json"
    s.write_text(json.dumps(schedule))
    return s, w


def post(*args):
    return subprocess.run([sys.executable, str(POST), *map(str, args)], capture_output=True,
                          text=True)


def figures(tmp_path, **kw):
    s, w = write(tmp_path, levels(**kw))
    out = post(s, "--waves", w, "--vdd", VDD)
    assert out.returncode == 0, out.stderr
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.stdout.splitlines()
                                     if not ln.startswith("broken"))}


def test_a_clean_run_is_zero_and_its_times_are_the_hand_made_ones(tmp_path):
    f = figures(tmp_path, rise=(0.4, 0.7), arrive=(0.3, 0.5))
    assert f["wrong"] == 0 and f["violations"] == 0
    assert f["slowest_ps"] == pytest.approx(700, abs=1)
    assert f["latest_ps"] == pytest.approx(500, abs=1)
    assert f["skew_ps"] == pytest.approx(0, abs=1)      # one pair: its rails rise alone


@pytest.mark.parametrize("rise", [(0.4, 0.7), (0.7, 0.4)])
def test_the_slowest_decision_is_the_greatest_in_either_order(tmp_path, rise):
    assert figures(tmp_path, rise=rise)["slowest_ps"] == pytest.approx(700, abs=1)


@pytest.mark.parametrize("arrive", [(0.3, 0.6), (0.6, 0.3)])
def test_the_latest_arrival_is_the_greatest_in_either_order(tmp_path, arrive):
    assert figures(tmp_path, arrive=arrive)["latest_ps"] == pytest.approx(600, abs=1)


def test_the_partner_rising_is_a_wrong_output(tmp_path):
    f = figures(tmp_path, wrong=2)
    assert f["wrong"] == 1 and f["violations"] == 1


@pytest.mark.parametrize("frac, bad", [(0.099, 0), (0.101, 2)])
def test_the_partner_in_evaluation_just_either_side_of_10_percent(tmp_path, frac, bad):
    assert figures(tmp_path, partner=frac * VDD)["violations"] == bad


@pytest.mark.parametrize("frac, bad", [(0.901, 0), (0.899, 2)])
def test_the_rising_rail_just_either_side_of_90_percent(tmp_path, frac, bad):
    assert figures(tmp_path, top=frac * VDD)["violations"] == bad


@pytest.mark.parametrize("frac, bad", [(0.099, 0), (0.101, 1)])
def test_a_rail_in_precharge_just_either_side_of_10_percent(tmp_path, frac, bad):
    # the rail that rose in cycle 1 settles at frac in cycle 2's precharge
    assert figures(tmp_path, floor=frac * VDD)["violations"] == bad


def test_a_rail_that_falls_and_rises_again_in_precharge_is_a_violation():
    times = [k * 1e-11 for k in range(401)]
    volts = [ramp(k * 0.01, 0.3, 0.4, VDD, 0) + ramp(k * 0.01, 1.0, 1.1, 0, 0.3) for k in range(401)]
    assert not measure._held(times, volts, 0.1 * VDD, 0, 4e-9)
    assert measure._held(times, [ramp(k * 0.01, 0.3, 0.4, VDD, 0) for k in range(401)],
                         0.1 * VDD, 0, 4e-9)


def test_copies_add_their_counts_and_keep_their_greatest_times():
    a = {"wrong": 1, "violations": 2, "slowest_ps": 500.0, "latest_ps": 300.0}
    b = {"wrong": 0, "violations": 3, "slowest_ps": 700.0, "latest_ps": 200.0}
    for x, y in ((a, b), (b, a)):
        assert measure.worst_of({"x": x, "y": y}) == {"wrong": 1, "violations": 5,
                                                     "slowest_ps": 700.0, "latest_ps": 300.0}


def test_the_fcsabl_deck_is_judged_cell_by_cell(tmp_path):
    # the same hand-made waves under the fcsabl deck's tags: plain decides, fc decides wrong
    lv = levels()
    bad = levels(wrong=1)
    sch = dict(SCHEDULE, tags=["plain", "fc"], columns=[])
    del sch["late"]
    cols = {}
    for tag, src in (("plain", lv), ("fc", bad)):
        for c in ("CLK", "Y", "Y_N"):
            cols[f"{c}_{tag}"] = src[f"{c}_A300"]
    sch["columns"] = list(cols)
    s, w = write(tmp_path, cols, schedule=sch)
    out = post(s, "--waves", w, "--vdd", VDD)
    assert out.returncode == 0, out.stderr
    assert "wrong_plain = 0" in out.stdout and "wrong_fc = 1" in out.stdout
    assert "violations_fc = 1" in out.stdout and "broken fc: cycle 1" in out.stdout


def test_missing_waves_fail(tmp_path):
    s, _ = write(tmp_path, levels())
    out = post(s, "--waves", tmp_path / "nokit.txt", "--vdd", VDD)
    assert out.returncode != 0 and "no waveforms" in out.stderr


def test_short_waves_fail(tmp_path):
    s, w = write(tmp_path, levels(), end_ns=9.0)
    out = post(s, "--waves", w, "--vdd", VDD)
    assert out.returncode != 0 and "cut short" in out.stderr


def test_garbled_waves_fail(tmp_path):
    s, w = write(tmp_path, levels())
    lines = w.read_text().splitlines()
    lines[5] = lines[5].replace("0.000000", "x", 1)
    w.write_text("\n".join(lines) + "\n")
    out = post(s, "--waves", w, "--vdd", VDD)
    assert out.returncode != 0 and "not numbers" in out.stderr


def test_a_clock_that_never_rises_fails(tmp_path):
    lv = levels()
    lv["CLK_A300"] = lambda t: 0.0
    s, w = write(tmp_path, lv)
    out = post(s, "--waves", w, "--vdd", VDD)
    assert out.returncode != 0 and "does not rise" in out.stderr

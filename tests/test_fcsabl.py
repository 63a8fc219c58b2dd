"""The fcsabl bench (architecture section 8, DR4): both SABL slices on one deck, each in a
context of its own; nsd_ratio and undischarged from the waveforms; the post script fails on a
missing or short input."""

import json
import subprocess
import sys

import pytest

from epsilon_rail import ROOT, rules, topology
from epsilon_rail.characterisation import bench, sim, study

R = rules.load()
FC = {t: topology.load(ROOT / "cells" / f"{n}.toml", R) for t, n in bench.FCSABL.items()}
POST = ROOT / "benches" / "fcsabl.py"


def test_committed_bench_is_current():
    sch = bench.fcsabl_schedule(FC, R)
    assert (ROOT / "benches" / "fcsabl.sp").read_text() == bench.fcsabl_deck(FC, R, sch, sim.drivers(R))
    assert json.loads((ROOT / "benches" / "fcsabl.json").read_text()) == sch


def test_the_two_contexts_share_only_ground():
    sch = bench.fcsabl_schedule(FC, R)
    deck = bench.fcsabl_deck(FC, R, sch, sim.drivers(R)).splitlines()
    elements = [ln.split() for ln in deck if ln[:1] in ("V", "X", "C")]
    for tag in ("plain", "fc"):
        mine = [w for w in elements if w[0].endswith(f"_{tag}")]
        other = "fc" if tag == "plain" else "plain"
        assert mine and not any(n.endswith(f"_{other}") for w in mine for n in w[1:])
    assert "X1_fc" in {w[0] for w in elements} and sch["dpdn"] == [
        "x1_fc.n1", "x1_fc.n2", "x1_fc.na", "x1_fc.nb", "x1_fc.w"]
    assert len(elements) == len({w[0] for w in elements})


def test_tagged_keeps_ground_and_refuses_other_lines():
    assert bench.tagged(["ClY Y 0 5f"], "fc") == ["ClY_fc Y_fc 0 5f"]
    with pytest.raises(ValueError, match="not a V, C, R or X element"):
        bench.tagged([".tran 5p 1n"], "fc")
    assert bench.tagged(["RA A_src A 1000"], "A300") == ["RA_A300 A_src_A300 A_A300 1000"]


def test_cells_of_other_ports_are_refused():
    with pytest.raises(ValueError, match="differ in ports or cycles"):
        bench.fcsabl_schedule({"plain": FC["plain"],
                               "fc": topology.load(ROOT / "cells" / "er_xornor_wddl_x1.toml", R)}, R)


def waves(plain_spread: float, fc_spread: float, node_volts: float):
    """A schedule and waveforms of three judged cycles after a warm-up: each context's cell
    current is 1 uA, plus spread x k uA in cycle k's evaluation half, in steps 1 fs wide; the
    other currents are 0, and every DPDN node sits at node_volts."""
    half, eps = 2.0, 1e-15
    cycles = [{"vector": {"A": k % 2, "B": 0, "D": 0}, "t_start_ns": 4.0 * k,
               "t_precharge_end_ns": 4.0 * k + half, "t_evaluate_end_ns": 4.0 * (k + 1),
               "judged": k > 0} for k in range(4)]
    sch = {"tags": ["plain", "fc"], "half_ns": half, "tclk_ns": 2 * half, "corner": {"vdd": 1.8},
           "dpdn": ["x1_fc.na", "x1_fc.nb"], "cycles": cycles,
           "currents": ["cell", "drivers_A", "clock"]}
    halves = [(2e-9 * h, 2e-9 * (h + 1), h // 2, h % 2 == 1) for h in range(8)]
    times = [t for t0, t1, _, _ in halves for t in (t0 + eps if t0 else t0, t1 - eps)]
    times[-1] = 16e-9
    cols = {}
    for tag, spread in (("plain", plain_spread), ("fc", fc_spread)):
        cols[f"i_cell_{tag}"] = [-(1e-6 + (spread * k * 1e-6 if ev else 0.0))
                                 for _, _, k, ev in halves for _ in (0, 1)]
        cols[f"i_drivers_A_{tag}"] = [0.0] * len(times)
        cols[f"i_clock_{tag}"] = [0.0] * len(times)
    for n in sch["dpdn"]:
        cols[n] = [node_volts] * len(times)
    return sch, times, cols


@pytest.mark.parametrize("plain, fc", [(1.0, 0.25), (0.25, 1.0)])
def test_nsd_ratio_is_the_fully_connected_over_the_plain(plain, fc):
    f = study.fcsabl_figures(*waves(plain, fc, 0.0))
    assert f["nsd_ratio"] == pytest.approx(f["nsd_fc"] / f["nsd_plain"])
    assert (f["nsd_ratio"] < 1) == (fc < plain)
    assert f["undischarged"] == 0


def test_nsd_by_hand():
    # cell energy of cycle k: 1.8 V x (1 uA x 4 ns + spread k uA x 2 ns), k = 1, 2, 3
    f = study.fcsabl_figures(*waves(1.0, 0.5, 0.0))
    e = [1.8 * (4e-15 + k * 2e-15) for k in (1, 2, 3)]
    mu = sum(e) / 3
    sigma = (sum((x - mu) ** 2 for x in e) / 3) ** 0.5
    assert f["nsd_plain"] == pytest.approx(sigma / mu, rel=1e-5)


@pytest.mark.parametrize("volts, count", [(0.179, 0), (0.181, 6)])
def test_undischarged_just_past_ten_percent(volts, count):
    f = study.fcsabl_figures(*waves(1.0, 0.5, volts))
    assert f["undischarged"] == count               # two nodes, three judged cycles
    assert len(f["left"]) == count


def post(*args):
    return subprocess.run([sys.executable, str(POST), *map(str, args)], capture_output=True, text=True)


def test_the_post_script_fails_on_missing_or_short_waves(tmp_path):
    sch = ROOT / "benches" / "fcsabl.json"
    out = post(sch, "--waves", tmp_path / "absent.txt", "--vdd", "1.8")
    assert out.returncode != 0 and "no waveforms" in out.stderr
    columns = len(json.loads(sch.read_text())["columns"])
    (tmp_path / "short.txt").write_text(" ".join(["0"] * (2 * columns)) + "\n"
                                        + " ".join(["1e-9"] * (2 * columns)) + "\n")
    out = post(sch, "--waves", tmp_path / "short.txt", "--vdd", "1.8")
    assert out.returncode != 0 and "cut short" in out.stderr

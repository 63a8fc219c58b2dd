"""The study (bench.py's study benches, sim.py, study.py; architecture section 8): the sequence
holds each ordered transition once; the committed decks are what the generator writes; the
energy split and the delay against a hand calculation and ngspice's own .meas on er_inv_x1;
the ranking flips when one figure's least and greatest change hands, for every column, in
both orders."""

import json
import os
import subprocess
from pathlib import Path

import pytest

from epsilon_rail import ROOT, junction, rules, topology
from epsilon_rail.characterisation import bench, measure, sim, study

R = rules.load()
VDD = 1.8


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


@pytest.mark.parametrize("name", ["er_xornor_static_x1", "er_xornor_wddl_x1", "er_xornor_sabl_x1"])
def test_the_sequence_holds_each_ordered_transition_once(name):
    sch = bench.study_schedule(cell(name), R)
    vecs = [tuple(c["vector"].values()) for c in sch["cycles"]]
    pairs = list(zip(vecs, vecs[1:]))
    assert len(vecs) == 65 and len(pairs) == 64 and len(set(pairs)) == 64
    assert [c["judged"] for c in sch["cycles"]] == [False] + [True] * 64


@pytest.mark.parametrize("name", ["er_xornor_static_x1", "er_xornor_wddl_x1", "er_xornor_sabl_x1",
                                  "er_xornor_sablfc_x1", "er_s2d_x1"])
def test_committed_study_bench_is_current(name):
    c = cell(name)
    sch = bench.study_schedule(c, R)
    assert (ROOT / "benches" / f"study_{name}.sp").read_text() == \
        bench.study_deck(c, R, sch, sim.drivers(R))
    assert json.loads((ROOT / "benches" / f"study_{name}.json").read_text()) == sch


def test_inputs_arrive_through_the_drivers_and_clock_through_the_buffer():
    lines = bench.study_netlist(cell("er_s2d_x1"), R, bench.study_schedule(cell("er_s2d_x1"), R),
                                sim.drivers(R))
    x = [ln for ln in lines if ln.startswith("X")]
    assert "XdDa D_src D_m VDRVD VSS er_inv_x1" in x and "XdDb D_m D VDRVD VSS er_inv_x1" in x
    assert "Xbuf clk_src CLK VBUF VSS er_pcbuf_x4" in x
    assert x[-1].endswith("VCELL VSS er_s2d_x1")
    wddl = bench.study_netlist(cell("er_xornor_wddl_x1"), R,
                               bench.study_schedule(cell("er_xornor_wddl_x1"), R), sim.drivers(R))
    assert "XcA A_src clk_src A_c A_N_c VCONV VSS er_s2d_x1" in wddl
    assert not any("er_pcbuf_x4" in ln for ln in wddl)          # WDDL has no clock


# -- the hand calculation and ngspice's own measure, on er_inv_x1 ---------------------------------
def inverter_run(tmp_path):
    """er_inv_x1 (signoff's extraction) with 5 fF on Y, A high in each precharge half and low in
    each evaluation half, study edges; four cycles."""
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", "er_inv_x1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    net = ROOT / "build" / "extracted" / "er_inv_x1.spice"
    ramp = R.get("study.ramp_ns")
    pts = ["0 0"]
    for k in range(4):
        t0 = 4 * k
        pts += [f"{t0 + 0.1}n 0", f"{t0 + 0.1 + ramp}n {VDD}", f"{t0 + 2}n {VDD}",
                f"{t0 + 2 + ramp}n 0"]
    deck = (f"* er_inv_x1 energy and delay\n.lib {os.environ['PDK_ROOT']}/{sim.MODELS} tt\n"
            f".temp 25\n.include {net}\nVdd VDD 0 {VDD}\nVss VSS 0 0\n"
            f"Va A 0 PWL({' '.join(pts)})\nX1 A Y VDD VSS er_inv_x1\nCl Y 0 5f\n"
            ".tran 5p 16n 0 5p\n"
            f".meas tran tpd trig v(A) val={VDD / 2} fall=3 targ v(Y) val={VDD / 2} rise=3\n"
            ".control\nset num_threads=1\nrun\nwrdata inv.txt i(Vdd) v(A) v(Y)\n"
            "print tpd\n.endc\n.end\n")
    (tmp_path / "inv.sp").write_text(deck)
    sim.spiceinit(tmp_path, os.environ["PDK_ROOT"])
    out = subprocess.run(["ngspice", "-b", "inv.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    tpd = next(float(line.split("=")[1].split()[0]) for line in out.stdout.splitlines()
               if line.strip().startswith("tpd") and "=" in line)
    times, cols = measure.read(tmp_path / "inv.txt", ["i", "A", "Y"])
    return net, times, cols, tpd


def test_energy_split_and_delay_of_er_inv_x1(tmp_path):
    net, times, cols, tpd = inverter_run(tmp_path)
    cur = [-i for i in cols["i"]]
    e = measure.energies(times, cur, VDD, [4e-9 * k for k in (1, 2, 3)], 2e-9)
    # by hand: Y rises in each evaluation, taking C VDD^2 from the supply, C the extracted
    # capacitors on Y, its two drains' junctions at zero bias (junction.py) and the 5 fF
    text = net.read_text()
    wire = sum(junction.farads(ln.split()[3], ln) for ln in junction.logical_lines(text)
               if ln.startswith("C") and "Y" in ln.split()[1:3]) * 1e15
    diodes = 0.0
    for ln in junction.logical_lines(text):
        tok = ln.split()
        if tok[0].startswith("X") and tok[3] == "Y":
            g = dict(x.split("=") for x in tok[6:])
            dev = junction.JUNCTION[tok[5]]
            diodes += junction.junction_fF(dev, float(g["as"]), float(g["ps"]), float(g["w"]))
    hand = (wire + diodes + 5.0) * VDD ** 2
    for pre, ev in e:
        assert abs(ev * 1e15 - hand) <= 0.15 * hand, (ev * 1e15, hand)
        assert pre * 1e15 < 0.10 * hand             # Y falls in precharge: no charge from VDD
    # ngspice's own measure of the third A fall to Y rise, against the study's arc
    halves = [(4e-9 * 2 + 2e-9, 4e-9 * 3, "")]
    (d, arc), = measure.delays(times, cols, ["A"], ["Y"], halves, VDD)
    assert arc == "A fall -> Y rise ()" and d == pytest.approx(tpd, abs=1e-12)


# -- the ranking ---------------------------------------------------------------------------------
KEYS = [f"{f}.{c}" if c else f for f, c in study.COLUMNS]


@pytest.mark.parametrize("column", range(len(KEYS)))
@pytest.mark.parametrize("better", ["one", "two"])
def test_exchanging_a_figures_least_and_greatest_flips_the_order(column, better):
    """Two candidates equal in every column before `column`: the one with the least value there
    ranks first; with the least and greatest exchanged, the other does."""
    rows = {n: {k: 1.0 for k in KEYS} for n in ("one", "two")}
    worse = "two" if better == "one" else "one"
    rows[better][KEYS[column]], rows[worse][KEYS[column]] = 0.5, 2.0
    for k in KEYS[column + 1:]:                     # later columns say the opposite
        rows[better][k], rows[worse][k] = 3.0, 0.1
    assert study.ranking(rows)["order"] == [better, worse]
    rows[better][KEYS[column]], rows[worse][KEYS[column]] = 2.0, 0.5
    assert study.ranking(rows)["order"] == [worse, better]
    assert study.ranking(rows)["columns"][KEYS[column]] == [worse, better]


def test_a_candidate_missing_a_figure_is_not_ranked():
    rows = {"one": {k: 1.0 for k in KEYS[:-1]}}
    with pytest.raises(study.StudyError, match="no area_um2"):
        study.ranking(rows)


# -- the session ------------------------------------------------------------------------------------
def test_a_session_sources_its_cell_as_a_circuit_of_its_own():
    n = "er_xornor_wddl_x1"
    text = sim.session(n, bench.study_vectors(bench.study_schedule(cell(n), R))).splitlines()
    assert "set num_threads=1" in text
    i = text.index(f"source {n}.cir")
    assert text[i + 1] == "run" and text[i + 2].startswith(f"wrdata {n}.txt i(Vcell)")
    assert text[i + 3:i + 5] == ["destroy all", "remcirc"]


def test_a_circuit_takes_its_corner_and_every_netlist_it_instantiates(tmp_path):
    corner = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
    nets = {n: tmp_path / f"{n}.spice" for n in ("er_xornor_wddl_x1", "er_inv_x1", "er_s2d_x1",
                                                 "er_pcbuf_x4")}
    text = sim.circuit(cell("er_xornor_wddl_x1"), R, corner, nets, "/pdk")
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp 100" in text and ".param vdd=1.6" in text
    assert all(f".include {p}" in text for p in nets.values())
    del nets["er_inv_x1"]
    with pytest.raises(sim.SimError, match="no extracted netlist of er_inv_x1"):
        sim.circuit(cell("er_xornor_wddl_x1"), R, corner, nets, "/pdk")


def test_only_built_cells_are_studied(tmp_path):
    assert sim.built_cells() == sim.STUDY_CELLS
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "slices.toml").write_text(
        '[library]\ncells = ["er_inv_x1", "er_xornor_wddl_x1", "er_s2d_x1"]\n')
    assert sim.built_cells(tmp_path) == ["er_xornor_wddl_x1", "er_s2d_x1"]


def test_signoffs_figures_against_the_studys(tmp_path):
    data = {"figures": {"tt": {"er_x": {"currents": {"cell": {"E_fJ": 10.0},
                                                     "context_noclock": {"E_fJ": 20.0}},
                                        "delay_ps": 100.0}}}}
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\nrailcap_er_x,tt,1.0,%,layout\n"
                   "study_er_x_cell_E_fJ,tt,10.1,fJ,layout\n"
                   "study_er_x_context_noclock_E_fJ,tt,20.0,fJ,layout\n"
                   "study_er_x_delay_ps,tt,99.5,ps,layout\n")
    rows = study.agreement(csv, data)
    assert rows[0][:2] == (pytest.approx(0.01), "study_er_x_cell_E_fJ")
    assert rows[-1][0] == 0.0 and len(rows) == 3
    csv.write_text("row,where,value,unit,netlist\nstudy_er_x_context_rms_uA,tt,1,uA,layout\n")
    with pytest.raises(study.StudyError):
        study.agreement(csv, data)
    csv.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(study.StudyError, match="no study row"):
        study.agreement(csv, data)


# -- signoff's post script ------------------------------------------------------------------------
POST = ROOT / "benches" / "study.py"


def post(*args, env=None):
    import sys
    return subprocess.run([sys.executable, str(POST), *map(str, args)], capture_output=True,
                          text=True, env=env)


def test_the_post_script_fails_without_its_inputs(tmp_path):
    sch = ROOT / "benches" / "study_er_s2d_x1.json"
    out = post(sch, "--waves", tmp_path / "absent.txt", "--vdd", "1.8")
    assert out.returncode != 0 and "no waveforms" in out.stderr
    out = post(tmp_path / "absent.json", "--vdd", "1.8")
    assert out.returncode != 0 and "bad schedule" in out.stderr
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    out = post(sch, "--waves", tmp_path / "absent.txt", env=env)
    assert out.returncode != 0 and "no VDD" in out.stderr
    (tmp_path / "short.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 "
                                        "1e-9 0 1e-9 0 1e-9 0\n")
    out = post(sch, "--waves", tmp_path / "short.txt", "--vdd", "1.8")
    assert out.returncode != 0 and "cut short" in out.stderr


# FLAGS OF THE FULLY CONNECTED CELL (section 8)

def test_fcsabl_bounds_are_the_locked_rows():
    assert study.fcsabl_bounds() == {"nsd_ratio": 0.5, "undischarged": 0}


@pytest.mark.parametrize("figures, flagged", [
    ({"nsd_ratio": 0.4999, "undischarged": 0}, []),
    ({"nsd_ratio": 0.5001, "undischarged": 0}, ["nsd_ratio"]),
    ({"nsd_ratio": 0.5, "undischarged": 1}, ["undischarged"]),
    ({"nsd_ratio": 0.9, "undischarged": 3}, ["nsd_ratio", "undischarged"]),
])
def test_fcsabl_flags_just_past_each_bound(figures, flagged):
    got = study.fcsabl_flags(figures, study.fcsabl_bounds())
    assert [f.split()[0] for f in got] == flagged


@pytest.mark.parametrize("missing", ["nsd_ratio", "undischarged"])
def test_fcsabl_flags_fail_on_a_missing_figure(missing):
    figures = {"nsd_ratio": 0.3, "undischarged": 0}
    del figures[missing]
    with pytest.raises(study.StudyError, match=f"gave no {missing}"):
        study.fcsabl_flags(figures, study.fcsabl_bounds())


def cells_with(ratio: float, left: int, violations: int = 0) -> dict:
    plain = {"currents": {"context": {"NSD_E": 0.01}}, "violations": 0}
    fc = {"currents": {"context": {"NSD_E": 0.01 * ratio}}, "violations": violations,
          "undischarged": left}
    return {"er_xornor_sabl_x1": plain, "er_xornor_sablfc_x1": fc}


@pytest.mark.parametrize("ratio, left, violations, flagged", [
    (0.49, 0, 0, []),
    (0.51, 0, 0, ["nsd_ratio"]),
    (0.49, 1, 0, ["undischarged"]),
    (0.49, 0, 2, ["cycles"]),
])
def test_the_studys_flags(ratio, left, violations, flagged):
    got = study.flags(cells_with(ratio, left, violations), study.fcsabl_bounds())
    assert [line.split(": ", 1)[1].split()[0] if "cycles" not in line else "cycles"
            for line in got] == flagged


def test_a_fully_connected_cell_without_its_plain_cell_fails():
    cells = cells_with(0.3, 0)
    del cells["er_xornor_sabl_x1"]
    with pytest.raises(study.StudyError, match="need er_xornor_sabl_x1's figures"):
        study.flags(cells, study.fcsabl_bounds())


# SIGMA(E) BY SUPPLY (section 8)

def split_waves():
    """Two cycles of 4 ns; the cell draws 1 uA throughout, A's drivers 2 uA in cycle 0 and
    4 uA in cycle 1, the clock buffer nothing; values at the ends and middle of each half."""
    times = [i * 1e-9 for i in range(9)]
    cols = {"i_cell": [-1e-6] * 9, "i_drivers_A": [-2e-6] * 4 + [-3e-6] + [-4e-6] * 4,
            "i_clock": [0.0] * 9}
    return {"currents": ["cell", "drivers_A", "clock"]}, times, cols


def test_the_split_by_supply_by_hand_and_its_parts_add_up():
    sch, times, cols = split_waves()
    means, sigmas = study.split(sch, times, cols, 1.8, [0.0, 4e-9], 2e-9)
    # cell: 1.8 V x 1 uA x 4 ns = 7.2 fJ each cycle; A's drivers: 1.8 x (2 x 3 + 2.5) = 15.3 fJ
    # and 1.8 x (3.5 + 4 x 3) = 27.9 fJ (trapezoids over 3 to 4 ns and 4 to 5 ns), sigma 6.3
    assert means["cell"] == pytest.approx(7.2) and sigmas["cell"] == pytest.approx(0.0, abs=1e-9)
    assert means["drivers_A"] == pytest.approx((15.3 + 27.9) / 2)
    assert sigmas["drivers_A"] == pytest.approx(6.3, rel=1e-6)
    context = [-sum(v) for v in zip(*cols.values())]
    total = [a + b for a, b in measure.energies(times, context, 1.8, [0.0, 4e-9], 2e-9)]
    assert sum(means.values()) == pytest.approx(study.mean(total) * 1e15)


def test_a_schedule_without_cell_and_clock_currents_fails():
    with pytest.raises(study.StudyError, match="not cell, drivers, clock"):
        study.parts({"currents": ["drivers_A", "cell"]})


# ONE DRIVER'S ENERGY, A SECOND SIMULATION (section 8, the split by supply)

def run_deck(tmp_path, name: str, body: list[str], vectors: str, names: list[str]):
    """ngspice on the kit's tt models, the extracted netlists and body; the wrdata columns."""
    nets = ROOT / "build" / "extracted"
    deck = ([f"* {name}", f".lib {os.environ['PDK_ROOT']}/{sim.MODELS} tt", ".temp 25",
             f".param vdd={VDD}"]
            + [f".include {nets / n}.spice" for n in ("er_inv_x1", "er_xornor_static_x1")]
            + body + [".control", "set num_threads=1", "run", f"wrdata {name}.txt {vectors}",
                      ".endc", ".end"])
    folder = tmp_path / name
    folder.mkdir()
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    sim.spiceinit(folder, os.environ["PDK_ROOT"])
    out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:]
    return measure.read(folder / f"{name}.txt", names)


def test_one_drivers_energy_against_a_second_simulation(tmp_path):
    """er_xornor_static_x1 in the study's context for two cycles, A rising in the second with
    B and D at 0: the energy A's drivers draw in that cycle (their own supply, study.split)
    against a second run of A's two inverters alone driving the cell, B and D tied to VSS."""
    static = cell("er_xornor_static_x1")
    for n in ("er_inv_x1", "er_xornor_static_x1"):
        run = subprocess.run(["signoff", "extract", "signoff/slices.toml", n], cwd=ROOT,
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    sch = bench.study_schedule(static, R)
    sch["cycles"] = [dict(sch["cycles"][0], vector={"A": a, "B": 0, "D": 0},
                          t_start_ns=4.0 * k, t_precharge_end_ns=4.0 * k + 2,
                          t_evaluate_end_ns=4.0 * (k + 1)) for k, a in enumerate((0, 1))]
    body = bench.study_netlist(static, R, sch, sim.drivers(R))
    times, cols = run_deck(tmp_path, "context", body, bench.study_vectors(sch), sch["columns"])
    means, _ = study.split(sch, times, cols, VDD, [4e-9], 2e-9)

    alone = [ln for ln in body if ln.split()[0] in ("VdrvA", "Vss", "VAsrc", "XdAa", "XdAb", "ClY")
             or ln.startswith((".tran", "X1 "))]
    alone.append("Vcell VCELL 0 {vdd}")
    alone = [ln.replace(" B ", " VSS ").replace(" D ", " VSS ") if ln.startswith("X1 ") else ln
             for ln in alone]
    times2, cols2 = run_deck(tmp_path, "alone", alone, "i(VdrvA)", ["i"])
    (pre, ev), = measure.energies(times2, [-i for i in cols2["i"]], VDD, [4e-9], 2e-9)
    second = (pre + ev) * 1e15
    assert means["drivers_A"] > 1.0                       # a rise costs femtojoules, with sense
    assert means["drivers_A"] == pytest.approx(second, rel=0.05), (means["drivers_A"], second)

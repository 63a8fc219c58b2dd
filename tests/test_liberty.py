"""The Liberty (architecture section 6): the table writer against a hand-made fixture and its
failures; the committed files against fresh extractions (their hashes), against a second
ngspice deck on one delay and one transition of er_inv_x1, and one pin capacitance against a
hand calculation; the specify delays against their table entries; the arcs the
characterisation finds."""

import copy
import os
import subprocess
from pathlib import Path

import pytest

from epsilon_rail import ROOT, rules, topology
from epsilon_rail.characterisation import characterise, liberty, pincap, sim, verilog

R = rules.load()
CASES = Path(__file__).parent / "cases"
CORNERS = [c["name"] for c in sim.corners()]


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


def measures():
    """A hand-made set: one inverter-like cell, a 2 x 2 grid."""
    tab = {"cell_rise": [[0.1, 0.2], [0.15, 0.25]], "cell_fall": [[0.05, 0.1], [0.08, 0.12]],
           "rise_transition": [[0.06, 0.3], [0.1, 0.33]],
           "fall_transition": [[0.04, 0.2], [0.07, 0.22]],
           "rise_power": [[0.002, 0.0021], [0.0025, 0.0026]],
           "fall_power": [[0.001, 0.0011], [0.0014, 0.0015]]}
    arc = {"pin": "A", "out": "Y", "sense": "negative_unate", "when": "", "state": {},
           "tables": tab}
    return {"corner": {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25},
            "run": "lib-20261222T000000Z", "commit": "0000000",
            "slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01],
            "cells": {"er_fixture": {"inputs": ["A"], "outputs": ["Y"], "arcs": [arc],
                                     "pin_cap_pf": {"A": {"rise": [0.003], "fall": [0.002]}},
                                     "leakage": [{"state": {"A": 0}, "power_nw": 0.004},
                                                 {"state": {"A": 1}, "power_nw": 0.5}],
                                     "netlist_sha256": "0" * 64}}}


def write(m):
    return liberty.text(m, {"er_fixture": {"Y": "!A"}}, {"er_fixture": 7.5072}, "a fixture")


# TABLE WRITER

def test_hand_made_measures_give_the_fixture_group():
    assert write(measures()) == (CASES / "liberty_fixture.lib").read_text()


def test_the_fixture_reads_back():
    lib = liberty.read(write(measures()))
    (c,) = lib.find("cell", "er_fixture")
    (t,) = c.find("pin", "Y")[0].find("timing")
    assert liberty.table_at(t.find("cell_rise")[0], 1, 0) == 0.15
    assert liberty.table_at(t.find("cell_fall")[0], 0, 1) == 0.1
    assert c.find("pin", "A")[0].attrs["capacitance"] == "0.0025"
    assert liberty.hashes(write(measures())) == {"er_fixture": "0" * 64}


@pytest.mark.parametrize("break_it, why", [
    (lambda m: m["cells"]["er_fixture"]["arcs"][0]["tables"].pop("cell_fall"), "no cell_fall"),
    (lambda m: m["cells"]["er_fixture"]["arcs"][0]["tables"]["rise_transition"][1].pop(),
     "not 2 x 2"),
    (lambda m: m["cells"]["er_fixture"].pop("leakage"), "lack leakage"),
    (lambda m: m["cells"]["er_fixture"]["pin_cap_pf"]["A"].update(rise=[]),
     "no measured capacitance"),
    (lambda m: m.update(slews_ns=[0.1, 0.01]), "not strictly increasing"),
    (lambda m: m.update(loads_pf=[0.01, 0.01]), "not strictly increasing"),
    (lambda m: m.pop("run"), "name no run of make lib"),
    (lambda m: m["cells"]["er_fixture"]["arcs"][0].update(edges=["fall"]),
     "neither both nor the rise alone"),
    (lambda m: m["cells"]["er_fixture"]["arcs"][0]["tables"]["cell_rise"][0].__setitem__(
        0, float("nan")), "not a finite number"),
    (lambda m: m["cells"]["er_fixture"]["arcs"][0]["tables"]["fall_power"][1].__setitem__(
        1, None), "not a finite number"),
])
def test_a_missing_measure_a_non_monotonic_index_or_a_nan_fails(break_it, why):
    m = copy.deepcopy(measures())
    break_it(m)
    with pytest.raises(liberty.LibertyError, match=why):
        write(m)


def test_garbled_liberty_fails_to_read():
    text = write(measures())
    with pytest.raises(liberty.LibertyError):
        liberty.read(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError):
        liberty.read(text.replace("pin (Y) {", "pin (Y) ", 1))


# THE SESSION'S LOG

def test_the_static_cell_has_one_arc_a_side_state():
    arcs = characterise.arcs(cell("er_xornor_static_x1"))
    got = {(a.pin, a.positive, a.when()) for a in arcs}
    assert got == {("A", False, "!B & !D"), ("A", True, "!B & D"), ("B", False, "!A & !D"),
                   ("B", True, "!A & D"), ("D", False, "!A & !B"), ("D", True, "!A & B"),
                   ("D", True, "A & !B"), ("D", True, "A & B")}


def test_dual_rail_side_states_keep_each_pair_off_1_1():
    c = cell("er_xornor_wddl_x1")
    for a in characterise.arcs(c):
        s = dict(a.state)
        for t, f in (("A", "A_N"), ("B", "B_N"), ("D", "D_N")):
            assert not (s.get(t) and s.get(f))
        partner = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B", "D": "D_N", "D_N": "D"}
        assert s[partner[a.pin]] == 0, a          # the pin rises from its pair's 0 and 0
        assert a.positive                          # WDDL is monotone


def session_log(cell_):
    lines = []
    for k, _ in enumerate(characterise.arcs(cell_)):
        for i in range(len(characterise.SLEWS_NS)):
            for j in range(len(characterise.LOADS_PF)):
                lines.append(f"ARC {cell_.name} {k} {i} {j} 1e-10 2e-11 -1e-14 1.2e-10 2.2e-11 -2e-15")
    ins = characterise.ports(cell_)[0]
    lines += [f"LEAK {cell_.name} {k} 5e-10" for k, _ in
              enumerate(characterise.states(cell_, ins))]
    lines += [f"CAP {cell_.name} {k} -{3 + k}e-15 {2 + k}e-15" for k, _ in
              enumerate(characterise.cap_cases(cell_))]
    return "\n".join(lines) + "\n"


def test_a_whole_log_parses():
    c = cell("er_inv_x1")
    m = characterise.parse(session_log(c), [c], {"name": "tt", "vdd": 1.8}, {c.name: "x"})
    arc = m["cells"]["er_inv_x1"]["arcs"][0]
    # negative: the input's rise gives the output's fall
    assert arc["tables"]["cell_fall"][0][0] == pytest.approx(0.1)
    assert arc["tables"]["cell_rise"][0][0] == pytest.approx(0.12)
    caps = m["cells"]["er_inv_x1"]["pin_cap_pf"]["A"]
    assert caps["rise"] == [pytest.approx(3e-15 / 1.8 * 1e12)]
    assert caps["fall"] == [pytest.approx(2e-15 / 1.8 * 1e12)]


def test_every_side_state_of_a_pin_gives_its_capacitance():
    """The static cell's B takes its charge in all four states of A and D, two of which leave
    Y where it is; the Liberty's figure is their mean."""
    c = cell("er_xornor_static_x1")
    assert [s for p, s in characterise.cap_cases(c) if p == "B"] == [
        {"A": 0, "D": 0}, {"A": 0, "D": 1}, {"A": 1, "D": 0}, {"A": 1, "D": 1}]
    m = characterise.parse(session_log(c), [c], {"name": "tt", "vdd": 1.8}, {c.name: "x"})
    rises = m["cells"][c.name]["pin_cap_pf"]["B"]["rise"]
    assert len(rises) == 4 and len(set(rises)) == 4


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("ARC er_inv_x1 0 4 4 ", "ARC er_inv_x1 0 4 9 "), "no point"),
    (lambda t: t.replace("2.2e-11 -2e-15\n", "2.2e-11\n", 1), "of 6 measures"),
    (lambda t: t.replace("CAP er_inv_x1 0 -3e-15 2e-15", "CAP er_inv_x1 0 -3e-15"), "of 2 charges"),
    (lambda t: t.replace("CAP er_inv_x1 0 -3e-15 2e-15\n", ""), "no charge of A"),
    (lambda t: t.replace("1.2e-10", "$&db", 1), "no number"),
    (lambda t: t.replace("LEAK er_inv_x1 1 5e-10\n", ""), "no leakage"),
    (lambda t: t.replace("LEAK er_inv_x1 1 5e-10", "LEAK er_inv_x1 1"), "no leakage figure"),
])
def test_a_missing_or_garbled_log_fails(edit, why):
    c = cell("er_inv_x1")
    with pytest.raises(characterise.CharError, match=why):
        characterise.parse(edit(session_log(c)), [c], {"name": "tt", "vdd": 1.8}, {c.name: "x"})


# THE COMMITTED LIBERTY

def lib_text(corner):
    path = liberty.path(corner)
    assert path.exists(), f"no {path.relative_to(ROOT)}: run make lib"
    return path.read_text()


@pytest.mark.parametrize("name", characterise.library_cells())
def test_each_cell_was_characterised_on_its_current_extraction(name, tmp_path):
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", name, "--to", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    fresh = characterise.sha256(tmp_path / f"{name}.spice")
    for corner in CORNERS:
        recorded = liberty.hashes(lib_text(corner)).get(name)
        assert recorded == fresh, (f"lib/er_{corner}.lib describes {name} on another netlist "
                                   "than signoff extracts now: run make lib")


def test_only_the_clocked_rail_pair_cells_are_domino():
    assert characterise.domino(cell("er_xornor_sabl_x1"))
    assert characterise.domino(cell("er_xornor_sablfc_x1"))
    assert not characterise.domino(cell("er_s2d_x1"))            # clocked, single-rail D
    assert not characterise.domino(cell("er_xornor_wddl_x1"))    # rail pairs, no clock


def test_every_library_cell_but_the_array_has_a_liberty_group():
    """Fillers are left out of the characterisation alone: liberty.py writes their group."""
    for corner in CORNERS:
        lib = liberty.read(lib_text(corner))
        got = {g.args[0] for g in lib.find("cell")}
        assert got == set(sim.library()) - set(characterise.NOT_CELLS), corner
    assert set(characterise.left_out()) == set(characterise.NOT_CELLS) | {"er_fill_x1", "er_fill_x4"}


def test_the_specify_delays_and_limits_are_the_liberty_s():
    lib = liberty.read(lib_text("tt_025C_1v80"))
    i = liberty_index(lib, "index_1").index(verilog.STUDY_EDGE_NS)
    j = liberty_index(lib, "index_2").index(verilog.STUDY_LOAD_PF)
    for name in characterise.library_cells():
        (group,) = lib.find("cell", name)
        model = (ROOT / "verilog" / f"{name}.v").read_text()
        for pin in group.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type") in verilog.CHECKS:
                    clock, data = t.attrs["related_pin"], pin.args[0]
                    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        value = float(t.find(table)[0].complex["values"][0])
                        line = (f"$setup({edge} {data}, posedge {clock}, {value:.6g});"
                                if t.attrs["timing_type"] == "setup_rising" else
                                f"$hold(negedge {clock}, {edge} {data}, {value:.6g});")
                        assert line in model, (name, line)
                    continue
                related = t.attrs["related_pin"]
                rise = liberty.table_at(t.find("cell_rise")[0], i, j)
                if t.find("cell_fall"):
                    fall = liberty.table_at(t.find("cell_fall")[0], i, j)
                    path = f"({related} => {pin.args[0]}) = ({rise:.6g}, {fall:.6g});"
                else:
                    path = f"(posedge {related} => ({pin.args[0]} +: {related})) = {rise:.6g};"
                assert path in model, (name, path)


def liberty_index(lib, which):
    (tpl,) = lib.find("lu_table_template", liberty.DELAY)
    return [float(v) for v in tpl.complex[which][0].split(",")]


def inverter_deck(netlist, slew_ns, load_pf):
    ramp = slew_ns / 0.6
    return f"""* er_inv_x1 A to Y, a deck of its own
.lib {os.environ['PDK_ROOT']}/{sim.MODELS} tt
.temp 25
.include {netlist}
X1 A Y VDD VSS er_inv_x1
V1 VDD 0 1.8
V2 VSS 0 0
V3 A 0 pwl(0 0 1n 0 {1 + ramp}n 1.8 6n 1.8 {6 + ramp}n 0)
C1 Y 0 {load_pf}p
.tran 1p 12n 0 1p
.meas tran fall_d trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.meas tran rise_s trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
.end
"""


def test_one_delay_and_one_transition_of_the_inverter_against_a_deck_of_its_own(tmp_path):
    """At 0.15 ns and 12 fF: the fall delay (input rising) and the rise transition, each within
    2 %; the other edge's entry is further off than that, so a swapped edge is caught."""
    lib = liberty.read(lib_text("tt_025C_1v80"))
    i = liberty_index(lib, "index_1").index(0.15)
    j = liberty_index(lib, "index_2").index(0.012)
    (t,) = lib.find("cell", "er_inv_x1")[0].find("pin", "Y")[0].find("timing")
    fall = liberty.table_at(t.find("cell_fall")[0], i, j)
    rise = liberty.table_at(t.find("cell_rise")[0], i, j)
    rise_s = liberty.table_at(t.find("rise_transition")[0], i, j)
    fall_s = liberty.table_at(t.find("fall_transition")[0], i, j)
    net = tmp_path / "er_inv_x1.spice"
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", "er_inv_x1", "--to",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    sim.spiceinit(tmp_path, os.environ["PDK_ROOT"])
    (tmp_path / "deck.sp").write_text(inverter_deck(net, 0.15, 0.012))
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    got = {}
    for line in out.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("fall_d", "rise_s") and words[1] == "=":
            got[words[0]] = float(words[2]) * 1e9
    assert set(got) == {"fall_d", "rise_s"}, out.stdout[-2000:]
    assert got["fall_d"] == pytest.approx(fall, rel=0.02)
    assert got["rise_s"] == pytest.approx(rise_s, rel=0.02)
    assert abs(rise - got["fall_d"]) > 0.02 * got["fall_d"]
    assert abs(fall_s - got["rise_s"]) > 0.02 * got["rise_s"]


def test_the_inverter_pin_capacitance_against_a_hand_calculation(tmp_path):
    """A's capacitance in Liberty against its gates (pincap.hand_gate_fF on the kit's model
    card, the pfet's channel as the nfet's, over its own threshold), the drain overlaps once
    more (Y swings against A), and the extracted capacitors on A: to the supplies once, to Y
    twice. Within 15 %; twice the hand figure is not."""
    pdk = os.environ["PDK_ROOT"]
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", "er_inv_x1", "--to",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (tmp_path / "er_inv_x1.spice").read_text()
    hand = 0.0
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("X") and "A" == w[2]:
            model = w[5].replace("sky130_fd_pr__", "")
            width = float(next(x for x in w if x.startswith("w=")).split("=")[1])
            c = pincap.card(pdk, model, width, 0.15)
            c = dict(c, vth0=abs(c["vth0"]))
            hand += pincap.hand_gate_fF(c, width, 0.15, 1.8) + width * 1e-6 * c["cgdo"] * 1e15
        elif w and w[0].startswith("C") and "A" in w[1:3]:
            other = w[2] if w[1] == "A" else w[1]
            hand += float(w[3]) * 1e15 * (2 if other == "Y" else 1)
    lib = liberty.read(lib_text("tt_025C_1v80"))
    got = float(lib.find("cell", "er_inv_x1")[0].find("pin", "A")[0].attrs["capacitance"]) * 1e3
    assert got == pytest.approx(hand, rel=0.15), (got, hand)
    assert abs(2 * hand - got) > 0.15 * got


# SETUP AND HOLD OF THE CONVERTER

def test_the_converter_has_setup_and_hold_on_d_with_the_rail_that_must_stay_low():
    got = {(c.kind, c.rise): c.wrong for c in characterise.constraints(cell("er_s2d_x1"))}
    assert got == {("setup_rising", True): ("Y_N",), ("setup_rising", False): ("Y",),
                   ("hold_falling", True): ("Y",), ("hold_falling", False): ("Y_N",)}
    assert characterise.constraints(cell("er_xornor_wddl_x1")) == []


def test_least_time_interpolates_the_crossing_nearest_the_long_end():
    sweep = [(0.0, 0.5), (0.01, 0.3), (0.02, 0.1), (0.03, 0.05), (0.04, 0.2), (0.05, 0.04)]
    # a bump past the limit at 0.04 ns: every longer S must hold, so the crossing is there
    assert characterise.least_time(sweep, 0.18, "x") == pytest.approx(0.04 + 0.01 * 0.02 / 0.16,
                                                                     abs=1e-4)   # 0.1 ps
    assert characterise.least_time(list(reversed(sweep)), 0.18, "x") == \
        characterise.least_time(sweep, 0.18, "x")
    # just inside and just past the limit at one point
    assert characterise.least_time([(0.0, 0.181), (0.01, 0.179)], 0.18, "x") == \
        pytest.approx(0.005)


@pytest.mark.parametrize("sweep, why", [
    ([(0.0, 0.5), (0.01, 0.3)], "longest"),
    ([(0.0, 0.1), (0.01, 0.05)], "shortest"),
])
def test_a_sweep_that_does_not_hold_the_crossing_fails(sweep, why):
    with pytest.raises(characterise.CharError, match=why):
        characterise.least_time(sweep, 0.18, "x")


def converter_deck(netlist, kind, rise, s_ns):
    """D moves s_ns before CLK rises (setup) or after it falls (hold); both at the study edge,
    5 fF on each output; the peak of the rail that must stay low."""
    ramp = 0.05 / 0.6
    tc = 1.0
    td = tc - s_ns if kind == "setup_rising" else tc + s_ns
    old, new = (0, 1.8) if rise else (1.8, 0)
    c0, c1 = (0, 1.8) if kind == "setup_rising" else (1.8, 0)
    wrong = {("setup_rising", True): "Y_N", ("setup_rising", False): "Y",
             ("hold_falling", True): "Y", ("hold_falling", False): "Y_N"}[kind, rise]
    return f"""* er_s2d_x1 {kind}, a deck of its own
.lib {os.environ['PDK_ROOT']}/{sim.MODELS} tt
.temp 25
.include {netlist}
X1 D CLK Y Y_N VDD VSS er_s2d_x1
V1 VDD 0 1.8
V2 VSS 0 0
V3 CLK 0 pwl(0 {c0} {tc}n {c0} {tc + ramp}n {c1})
V4 D 0 pwl(0 {old} {td}n {old} {td + ramp}n {new})
C1 Y 0 5f
C2 Y_N 0 5f
.tran 1p 4n 0 1p
.meas tran peak max v({wrong})
.end
"""


@pytest.mark.parametrize("kind", ["setup_rising", "hold_falling"])
def test_the_converter_constraint_against_a_deck_of_its_own(kind, tmp_path):
    """10 ps longer than the Liberty's constraint (D rising) the rail that must stay low stays
    under 10 % of VDD; 10 ps shorter it does not. The other edge's value lies more than 20 ps
    away, outside that bracket, so a swapped edge is not taken for this one."""
    lib = liberty.read(lib_text("tt_025C_1v80"))
    (d,) = lib.find("cell", "er_s2d_x1")[0].find("pin", "D")
    (t,) = [t for t in d.find("timing") if t.attrs.get("timing_type") == kind]
    value = float(t.find("rise_constraint")[0].complex["values"][0])
    other = float(t.find("fall_constraint")[0].complex["values"][0])
    assert abs(value - other) > 0.02, (value, other)
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", "er_s2d_x1", "--to",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    sim.spiceinit(tmp_path, os.environ["PDK_ROOT"])
    peaks = {}
    for s in (value + 0.01, value - 0.01):
        (tmp_path / "deck.sp").write_text(converter_deck(tmp_path / "er_s2d_x1.spice", kind, True, s))
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                             text=True)
        got = [ln.split()[2] for ln in out.stdout.splitlines() if ln.startswith("peak")]
        assert len(got) == 1, out.stdout[-2000:]
        peaks[s] = float(got[0])
    assert peaks[value + 0.01] <= 0.18 < peaks[value - 0.01], peaks


def test_the_study_point_is_the_rule_table_s():
    """The grid point the specify delays, the pin capacitances and the constraints are taken
    at is the study's edge and load (rules [study], the benches' 5 fF)."""
    from epsilon_rail.characterisation import bench
    i, j = characterise.STUDY
    assert characterise.SLEWS_NS[i] == R.get("study.edge_ns") == verilog.STUDY_EDGE_NS
    assert characterise.LOADS_PF[j] == bench.LOAD_FF / 1000 == verilog.STUDY_LOAD_PF


# DOMINO CELLS

def test_a_sabl_output_falls_by_the_clock_alone():
    """Every arc from an input rail is the output's rise, positive: the output that falls as a
    rail falls (in precharge, by the clock) is no arc, and its session measures no fall."""
    c = cell("er_xornor_sabl_x1")
    arcs = characterise.arcs(c)
    rails = [a for a in arcs if a.pin != "CLK"]
    assert len(rails) == 16 and len(arcs) == 24
    for a in rails:
        assert a.rise_only and a.positive and a.record()["edges"] == ["rise"], a
        lines = characterise.rise_lines(c, 0, a, 1.8)
        assert not any("fall=" in x for x in lines if x.startswith("meas")), a
    clocks = [a for a in arcs if a.pin == "CLK"]
    assert {a.out for a in clocks} == {"Y", "Y_N"}
    assert all(not a.rise_only and a.positive for a in clocks)


def pulses(lines):
    """port -> (low, high, start s, ramp s, width s) of each alter of a pulse source."""
    out = {}
    for x in lines:
        if x.startswith("alter @v") and "[pulse]" in x:
            port = x.split("@v")[1].split("[")[0]
            v = [float(w) for w in x.split("[ ")[1].split(" ]")[0].split()]
            out[port] = (v[0], v[1], v[2], v[3], v[5])
    return out


def test_an_input_rail_is_measured_only_after_the_clock_has_risen():
    """In each rail arc CLK is 1; it rises first and stays up past the transient's end, and the
    rail starts to rise once the clock's edge is over."""
    c = cell("er_xornor_sabl_x1")
    for a in (a for a in characterise.arcs(c) if a.rise_only):
        assert dict(a.state)["CLK"] == 1, a
        lines = characterise.rise_lines(c, 0, a, 1.8)
        src = pulses(lines[:7])
        stop = float(next(x for x in lines if x.startswith("tran")).split()[2])
        lo, hi, start, ramp, width = src["CLK"]
        rail = src[a.pin]
        assert (lo, hi) == (0, 1.8) and rail[:2] == (0, 1.8)
        assert start + ramp < rail[2], a
        assert start + ramp + width > stop and rail[2] + rail[3] + rail[4] > stop


def domino_measures():
    """A hand-made domino cell: one rail pair, Y = CLK & A, Y_N = CLK & A_N."""
    rise = {"cell_rise": [[0.1, 0.2], [0.15, 0.25]], "rise_transition": [[0.06, 0.3], [0.1, 0.33]],
            "rise_power": [[0.002, 0.0021], [0.0025, 0.0026]]}
    both = {**rise, "cell_fall": [[0.05, 0.1], [0.08, 0.12]],
            "fall_transition": [[0.04, 0.2], [0.07, 0.22]],
            "fall_power": [[0.001, 0.0011], [0.0014, 0.0015]]}
    arcs = [{"pin": "A", "out": "Y", "sense": "positive_unate", "when": "!A_N & CLK",
             "edges": ["rise"], "tables": rise},
            {"pin": "A_N", "out": "Y_N", "sense": "positive_unate", "when": "!A & CLK",
             "edges": ["rise"], "tables": rise},
            {"pin": "CLK", "out": "Y", "sense": "positive_unate", "when": "A & !A_N",
             "edges": ["rise", "fall"], "tables": both},
            {"pin": "CLK", "out": "Y_N", "sense": "positive_unate", "when": "!A & A_N",
             "edges": ["rise", "fall"], "tables": both}]
    return {"inputs": ["A", "A_N", "CLK"], "outputs": ["Y", "Y_N"], "arcs": arcs,
            "pin_cap_pf": {p: {"rise": [0.003], "fall": [0.002]} for p in ("A", "A_N", "CLK")},
            "leakage": [{"state": {"A": 0, "A_N": 0, "CLK": 0}, "power_nw": 0.1}],
            "netlist_sha256": "0" * 64, "domino": {"clock": "CLK"}}


def domino_group(m):
    return liberty.cell_group("er_domino", m, {"Y": "CLK & A", "Y_N": "CLK & A_N"}, 5.0, 2, 2,
                              0.01)


def test_a_domino_rail_arc_has_rise_tables_alone():
    text = "\n".join(domino_group(domino_measures()))
    lib = liberty.read("library (x) {\n" + text + "\n}")
    (y,) = lib.find("cell", "er_domino")[0].find("pin", "Y")
    by = {t.attrs["related_pin"]: t for t in y.find("timing")}
    assert by["A"].find("cell_rise") and not by["A"].find("cell_fall")
    assert by["CLK"].find("cell_rise") and by["CLK"].find("cell_fall")


@pytest.mark.parametrize("break_it, why", [
    (lambda m: m["arcs"].pop(2), "output Y of a domino cell has no arc from CLK"),
    (lambda m: m["arcs"][3].update(edges=["rise"]), "output Y_N of a domino cell has no arc from CLK"),
    (lambda m: m["arcs"][0].update(edges=["rise", "fall"],
                                   tables={**m["arcs"][2]["tables"]}), "not a positive-unate rise alone"),
    (lambda m: m["arcs"][1].update(sense="negative_unate"), "not a positive-unate rise alone"),
])
def test_a_missing_clock_arc_or_a_falling_rail_arc_fails_the_writer(break_it, why):
    m = copy.deepcopy(domino_measures())
    break_it(m)
    with pytest.raises(liberty.LibertyError, match=why):
        domino_group(m)


def domino_log(cell_):
    lines = []
    for k, a in enumerate(characterise.arcs(cell_)):
        for i in range(len(characterise.SLEWS_NS)):
            for j in range(len(characterise.LOADS_PF)):
                lines.append(f"RISE {cell_.name} {k} {i} {j} 4e-10 2e-10 -3e-14" if a.rise_only else
                             f"ARC {cell_.name} {k} {i} {j} 3e-10 2e-11 -2e-14 1.2e-10 2.2e-11 -2e-15")
    lines += [f"LEAK {cell_.name} {k} {1 + k}e-10" for k, _ in
              enumerate(characterise.leak_states(cell_))]
    lines += [f"CAP {cell_.name} {k} -1.2e-14 1.1e-14" for k, _ in
              enumerate(characterise.cap_cases(cell_))]
    return "\n".join(lines) + "\n"


def test_a_domino_log_parses_into_rise_and_clock_arcs():
    """The rail arc's energy is the supply's charge times VDD, less the evaluation state's
    leakage over the window and the load's C VDD^2."""
    c = cell("er_xornor_sabl_x1")
    m = characterise.parse(domino_log(c), [c], {"name": "tt", "vdd": 1.8}, {c.name: "x"})["cells"][c.name]
    assert m["domino"] == {"clock": "CLK"}
    assert len(m["leakage"]) == 17 and sum(1 for r in m["leakage"] if r["state"]["CLK"]) == 8
    assert set(m["pin_cap_pf"]) == {"A", "A_N", "B", "B_N", "D", "D_N", "CLK"}
    assert [len(v["rise"]) for v in m["pin_cap_pf"].values()] == [4, 4, 4, 4, 4, 4, 8]
    first = m["arcs"][0]
    assert set(first["tables"]) == {"cell_rise", "rise_transition", "rise_power"}
    assert first["tables"]["cell_rise"][0][0] == pytest.approx(0.4)
    k = characterise.leak_states(c).index({**first["state"], "A": 1})
    _, _, _, t1, stop = characterise.clock_times(characterise.SLEWS_NS[0])
    load = characterise.LOADS_PF[0] * 1e-12
    hand = 1.8 * 3e-14 - (1 + k) * 1e-10 * (stop - t1) - load * 1.8 ** 2
    assert first["tables"]["rise_power"][0][0] == pytest.approx(hand * 1e12)
    assert set(m["arcs"][-1]["tables"]) == {"cell_rise", "cell_fall", "rise_transition",
                                            "fall_transition", "rise_power", "fall_power"}


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("4e-10 2e-10 -3e-14\n", "4e-10 2e-10\n", 1), "2 of 3 measures"),
    (lambda t: t.replace("RISE er_xornor_sabl_x1 0 0 0 ", "ARC er_xornor_sabl_x1 0 0 0 ", 1),
     "of 6 measures"),
    (lambda t: t.replace("RISE er_xornor_sabl_x1 3 4 4 4e-10 2e-10 -3e-14\n", ""), "no point"),
    (lambda t: t.replace("LEAK er_xornor_sabl_x1 16 ", "LEAK er_xornor_sabl_x1 17 "),
     "no leakage"),
])
def test_a_missing_or_garbled_domino_log_fails(edit, why):
    c = cell("er_xornor_sabl_x1")
    with pytest.raises(characterise.CharError, match=why):
        characterise.parse(edit(domino_log(c)), [c], {"name": "tt", "vdd": 1.8}, {c.name: "x"})


SABL_WHEN = "!A_N & !B & B_N & D & !D_N & CLK"


def sabl_deck(netlist, order):
    """CLK rises at 0.5 ns, A 1.5 ns later, B_N and D at 1, the rest at 0; 5 fF on Y alone."""
    ramp = 0.05 / 0.6
    level = {"A_N": 0, "B": 0, "B_N": 1.8, "D": 1.8, "D_N": 0}
    sources = [f"VA A 0 pwl(0 0 2n 0 {2 + ramp}n 1.8)",
               f"VCLK CLK 0 pwl(0 0 0.5n 0 {0.5 + ramp}n 1.8)"]
    sources += [f"V{p} {p} 0 {v}" for p, v in level.items()]
    return "\n".join([
        "* er_xornor_sabl_x1 A to Y in evaluation, a deck of its own",
        f".lib {os.environ['PDK_ROOT']}/{sim.MODELS} tt", ".temp 25", f".include {netlist}",
        f"X1 {' '.join(order)} er_xornor_sabl_x1", "V1 VDD 0 1.8", "V2 VSS 0 0", *sources,
        "C1 Y 0 5f", ".tran 1p 8n 0 1p",
        ".meas tran rise_d trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 rise=1",
        ".meas tran rise_s trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1",
        ".meas tran yn_peak max v(Y_N)", ".end"]) + "\n"


def test_one_sabl_rail_arc_against_a_deck_of_its_own(tmp_path):
    """A rising to Y under B = 0, D = 1 at the study point: delay and transition within 2 % of
    the Liberty's; Y_N stays low, and the delay is not the transition (a swapped table)."""
    lib = liberty.read(lib_text("tt_025C_1v80"))
    i = liberty_index(lib, "index_1").index(verilog.STUDY_EDGE_NS)
    j = liberty_index(lib, "index_2").index(verilog.STUDY_LOAD_PF)
    (y,) = lib.find("cell", "er_xornor_sabl_x1")[0].find("pin", "Y")
    (t,) = [t for t in y.find("timing") if t.attrs["related_pin"] == "A"
            and t.attrs.get("when") == SABL_WHEN]
    delay = liberty.table_at(t.find("cell_rise")[0], i, j)
    slew = liberty.table_at(t.find("rise_transition")[0], i, j)
    assert not t.find("cell_fall")
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", "er_xornor_sabl_x1", "--to",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    net = tmp_path / "er_xornor_sabl_x1.spice"
    sim.spiceinit(tmp_path, os.environ["PDK_ROOT"])
    (tmp_path / "deck.sp").write_text(sabl_deck(net, characterise.subckt_ports(net, "er_xornor_sabl_x1")))
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = {}
    for line in out.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("rise_d", "rise_s", "yn_peak") and words[1] == "=":
            got[words[0]] = float(words[2])
    assert set(got) == {"rise_d", "rise_s", "yn_peak"}, out.stdout[-2000:]
    assert got["rise_d"] * 1e9 == pytest.approx(delay, rel=0.02)
    assert got["rise_s"] * 1e9 == pytest.approx(slew, rel=0.02)
    assert got["yn_peak"] < 0.18
    assert abs(slew - delay) > 0.02 * delay


def test_a_domino_cell_leaks_at_its_operating_point_in_precharge_and_settled_in_evaluation():
    """Evaluation has a latch with more than one DC solution, so its leakage is a transient's
    mean once settled; precharge keeps the operating point."""
    c = cell("er_xornor_sabl_x1")
    states = characterise.leak_states(c)
    assert states[0] == {p: 0 for p in states[0]}
    for k, st in enumerate(states):
        lines = characterise.leak_lines(c, k, st, 1.8)
        if st["CLK"]:
            assert "op" not in lines and any(x.startswith("meas tran pl avg pw") for x in lines)
            frm, to = characterise.LEAK_WINDOW_NS
            assert f"from={frm * 1e-9:.6g} to={to * 1e-9:.6g}" in " ".join(lines)
        else:
            assert "op" in lines and not any(x.startswith("tran") for x in lines)

"""Input rail pairs load their drivers alike (T4, U2; architecture section 4): each pair's
extracted pin capacitances within 2.0 %, or the cell listed as brief:figure:pincap_NAME with
its figures; the measurement against a hand calculation on one gate; its failures."""

import dataclasses
import os
import subprocess

import pytest

from epsilon_rail import ROOT, rules, topology
from epsilon_rail.characterisation import pincap

R = rules.load()
BOUND = R.get("bounds.rail_balance_pct")
PAIRED = ["er_xornor_wddl_x1", "er_xornor_sabl_x1", "er_xornor_sablfc_x1"]   # cells with input rail pairs


def cell(name):
    return topology.load(ROOT / "cells" / f"{name}.toml", R)


def pending_rows():
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def pair_problems(name, caps, rows) -> list[str]:
    """A pair past the bound is a problem unless brief:figure:pincap_NAME is listed; a listed
    cell whose pairs all meet it is one too (a stale row)."""
    bad = [f"{t}/{f} {caps[t]:.3f}/{caps[f]:.3f} fF {pincap.mismatch_pct(caps[t], caps[f]):.2f} %"
           for t, f in pincap.input_rails(cell(name))
           if pincap.mismatch_pct(caps[t], caps[f]) > BOUND]
    listed = f"brief:figure:pincap_{name}" in rows
    if bad and not listed:
        return bad
    return ["all pairs within the bound, but still listed"] if listed and not bad else []


@pytest.mark.parametrize("name", PAIRED)
def test_input_rail_pairs_load_alike_or_are_listed(name):
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", name], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    caps = pincap.measure(cell(name), ROOT / "build" / "extracted" / f"{name}.spice", R)
    assert pair_problems(name, caps, pending_rows()) == []


# -- the rule ----------------------------------------------------------------------------------
def test_a_pair_just_past_the_bound_is_a_miss_in_both_orders():
    caps = {"A": 1.0, "A_N": 1.0201, "B": 1.0, "B_N": 1.0, "D": 1.0, "D_N": 1.0}
    rows = set()
    assert pair_problems("er_xornor_wddl_x1", caps, rows)
    caps["A"], caps["A_N"] = caps["A_N"], caps["A"]
    assert pair_problems("er_xornor_wddl_x1", caps, rows)
    caps["A"] = 1.0199                                        # just inside
    assert pair_problems("er_xornor_wddl_x1", caps, rows) == []
    assert pair_problems("er_xornor_wddl_x1", caps, {"brief:figure:pincap_er_xornor_wddl_x1"})


def test_mismatch_of_no_capacitance_fails():
    with pytest.raises(pincap.PinCapError):
        pincap.mismatch_pct(0.0, 1.0)


# -- the measurement ---------------------------------------------------------------------------
def test_one_gate_against_the_hand_calculation(tmp_path):
    """A fixture cell whose rails each drive one nfet gate (W 0.5 um, L 0.15 um; source, drain
    and body on VSS): the deck's charge over swing against W (L - 2 dlc) Cox over the swing
    above vth0 plus W (cgso + cgdo), from the kit's model card, within 10 %."""
    c = dataclasses.replace(cell("er_xornor_wddl_x1"), name="er_gate_fixture",
                            ports=["A", "A_N", "VDD", "VSS"], inputs=["A"], outputs=[],
                            rails={"A": ["A", "A_N"]})
    netlist = tmp_path / "er_gate_fixture.spice"
    netlist.write_text(".subckt er_gate_fixture A A_N VDD VSS\n"
                       "X0 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                       "X1 VSS A_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n")
    caps = pincap.measure(c, netlist, R)
    hand = pincap.hand_gate_fF(pincap.card(os.environ["PDK_ROOT"], "nfet_01v8", 0.5, 0.15),
                               0.5, 0.15, 1.8)
    assert 0.5 < hand < 0.7
    for rail in ("A", "A_N"):
        assert abs(caps[rail] - hand) <= 0.10 * hand, (rail, caps[rail], hand)
    # a factor of 2 is caught: two gates on one rail
    assert abs(2 * hand - caps["A"]) > 0.10 * 2 * hand


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(pincap.PinCapError, match="no netlist"):
        pincap.measure(cell("er_xornor_wddl_x1"), tmp_path / "absent.spice", R)


@pytest.mark.parametrize("text, status, why", [
    ("pincap A = -1e-15\n", 0, "no measure for A_N"),
    ("pincap A = -1e-15\npincap A_N = nan-ish\n", 0, "garbled"),
    ("pincap A = -1e-15\npincap A = -1e-15\npincap A_N = -1e-15\n", 0, "two measures"),
    ("pincap A = -1e-15\npincap A_N = -1e-15\n", 1, "exited 1"),
])
def test_a_garbled_or_failed_run_fails(text, status, why):
    with pytest.raises(pincap.PinCapError, match=why):
        pincap.parse(text, status, ["A", "A_N"], 1.8, "er_gate_fixture")


def test_the_charge_comes_out_as_a_positive_capacitance():
    got = pincap.parse("pincap A = -1.8e-15\npincap A_N = -3.6e-15\n", 0, ["A", "A_N"], 1.8, "x")
    assert got == pytest.approx({"A": 1.0, "A_N": 2.0})

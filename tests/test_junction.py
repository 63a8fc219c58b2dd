"""epsilon_rail.junction: rail balance on wire plus junction capacitance (second review, case
2): hand-written netlists, one junction by hand, the constants against the kit, and the built
dual-rail cells against the rail-balance bound."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from epsilon_rail import ROOT, rules
from epsilon_rail.junction import (JUNCTION, HierarchicalNetlist, NetlistMissing, NoCapacitance,
                                   UnknownModel, UnparsedLine, balance, within)

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"


def netlist(tmp_path, *lines):
    path = tmp_path / "er_x.spice"
    path.write_text("\n".join([".subckt er_x A B Y Y_N VDD VSS", *lines, ".ends er_x"]) + "\n")
    return path


def scaled_pair(tmp_path, k):
    """Y_N is Y with every width, area, perimeter and capacitor times k: mismatch 100 (k - 1) %."""
    return netlist(tmp_path,
                   f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
                   f"X1 Y_N B VSS VSS {NFET} ad={0.5 * k!r} pd={3 * k!r} as=0.5 ps=3 w={k!r} "
                   "l=0.15",
                   "C0 Y VSS 1f", f"C1 Y_N VSS {k!r}f")


# From the fixture's header: junction, wire, total in fF.
PAIR = {"Y": (0.9815782473, 1.000, 1.9815782473), "Y_N": (1.011025594719, 1.030, 2.041025594719)}


@pytest.mark.parametrize("t, f", [("Y", "Y_N"), ("Y_N", "Y")])
def test_three_percent_either_way(t, f):
    p = balance(CASES / "junction_pair.spice", t, f)
    for rail, name in ((p.t, t), (p.f, f)):
        j, w, total = PAIR[name]
        assert rail.junction_fF == pytest.approx(j, abs=1e-12)
        assert rail.wire_fF == pytest.approx(w, abs=1e-12)
        assert rail.total_fF == pytest.approx(total, abs=1e-12)
    assert p.mismatch_pct == pytest.approx(3.0, abs=1e-9)


def test_one_device_by_hand(tmp_path):
    # nfet_01v8, W 1 um; drain AD 0.5 um2, PD 3 um; source AS 0.25 um2, PS 2 um. PD and PS
    # include the 1 um gate edge (permod = 1), charged at cjswgs; the rest at cjsws.
    # drain:  0.5 * 1.339749237 + 2 * 0.0367354204 + 1 * 0.238232788 = 0.9815782473 fF
    # source: 0.25 * 1.339749237 + 1 * 0.0367354204 + 1 * 0.238232788 = 0.60990551765 fF
    # AD/AS swapped would give 0.6449... and 0.9464... fF; a factor 2 is far outside 1e-12.
    p = balance(netlist(tmp_path, f"X0 Y A Y_N VSS {NFET} ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.15",
                        "C0 Y VSS 1f", "C1 Y_N VSS 1f"), "Y", "Y_N")
    assert p.t.junction_fF == pytest.approx(0.9815782473, abs=1e-12)
    assert p.f.junction_fF == pytest.approx(0.60990551765, abs=1e-12)


def test_coupling_between_rails_counts_for_both(tmp_path):
    p = balance(netlist(tmp_path, f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
                        f"X1 Y_N B VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
                        "C0 Y VSS 1f", "C1 Y_N VSS 0.8f", "C2 Y Y_N 0.2f"), "Y", "Y_N")
    assert p.t.wire_fF == pytest.approx(1.2, abs=1e-12)
    assert p.f.wire_fF == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("k, passes", [(1.0199, True), (1.0201, False)])
def test_just_inside_and_just_past_the_bound(tmp_path, k, passes):
    p = balance(scaled_pair(tmp_path, k), "Y", "Y_N")
    assert p.mismatch_pct == pytest.approx(100 * (k - 1), abs=1e-9)
    assert within(p.mismatch_pct, 2.0) is passes


def test_within_at_the_bound():
    assert within(2.0, 2.0)
    assert not within(2.01, 2.0)


@pytest.mark.parametrize("line", [
    f"X0 Y A VSS VSS {NFET} ad=0.5 pd=oops as=0.5 ps=3 w=1 l=0.15",     # value
    f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 w=1 l=0.15",             # no ps
    f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15 m=2",    # multiplier
    f"X0 Y A VSS VSS {NFET} ad=0.5u pd=3 as=0.5 ps=3 w=1 l=0.15",       # a suffix: not Magic's um
    f"X0 Y A VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",            # a node short
    f"X0 Y A VSS VSS {NFET} ad=0.5 pd=0.8 as=0.5 ps=3 w=1 l=0.15",      # pd without the gate edge
    "C9 Y VSS 1.0x",                                                     # capacitor value
    "C9 Y VSS cmodel 1f",                                                # capacitor form
    "R0 Y Y.n1 10",                                                      # a split rail
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(UnparsedLine):
        balance(netlist(tmp_path, f"X1 Y_N B VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
                        "C0 Y VSS 1f", "C1 Y_N VSS 1f", line), "Y", "Y_N")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistMissing):
        balance(tmp_path / "absent.spice", "Y", "Y_N")


def test_unknown_model_fails(tmp_path):
    with pytest.raises(UnknownModel):
        balance(netlist(tmp_path, "X0 Y A VSS VSS nokit ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
                        "C0 Y VSS 1f", "C1 Y_N VSS 1f"), "Y", "Y_N")


def test_hierarchical_netlist_fails(tmp_path):
    path = tmp_path / "er_h.spice"
    path.write_text(f".subckt er_inv A Y VDD VSS\nX0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 "
                    "w=1 l=0.15\nC0 Y VSS 1f\n.ends er_inv\n.subckt er_h A Y Y_N VDD VSS\n"
                    "X1 A Y VDD VSS er_inv\nX2 Y Y_N VDD VSS er_inv\n.ends er_h\n")
    with pytest.raises(HierarchicalNetlist):
        balance(path, "Y", "Y_N")


@pytest.mark.parametrize("lines", [
    [f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
     f"X1 Y_N B VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15", "C0 Y VSS 1f"],   # no C on Y_N
    [f"X0 Y A VSS VSS {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15",
     "C0 Y VSS 1f", "C1 Y_N VSS 1f"],                                                 # no diffusion
])
def test_rail_without_capacitance_fails(tmp_path, lines):
    with pytest.raises(NoCapacitance):
        balance(netlist(tmp_path, *lines), "Y", "Y_N")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "epsilon_rail.junction", *args], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "src"})


def test_command_line_prints_the_figures():
    r = cli(str(CASES / "junction_pair.spice"), "Y", "Y_N")
    assert r.returncode == 0, r.stderr
    got = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    assert got["C_T_junction_fF"] == pytest.approx(PAIR["Y"][0], abs=1e-9)
    assert got["C_F_wire_fF"] == pytest.approx(PAIR["Y_N"][1], abs=1e-9)
    assert got["mismatch_pct"] == pytest.approx(3.0, abs=1e-8)


def test_command_line_fails_loudly(tmp_path):
    r = cli(str(tmp_path / "absent.spice"), "Y", "Y_N")
    assert r.returncode != 0 and "NetlistMissing" in r.stderr and r.stdout == ""


# The constants against the kit: the tt corner's model cards, followed from sky130.lib.spice.
def kit_card_values(model):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's models cannot be read"
    ngspice = Path(root) / "sky130A" / "libs.tech" / "ngspice"
    lib = (ngspice / "sky130.lib.spice").read_text()
    tt = re.search(r"^\.lib tt\s*$(.*?)^\.endl", lib, re.M | re.S)
    assert tt and '.include "corners/tt.spice"' in tt[1]
    path = ngspice / "corners" / "tt.spice"
    while not path.name.endswith(".pm3.spice"):       # corner file -> the cards it includes
        found = re.findall(rf'^\.include "([^"]*{model}__tt\.(?:pm3|corner)\.spice)"',
                           path.read_text(), re.M)
        assert len(found) == 1, f"{path}: {found}"
        path = path.parent / found[0]
    text = path.read_text()
    assert re.search(rf"^\.subckt\s+{model}\s", text, re.M), f"{path} does not define {model}"
    cards = text.split("\n.model ")[1:]
    assert cards, f"{path}: no model cards"
    values = {}
    for card in cards:
        for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", card, re.M):
            values.setdefault(name.lower(), set()).add(value)
    return len(cards), values


@pytest.mark.parametrize("model", sorted(JUNCTION))
def test_constants_are_the_kits(model):
    n, values = kit_card_values(model)
    d = JUNCTION[model]
    for name, ours in (("cjs", d.cjs), ("cjsws", d.cjsws), ("cjswgs", d.cjswgs), ("dwc", d.dwc),
                       ("permod", 1.0), ("wlc", 0.0), ("wwc", 0.0), ("wwlc", 0.0)):
        assert {float(v) for v in values[name]} == {ours}, f"{model} {name}: {values[name]}"
    # Not given: the drain takes the source's constants, dwj takes dwc.
    for name in ("cjd", "cjswd", "cjswgd", "dwj"):
        assert name not in values, f"{model} gives {name}: the table does not read it"
    assert n > 0


# The built dual-rail cells: signoff's own extraction, as tests/test_balance.py obtains it, but
# into the test's own folder so that build/extracted is left to `make extract` and signoff.
@pytest.mark.parametrize("cell", ["er_s2d_x1", "er_xornor_wddl_x1"])
def test_built_cell_rails_balance_on_wire_plus_junction(cell, tmp_path):
    run = subprocess.run(["signoff", "extract", "signoff/slices.toml", cell, "--to", str(tmp_path),
                          "--out", str(tmp_path / "log")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"no extraction of {cell}: " + run.stdout + run.stderr
    path = tmp_path / f"{cell}.spice"
    assert path.exists(), f"signoff extract wrote no {cell}.spice"
    p = balance(path, "Y", "Y_N")
    bound = rules.load().get("bounds.rail_balance_pct")
    assert within(p.mismatch_pct, bound), (
        f"{cell}: Y {p.t.wire_fF:.4f} + {p.t.junction_fF:.4f} fF, Y_N {p.f.wire_fF:.4f} + "
        f"{p.f.junction_fF:.4f} fF (wire + junction): {p.mismatch_pct:.3f} % > {bound} %")

"""The planted faults (architecture section 10) still apply to the tree as it is: a patch whose
context has moved would make signoff's fault run an error, not a caught fault."""

import shutil
import subprocess

import pytest

from epsilon_rail import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_patch_applies_cleanly(patch):
    assert shutil.which("patch"), "patch is not on PATH"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "offset" not in run.stdout.replace("offset 0", ""), \
        run.stdout


def test_a_patch_whose_context_moved_fails(tmp_path):
    # the place.py hunk with one context line changed no longer applies
    bad = tmp_path / "moved.patch"
    text = (ROOT / "tests" / "faults" / "drop_balance.patch").read_text()
    bad.write_text(text.replace("centre devices nearer the axis than image devices",
                                "centre devices near the axis"))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(bad)],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_cut_discharge_leaves_na_and_nb_floating(tmp_path):
    """The patched description still computes F and still images, but its inner nodes float
    for A = B = 1, as the plain SABL cell's do."""
    from epsilon_rail import image, topology
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "er_xornor_sablfc_x1.toml", tmp_path / "cells")
    run = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i",
                          str(ROOT / "tests" / "faults" / "cut_discharge.patch")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    cut = topology.load(tmp_path / "cells" / "er_xornor_sablfc_x1.toml")
    assert {"MCA", "MCB"}.isdisjoint(d.name for d in cut.devices)
    assert topology.check_function(cut) == [] and image.check(cut) is not None
    assert topology.undischarged(cut) == {"A=1 B=1 D=0": ["na", "nb"], "A=1 B=1 D=1": ["na", "nb"]}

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

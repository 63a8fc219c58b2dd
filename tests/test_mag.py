"""mag.py and tcl/views.tcl: Magic reads the written slice back in batch and writes its LEF; a
garbled or missing .mag is VIEWS ERROR, never a LEF of whatever Magic made of it."""

import re
import shutil
from pathlib import Path

import pytest

from epsilon_rail import ROOT, build, mag, rules, topology, views

CASES = Path(__file__).parent / "cases"


def folders(tmp_path):
    dirs = [tmp_path / d for d in ("layout", "lef", "gds")]
    for d in dirs:
        d.mkdir()
    return dirs


def test_inverter_reads_back_and_gives_its_lef(tmp_path):
    magdir, lefdir, gdsdir = folders(tmp_path)
    R = rules.load()
    cell = topology.load(ROOT / "cells" / "er_inv_x1.toml", R)
    mag.write(build.build(cell, R)[0], magdir / "er_inv_x1.mag", "cells/er_inv_x1.toml")
    log = tmp_path / "magic.log"
    count, why = views.run_magic("er_inv_x1", magdir, lefdir, gdsdir, log=log)
    assert "VIEWS DONE er_inv_x1" in log.read_text().splitlines()
    assert count == 0, why                          # generation feedback: the slice is clean
    lef = (lefdir / "er_inv_x1.lef").read_text()
    assert "MACRO er_inv_x1" in lef
    assert re.search(r"^  SIZE \d+\.\d+ BY 5\.440 ;$", lef, re.M)    # the 5.44 um slice pitch


@pytest.mark.parametrize("case, says", [("garbled", "line 8"), ("missing", "no readable")])
def test_bad_mag_is_views_error(tmp_path, case, says):
    magdir, lefdir, gdsdir = folders(tmp_path)
    if case == "garbled":
        shutil.copy(CASES / "er_garbled.mag", magdir / "er_garbled.mag")
    with pytest.raises(views.ViewsError, match=f"VIEWS ERROR er_garbled: .*{says}"):
        views.run_magic("er_garbled", magdir, lefdir, gdsdir)
    assert not (lefdir / "er_garbled.lef").exists()


def test_no_pdk_root_fails_plainly(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(views.ViewsError, match="PDK_ROOT is not set"):
        views.run_magic("er_inv_x1", *folders(tmp_path))


# A filler without taps (er_fill_x1) holds an nwell with no tap of its own: Magic's nwell.4
# marks it alone, and its neighbours in a row tap it (V5; signoff's abutment and routed judge).
UNTAPPED = ["All nwells must contain metal-connected N+ taps (nwell.4) (1)"]


def untapped(name):
    path = ROOT / "cells" / f"{name}.toml"
    return path.exists() and topology.load(path).style == "filler" and not topology.load(path).taps


@pytest.mark.parametrize("name", sorted(p.stem for p in (ROOT / "layout").glob("*.mag")))
def test_every_committed_slice_reads_back_and_gives_its_lef(tmp_path, name):
    _, lefdir, gdsdir = folders(tmp_path)
    count, why = views.run_magic(name, ROOT / "layout", lefdir, gdsdir)
    if untapped(name):
        assert (count, why) == (1, UNTAPPED)
    else:
        assert count == 0, why                      # generation feedback: every slice is clean
    assert f"MACRO {name}" in (lefdir / f"{name}.lef").read_text()

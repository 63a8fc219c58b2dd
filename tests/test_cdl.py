"""cdl.py: the CDL of each cell, from its description, equals the committed fixture."""

from pathlib import Path

import pytest

from epsilon_rail import ROOT, cdl, topology

CASES = Path(__file__).parent / "cases"
CELLS = ["er_inv_x1", "er_xornor_static_x1"]


@pytest.mark.parametrize("name", CELLS)
def test_cdl_equals_fixture(name):
    cell = topology.load(ROOT / "cells" / f"{name}.toml")
    assert cdl.text(cell) == (CASES / f"{name}.cdl").read_text()


def test_main_writes_each_cell(tmp_path):
    paths = [str(ROOT / "cells" / f"{n}.toml") for n in CELLS]
    assert cdl.main(paths + ["--out", str(tmp_path)]) == 0
    for n in CELLS:
        text = (tmp_path / f"{n}.cdl").read_text()
        assert text == (CASES / f"{n}.cdl").read_text()
        assert str(ROOT) not in text                  # no machine path in a view


def test_main_fails_on_a_bad_description_and_writes_nothing(tmp_path):
    bad = tmp_path / "er_inv_x1.toml"
    bad.write_text((ROOT / "cells" / "er_inv_x1.toml").read_text().replace("0.65", "0.41"))
    out = tmp_path / "out"
    assert cdl.main([str(ROOT / "cells" / "er_xornor_static_x1.toml"), str(bad),
                     "--out", str(out)]) == 1
    assert not out.exists()

"""The review's surviving one-device mutants (tests/cases/mutants.toml): each still passes the
switch-level check and the image check, which is why it survived; what the full flow makes of
each is recorded in signoff/pending (brief:figure:mutants)."""

import tomllib

import pytest

from epsilon_rail import ROOT, crossing, image, rules, search, topology
from epsilon_rail.geometry import PlaceError
from epsilon_rail.grid import Grid
from epsilon_rail.route import route

CASES = tomllib.loads((ROOT / "tests" / "cases" / "mutants.toml").read_text())["mutant"]
FIELDS = ("name", "type", "d", "g", "s", "b")


def mutate(text: str, case: dict) -> str:
    """The description with the case's one device changed: a terminal moved, or the device
    dropped. A device the description lacks, or a terminal not on its stated net, fails."""
    out, hits = [], 0
    for line in text.splitlines(keepends=True):
        words = line.strip().strip('",').split()
        if line.lstrip().startswith('"') and words and words[0] == case["device"]:
            hits += 1
            if case.get("drop"):
                continue
            i = FIELDS.index(case["terminal"])
            if words[i] != case["from"]:
                raise ValueError(f"{case['device']}.{case['terminal']} is {words[i]}, not {case['from']}")
            words[i] = case["to"]
            line = '  "' + "  ".join(words) + '",\n'
        out.append(line)
    if hits != 1:
        raise ValueError(f"{case['cell']} has {hits} devices named {case['device']}")
    return "".join(out)


@pytest.mark.parametrize("case", CASES, ids=lambda c: f"{c['cell']}-{c['device']}-"
                         + ("drop" if c.get("drop") else f"{c['terminal']}-{c['to']}"))
def test_the_survivor_passes_the_switch_level_and_image_checks(tmp_path, case):
    path = tmp_path / f"{case['cell']}.toml"
    original = (ROOT / "cells" / path.name).read_text()
    path.write_text(mutate(original, case))
    cell = topology.load(path)
    assert cell.devices != topology.load(ROOT / "cells" / path.name).devices
    assert topology.check_function(cell) == []
    assert (image.check(cell) is None) == (cell.image is None)      # raises where the map fails


@pytest.mark.parametrize("case, says", [
    ({"cell": "er_s2d_x1", "device": "MXX", "drop": True}, "0 devices named MXX"),
    ({"cell": "er_s2d_x1", "device": "MNB", "terminal": "s", "from": "VDD", "to": "D"}, "not VDD"),
])
def test_a_case_that_does_not_fit_its_cell_fails(case, says):
    with pytest.raises(ValueError, match=says):
        mutate((ROOT / "cells" / f"{case['cell']}.toml").read_text(), case)


def test_dropping_mon2_is_refused_before_any_solve(tmp_path):
    # Without MON2 nothing stands on the axis, so the floorplan takes 26 sites (an imaged slice
    # with no axis device takes an even count); MON1 and MON3 then each leave a net of one
    # terminal, which the router refuses before it builds a model.
    case = next(c for c in CASES if c["device"] == "MON2")
    text = mutate((ROOT / "cells" / "er_xornor_sabl_x1.toml").read_text(), case)
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("MON2 ="))
    text = text.replace("[floorplan]\nsites = 25", "[floorplan]\nsites = 26")
    path = tmp_path / "er_xornor_sabl_x1.toml"
    path.write_text(text)
    R = rules.load()
    cell = topology.load(path, R)
    NS, placement = search.floorplan(cell, R)
    with pytest.raises(PlaceError, match="net mo1 has 1 terminal"):
        route(Grid(cell, R, NS, placement, crossing.from_record(cell.floorplan["band"])), 1.0)

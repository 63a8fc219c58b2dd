"""rules.py: the real table loads; every entry is required; each check fails just past its limit;
a missing or garbled file fails. Broken tables are copies of rules/slice.toml made in tmp_path."""

import json
import re
import tomllib

import pytest

from epsilon_rail import rules
from epsilon_rail.rules import REQUIRED, RulesError, check_width


def real():
    return tomllib.loads(rules.DEFAULT.read_text())


def toml_value(v):
    # bool before int: True is an int in Python. JSON strings are valid TOML basic strings.
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + " }"
    raise TypeError(v)


def write(tmp_path, raw):
    """The table as TOML: one [section] per top-level table, deeper tables inline."""
    lines = []
    for section, body in raw.items():
        lines.append(f"[{section}]")
        lines += [f"{k} = {toml_value(v)}" for k, v in body.items()]
    path = tmp_path / "slice.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def with_entry(tmp_path, key, value):
    raw = real()
    section, name = key.split(".")
    raw[section][name] = value
    return write(tmp_path, raw)


def test_real_table_loads():
    r = rules.load()
    assert r.u("slice.pitch") == 1088          # 5.44 um in 0.005 um units
    assert r.u("rails.inside") == 60


def test_writer_round_trips(tmp_path):
    assert tomllib.loads(write(tmp_path, real()).read_text()) == real()


@pytest.mark.parametrize("key", list(REQUIRED))
def test_each_entry_is_required(tmp_path, key):
    raw = real()
    section, name = key.split(".")
    del raw[section][name]
    with pytest.raises(RulesError, match=rf": no entry {re.escape(key)}$"):
        rules.load(write(tmp_path, raw))


def test_a_key_the_table_lacks_names_the_table():
    R = rules.load()
    with pytest.raises(RulesError, match=r"^rules/slice\.toml: no entry router\.absent$"):
        R.get("router.absent")
    with pytest.raises(RulesError, match=r"^rules/slice\.toml: no entry grid\.unit_um\.deeper$"):
        R.get("grid.unit_um.deeper")
    assert R.get("grid.unit_um") > 0


def test_width_just_below_minimum():
    r = rules.load()
    with pytest.raises(RulesError, match=r"MN: W 0.41 um is below the minimum 0.42 um"):
        check_width(r, 0.41, "MN")
    assert check_width(r, 0.42, "MN") == 84


def test_width_off_w_grid():
    # 0.425 is on the 0.005 um drawing grid but not on the 0.01 um W grid.
    with pytest.raises(RulesError, match=r"MN: W 0.425 um is not a multiple of 0.01 um"):
        check_width(rules.load(), 0.425, "MN")


def test_length_off_grid(tmp_path):
    with pytest.raises(RulesError, match=r"^rails.inside: 0.302 um is not a whole number"):
        rules.load(with_entry(tmp_path, "rails.inside", 0.302))


def test_w_min_below_device_limit(tmp_path):
    with pytest.raises(RulesError, match=r"^devices.w_min: below 0.42 um"):
        rules.load(with_entry(tmp_path, "devices.w_min", 0.41))


def test_capacitance_must_be_integer(tmp_path):
    # The tech file's 36.99 aF/um^2 must be given as 3699 (aF x 100): no rounding anywhere.
    with pytest.raises(RulesError, match=r"^capacitance.li1_area: 36.99 is not a valid int"):
        rules.load(with_entry(tmp_path, "capacitance.li1_area", 36.99))


def test_garbled_file(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_text(rules.DEFAULT.read_text().replace("[rails]", "[rails", 1))
    with pytest.raises(RulesError, match="not valid TOML"):
        rules.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(RulesError, match="no such rule table"):
        rules.load(tmp_path / "nokit.toml")


@pytest.mark.parametrize("offsets, ok", [([-1, 0, 1], True), ([0], True), ([-1, 0, 2], False),
                                         ([0, 0], False)])
def test_pad_offsets_are_half_sites(tmp_path, offsets, ok):
    path = with_entry(tmp_path, "gate.pad_offsets", offsets)
    if ok:
        assert rules.load(path).get("gate.pad_offsets") == offsets
    else:
        with pytest.raises(RulesError, match=r"^gate.pad_offsets: .* is not a list of distinct"):
            rules.load(path)


def test_column_pitch_must_be_the_site(tmp_path):
    with pytest.raises(RulesError, match=r"^router.column_pitch: must be the site width"):
        rules.load(with_entry(tmp_path, "router.column_pitch", 0.23))

"""Load and check the slice rule table (architecture, section 3).

Every entry the generators use is listed in REQUIRED with its kind; a missing entry, a value of
the wrong kind, or a length that is not a whole number of grid units is an error that names the
entry. Lengths are returned both in um (as read) and in grid units (exact integers).
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import ROOT

DEFAULT = ROOT / "rules" / "slice.toml"


class RulesError(ValueError):
    pass


# kind: "len" a length in um on the grid; "num" any number; "int"; "str"; "list"; "table";
# "pair" two lengths; "ilist" a list of integers.
REQUIRED = {
    "grid.unit_um": "num",
    "slice.pitch": "len", "slice.width_grid": "len", "slice.max_sites": "int",
    "site.name": "str", "site.class": "str", "site.symmetry": "str",
    "gate.pitch": "len", "gate.length": "len", "gate.endcap": "len", "gate.pad_w": "len",
    "gate.pad_h": "len", "gate.pad_offsets": "ilist", "gate.pad_min_from_diff": "len",
    "gate.pad_min_from_pdiff": "len",
    "rails.layer": "str", "rails.inside": "len", "rails.mcon_centre_from_edge": "len",
    "stacking.flip": "str",
    "tracks.y0": "len", "tracks.pitch": "len", "tracks.first": "int", "tracks.last": "int",
    "tracks.li1_w": "len", "tracks.met1_w": "len",
    "router.column_pitch": "len", "router.window_columns": "int",
    "pins.layer": "str", "pins.first": "int", "pins.last": "int", "pins.via_w": "len",
    "pins.pad_w": "len", "pins.pad_h": "len", "pins.bar_h": "len", "pins.min_area": "num",
    "nwell.y_nw": "len",
    "implants.drawn": "bool", "implants.grow": "len",
    "taps.ptap_y": "pair", "taps.ptap_inset_x": "len", "taps.ntap_y": "pair",
    "taps.ntap_inset_x": "len", "taps.licon_y_vss": "pair", "taps.licon_y_vdd": "pair",
    "taps.li_y_vss": "pair", "taps.li_y_vdd": "pair", "taps.li_inset_x": "len",
    "taps.tap_licon_margin": "len", "taps.contact_pitch": "len",
    "rows.n1_bottom": "len", "rows.n2_bottom": "len", "rows.p_top": "len", "rows.nwell_to_ndiff": "len",
    "rows.nwell_over_pdiff": "len",
    "devices.types": "list", "devices.model_prefix": "str", "devices.magic": "table",
    "devices.l": "len", "devices.w_min": "len", "devices.w_grid": "len",
    "contacts.licon": "len", "contacts.licon_space": "len", "contacts.licon_diff_enc": "len",
    "contacts.licon_end_enc": "len", "contacts.licon_gate_space": "len",
    "contacts.li_over_licon": "len", "contacts.mcon": "len", "contacts.mcon_space": "len",
    "contacts.met1_over_mcon": "len",
    "spacing.diff": "len", "spacing.poly": "len", "spacing.li1": "len", "spacing.met1": "len",
    "spacing.met2": "len", "spacing.poly_diff": "len",
    "min_area.li1": "num", "min_area.met1": "num", "min_area.met2": "num",
    "min_area.met1_hole": "num",
    "capacitance.unit_aF": "num",
    "bounds.rail_balance_pct": "num", "bounds.solver_balance_pct": "num",
    "bounds.proof_tolerance_pct": "num",
    "clock.tclk_ns": "num", "clock.precharge_ns": "num", "clock.evaluate_ns": "num",
    "study.edge_ns": "num", "study.ramp_ns": "num", "study.drivers": "table",
    "solver.seed": "int", "solver.workers": "int", "solver.route_workers": "int",
    "solver.route_batch": "int", "solver.search_work": "num",
    "solver.place_work": "num", "solver.route_work": "num",
    "solver.placements_per_width": "int", "solver.bands_per_placement": "int",
    "solver.pin_plans": "int", "solver.repair_work": "num", "solver.repair_groups": "int",
}
CAP_KEYS = [
    "poly_area", "poly_perim", "poly_side", "li1_area", "li1_perim", "li1_side",
    "li1_side_offset", "li1_over_diff", "li1_over_poly", "met1_area", "met1_perim", "met1_side",
    "met1_side_offset", "met1_over_li1", "met1_over_poly", "met1_over_diff", "met2_area",
    "met2_perim", "met2_side", "met2_side_offset", "met2_over_met1", "met2_over_li1",
]
for _k in CAP_KEYS:
    REQUIRED["capacitance." + _k] = "int"


@dataclass(frozen=True)
class Rules:
    raw: dict
    unit: Fraction          # um per grid unit
    source: str = "rules/slice.toml"

    def get(self, key: str):
        node = self.raw
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise RulesError(f"{self.source}: no entry {key}")
            node = node[part]
        return node

    def u(self, key: str) -> int:
        """A length entry in grid units (exact)."""
        return to_units(self.get(key), self.unit, key)

    def pair_u(self, key: str) -> tuple[int, int]:
        a, b = self.get(key)
        return to_units(a, self.unit, key), to_units(b, self.unit, key)

    def cap(self, name: str) -> int:
        return self.raw["capacitance"][name]

    def track_y(self, k: int) -> int:
        return self.u("tracks.y0") + k * self.u("tracks.pitch")


def to_units(value, unit: Fraction, key: str) -> int:
    q = Fraction(str(value)) / unit
    if q.denominator != 1:
        raise RulesError(f"{key}: {value} um is not a whole number of {float(unit)} um grid units")
    return int(q)


def _kind_ok(value, kind: str) -> bool:
    if kind in ("len", "num"):
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind == "int":
        return isinstance(value, int) and not isinstance(value, bool)
    if kind == "bool":
        return isinstance(value, bool)
    if kind == "str":
        return isinstance(value, str) and value != ""
    if kind == "list":
        return isinstance(value, list) and len(value) > 0
    if kind == "ilist":
        return isinstance(value, list) and len(value) > 0 and all(
            isinstance(v, int) and not isinstance(v, bool) for v in value)
    if kind == "table":
        return isinstance(value, dict) and len(value) > 0
    if kind == "pair":
        return (isinstance(value, list) and len(value) == 2
                and all(_kind_ok(v, "len") for v in value) and value[0] < value[1])
    raise AssertionError(kind)


def validate(raw: dict, source: str = "rules/slice.toml") -> Rules:
    for key, kind in REQUIRED.items():
        node = raw
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise RulesError(f"{source}: no entry {key}")
            node = node[part]
        if not _kind_ok(node, kind):
            raise RulesError(f"{key}: {node!r} is not a valid {kind}")
    unit = Fraction(str(raw["grid"]["unit_um"]))
    if unit <= 0:
        raise RulesError("grid.unit_um: must be positive")
    rules = Rules(raw, unit, source)
    for key, kind in REQUIRED.items():
        if kind == "len":
            if rules.get(key) < 0:
                raise RulesError(f"{key}: negative length")
            rules.u(key)
        elif kind == "pair":
            rules.pair_u(key)
    if rules.u("devices.w_min") < to_units(0.42, unit, "devices.w_min"):
        raise RulesError("devices.w_min: below 0.42 um (R3)")
    if rules.u("devices.l") != to_units(0.15, unit, "devices.l"):
        raise RulesError("devices.l: L is 0.15 um for every device (R3)")
    if rules.u("router.column_pitch") != rules.u("slice.width_grid"):
        raise RulesError("router.column_pitch: must be the site width (slice.width_grid): the "
                         "columns are the site boundaries, where the diffusion contacts sit")
    offsets = rules.get("gate.pad_offsets")
    if not set(offsets) <= {-1, 0, 1} or len(set(offsets)) != len(offsets):
        raise RulesError(f"gate.pad_offsets: {offsets} is not a list of distinct -1, 0, +1 "
                         "(half a site west, on the gate, half a site east)")
    symmetry = rules.get("site.symmetry").split()
    if not symmetry or not set(symmetry) <= {"X", "Y", "R90"} or len(set(symmetry)) != len(symmetry):
        raise RulesError(f"site.symmetry: {rules.get('site.symmetry')!r} is not LEF's X, Y, R90")
    if rules.get("site.class") not in ("CORE", "PAD"):
        raise RulesError(f"site.class: {rules.get('site.class')!r} is not a LEF site class (CORE, PAD)")
    if rules.u("slice.pitch") % rules.u("tracks.pitch") != 0:
        raise RulesError("slice.pitch: not a whole number of track pitches")
    magic = rules.get("devices.magic")
    for t in rules.get("devices.types"):
        if t not in magic:
            raise RulesError(f"devices.magic: no Magic type for {t}")
    if not (rules.get("pins.first") >= rules.get("tracks.first")
            and rules.get("pins.last") <= rules.get("tracks.last")):
        raise RulesError("pins.first/last: pin tracks must be routing tracks")
    return rules


def load(path: Path | str = DEFAULT) -> Rules:
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RulesError(f"{path}: no such rule table") from None
    except tomllib.TOMLDecodeError as e:
        raise RulesError(f"{path}: not valid TOML: {e}") from None
    try:
        source = path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = path.name
    return validate(raw, source)


def check_width(rules: Rules, w_um, where: str) -> int:
    """A device width in grid units; below w_min or off the W grid is an error."""
    w = to_units(w_um, rules.unit, where)
    if w < rules.u("devices.w_min"):
        raise RulesError(f"{where}: W {w_um} um is below the minimum {rules.get('devices.w_min')} um")
    if w % rules.u("devices.w_grid"):
        raise RulesError(f"{where}: W {w_um} um is not a multiple of {rules.get('devices.w_grid')} um")
    return w

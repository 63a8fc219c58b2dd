"""signoff/pending: every row a key and a reason; no brief:cell: row for a cell that
signoff/slices.toml already lists (a built cell is judged, not pending)."""

import re
import tomllib

from epsilon_rail import ROOT

PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "slices.toml"
KEY = re.compile(r"^(brief:(cell|figure|fault):[A-Za-z0-9_*]+|next:[A-Za-z0-9_]+|slices(-\w+)?:[a-z]+(:\S+)?)$")


def rows(text: str) -> list[tuple[str, str]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise ValueError(f"signoff/pending line {n}: not `KEY  reason`: {line!r}")
        out.append((parts[0], parts[1].strip()))
    return out


def listed_cells() -> set[str]:
    cfg = tomllib.loads(CONFIG.read_text())
    return set(cfg["library"]["cells"]) | {c["name"] for c in cfg.get("cell", [])}


def test_every_row_parses():
    assert rows(PENDING.read_text())


def test_no_pending_row_for_a_listed_cell():
    cells = listed_cells()
    stale = [k for k, _ in rows(PENDING.read_text())
             if k.startswith("brief:cell:") and k.split(":", 2)[2] in cells]
    assert stale == []


def test_a_row_for_a_listed_cell_fails(tmp_path):
    text = PENDING.read_text() + "brief:cell:er_inv_x1  deliberately stale row\n"
    cells = listed_cells()
    stale = [k for k, _ in rows(text) if k.startswith("brief:cell:") and k.split(":", 2)[2] in cells]
    assert stale == ["brief:cell:er_inv_x1"]


def test_garbled_row_fails():
    import pytest
    with pytest.raises(ValueError, match="line 1"):
        rows("brief:cell:er_x  \n")
    with pytest.raises(ValueError, match="line 1"):
        rows("nokit key with no colon\n")

"""views.py: a cell is placed again when its inputs' content changes, never for a file time."""

import json
import os

from epsilon_rail import views


def tree(tmp_path):
    """A stand-in root holding every layout input of one cell."""
    paths = views.layout_inputs("cells/er_x.toml")
    for p in paths:
        (tmp_path / p).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / p).write_text(f"contents of {p}\n")
    return paths


def record(tmp_path, sha):
    (tmp_path / views.PLACE_REPORTS).mkdir(parents=True, exist_ok=True)
    (tmp_path / views.PLACE_REPORTS / "er_x.json").write_text(json.dumps({"inputs_sha256": sha}))
    (tmp_path / views.BUILD / "layout").mkdir(parents=True, exist_ok=True)
    (tmp_path / views.BUILD / "layout" / "er_x.mag").write_text("magic\n")
    (tmp_path / views.PLACE_REPORTS / "er_x.layout.json").write_text("{}\n")


def test_content_not_time_decides(tmp_path):
    paths = tree(tmp_path)
    sha, each = views.digest(paths, tmp_path)
    assert set(each) == set(paths) and "src/epsilon_rail/route.py" in each
    record(tmp_path, sha)
    assert views.is_current("er_x", sha, tmp_path)
    os.utime(tmp_path / "rules/slice.toml", (0, 0))            # an old file time: same content
    assert views.digest(paths, tmp_path)[0] == sha
    (tmp_path / "src/epsilon_rail/route.py").write_text("changed\n")
    assert views.digest(paths, tmp_path)[0] != sha


def test_missing_layout_or_garbled_report_is_stale(tmp_path):
    sha = views.digest(tree(tmp_path), tmp_path)[0]
    assert not views.is_current("er_x", sha, tmp_path)           # never placed
    record(tmp_path, sha)
    (tmp_path / views.BUILD / "layout" / "er_x.mag").unlink()
    assert not views.is_current("er_x", sha, tmp_path)
    record(tmp_path, sha)
    (tmp_path / views.PLACE_REPORTS / "er_x.layout.json").unlink()    # no drawn shapes
    assert not views.is_current("er_x", sha, tmp_path)
    record(tmp_path, sha)
    (tmp_path / views.PLACE_REPORTS / "er_x.json").write_text("{garbled")
    assert not views.is_current("er_x", sha, tmp_path)

"""Build every cell's views into build/views/ (layout, cdl, lef, verilog); --commit copies them
to the committed folders layout/ cdl/ lef/ verilog/ (architecture, section 5; `make views`).

Stages, each over every cell in turn: place (python -m epsilon_rail.build: the recorded
placement, routed once), cdl, verilog, then Magic on
tcl/views.tcl (one process a cell), which prints the DRC count as generation feedback and
writes the LEF. A cell is placed again only when the sha256 of its inputs differs from the one
recorded in build/place/NAME.json, or its .mag is gone: staleness by content, never by file
times. Any failure names the cell and the exit status is 1; nothing is committed then.
build/views/times.json records the seconds each stage took, for reading only: no stage has a
limit in seconds. The layouts are built as many at a time as the machine has cores, each in its
own process; every other stage runs one cell at a time.

    python -m epsilon_rail.views [--cells er_inv_x1 ...] [--place-only] [--commit]
"""

from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, stack
from . import cdl as cdl_mod
from . import rules as rules_mod
from . import topology
from . import liberty as liberty_mod
from . import verilog as verilog_mod

# The package's files that shape a layout: a change to any of them places every cell again.
LAYOUT_SOURCES = ("geometry.py", "place.py", "grid.py", "route.py", "maze.py", "draw.py",
                  "build.py", "mag.py", "layout.py", "topology.py", "function.py", "rules.py",
                  "image.py", "capmodel.py", "prove.py", "crossing.py")
RULES = "rules/slice.toml"
VIEWS = {"layout": ".mag", "cdl": ".cdl", "lef": ".lef", "verilog": ".v"}   # folder: suffix
BUILD = "build/views"
PLACE_REPORTS = "build/place"
GDS = "build/gds"            # for pictures only; never committed
MAGIC_LOGS = "build/magic"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"     # under $PDK_ROOT


class ViewsError(RuntimeError):
    pass


def layout_inputs(cell_toml: str) -> list[str]:
    """Paths, from the repository's root, of everything the placer reads for one cell."""
    return [cell_toml, RULES] + [f"src/epsilon_rail/{f}" for f in LAYOUT_SOURCES]


def digest(paths: list[str], root: Path = ROOT) -> tuple[str, dict]:
    """sha256 over each file's path and bytes, in order; and each file's own sha256."""
    whole, each = hashlib.sha256(), {}
    for p in paths:
        data = (root / p).read_bytes()
        each[p] = hashlib.sha256(data).hexdigest()
        whole.update(p.encode() + b"\0" + data + b"\0")
    return whole.hexdigest(), each


def is_current(name: str, sha: str, root: Path = ROOT) -> bool:
    """The recorded place report has these inputs and the layout it wrote is still there."""
    report = root / PLACE_REPORTS / f"{name}.json"
    mag = root / BUILD / "layout" / f"{name}.mag"
    shapes = root / PLACE_REPORTS / f"{name}.layout.json"
    if not (report.exists() and mag.exists() and shapes.exists()):
        return False
    try:
        return json.loads(report.read_text()).get("inputs_sha256") == sha
    except json.JSONDecodeError:
        return False          # a garbled report proves nothing: place again


def _last_line(text: str) -> str:
    lines = [ln for ln in text.splitlines() if ln.strip()]
    return lines[-1] if lines else "(no output)"


def place(cell_toml: str, name: str, root: Path = ROOT) -> bool:
    """Place one cell unless its recorded inputs are current; True if it was skipped."""
    sha, each = digest(layout_inputs(cell_toml), root)
    if is_current(name, sha, root):
        return True
    mag = root / BUILD / "layout" / f"{name}.mag"
    report = root / PLACE_REPORTS / f"{name}.json"
    # An old layout must not outlive a failed placement: no layout is written then (section 5).
    mag.unlink(missing_ok=True)
    report.unlink(missing_ok=True)
    env = {**os.environ, "PYTHONPATH": os.pathsep.join(
        [str(root / "src")] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p])}
    # The description is named relative to the root, so the .mag header names no machine path.
    run = subprocess.run([sys.executable, "-m", "epsilon_rail.build", cell_toml,
                          "--out", f"{BUILD}/layout", "--report", PLACE_REPORTS],
                         cwd=root, env=env, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        mag.unlink(missing_ok=True)
        report.unlink(missing_ok=True)
        raise ViewsError(f"build exited {run.returncode}: {_last_line(run.stderr)}")
    if not mag.exists():
        raise ViewsError(f"build wrote no {BUILD}/layout/{name}.mag")
    try:
        data = json.loads(report.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as e:
        mag.unlink(missing_ok=True)
        raise ViewsError(f"build wrote no readable {PLACE_REPORTS}/{name}.json: {e}") from None
    data["inputs"] = each
    data["inputs_sha256"] = sha
    report.write_text(json.dumps(data, indent=1) + "\n")
    return False


def library_cells(root: Path = ROOT) -> list[str]:
    """The cells signoff/slices.toml lists that have a description (arrays of slices come from
    cells/arrays/, which stack.py builds). A description not listed there yet (a cell the
    router can't lay out yet) is not built."""
    listed = tomllib.loads((root / "signoff" / "slices.toml").read_text())["library"]["cells"]
    return sorted(n for n in listed if (root / "cells" / f"{n}.toml").exists())


def run_magic(name: str, magdir, lefdir, gdsdir, root: Path = ROOT, log: Path | None = None):
    """tcl/views.tcl on one cell in its own Magic process: (DRC count, its DRC reason lines).

    The script must print exactly one `VIEWS DRC name: N` and end with `VIEWS DONE name`;
    a `VIEWS ERROR` line, a missing line or a missing LEF is a ViewsError."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ViewsError("PDK_ROOT is not set: Magic needs $PDK_ROOT/" + MAGICRC)
    rc = Path(pdk) / MAGICRC
    if not rc.exists():
        raise ViewsError(f"no $PDK_ROOT/{MAGICRC}")
    if shutil.which("magic") is None:
        raise ViewsError("magic is not on PATH")
    # Magic runs in the root, so relative folders are the root's
    for d in (lefdir, gdsdir):
        (root / d).mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "CELL": name, "MAGDIR": str(magdir), "LEFDIR": str(lefdir),
           "GDSDIR": str(gdsdir)}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                          str(root / "tcl" / "views.tcl")],
                         cwd=root, env=env, stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(run.stdout)
    lines = run.stdout.splitlines()
    errors = [ln for ln in lines if ln.startswith("VIEWS ERROR")]
    if errors:
        raise ViewsError(errors[0])
    counts = [m.group(1) for ln in lines
              if (m := re.fullmatch(rf"VIEWS DRC {re.escape(name)}: (\d+)", ln))]
    if len(counts) != 1:
        raise ViewsError(f"Magic printed {len(counts)} `VIEWS DRC {name}: N` lines, not 1 "
                         f"(exit {run.returncode}): {_last_line(run.stdout)}")
    if f"VIEWS DONE {name}" not in lines:
        raise ViewsError(f"Magic did not finish (no `VIEWS DONE {name}`, exit "
                         f"{run.returncode}): {_last_line(run.stdout)}")
    if run.returncode != 0:
        raise ViewsError(f"Magic exited {run.returncode}")
    lef = root / lefdir / f"{name}.lef"
    if not lef.exists():
        raise ViewsError(f"Magic wrote no {name}.lef")
    # A generated file says so in its header; Magic's LEF writer adds none.
    lef.write_text(f"# Generated by Magic (tcl/views.tcl, lef write -hide) from layout/{name}.mag; "
                   "do not edit.\n" + lef.read_text())
    why = [ln.split(": ", 1)[1] for ln in lines
           if ln.startswith(f"VIEWS DRC {name}: ") and not re.fullmatch(r".*: \d+", ln)]
    return int(counts[0]), why


def commit(names: list[str], root: Path = ROOT, folders=None) -> None:
    """Copy the built views of names to the committed folders (all four, or those named)."""
    for folder, suffix in VIEWS.items():
        if folders is not None and folder not in folders:
            continue
        dest = root / folder
        dest.mkdir(exist_ok=True)
        for n in names:
            shutil.copyfile(root / BUILD / folder / f"{n}{suffix}", dest / f"{n}{suffix}")
        print(f"views: committed {len(names)} file(s) to {folder}/")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.views",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--cells", nargs="+", metavar="NAME",
                    help="cells by name or cells/NAME.toml (default: the cells signoff/slices.toml lists)")
    ap.add_argument("--place-only", action="store_true", help="place only (make layout)")
    ap.add_argument("--commit", action="store_true",
                    help="copy build/views/* to layout/ cdl/ lef/ verilog/ (make views)")
    args = ap.parse_args(argv)
    if args.commit and args.place_only:
        ap.error("--commit needs every view: not with --place-only")

    if args.cells:
        names = [Path(c).stem for c in args.cells]
    else:
        names = library_cells()
    if not names:
        print("views: no cell to build (signoff/slices.toml lists none with a description)", file=sys.stderr)
        return 1
    tomls = {n: f"cells/{n}.toml" for n in names}
    failed: dict[str, str] = {}
    times = {"note": "seconds each stage took; informational only, never a limit",
             "seconds": {}, "skipped": {"place": []}}
    start = time.perf_counter()

    def one(what, work, n):
        t0 = time.perf_counter()
        try:
            work(n)
        except (ViewsError, OSError, topology.TopologyError, verilog_mod.VerilogError) as e:
            failed[n] = f"{what}: {e}"
            print(f"views: {n}: {what} FAILED: {e}", file=sys.stderr)
        except Exception as e:          # a crash is a failure of this cell, named as such
            traceback.print_exc()
            failed[n] = f"{what}: crashed: {type(e).__name__}: {e}"
            print(f"views: {n}: {what} CRASHED: {type(e).__name__}: {e}", file=sys.stderr)
        times["seconds"][what][n] = round(time.perf_counter() - t0, 3)

    def stage(what, todo, work, workers=1):
        """work(n) for each cell not failed yet; with workers > 1, that many cells at a time
        (each its own process: the build of a layout is one CP-SAT worker, one core)."""
        times["seconds"].setdefault(what, {})
        todo = [n for n in todo if n not in failed]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            list(pool.map(lambda n: one(what, work, n), todo))

    for n in names:
        if not (ROOT / tomls[n]).exists():
            failed[n] = f"no {tomls[n]}"
            print(f"views: {n}: no {tomls[n]}", file=sys.stderr)
    try:
        R = rules_mod.load()
        lib = verilog_mod.liberty()
    except (rules_mod.RulesError, liberty_mod.LibertyError) as e:
        print(f"views: {e}", file=sys.stderr)
        return 1
    cells = {}

    def load(n):
        cells[n] = topology.load(ROOT / tomls[n], R)

    def do_place(n):
        if place(tomls[n], n):
            times["skipped"]["place"].append(n)
            print(f"views: {n}: layout current (inputs unchanged), not placed again")

    def do_cdl(n):
        out = ROOT / BUILD / "cdl"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{n}.cdl").write_text(cdl_mod.text(cells[n], R))

    def do_verilog(n):
        out = ROOT / BUILD / "verilog"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{n}.v").write_text(verilog_mod.text(cells[n], lib))

    def do_magic(n):
        count, why = run_magic(n, f"{BUILD}/layout", f"{BUILD}/lef", GDS,
                               log=ROOT / MAGIC_LOGS / f"{n}.log")
        print(f"views: {n}: Magic DRC feedback {count} (generation feedback, not sign-off)")
        for w in why:
            print(f"views: {n}:   {w}")

    stage("load", names, load)
    stage("place", names, do_place, workers=os.cpu_count() or 1)
    if not args.place_only:
        stage("cdl", names, do_cdl)
        stage("verilog", names, do_verilog)
        stage("magic", names, do_magic)
    # Arrays of abutted slices (cells/arrays/abut.toml): layout, CDL and a structural Verilog
    # model from stack.py, LEF from Magic. Built with the whole library.
    array_names = []
    if not args.place_only and not args.cells:
        for arr in stack.arrays():
            n = arr["name"]
            array_names.append(n)
            missing = [c for c in arr["slices"] if c in failed or c not in names]
            if missing:
                failed[n] = f"stack: slices not built: {' '.join(missing)}"
                continue
            try:
                (ROOT / BUILD / "layout" / f"{n}.mag").write_text(
                    stack.mag_text(n, arr["slices"], ROOT / BUILD / "layout"))
                (ROOT / BUILD / "cdl" / f"{n}.cdl").write_text(
                    stack.cdl_text(n, arr["slices"], ROOT / BUILD / "layout"))
                (ROOT / BUILD / "verilog" / f"{n}.v").write_text(
                    stack.verilog_text(n, arr["slices"], ROOT / BUILD / "layout",
                                       ROOT / BUILD / "verilog"))
            except (OSError, ValueError) as e:
                failed[n] = f"stack: {e}"
        stage("magic", [n for n in array_names if n not in failed], do_magic)
    times["total"] = round(time.perf_counter() - start, 3)
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / BUILD / "times.json").write_text(json.dumps(times, indent=1) + "\n")

    if failed:
        for n, why in failed.items():
            print(f"views: FAILED {n}: {why}", file=sys.stderr)
        if args.commit:
            print("views: nothing committed", file=sys.stderr)
        return 1
    if args.commit:
        commit(names)
        commit(array_names)
    print(f"views: {'layouts' if args.place_only else 'views'} current: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

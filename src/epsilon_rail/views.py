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

from . import ROOT, say, stack
from . import cdl as cdl_mod
from . import rules as rules_mod
from . import topology
from . import ports
from .characterisation import liberty as liberty_mod
from .characterisation import verilog as verilog_mod

# The package's files that shape a layout: a change to any of them places every cell again.
LAYOUT_SOURCES = ("geometry.py", "place.py", "grid.py", "route.py", "maze.py", "draw.py",
                  "build.py", "mag.py", "layout.py", "topology.py", "function.py", "rules.py",
                  "image.py", "capmodel.py", "prove.py", "crossing.py", "ports.py")
RULES = "rules/slice.toml"
VIEWS = {"layout": ".mag", "cdl": ".cdl", "lef": ".lef", "verilog": ".v"}   # folder: suffix
BUILD = "build/views"
PLACE_REPORTS = "build/place"
GDS = "build/gds"            # for pictures and the block's merge; never committed
SITE = "er_site"             # lef/er_site.lef: the site every slice's LEF names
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
    say(run.stdout)
    say(run.stderr, err=True)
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


# Stages that print a line as each cell starts and ends
TIMED = ("place", "magic")


def load_description(path: Path, R) -> tuple:
    """The description, and a warning where its network no longer computes its function: the
    cell is placed all the same, so that signoff judges a planted fault on its layout."""
    cell = topology.load(path, R)
    warning = topology.function_warning(cell)
    return cell, (f"{cell.name}: WARNING {warning}; placed all the same, for signoff to judge "
                  "its layout" if warning else None)


def library_cells(root: Path = ROOT) -> list[str]:
    """The cells signoff/slices.toml lists that have a description (arrays of slices come from
    cells/arrays/, which stack.py builds). A description not listed there yet (a cell the
    router can't lay out yet) is not built."""
    listed = tomllib.loads((root / "signoff" / "slices.toml").read_text())["library"]["cells"]
    return sorted(n for n in listed if (root / "cells" / f"{n}.toml").exists())


def run_magic(name: str, magdir, lefdir, gdsdir, root: Path = ROOT, log: Path | None = None,
              pins: str | None = None):
    """tcl/views.tcl on one cell in its own Magic process: (DRC count, its DRC reason lines).

    The script must print exactly one `VIEWS DRC name: N` and end with `VIEWS DONE name`;
    a `VIEWS ERROR` line, a missing line or a missing LEF is a ViewsError. With pins (a layer),
    the LEF's signal pins keep their shapes on that layer only (signal_pins_on)."""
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
    text = lef.read_text()
    if pins is not None:
        try:
            text = signal_pins_on(text, pins)
        except ViewsError as e:
            lef.unlink()        # Magic's own file must not stand in for the view
            raise ViewsError(f"{name}.lef: {e}") from None
    note = f", signal pins on {pins} only" if pins else ""
    lef.write_text(f"# Generated by Magic (tcl/views.tcl, lef write{note}) from layout/{name}.mag; "
                   "do not edit.\n" + text)
    why = [ln.split(": ", 1)[1] for ln in lines
           if ln.startswith(f"VIEWS DRC {name}: ") and not re.fullmatch(r".*: \d+", ln)]
    return int(counts[0]), why


def site_lef(R) -> str:
    """The project's own double-height site (rules [site], V1), which every slice's LEF names."""
    name = R.get("site.name")
    return "\n".join([
        f"# Generated by epsilon_rail.views from {RULES} [site]; do not edit.",
        "VERSION 5.7 ;", f"SITE {name}", f"  CLASS {R.get('site.class')} ;",
        f"  SYMMETRY {R.get('site.symmetry')} ;",
        f"  SIZE {R.get('slice.width_grid'):.3f} BY {R.get('slice.pitch'):.3f} ;",
        f"END {name}", "END LIBRARY"]) + "\n"


def signal_pins_on(text: str, layer: str) -> str:
    """A LEF whose signal pins keep only their shapes on layer; their shapes on other layers
    join the obstructions. Magic writes each port with everything connected to it, down to
    li1, and a router that reached a pin there, inside the slice's own wiring, left met2
    spacing faults in a trial block (architecture section 3: pins are met2 bars). A macro
    without obstructions gets an OBS section; a signal pin with no shape on layer is a
    ViewsError."""
    out, moved = [], []
    pin, use, kept, current = None, None, 0, None
    in_port = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, use, kept = words[1], None, 0
        elif words[:1] == ["USE"] and pin is not None and use is None:
            use = words[1].rstrip(";")
        elif words[:1] == ["PORT"]:
            in_port, current = True, None
        elif in_port and words[:1] == ["END"]:
            in_port = False
        elif words[:1] == ["END"] and pin is not None and words[1:] == [pin]:
            if use == "SIGNAL" and kept == 0:
                raise ViewsError(f"pin {pin} has no shape on {layer}")
            pin = None
        elif in_port and use == "SIGNAL":
            if words[:1] == ["LAYER"]:
                current = words[1]
                if current != layer:
                    continue
            elif words[:1] == ["RECT"] and current != layer:
                moved.append((current, line))
                continue
            elif words[:1] == ["RECT"]:
                kept += 1
        out.append(line)
    if moved:
        if "  OBS" not in out:
            ends = [i for i, ln in enumerate(out) if ln.startswith("END ") and ln != "END LIBRARY"]
            if not ends:
                raise ViewsError("the LEF has no macro's END to put an OBS section before")
            out[ends[0]:ends[0]] = ["  OBS", "  END"]
        at = out.index("  OBS") + 1
        extra, last = [], None
        for name, rect in moved:
            if name != last:
                extra.append(f"      LAYER {name} ;")
                last = name
            extra.append(rect)
        out[at:at] = extra
    return "\n".join(out) + "\n"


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
        if what in TIMED:
            say(f"views: {n}: {what} started")
        try:
            work(n)
        except (ViewsError, OSError, topology.TopologyError, verilog_mod.VerilogError, ports.PortError) as e:
            failed[n] = f"{what}: {e}"
            say(f"views: {n}: {what} FAILED: {e}", err=True)
        except Exception as e:          # a crash is a failure of this cell, named as such
            say(traceback.format_exc(), err=True)
            failed[n] = f"{what}: crashed: {type(e).__name__}: {e}"
            say(f"views: {n}: {what} CRASHED: {type(e).__name__}: {e}", err=True)
        times["seconds"][what][n] = round(time.perf_counter() - t0, 3)
        if what in TIMED and n not in failed:
            say(f"views: {n}: {what} ended in {times['seconds'][what][n]:.1f} s")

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
    array_names = []

    def load(n):
        cells[n], warning = load_description(ROOT / tomls[n], R)
        if warning:
            say(f"views: {warning}", err=True)

    def do_place(n):
        if place(tomls[n], n):
            times["skipped"]["place"].append(n)
            say(f"views: {n}: layout current (inputs unchanged), not placed again")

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
                               log=ROOT / MAGIC_LOGS / f"{n}.log",
                               pins=None if n in array_names else R.get("pins.layer"))
        say("\n".join([f"views: {n}: Magic DRC feedback {count} (generation feedback, not sign-off)"]
                      + [f"views: {n}:   {w}" for w in why]))

    site = (ROOT / BUILD / "lef" / f"{SITE}.lef")
    site.parent.mkdir(parents=True, exist_ok=True)
    site.write_text(site_lef(R))
    stage("load", names, load)
    stage("place", names, do_place, workers=os.cpu_count() or 1)
    if not args.place_only:
        stage("cdl", names, do_cdl)
        stage("verilog", names, do_verilog)
        stage("magic", names, do_magic)
    # Arrays of abutted slices (cells/arrays/abut.toml): layout, CDL and a structural Verilog
    # model from stack.py, LEF from Magic. Built with the whole library.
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
                    stack.verilog_text(n, arr["slices"], ROOT / BUILD / "layout"))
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
        commit([SITE], folders=["lef"])
    print(f"views: {'layouts' if args.place_only else 'views'} current: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

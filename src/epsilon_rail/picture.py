"""Layout pictures of the library's cells: build/gds/NAME.gds (as Magic writes it for `make
views`) to a small PNG, build/pictures/NAME.png; `make pictures` copies them to docs/img/, and
signoff's rebuilt check compares the two.

    python -m epsilon_rail.picture [NAME ...] [--commit]    (default: every library cell)
"""

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import ROOT
from .characterisation import characterise

GDS = "build/gds"
OUT = "build/pictures"
COMMITTED = "docs/img"
HEIGHT_PX = 600

# sky130 GDS layer/datatype, colour, KLayout dither pattern (0 solid, 1 hollow, 2.. hatches).
# Listed top first: KLayout paints the first entry of the layer list on top. Cuts are solid so
# they read through the metals; implants are outlines and nwell a sparse hatch so devices show.
LAYERS = [
    ("met2.label", 69, 5, 0x000000, 1),
    ("met1.label", 68, 5, 0x000000, 1),
    ("via1", 68, 44, 0x202020, 0),
    ("met2", 69, 20, 0xd08000, 9),
    ("mcon", 67, 44, 0x5000a0, 0),
    ("met1", 68, 20, 0x2060ff, 4),
    ("licon", 66, 44, 0x303030, 0),
    ("li1", 67, 20, 0xa040e0, 13),
    ("npc", 95, 20, 0xa0a000, 1),
    ("poly", 66, 20, 0xe02020, 3),
    ("tap", 65, 44, 0x00a0a0, 2),
    ("diff", 65, 20, 0x00a000, 2),
    ("nsdm", 93, 44, 0x00c000, 1),
    ("psdm", 94, 20, 0xc06000, 1),
    ("nwell", 64, 20, 0x808080, 11),
    ("boundary", 235, 4, 0x000000, 1),
]


class PictureError(RuntimeError):
    pass


def render(gds: Path, png: Path, height: int = 600) -> None:
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise PictureError(f"{gds}: empty layout")
    margin = 1.08                      # zoom_fit leaves about 4 % each side
    width = max(1, round(height * box.width() / box.height() * margin))

    view = lay.LayoutView()
    for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "true"), ("default-text-size", "0.12"),
                       ("text-font", "0")]:
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m epsilon_rail.picture",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--commit", action="store_true", help=f"copy the pictures to {COMMITTED}/")
    args = ap.parse_args(argv)
    names = args.cells or characterise.described()
    missing = [n for n in names if not (ROOT / GDS / f"{n}.gds").is_file()]
    if missing:
        print(f"picture: no {GDS}/NAME.gds of {' '.join(missing)}: run make build-views",
              file=sys.stderr)
        return 1
    for n in names:
        png = ROOT / OUT / f"{n}.png"
        try:
            render(ROOT / GDS / f"{n}.gds", png, HEIGHT_PX)
        except PictureError as e:
            print(f"picture: {e}", file=sys.stderr)
            return 1
        if args.commit:
            (ROOT / COMMITTED).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(png, ROOT / COMMITTED / f"{n}.png")
        print(f"picture: {n}: {png.relative_to(ROOT)}"
              + (f" and {COMMITTED}/{n}.png" if args.commit else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

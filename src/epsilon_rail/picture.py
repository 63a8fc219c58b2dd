"""Render a slice's GDS (as written by Magic) to a small PNG for the docs.

Run with an interpreter that has KLayout's Python module (the venv does not):
    $PYTHON_EXE -m epsilon_rail.picture build/gds/CELL.gds docs/img/CELL.png [HEIGHT_PX]
Imports only the standard library and klayout, so it runs outside the venv.
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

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


def render(gds: Path, png: Path, height: int = 600) -> None:
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: empty layout")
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


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"{gds}: no such GDS", file=sys.stderr)
        return 1
    render(gds, png, int(argv[2]) if len(argv) == 3 else 600)
    print(f"{png}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

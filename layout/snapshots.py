"""Small PNG views of the drawn cells for doc/layout.md, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the longer side in pixels; the images stay a few hundred kB at most
LONG_SIDE = 640


def snapshot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box)
    if box.width() >= box.height():
        width, height = LONG_SIDE, max(1, round(LONG_SIDE * box.height() / box.width()))
    else:
        width, height = max(1, round(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        sys.exit("usage: snapshots.py CELL.gds CELL.png [CELL.gds CELL.png ...]")
    for gds, png in zip(argv[1::2], argv[2::2]):
        snapshot(gds, png)
        print(f"{png}: {Path(png).stat().st_size} bytes")


if __name__ == "__main__":
    main(sys.argv)

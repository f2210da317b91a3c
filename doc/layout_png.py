# Generates the layout pictures in doc/ from a GDS: the drawn blocks' and the routed sequencer's.
# Run it with $PYTHON_EXE, which has the klayout module: $PYTHON_EXE doc/layout_png.py GDS PNG

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 600


def main():
    if len(sys.argv) != 3:
        print("layout_png: usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"layout_png: {gds}: no such GDS, build it with make first", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not layers.is_file():
        print(f"layout_png: {layers}: the kit's layer colours are missing", file=sys.stderr)
        return 1

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio within the picture's longer side
    bbox = view.active_cellview().layout().top_cell().dbbox()
    scale = PIXELS / max(bbox.width(), bbox.height())
    width, height = max(1, round(bbox.width() * scale)), max(1, round(bbox.height() * scale))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    print(f"layout_png: wrote {png} ({width} x {height} px) from {gds}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

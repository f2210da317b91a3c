# Generates doc/sequencer_layout.png from the routed sequencer's GDS (build/flow by default).
# Run it with $PYTHON_EXE, which has the klayout module, after python3 -m motmux.flow.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/flow/results/ihp-sg13g2/motmux_seq/base/6_final.gds")
PNG = Path("doc/sequencer_layout.png")
PIXELS = 600


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.is_file():
        print(f"sequencer_layout: {gds}: no such GDS, run python3 -m motmux.flow first", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # draw a square image of the whole block
    view.save_image_with_options(str(PNG), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    print(f"sequencer_layout: wrote {PNG} from {gds}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

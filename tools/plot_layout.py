#!/usr/bin/env python3
"""usage: $PYTHON_EXE tools/plot_layout.py FLOW_WORK doc/img/logic_layout.png

FLOW_WORK is the folder that flow/run.sh was given (the flow bench's SIGNOFF_DIR/orfs).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 640
DESIGN = Path("results") / "asap7" / "pll_logic" / "base"

# Metal and via layers in colours of their own; wells, implants and fill are left out so the
# routing reads.
COLOURS = {"M1": 0x9e9e9e, "M2": 0x1f77b4, "M3": 0x2ca02c, "M4": 0xff7f0e, "M5": 0xd62728,
           "M6": 0x9467bd, "M7": 0x17becf, "V1": 0x000000, "V2": 0x000000, "V3": 0x000000,
           "V4": 0x000000, "V5": 0x000000, "V6": 0x000000}


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds = Path(sys.argv[1]) / DESIGN / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"{gds}: missing")
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    shown = 0
    for layer in view.each_layer():
        words = layer.name.split()  # "19 / 0 M1 drawing"
        layer.visible = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[words[3]]
            layer.dither_pattern = 0
            shown += 1
    if shown == 0:
        sys.exit(f"{properties}: none of the layers {', '.join(COLOURS)} is named")
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], SIZE, SIZE)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Renders build/gds/preamp.gds to doc/preamp_layout.png with the kit's layer colours."""
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
WIDTH = 1100

# cut layers drawn at this scale are only noise
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (95, 20), (86, 20), (93, 44), (94, 20)}


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / "preamp.gds"), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / "preamp_layout.png"), WIDTH, height)


if __name__ == "__main__":
    main()

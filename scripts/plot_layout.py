#!/usr/bin/env python3
"""Renders ml8's GDS (build/layout/ml8.gds, from make layout) to doc/ml8_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ml8.gds"
PNG = ROOT / "doc" / "ml8_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawing layers shown (GDS layer, datatype): n-well, diffusion, poly, li, met1, met2 and their contacts
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (66, 44), (67, 44), (68, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 1600, 180)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()

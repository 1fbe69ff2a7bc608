#!/usr/bin/env python3
"""Render the bit cell and the array from their GDS into small PNGs."""
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers worth seeing; implants, npc and boundary would hide the devices
CELL_LAYERS = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
ARRAY_LAYERS = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20)}


def render(gds, png, width, height, shown, window=None):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(png), width, height, 0, 2, 0, window or db.DBox(), False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    gds, out = Path(args.gds), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    render(gds / "bitcell.gds", out / "layout_bitcell.png", 900, 600, CELL_LAYERS)
    render(gds / "sram_array.gds", out / "layout_array.png", 900, 590, ARRAY_LAYERS)

    # top right corner: the last data columns, the replica column and the dummy row
    layout = db.Layout()
    layout.read(str(gds / "sram_array.gds"))
    box = layout.top_cell().dbbox()
    corner = db.DBox(box.right - 0.3 * box.width(), box.top - 0.3 * box.height(), box.right, box.top)
    render(gds / "sram_array.gds", out / "layout_array_corner.png", 900, 600, CELL_LAYERS, corner)


if __name__ == "__main__":
    main()

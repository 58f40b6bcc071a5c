"""Picture of the routed logic: python routed_png.py 6_final.gds out.png (needs the klayout module)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "platforms/asap7/KLayout/asap7.lyp"

# M1 to M7 and the cell boundary, drawing datatype only
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 0)}
WIDTH_PX = 640


def layer_properties():
    home = os.environ.get("FLOW_HOME")
    if not home:
        sys.exit("routed_png.py: FLOW_HOME is not set; it must name the OpenROAD flow scripts")
    path = Path(home) / LAYER_PROPERTIES
    if not path.is_file():
        sys.exit(f"routed_png.py: FLOW_HOME={home} holds no {LAYER_PROPERTIES}")
    return path


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()), index, False)

    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.bbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(png), WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: routed_png.py LAYOUT.gds OUT.png")
    if not Path(sys.argv[1]).is_file():
        sys.exit(f"no layout at {sys.argv[1]}")
    draw(sys.argv[1], sys.argv[2])

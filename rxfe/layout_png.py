"""Picture of a drawn cell, for the README.

Run as: python -m rxfe.layout_png build/layout/lna.gds doc/layout_lna.png
"""
import os
import sys

import klayout.lay as lay

WIDTH_PX = 900

# layers worth seeing: diffusion, poly, local interconnect, metals, MIM and high-res poly
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (64, 20), (66, 13), (75, 20)}


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"{gds} has nothing drawn")
    height = max(int(WIDTH_PX * box.height() / box.width()), 100)
    view.resize(WIDTH_PX, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, WIDTH_PX, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m rxfe.layout_png CELL.gds OUT.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])

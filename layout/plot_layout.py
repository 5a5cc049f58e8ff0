#!/usr/bin/env python3
"""Picture of a drawn cell"""
import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 44), (66, 20), (86, 20), (67, 20), (68, 20), (69, 20), (70, 20), (70, 16)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # take the kit's colours, then keep the layers that show the structure
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.zoom_fit()

    # size the picture to the cell, 900 pixels along its longer side
    box = view.cellview(0).cell.dbbox()
    longer = max(box.width(), box.height())
    width = max(200, round(900 * box.width() / longer))
    height = max(200, round(900 * box.height() / longer))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# plot_column.py    Picture of the column slice layout
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, png):
    # the slice is turned on its side so that the picture is wide
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(True)
    top.transform(db.Trans(db.Trans.R90))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 2400, 150)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

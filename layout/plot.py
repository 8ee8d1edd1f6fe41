# ------------------------------------------------------------------
# plot.py: picture of the drawn bank
# ------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH  = 1600
HEIGHT = 300

# layers shown, the rest are hidden
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(
        os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

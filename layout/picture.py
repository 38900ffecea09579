# Generates doc/array.png, a picture of the drawn array, from build/layout/array.gds.
import os
import sys

import klayout.lay as lay

LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {"Metal3", "Metal4", "Metal5", "MIM", "TopMetal2", "Activ", "GatPoly", "NWell"}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/array.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/array.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()

    # Only the layers that show the plan: tracks, plates, M's straps and the switches.
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        layer, _, purpose = props.name.partition(".")
        props.visible = layer in SHOWN and purpose == "drawing"
        view.set_layer_properties(node, props)
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, 1350)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# ota_core_png.py
# Picture of the drawn OTA core for the documents
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

# ---------------------------------------------------------------- layers shown
# GDS layer and datatype of the drawing layers, back to front
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # li
    (67, 44),   # mcon
    (68, 20),   # met1
    (68, 44),   # via1
    (69, 20),   # met2
    (68, 5),    # met1 port labels
    (69, 5),    # met2 port labels
]

WIDTH = 2400
HEIGHT = 760


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    wanted = set(SHOWN)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in wanted
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2")
    view.set_config("apply-text-trans", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])

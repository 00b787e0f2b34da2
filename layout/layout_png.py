# ------------------------------------------------------------------------------
# layout_png.py
# Picture of one drawn cell or a family for the documents
# ------------------------------------------------------------------------------

import os
import sys
import tempfile

import klayout.db as db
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
    (69, 44),   # via2
    (70, 20),   # met3
    (89, 44),   # capm
    (70, 44),   # via3
    (71, 20),   # met4
    (68, 5),    # met1 port labels
    (69, 5),    # met2 port labels
    (70, 5),    # met3 port labels
    (71, 5),    # met4 port labels
]

WIDTH = 2400
HEIGHT = 1200
GAP_UM = 10.0


def side_by_side(gds_files, path):
    # one top cell with every cell in a row, left to right
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("family")
    x = 0.0
    for gds in gds_files:
        source = db.Layout()
        source.read(gds)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(path)
    return top.dbbox()


def main(png, *gds_files):
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "family.gds")
        box = side_by_side(gds_files, gds)
        height = max(200, int(WIDTH * box.height() / box.width() * 1.1))
        width = WIDTH if height <= HEIGHT else int(WIDTH * HEIGHT / height)
        height = min(height, HEIGHT)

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
        view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])

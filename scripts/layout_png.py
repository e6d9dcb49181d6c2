# Picture of the drawn core
#
# Places the five leaves of build/gds side by side, with their names, and
# saves a PNG drawn with the kit's layer colours. Usage:
#   $PYTHON_EXE scripts/layout_png.py doc/img/core.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["chop_in", "fc_pair", "fc_sink", "chop_out", "fc_load"]
GAP = 10.0


def main(target):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    text_layer = core.layer(63, 0)
    x = 0.0

    # Place each leaf to the right of the last
    for leaf in LEAVES:
        path = os.path.join("build", "gds", leaf + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} is missing: run make layout")
        source = db.Layout()
        source.read(path)
        cell = source.cell(leaf)
        if cell is None:
            sys.exit(f"layout_png: {path} has no cell {leaf}")
        copy = core.create_cell(leaf)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(text_layer).insert(db.DText(leaf, db.DTrans(x, -6.0)))
        print(f"layout_png: placed {leaf}, {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP

    # Draw with the kit's layer colours
    placed = os.path.join("build", "gds", "core_picture.gds")
    core.write(placed)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(placed, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 360)
    print(f"layout_png: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py TARGET.png")
    main(sys.argv[1])

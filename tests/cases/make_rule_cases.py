# Test layouts for the kit rule checks
#
# Writes the small GDS files that tests/test_kit_rules.tcl reads into the
# folder it is given. The test runs it into build/rule_cases first, so no GDS
# is committed: $PYTHON_EXE tests/cases/make_rule_cases.py build/rule_cases

import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: make_rule_cases.py FOLDER")
FOLDER = sys.argv[1]

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}


def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(FOLDER, name + ".gds")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"wrote {path}")


def tap(x1, y1, x2, y2):
    centre_x = (x1 + x2) / 2
    centre_y = (y1 + y2) / 2
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2, y2 + 0.1),
            ("Cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)]


def pair(layer, width, length, space, other_width):
    return [(layer, 0, 0, length, width),
            (layer, 0, width + space, length, width + space + other_width)]


os.makedirs(FOLDER, exist_ok=True)

# Write the LU.b cases, a 1 um wide N+ strip beside a 1 um tap
write("lu_b_clean", tap(-1, 0, 0, 1) + [("Activ", 15, 0, 19, 1)])
write("lu_b_far_end", tap(-1, 0, 0, 1) + [("Activ", 0, 0, 25, 1)])
write("lu_b_far_corner", tap(-1, 0, 0, 1) + [("Activ", 0, 0, 16, 16)])
write("lu_b_nwell_tap", tap(-1, 0, 0, 1) + [("NWell", -2, -1, 1, 2), ("Activ", 3, 0, 5, 1)])

# Write the wide-line space cases
write("m1_clean", pair("Metal1", 0.5, 2, 0.25, 0.2))
write("m1_close", pair("Metal1", 0.5, 2, 0.2, 0.2))
write("m2_clean", pair("Metal2", 0.5, 2, 0.25, 0.2))
write("m2_close", pair("Metal2", 0.5, 2, 0.23, 0.2))
write("m3_wide_clean", pair("Metal3", 12, 12, 0.65, 0.3))
write("m3_wide_close", pair("Metal3", 12, 12, 0.5, 0.3))
write("tm2_clean", pair("TopMetal2", 6, 60, 5.5, 2))
write("tm2_close", pair("TopMetal2", 6, 60, 4.5, 2))

# Write the unreadable inputs
write("empty", [])
garbled = os.path.join(FOLDER, "garbled.gds")
with open(garbled, "w") as channel:
    channel.write("HEADER 600\nBGNLIB this is text, not a stream file\n")
print(f"wrote {garbled}")

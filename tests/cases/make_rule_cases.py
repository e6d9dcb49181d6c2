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
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# Layer, case prefix, width and space of the 1 um tier
METALS = [("Metal1", "m1", 0.30, 0.22)] + [
    (f"Metal{number}", f"m{number}", 0.39, 0.24) for number in range(2, 6)]


def draw(layout, cell, boxes):
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def save(layout, name):
    path = os.path.join(FOLDER, name + ".gds")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"wrote {path}")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(name, boxes):
    layout = new_layout()
    draw(layout, layout.create_cell(name), boxes)
    save(layout, name)


def tap(x1, y1, x2, y2, contact=True):
    centre_x = (x1 + x2) / 2
    centre_y = (y1 + y2) / 2
    shapes = [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2, y2 + 0.1)]
    if contact:
        shapes.append(("Cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08))
    return shapes


def pair(layer, width, length, space, other_width):
    return [(layer, 0, 0, length, width),
            (layer, 0, width + space, length, width + space + other_width)]


def beside(layer, width, length, space, other_width, run):
    # Centre a shorter line on a long one, so the run is the short line alone
    start = (length - run) / 2
    return [(layer, 0, 0, length, width),
            (layer, start, width + space, start + run, width + space + other_width)]


def nm(value):
    return f"{round(value * 1000):d}"


os.makedirs(FOLDER, exist_ok=True)

# Write the LU.b cases, a 1 um wide N+ strip beside a 1 um tap
write("lu_b_clean", tap(-1, 0, 0, 1) + [("Activ", 15, 0, 19, 1)])
write("lu_b_far_end", tap(-1, 0, 0, 1) + [("Activ", 0, 0, 25, 1)])
write("lu_b_far_corner", tap(-1, 0, 0, 1) + [("Activ", 0, 0, 16, 16)])
write("lu_b_nwell_tap", tap(-1, 0, 0, 1) + [("NWell", -2, -1, 1, 2), ("Activ", 3, 0, 5, 1)])

# Write the LU.b limit, measured straight out from the tap edge at x = 0
for reach in (20.0, 20.01):
    write(f"lu_b_reach_{nm(reach)}", tap(-1, 0, 0, 1) + [("Activ", 1, 0, reach, 1)])

# Write a P+ island without a contact beside a contacted N+ strip
write("lu_b_uncontacted", tap(-1, 0, 0, 1, contact=False)
      + [("Activ", 3, 0, 5, 1), ("Cont", 3.92, 0.42, 4.08, 0.58)])

# Write N+ inside an N-well, 30 um from any tie
write("lu_b_nplus_in_nwell", [("NWell", -1, -1, 31, 2), ("Activ", 0, 0, 30, 1),
                              ("Cont", 14.92, 0.42, 15.08, 0.58)])

# Write the wide-line space cases
write("m1_clean", pair("Metal1", 0.5, 2, 0.25, 0.2))
write("m1_close", pair("Metal1", 0.5, 2, 0.2, 0.2))
write("m2_clean", pair("Metal2", 0.5, 2, 0.25, 0.2))
write("m2_close", pair("Metal2", 0.5, 2, 0.23, 0.2))
write("m3_wide_clean", pair("Metal3", 12, 12, 0.65, 0.3))
write("m3_wide_close", pair("Metal3", 12, 12, 0.5, 0.3))
write("tm2_clean", pair("TopMetal2", 6, 60, 5.5, 2))
write("tm2_close", pair("TopMetal2", 6, 60, 4.5, 2))

# Write a pair on each side of every limit, the other limits passed by 5 or 10 nm
for layer, prefix, width, space in METALS:
    close = space - 0.005
    for value in (width, width + 0.01):
        write(f"{prefix}_e_width_{nm(value)}", pair(layer, value, 2, close, 0.2))
    for value in (close, space):
        write(f"{prefix}_e_space_{nm(value)}", pair(layer, 0.5, 2, value, 0.2))
    for value in (1.0, 1.01):
        write(f"{prefix}_e_run_{nm(value)}", beside(layer, 0.5, 5, close, 0.2, value))
    for value in (10.0, 10.01):
        write(f"{prefix}_f_width_{nm(value)}", pair(layer, value, 12, 0.595, 0.3))
    for value in (0.595, 0.6):
        write(f"{prefix}_f_space_{nm(value)}", pair(layer, 12, 12, value, 0.3))
    for value in (10.0, 10.01):
        write(f"{prefix}_f_run_{nm(value)}", beside(layer, 12, 20, 0.595, 0.3, value))
for value in (5.0, 5.01):
    write(f"tm2_width_{nm(value)}", pair("TopMetal2", value, 60, 4.995, 2))
for value in (4.995, 5.0):
    write(f"tm2_space_{nm(value)}", pair("TopMetal2", 6, 60, value, 2))
for value in (50.0, 50.01):
    write(f"tm2_run_{nm(value)}", beside("TopMetal2", 6, 70, 4.995, 2, value))

# Write two wide lines too close, which must be one violation
write("m1_two_wide", pair("Metal1", 0.5, 2, 0.215, 0.5))

# Write an inductor over both lines, then over the narrow one only
write("tm2_inductor", pair("TopMetal2", 6, 60, 4.5, 2) + [("IND", -1, -1, 61, 13.5)])
write("tm2_inductor_narrow", pair("TopMetal2", 6, 60, 4.5, 2) + [("IND", -1, 10, 61, 13.5)])

# Write a violation inside a placed cell
layout = new_layout()
leaf = layout.create_cell("leaf")
draw(layout, leaf, pair("Metal1", 0.5, 2, 0.2, 0.2))
layout.create_cell("placed").insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Point(5000, 5000))))
save(layout, "placed")

# Write two top cells, a clean one and one with a violation
layout = new_layout()
draw(layout, layout.create_cell("first"), pair("Metal1", 0.5, 2, 0.25, 0.2))
draw(layout, layout.create_cell("second"), pair("Metal1", 0.5, 2, 0.2, 0.2))
save(layout, "two_tops")

# Write a Metal2 violation on a 10 nm grid, which cannot hold half of 0.39 um
layout = new_layout()
layout.dbu = 0.01
draw(layout, layout.create_cell("coarse_grid"), pair("Metal2", 0.4, 2, 0.23, 0.2))
save(layout, "coarse_grid")

# Write the unreadable inputs
write("empty", [])
garbled = os.path.join(FOLDER, "garbled.gds")
with open(garbled, "w") as channel:
    channel.write("HEADER 600\nBGNLIB this is text, not a stream file\n")
print(f"wrote {garbled}")

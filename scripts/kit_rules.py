# Latch-up and wide-metal space checks

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 256

# Rule, layer name, layer, width exceeded, run exceeded, minimum space
WIDE_SPACE = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_SPACE.append((f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
    WIDE_SPACE.append((f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))
WIDE_SPACE.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read it as a layout ({str(error).splitlines()[0]})")

    # Refuse a grid that cannot hold every limit, since the width opening and
    # the space and run thresholds would each be rounded by a grid step.
    limits = [LATCHUP_DISTANCE] + [value for rule in WIDE_SPACE for value in (rule[3] / 2, rule[4], rule[5])]
    if any(abs(value / layout.dbu - round(value / layout.dbu)) > 1e-6 for value in limits):
        raise LayoutError(f"a database unit of {layout.dbu:g} um cannot resolve the rule limits")

    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError("more than one top cell: " + " ".join(cell.name for cell in tops))
    top = tops[0]
    top.flatten(True)
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index))


def point(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) um"


def check_latchup(layout, top):
    def layer(pair):
        return region(layout, top, pair)

    dbu = layout.dbu
    activ = layer(ACTIV)
    outside = layer(NWELL) + layer(PWELL_BLOCK)

    # Split Activ into N+ and P+ ties in the substrate. A P+ island with no
    # contact ties nothing to a net, so it does not count as a tie.
    nplus = activ - layer(PSD) - layer(NSD_BLOCK) - outside
    ties = ((activ & layer(PSD)) - outside).interacting(layer(CONT))
    print(f"  LU.b: {nplus.count()} N+ area(s), {ties.count()} substrate tie(s)")

    # Grow the ties by a 256-point circle to measure every N+ corner
    radius = LATCHUP_DISTANCE / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()

    violations = []
    for piece in (nplus - reach).each_merged():
        box = piece.bbox()
        centre = box.center()
        violations.append(("LU.b", "Activ 1/0",
                           f"at {point(layout, centre.x, centre.y)}: N+ of "
                           f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                           f"lies more than {LATCHUP_DISTANCE:g} um from a substrate tie"))
    return violations


def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    direction = first.d()
    ends = [((p.x - first.p1.x) * direction.x + (p.y - first.p1.y) * direction.y) / length
            for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def check_wide_space(layout, top):
    dbu = layout.dbu
    violations = []
    for rule, name, layer, width, run, space in WIDE_SPACE:
        metal = region(layout, top, layer)
        metal.merge()
        if metal.is_empty():
            continue
        print(f"  {rule}: {name} beside lines wider than {width:g} um")

        # Keep the parts wider than the limit by an opening. TM2.bR exempts
        # TopMetal2 over IND (27/0).
        wide_source = metal - region(layout, top, IND) if rule == "TM2.bR" else metal
        half = round(width / 2 / dbu)
        wide = wide_source.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Measure from the wide parts' outer edges to every metal edge
        wide_edges = wide.edges() & metal.edges()
        pairs = wide_edges.separation_check(metal.edges(), round(space / dbu), False,
                                            db.Metrics.Euclidian, None,
                                            round(run / dbu) + 1, None)

        # Merge the two markers of a gap between two wide lines
        markers = db.Region()
        for pair in pairs.each():
            markers.insert(pair.polygon(0))
        for marker in markers.each_merged():
            inside = [pair for pair in pairs.each() if pair.bbox().inside(marker.bbox())]
            gap = min(pair.distance() for pair in inside) * dbu
            overlap = max(run_length(pair) for pair in inside) * dbu
            centre = marker.bbox().center()
            violations.append((rule, f"{name} {layer[0]}/{layer[1]}",
                               f"at {point(layout, centre.x, centre.y)}: space {gap:.3f} um "
                               f"over a {overlap:.3f} um run, needs {space:g} um beside "
                               f"a line wider than {width:g} um"))
    return violations


def main(paths):
    sys.stdout.reconfigure(line_buffering=True)
    if not paths:
        print("usage: kit_rules.py GDS [GDS ...]")
        return 2
    status = 0
    for path in paths:
        print(f"reading {path}")
        try:
            layout, top = load(path)
        except LayoutError as error:
            print(f"ERROR {path}: {error}")
            status = max(status, 2)
            continue
        print(f"checking top cell {top.name}")
        latchup = check_latchup(layout, top)
        wide_space = check_wide_space(layout, top)
        for rule, layer, place in latchup + wide_space:
            print(f"violation {rule} {layer} {place}")
        print(f"summary {path}: LU.b {len(latchup)}, wide space {len(wide_space)}")
        if latchup or wide_space:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

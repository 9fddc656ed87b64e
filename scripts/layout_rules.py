#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# Numbers from the kit's KLayout layer table, rules from the SG13G2 layout rules, sections 5.16,
# 5.17, 5.25 and 7.2, and the project's own distance of every PMOS from its n-well's edge.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# WIDE-METAL RULES
# Each rule is (name, space, width above, parallel run above) in um.
METALS = {
    "Metal1": ((8, 0), "m1", [("e", 0.22, 0.3, 1.0), ("f", 0.6, 10.0, 10.0)]),
    "Metal2": ((10, 0), "m2", [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]),
    "Metal3": ((30, 0), "m3", [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]),
    "Metal4": ((50, 0), "m4", [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]),
    "Metal5": ((67, 0), "m5", [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]),
    "TopMetal2": ((134, 0), "tm2", [("bR", 5.0, 5.0, 50.0)]),
}

LU_B_DISTANCE = 20.0
WELL_EDGE_DISTANCE = 3.0     # the kit models no well proximity, so every PMOS keeps clear of it
CIRCLE_POINTS = 512

# Spacing is searched out to ten times each rule, and a line with no neighbour that near
# prints its smallest spacing as none.
SEARCH_FACTOR = 10


class CheckError(Exception):
    pass


def load(path, top):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})")
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, layer, required=False):
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    if required and shapes.is_empty():
        raise CheckError(f"cell {cell.name} has no shapes on layer {layer[0]}/{layer[1]}")
    return shapes


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def place(box, layout):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


# LU.B
def beyond(nplus, ties, radius):
    # The circle's vertices lie on the radius, so the grown ties fall slightly short and the
    # distance found errs high by at most radius * (1 - cos(pi / CIRCLE_POINTS)).
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return nplus - (ties + ties.minkowski_sum(circle))


def check_lu_b(layout, cell):
    activ = region(layout, cell, ACTIV, required=True)
    psd = region(layout, cell, PSD, required=True)
    nwell = region(layout, cell, NWELL, required=True)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - nwell
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    print(f"lu_b_nplus_areas = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")
    if nplus.is_empty():
        raise CheckError("no N+ active outside NWell")
    if ties.is_empty():
        raise CheckError("no substrate tie")

    # Every part of each N+ area is held to the distance. The kit's own deck flags only an area
    # with no part near a tie.
    low, high = 0, math.ceil(1.01 * math.hypot(cell.bbox().width(), cell.bbox().height()))
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    print(f"lu_b_max_distance_um = {um(high, layout)}")

    outside = beyond(nplus, ties, round(LU_B_DISTANCE / layout.dbu))
    violators = nplus.interacting(outside)
    for area in violators.each():
        part = (outside & db.Region(area)).bbox()
        print(f"LU.b violation: N+ area {place(area.bbox(), layout)}, "
              f"beyond {LU_B_DISTANCE} um at {place(part, layout)}")
    print(f"lu_b_violations = {violators.count()}")
    return violators.count()


# PMOS TO N-WELL EDGE
def check_well_edge(layout, cell):
    activ = region(layout, cell, ACTIV, required=True)
    psd = region(layout, cell, PSD, required=True)
    nwell = region(layout, cell, NWELL, required=True)
    pmos = activ & psd & nwell
    if pmos.is_empty():
        raise CheckError("no P+ active inside NWell")

    low, high = 0, math.ceil(max(cell.bbox().width(), cell.bbox().height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (pmos - nwell.sized(-middle)).is_empty():
            low = middle
        else:
            high = middle
    print(f"well_edge_min_um = {um(low, layout)}")

    outside = pmos - nwell.sized(-round(WELL_EDGE_DISTANCE / layout.dbu))
    violators = pmos.interacting(outside)
    for area in violators.each():
        print(f"Well edge violation: P+ area {place(area.bbox(), layout)} within {WELL_EDGE_DISTANCE} um "
              f"of its NWell's edge")
    print(f"well_edge_violations = {violators.count()}")
    return violators.count()


# WIDE-METAL SPACING
def check_metal(layout, cell, name):
    layer, prefix, rules = METALS[name]
    metal = region(layout, cell, layer, required=True)
    # TM2.bR is not checked within IND regions.
    lines = metal - region(layout, cell, IND) if name == "TopMetal2" else metal
    violations = 0
    for rule, space, width, run in rules:
        half = round(width / 2 / layout.dbu)
        wide = lines.sized(-half).sized(half)
        limit = round(space / layout.dbu)
        pairs = metal.separation_check(wide, SEARCH_FACTOR * limit,
                                       min_projection=round(run / layout.dbu) + 1)
        distances = [pair.distance() for pair in pairs.each()]
        found = [pair for pair in pairs.each() if pair.distance() < limit]
        for pair in found:
            print(f"{prefix.upper()}.{rule} violation: {um(pair.distance(), layout)} um "
                  f"at {place(pair.bbox(), layout)}")
        figure = f"{prefix}_{rule.lower()}"
        print(f"{figure}_min_space_um = {um(min(distances), layout) if distances else 'none'}")
        print(f"{figure}_violations = {len(found)}")
        violations += len(found)
    return violations


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--metals", nargs="+", choices=list(METALS), default=list(METALS))
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.top)
        lu_b = check_lu_b(layout, cell)
        well = check_well_edge(layout, cell)
        metal = sum(check_metal(layout, cell, name) for name in arguments.metals)
    except CheckError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    print(f"metal_spacing_violations = {metal}")
    return 1 if lu_b or well or metal else 0


if __name__ == "__main__":
    sys.exit(main())

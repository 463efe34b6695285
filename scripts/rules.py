#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing checks of a GDS cell, apart from the PDK's DRC deck."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Every region is brought to a 1 nm grid whatever the file's database unit, so the rule
# values below are whole numbers of grid steps.
GRID = 0.001

# GDS layer and datatype, from the PDK's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0

# rule, layer, line wider than, parallel run above, least space (um)
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LISTED = 20


class CheckError(Exception):
    pass


def steps(um):
    return round(um / GRID)


def where(box):
    return f"({box.left * GRID:.3f}, {box.bottom * GRID:.3f}) to ({box.right * GRID:.3f}, {box.top * GRID:.3f}) um"


def read_layers(path, top):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{path}: no cell named {top}")

    # The regions read through the layout, so it is handed back to be kept alive with them.
    scale = db.ICplxTrans(layout.dbu / GRID)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index), scale)

    # A cell with nothing on these layers is most likely drawn on the wrong layer numbers,
    # and a clean result from it would mean nothing.
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{path}: cell {top} has no shapes on any layer these rules read")
    return layout, regions


def disk(radius):
    # Circumscribed polygon, one grid step wider still for rounding, so every point within
    # the radius is inside it. The excess is at most 2.5 nm.
    sides = 256
    outer = radius / math.cos(math.pi / sides) + 1
    angles = [(index + 0.5) * 2 * math.pi / sides for index in range(sides)]
    return db.Polygon([db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))) for angle in angles])


def lu_b(regions):
    # N+ Activ is Activ without pSD (nSD is the default implant), less nSD.block, which marks
    # Activ that gets neither implant. The substrate (PWell) is everywhere outside NWell and
    # PWell.block. A substrate tie is pSD Activ in the substrate.
    activ = regions["Activ"]
    substrate_off = regions["NWell"] + regions["PWell.block"]
    n_plus = (activ - regions["pSD"] - regions["nSD.block"] - substrate_off).merged()
    ties = ((activ & regions["pSD"]) - substrate_off).merged()

    reach = ties.minkowski_sum(disk(steps(LU_B_REACH))) if not ties.is_empty() else db.Region()
    beyond = n_plus - reach

    found = []
    for area in n_plus.interacting(beyond).each():
        part = beyond & db.Region(area)
        found.append(f"LU.b  N+ Activ farther than {LU_B_REACH:g} um from a substrate tie, {where(part.bbox())}")
    return found


def wide_metal(regions):
    found = []
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # The PDK does not apply the TopMetal2 rule inside inductors.
        lines = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = steps(width / 2)
        wide = lines.sized(-half).sized(half)

        # A line of exactly the width is opened away and a run of exactly the length fails the
        # projection limit, since both limits are "more than". Shielding is turned off because
        # a wide line's own metal edge would otherwise hide the gap between two wide lines.
        pairs = metal.separation_check(wide, steps(space), min_projection=steps(run) + 1, shielded=False)
        if pairs.is_empty():
            continue

        # Two wide lines report their gap twice, once from each side, so the markers are
        # merged and counted once.
        markers = pairs.polygons(1).merged()
        for marker in markers.each():
            members = pairs.interacting(db.Region(marker))
            least = min(pair.distance() for pair in members.each())
            found.append(
                f"{rule}  {layer} space {least * GRID:.3f} um, below {space:g} um beside a line wider than "
                f"{width:g} um, {where(members.bbox())}"
            )
    return found


def report(name, found):
    print(f"{name} = {len(found)}")
    for line in found[:LISTED]:
        print(f"  {line}")
    if len(found) > LISTED:
        print(f"  and {len(found) - LISTED} more")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="name of the cell to check")
    arguments = parser.parse_args()

    try:
        layout, regions = read_layers(arguments.gds, arguments.top)
        latch_up = lu_b(regions)
        spacing = wide_metal(regions)
    except CheckError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    report("lu_b_violations", latch_up)
    report("wide_metal_violations", spacing)
    return 1 if latch_up or spacing else 0


if __name__ == "__main__":
    sys.exit(main())

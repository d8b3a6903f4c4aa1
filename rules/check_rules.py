import os
import sys
from math import cos, pi, sin
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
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
CHECKED_LAYERS = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

TIE_REACH = 20.0
DISK_VERTICES = 256

# rule, layer, line wider than, min space, parallel run above (um)
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.30, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.60, 10.0),
    ("M2.e", "Metal2", 0.39, 0.24, 1.0),
    ("M2.f", "Metal2", 10.0, 0.60, 10.0),
    ("M3.e", "Metal3", 0.39, 0.24, 1.0),
    ("M3.f", "Metal3", 10.0, 0.60, 10.0),
    ("M4.e", "Metal4", 0.39, 0.24, 1.0),
    ("M4.f", "Metal4", 10.0, 0.60, 10.0),
    ("M5.e", "Metal5", 0.39, 0.24, 1.0),
    ("M5.f", "Metal5", 10.0, 0.60, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: unreadable ({error.strerror})")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    # the reader prints its warnings on stdout, so send them to stderr, away from the figures
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})")
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def layer_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return regions


def span(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def lu_b(regions, dbu, report):
    well_or_block = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - well_or_block
    ptap = (regions["Activ"] & regions["pSD"]) - well_or_block
    ties = ptap.interacting(regions["Cont"])

    # an inscribed polygon keeps the reach at or under 20 um in every direction, exact on the axes
    radius = TIE_REACH / dbu
    disk = db.Polygon([db.Point(round(radius * cos(2 * pi * k / DISK_VERTICES)),
                                round(radius * sin(2 * pi * k / DISK_VERTICES)))
                       for k in range(DISK_VERTICES)])
    reach = ties.minkowski_sum(disk)

    far = (nplus - reach).merged()
    for polygon in far.each():
        report(f"LU.b Activ N+ {span(polygon.bbox(), dbu)} lies farther than {TIE_REACH:g} um "
               "from a substrate tie")
    return far.count()


def wide_metal(regions, dbu, report):
    count = 0
    for rule, layer, wider, space, run in WIDE_METAL_RULES:
        metal = regions[layer]
        lines = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(wider / 2 / dbu)
        wide = lines.sized(-half).sized(half)

        # keep shielding off: the wide lines are also in metal, and their own edges shield
        # the gap between two wide lines, which the kit deck's default sep misses
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Euclidian,
                                       min_projection=round(run / dbu) + 1, shielded=False)

        # two wide lines see each other, so one gap gives two edge pairs
        markers = pairs.polygons(1).merged()
        for marker in markers.each():
            box = marker.bbox().enlarged(-1, -1)
            found = min(pair.distance() for pair in pairs.each() if pair.bbox().touches(box))
            report(f"{rule} {layer} {span(box, dbu)} space {found * dbu:.3f} um < {space:g} um "
                   f"beside a line wider than {wider:g} um over a run above {run:g} um")
        count += markers.count()
    return count


def check(path):
    layout, top = load(path)
    regions = layer_regions(layout, top)
    if all(regions[name].is_empty() for name in CHECKED_LAYERS):
        raise CheckError(f"{path}: no shapes on {', '.join(CHECKED_LAYERS)}")

    def report(message):
        print(f"{top.name}: {message}", file=sys.stderr)

    lu_b_count = lu_b(regions, layout.dbu, report)
    wide_metal_count = wide_metal(regions, layout.dbu, report)
    print(f"{top.name}.lu_b_violations = {lu_b_count}")
    print(f"{top.name}.wide_metal_violations = {wide_metal_count}")
    return lu_b_count + wide_metal_count


def main(paths):
    if not paths:
        print("usage: check_rules.py LAYOUT.gds [more.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if check(path):
                status = max(status, 1)
        except CheckError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

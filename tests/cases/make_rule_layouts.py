import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "TopMetal2": (134, 0),
}

# contacted substrate tie with its lower left corner at (x, y)
def tie(x, y, contact=True):
    shapes = [("Activ", x, y, x + 2, y + 2), ("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2)]
    if contact:
        shapes.append(("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08))
    return shapes


CASES = {
    "clean": tie(0, 0) + [
        ("Activ", 7, 0, 21.5, 2),
        ("Activ", 5, 5, 15.5, 15.5),
        ("NWell", 40, 0, 50, 10),
        ("Activ", 42, 2, 44, 4),
        ("pSD", 41.8, 1.8, 44.2, 4.2),
        ("Activ", 46, 2, 48, 4),
        ("Metal1", 0, 20, 4, 20.5),
        ("Metal1", 4, 20.15, 6, 20.35),
        ("Metal1", 1, 19.5, 1.2, 20),
        ("Metal1", 0, 20.72, 4, 20.92),
        ("Metal2", 0, 30, 4, 30.5),
        ("Metal2", 0, 30.74, 4, 30.94),
        ("Metal3", 0, 40, 12, 52),
        ("Metal3", 12.6, 40, 14.6, 52),
        ("Metal3", 0, 52, 0.2, 60),
        ("TopMetal2", 0, 100, 6, 160),
        ("TopMetal2", 11, 100, 13, 160),
    ],
    "lu_far": tie(0, 0) + [("Activ", 7, 0, 27, 2)],
    "lu_diagonal": tie(-2, -2) + [("Activ", 14, 14, 15, 15)],
    "lu_uncontacted": tie(0, 0, contact=False) + [("Activ", 7, 0, 9, 2)],
    "lu_tie_in_well": tie(0, 0) + [("NWell", -1, -1, 3, 3), ("Activ", 7, 0, 9, 2)],
    "m1_wide": [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.7, 2, 0.9)],
    "m2_wide": [("Metal2", 0, 0, 2, 0.5), ("Metal2", 0, 0.73, 2, 0.93)],
    "m2_wide_pair": [("Metal2", 0, 0, 2, 0.5), ("Metal2", 0, 0.72, 2, 1.22)],
    "m3_huge": [("Metal3", 0, 0, 12, 12)],
    "tm2_wide": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60)],
    "m1_narrow_line": [("Metal1", 0, 0, 2, 0.28), ("Metal1", 0, 0.48, 2, 0.68)],
    "m1_short_run": [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.7, 0.8, 0.9)],
    "m1_width_at_limit": [("Metal1", 0, 0, 2, 0.3), ("Metal1", 0, 0.5, 2, 0.7)],
    "m1_run_at_limit": [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0.5, 0.7, 1.5, 0.9)],
    "m2_at_metal1_width": [("Metal2", 0, 0, 2, 0.35), ("Metal2", 0, 0.58, 2, 0.78)],
    "m3_short_run": [("Metal3", 0, 0, 12, 12), ("Metal3", 12.5, 0, 14.5, 9)],
    "tm2_short_run": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 40)],
    "tm2_narrow_line": [("TopMetal2", 0, 0, 4.8, 60), ("TopMetal2", 8.8, 0, 10.8, 60)],
    "no_checked_layers": [("GatPoly", 0, 0, 1, 1)],
}

# placed through an instance, so a checker reading only the top cell misses the neighbour
CHILDREN = {
    "m3_huge": ((100, 0), [("Metal3", -87.5, 0, -85.5, 12)]),
}


def draw(layout, cell, shapes):
    for name, x1, y1, x2, y2 in shapes:
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def write(directory, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    draw(layout, top, shapes)
    if name in CHILDREN:
        (dx, dy), child_shapes = CHILDREN[name]
        child = layout.create_cell(f"{name}_child")
        draw(layout, child, child_shapes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(directory / f"{name}.gds"))


def write_two_tops(directory):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        draw(layout, layout.create_cell(name), [("Metal1", 0, 0, 2, 0.5)])
    layout.write(str(directory / "two_tops.gds"))


if __name__ == "__main__":
    directory = Path(sys.argv[1])
    directory.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(directory, name, shapes)
    write_two_tops(directory)

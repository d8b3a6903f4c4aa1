import sys

import klayout.db as db

# magic writes rppd without EXTBlock (111/0), which the kit's extraction needs on the body
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
polyres = layout.find_layer(128, 0)
if polyres is not None:
    extblock = layout.layer(111, 0)
    for cell in layout.each_cell():
        cell.shapes(extblock).insert(cell.shapes(polyres))
layout.write(target)

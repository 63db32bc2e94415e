# Test GDS writer

import argparse
import struct

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("out")
parser.add_argument("--top", required=True)
parser.add_argument("--child", required=True)
parser.add_argument("--shift", type=int, default=0, help="moves one box of the child, in database units")
parser.add_argument("--place", type=int, default=0, help="moves the child's single instance, in database units")
parser.add_argument("--pitch", type=int, default=3000, help="column pitch of the child's array, in database units")
parser.add_argument("--dbu", type=float, default=0.001, help="database unit in micrometres")
parser.add_argument("--second-top", default="")
parser.add_argument("--repeat-child", action="store_true", help="writes the child's structure twice")
parser.add_argument("--ghost-child", action="store_true", help="places the child without writing its structure")
options = parser.parse_args()

layout = db.Layout()
layout.dbu = options.dbu
diffusion = layout.layer(65, 20)
poly = layout.layer(66, 20)
metal = layout.layer(68, 20)
label = layout.layer(68, 5)

# Draw the child
child = layout.create_cell(options.child)
child.shapes(diffusion).insert(db.Box(0, 0, 2000, 1000))
child.shapes(poly).insert(db.Box(900 + options.shift, -200, 1100 + options.shift, 1200))
child.shapes(metal).insert(db.Polygon([db.Point(0, 0), db.Point(0, 500), db.Point(300, 500), db.Point(300, 200), db.Point(600, 200), db.Point(600, 0)]))
child.shapes(metal).insert(db.Path([db.Point(0, 800), db.Point(2000, 800)], 140))

# Place it once and as an array in the top cell
top = layout.create_cell(options.top)
top.shapes(metal).insert(db.Box(-500, -500, 10000, 0))
top.shapes(label).insert(db.Text("vss", db.Trans(db.Vector(100, -250))))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, db.Vector(options.place, 1000))))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 4000)), db.Vector(options.pitch, 0), db.Vector(0, 2000), 3, 2))

if options.second_top:
    other = layout.create_cell(options.second_top)
    other.shapes(metal).insert(db.Box(0, 0, 100, 100))

# Leave the child empty and undefined, since the writer still writes a ghost cell that holds shapes
if options.ghost_child:
    child.clear_shapes()
    child.ghost_cell = True
layout.write(options.out)

# Copy the child's structure ahead of the library's end record
if options.repeat_child:
    with open(options.out, "rb") as handle:
        data = handle.read()
    records = []
    offset = 0
    while offset < len(data):
        length = struct.unpack(">H", data[offset:offset + 2])[0]
        records.append(data[offset:offset + length])
        offset += length
    start = None
    for index, record in enumerate(records):
        if record[2] == 0x05:
            start = index
        elif record[2] == 0x06 and record[4:].rstrip(b"\0").decode() == options.child:
            break
    end = next(index for index in range(start, len(records)) if records[index][2] == 0x07)
    records[-1:-1] = records[start:end + 1]
    with open(options.out, "wb") as handle:
        handle.write(b"".join(records))

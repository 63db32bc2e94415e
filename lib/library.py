# Library merge of block GDS files

import os
import sys
from collections import Counter

import klayout.db as db

usage = "usage: library.py OUT.gds PREFIX=BLOCK.gds ?PREFIX=BLOCK.gds ...?"
gds_header = b"\x00\x06\x00\x02"


class Fault(Exception):
    pass


# Read one block's GDS into its own layout
def read_block(path):
    if not os.path.isfile(path):
        raise Fault(f"{path}: no such GDS")
    if os.path.getsize(path) == 0:
        raise Fault(f"{path}: is empty")

    # Check the first record, because KLayout would also read a CIF, DXF or OASIS file here
    with open(path, "rb") as handle:
        if handle.read(4) != gds_header:
            raise Fault(f"{path}: does not begin with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).split("\n")[0].replace(f", in file: {path} in Layout.read", "")
        raise Fault(f"{path}: is not a readable GDS ({reason})")
    return layout


# List a cell's shapes and instances in a sorted, layout-independent form
def contents(layout, cell):
    shapes = []
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        for shape in cell.shapes(layer).each():
            if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                text = "polygon " + shape.polygon.to_s()
            elif shape.is_path():
                text = "path " + shape.path.to_s()
            elif shape.is_text():
                label = shape.text
                text = f"text {label.string!r} {label.trans} size={label.size} font={label.font} halign={label.halign} valign={label.valign}"
            else:
                text = shape.to_s()
            shapes.append((info.layer, info.datatype, text, repr(sorted(shape.properties().items()))))

    instances = []
    for instance in cell.each_inst():
        trans = instance.cplx_trans
        steps = sorted([(instance.a.x, instance.a.y, instance.na), (instance.b.x, instance.b.y, instance.nb)])
        instances.append((
            instance.cell.name, repr(trans.angle), trans.is_mirror(), repr(trans.mag), trans.disp.x, trans.disp.y,
            instance.is_regular_array(), repr(steps), repr(sorted(instance.properties().items()))))
    return sorted(shapes), sorted(instances)


# Name the first shape or instance that only one of two cells holds
def difference(earlier, later, earlier_path):
    for kind, ours, theirs in (("shapes", earlier[0], later[0]), ("instances", earlier[1], later[1])):
        if ours == theirs:
            continue
        extra = sorted((Counter(theirs) - Counter(ours)).elements())
        missing = sorted((Counter(ours) - Counter(theirs)).elements())
        if kind == "shapes":
            shown = [f"layer {item[0]}/{item[1]} {item[2]}" for item in (extra or missing)[:1]]
        else:
            shown = [f"instance of {item[0]} at {item[4]},{item[5]}" for item in (extra or missing)[:1]]
        where = "is not in" if extra else "is only in"
        return f"{shown[0]} {where} {earlier_path}"
    return ""


# Read the inputs, check their names and shared cells, and write the library
def merge(out, pairs):
    blocks = []
    seen = {}
    dbu = None
    dbu_file = ""
    for prefix, path in pairs:
        if os.path.abspath(path) == os.path.abspath(out):
            raise Fault(f"{path}: is also the output")
        for _, other_path, _ in blocks:
            if os.path.exists(path) and os.path.samefile(path, other_path):
                raise Fault(f"{path}: is given twice")

        layout = read_block(path)
        if layout.cells() == 0:
            raise Fault(f"{path}: holds no cells")
        if dbu is None:
            dbu, dbu_file = layout.dbu, path
        elif layout.dbu != dbu:
            raise Fault(f"{path}: database unit {layout.dbu} um differs from {dbu} um of {dbu_file}")

        # Check the names and the top cell
        for cell in layout.each_cell():
            if not cell.name.startswith(prefix + "_"):
                raise Fault(f"{path}: cell {cell.name} does not start with {prefix}_")
            if cell.is_ghost_cell():
                raise Fault(f"{path}: cell {cell.name} is placed but not defined")
        tops = sorted(cell.name for cell in layout.top_cells())
        if len(tops) != 1:
            raise Fault(f"{path}: has {len(tops)} top cells ({' '.join(tops)}), not one")

        # Compare each cell that an earlier input also holds
        for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
            ours = contents(layout, cell)
            if cell.name in seen:
                first_path, theirs = seen[cell.name]
                reason = difference(theirs, ours, first_path)
                if reason:
                    raise Fault(f"{path}: cell {cell.name} differs from the one in {first_path} ({reason})")
            else:
                seen[cell.name] = (path, ours)
        blocks.append((prefix, path, layout))
        print(f"{prefix}: {path}: {layout.cells()} cells, top cell {tops[0]}")

    # Read every input into one layout, keeping the first copy of a shared cell
    library = db.Layout()
    library.dbu = dbu
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for prefix, path, _ in blocks:
        library.read(path, options)
    saving = db.SaveLayoutOptions()
    saving.format = "GDS2"
    saving.write_context_info = False
    partial = out + ".part"
    try:
        library.write(partial, saving)
    except Exception as error:
        raise Fault(f"{out}: cannot be written ({str(error).splitlines()[0]})")

    # Read the written library back and hold every cell to its source
    try:
        written = read_block(partial)
        names = sorted(cell.name for cell in written.each_cell())
        if names != sorted(seen):
            missing = sorted(set(seen) - set(names))
            extra = sorted(set(names) - set(seen))
            raise Fault(f"{out}: holds other cells than its inputs (missing {' '.join(missing)}, extra {' '.join(extra)})")
        for cell in written.each_cell():
            first_path, theirs = seen[cell.name]
            reason = difference(theirs, contents(written, cell), first_path)
            if reason:
                raise Fault(f"{out}: cell {cell.name} differs from the one in {first_path} ({reason})")
    except Exception:
        os.remove(partial)
        raise
    os.replace(partial, out)
    return len(names), len(blocks)


def main(arguments):
    if len(arguments) < 2:
        raise Fault(usage)
    out = arguments[0]
    pairs = []
    for argument in arguments[1:]:
        prefix, equals, path = argument.partition("=")
        if not equals or not prefix or not path:
            raise Fault(f"'{argument}' is not PREFIX=GDS; {usage}")
        pairs.append((prefix, path))
    cells, blocks = merge(out, pairs)
    print(f"library: {cells} cells from {blocks} block{'' if blocks == 1 else 's'}, no name twice with different contents")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Fault as fault:
        print(f"library: {fault}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"library: {type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}", file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------
# gds_extra.py  adds marker boxes that Magic leaves out of its GDS
# ----------------------------------------------------------------------

import sys

import klayout.db as db


def main(arguments):
    if len(arguments) < 2 or (len(arguments) - 2) % 6 != 0:
        sys.exit("gds_extra: usage: PATH CELL [LAYER DATATYPE X1 Y1 X2 Y2]...")
    path, cell_name = arguments[0], arguments[1]
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"gds_extra: {path} has no cell {cell_name}")

    # boxes, merged with what the layer holds already
    boxes = {}
    values = arguments[2:]
    for start in range(0, len(values), 6):
        key = (int(values[start]), int(values[start + 1]))
        x1, y1, x2, y2 = (float(value) for value in values[start + 2:start + 6])
        boxes.setdefault(key, []).append(db.DBox(x1, y1, x2, y2))

    for (layer, datatype), shapes in boxes.items():
        index = layout.layer(layer, datatype)
        region = db.Region(cell.shapes(index))
        for box in shapes:
            region.insert(box.to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(path, options)


if __name__ == "__main__":
    main(sys.argv[1:])

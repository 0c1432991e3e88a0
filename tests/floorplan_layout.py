import json
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "metal1": (8, 0), "mim": (36, 0)}


def main():
    spec = json.loads(open(sys.argv[1]).read())
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name, shapes in spec["cells"].items():
        cell = layout.create_cell(name)
        cells[name] = cell
        for layer, boxes in shapes.items():
            index = layout.layer(*LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    top = layout.create_cell(spec["top"])
    for name, x, y in spec["placed"]:
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()

import argparse
import json
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print(f"wells layout: {sys.executable} has no klayout module", file=sys.stderr)
    sys.exit(2)

# gds layers of the kit's layer map
LAYERS = {
    "nwell": (31, 0), "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0),
    "salblock": (28, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "mim": (36, 0), "vmim": (129, 0),
}
LABELS = {
    "nwell": (31, 25), "metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
    "metal5": (67, 25), "topmetal1": (126, 25), "topmetal2": (134, 25),
}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1_outside_mim",
         "topmetal1", "topvia2", "topmetal2"]


class LayoutError(Exception):
    pass


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"GDS {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"GDS {path} holds no cell {cell}")
    return layout, top


# connectivity

def layer(layout, extractor, name, layers, texts=False):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        index = layout.layer(number, datatype)
    if texts:
        return extractor.make_text_layer(index, f"{name}_label")
    return extractor.make_layer(index, name)


# the derivations and joins follow the kit's klayout lvs deck (general
# derivations and connections, cap_cmim), limited to what carries a net
def extract(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # a cell whose subcells touch nothing of its own would otherwise get no
    # circuit, and its wells no level to be named at
    extractor.include_floating_subcircuits = True
    drawn = {name: layer(layout, extractor, name, LAYERS) for name in LAYERS}

    nactiv = drawn["activ"] - (drawn["psd"] + drawn["nsd_block"])
    pactiv = drawn["activ"] & drawn["psd"]
    nwell = drawn["nwell"]
    derived = {
        "ntap": (nactiv & nwell) - drawn["gatpoly"],
        "ptap": (pactiv - nwell) - drawn["gatpoly"],
        "nsd": (nactiv - nwell) - drawn["gatpoly"],
        "psd_fet": (pactiv & nwell) - drawn["gatpoly"],
        "topvia1_outside_mim": drawn["topvia1"] - ((drawn["vmim"] + drawn["topvia1"]) & drawn["mim"]),
    }
    derived["psd_ntap_abutment"] = ((derived["psd_fet"] - drawn["salblock"]).edges()
                                    & (derived["ntap"] - drawn["salblock"]).edges()).extended(0, 0, 1, 1, False)
    for name, region in derived.items():
        extractor.register(region, name)
    conductors = dict(drawn, **derived)

    for name in ["nwell", "gatpoly", "cont", "ntap", "ptap", "nsd", "psd_fet", "psd_ntap_abutment"] + STACK:
        extractor.connect(conductors[name])
    extractor.connect(nwell, conductors["ntap"])
    for name in ("ntap", "ptap", "nsd", "psd_fet", "gatpoly"):
        extractor.connect(conductors[name], conductors["cont"])
    extractor.connect(conductors["cont"], conductors["metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.connect(conductors["psd_fet"], conductors["psd_ntap_abutment"])
    extractor.connect(conductors["psd_ntap_abutment"], conductors["ntap"])
    for name in LABELS:
        extractor.connect(conductors[name], layer(layout, extractor, name, LABELS, texts=True))

    extractor.extract_netlist()
    return extractor, nwell


# wells as placed

def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def placements(layout, top):
    index = layout.find_layer(*LAYERS["nwell"])
    found = []
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            polygon = shape.polygon
            cells = [top] + [layout.cell(element.inst().cell_index) for element in shapes.path()]
            steps = [element.specific_cplx_trans() for element in shapes.path()]
            found.append({"polygon": polygon.transformed(shapes.trans()), "cells": cells, "steps": steps,
                          "point": inner_point(polygon)})
        shapes.next()
    return found


def where(layout, placement):
    box = placement["polygon"].bbox()
    return (f"the n-well of {placement['cells'][-1].name} at ({box.center().x * layout.dbu:.3f}, "
            f"{box.center().y * layout.dbu:.3f}) um")


# names of the well's net in each schematic cell it reaches, nearest first
def level_names(layout, extractor, nwell, placement, subckts):
    cells = placement["cells"]
    point = placement["point"]
    names = []
    for level in range(len(cells) - 1, -1, -1):
        if level < len(cells) - 1:
            point = placement["steps"][level] * point
        circuit = extractor.netlist().circuit_by_name(cells[level].name)
        if circuit is None:
            raise LayoutError(f"the extracted layout has no circuit for cell {cells[level].name}")
        path = []
        net = extractor.probe_net(nwell, point, path, circuit)
        if net is None:
            raise LayoutError(f"{where(layout, placement)} has no net in cell {cells[level].name}")
        if path:
            break
        if cells[level].name.lower() in subckts and net.name:
            if "," in net.name:
                raise LayoutError(f"{where(layout, placement)} is on a net that carries the labels "
                                  f"{' and '.join(net.name.split(','))} in cell {cells[level].name}")
            names.append((level, net.name))
    return names


# schematic names

def schematic_path(layout, placement, hierarchy):
    subckts = hierarchy["subckts"]
    chain = [cell.name.lower() for cell in placement["cells"] if cell.name.lower() in subckts]
    instances = []
    for parent, child in zip(chain, chain[1:]):
        found = [instance for instance in subckts[parent]["instances"] if instance["cell"] == child]
        if len(found) != 1:
            raise LayoutError(f"{where(layout, placement)} lies in {child}, which the schematic of {parent} "
                              f"places {len(found)} times, so the placement can't be matched")
        instances.append(found[0])
    return chain, instances


def flat_name(hierarchy, chain, instances, depth, name):
    subckts = hierarchy["subckts"]
    local = name.lower()
    if local not in subckts[chain[depth]]["nets"]:
        raise LayoutError(f"the label {name} in cell {chain[depth]} names no net of the schematic {chain[depth]}")
    while depth > 0:
        ports = subckts[chain[depth]]["ports"]
        if local not in ports:
            break
        local = instances[depth - 1]["nodes"][ports.index(local)].lower()
        depth -= 1
    return "_".join([instance["name"].lower() for instance in instances[:depth]] + [local])


def well_net(layout, extractor, nwell, placement, hierarchy):
    chain, instances = schematic_path(layout, placement, hierarchy)
    if not chain or chain[0] != hierarchy["top"]:
        raise LayoutError(f"{where(layout, placement)} does not lie under the schematic top {hierarchy['top']}")
    cells = [cell.name.lower() for cell in placement["cells"]]
    found = []
    for level, name in level_names(layout, extractor, nwell, placement, hierarchy["subckts"]):
        depth = chain.index(cells[level])
        found.append((cells[level], name, flat_name(hierarchy, chain, instances, depth, name)))
    if not found:
        raise LayoutError(f"{where(layout, placement)} is on a net with no label in any schematic cell above it "
                          f"({', '.join(chain)})")
    # a well shorted to another net shows as labels that resolve apart
    nearest = found[0]
    for cell, name, flat in found[1:]:
        if flat != nearest[2]:
            raise LayoutError(f"{where(layout, placement)} is on {nearest[2]} by the label {nearest[1]} in "
                              f"{nearest[0]} but on {flat} by the label {name} in {cell}")
    return nearest[2]


# areas and perimeters

def wells(path, cell, hierarchy):
    layout, top = read_layout(path, cell)
    found = placements(layout, top)
    if not found:
        raise LayoutError(f"GDS {path} holds no n-well (layer {LAYERS['nwell'][0]}/{LAYERS['nwell'][1]}) "
                          f"in cell {cell} or below it")
    extractor, nwell = extract(layout, top)

    regions = {}
    sources = {}
    for placement in found:
        net = well_net(layout, extractor, nwell, placement, hierarchy)
        regions.setdefault(net, db.Region()).insert(placement["polygon"])
        sources.setdefault(net, []).append(placement)
    merged = {net: region.merged() for net, region in regions.items()}

    nets = sorted(merged)
    for first, name in enumerate(nets):
        for other in nets[first + 1:]:
            touching = merged[name].interacting(merged[other])
            if not touching.is_empty():
                center = touching.bbox().center()
                raise LayoutError(f"the n-wells of {name} and {other} touch or overlap near "
                                  f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um")

    return [{"net": net, "area_um2": merged[net].area() * layout.dbu ** 2,
             "perimeter_um": merged[net].perimeter() * layout.dbu, "islands": merged[net].count(),
             "cells": sorted({placement["cells"][-1].name for placement in sources[net]})} for net in nets]


def main(argv=None):
    parser = argparse.ArgumentParser(description="n-wells of a layout, merged by the schematic net they sit on")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--hierarchy", required=True, help="JSON of the schematic's subckts, written by wells.py")
    arguments = parser.parse_args(argv)
    try:
        hierarchy = json.loads(Path(arguments.hierarchy).read_text())
        found = wells(arguments.gds, arguments.cell, hierarchy)
    except LayoutError as error:
        print(f"wells layout: {error}", file=sys.stderr)
        return 1
    print(json.dumps({"wells": found}))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
import tomllib
import traceback
from fractions import Fraction
from pathlib import Path

import klayout.db as db

GRID_NM = 5

# gds layers of the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONDUCTORS = [(5, "GatPoly"), (8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"),
              (67, "Metal5"), (126, "TopMetal1"), (134, "TopMetal2")]
CUTS = [(6, "Cont"), (19, "Via1"), (29, "Via2"), (49, "Via3"), (66, "Via4"), (125, "TopVia1"),
        (133, "TopVia2")]
LABEL_DATATYPES = (1, 25)

DEVICE_TYPES = {"nmos": "psub", "pmos": "nwell"}
KEYS = {
    "top": {"cell", "device", "group", "ring", "no_ring"},
    "device": {"name", "type", "gate", "units"},
    "group": {"name", "devices", "centroid"},
    "ring": {"name", "kind", "around"},
}


class CheckError(Exception):
    pass


# expected file

def read_expected(path):
    if not path.is_file():
        raise CheckError(f"{path}: expected file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not readable as TOML ({error})")

    def fail(message):
        raise CheckError(f"{path}: {message}")

    def known(table, kind, where):
        if not isinstance(table, dict):
            fail(f"{where} is not a table")
        unknown = set(table) - KEYS[kind]
        if unknown:
            fail(f"unknown key '{sorted(unknown)[0]}' in {where}")

    def text(table, key, where):
        value = table.get(key)
        if not isinstance(value, str) or not value:
            fail(f"{where} needs {key} as a string")
        return value

    known(data, "top", "the file")
    cell = text(data, "cell", "the file")
    devices = {}
    groups = {}
    rings = {}

    def device(table, where):
        known(table, "device", where)
        name = text(table, "name", where)
        kind = text(table, "type", f"device {name}")
        if kind not in DEVICE_TYPES:
            fail(f"device {name}: type '{kind}' is neither nmos nor pmos")
        units = table.get("units")
        if units is not None and (not isinstance(units, int) or isinstance(units, bool) or units < 1):
            fail(f"device {name}: units '{units}' is not a whole number of at least 1")
        if name in devices:
            fail(f"device {name} is listed twice")
        devices[name] = {"name": name, "type": kind, "gate": text(table, "gate", f"device {name}"),
                         "units": units}
        return name

    for index, table in enumerate(data.get("device", [])):
        device(table, f"device {index + 1}")
    for index, table in enumerate(data.get("group", [])):
        known(table, "group", f"group {index + 1}")
        name = text(table, "name", f"group {index + 1}")
        members = table.get("devices")
        if not isinstance(members, list) or not members:
            fail(f"group {name} needs a list of devices")
        if name in groups:
            fail(f"group {name} is listed twice")
        groups[name] = {"name": name, "devices": [device(member, f"a device of group {name}") for member in members],
                        "centroid": table.get("centroid")}
    for group in groups.values():
        other = group["centroid"]
        if other is not None and (not isinstance(other, str) or other not in groups or other == group["name"]):
            fail(f"group {group['name']}: centroid names '{other}', which is no other group")
    for index, table in enumerate(data.get("ring", [])):
        known(table, "ring", f"ring {index + 1}")
        name = text(table, "name", f"ring {index + 1}")
        kind = text(table, "kind", f"ring {name}")
        if kind not in DEVICE_TYPES.values():
            fail(f"ring {name}: kind '{kind}' is neither psub nor nwell")
        around = table.get("around")
        if not isinstance(around, list) or not around:
            fail(f"ring {name} needs a list of devices around")
        for member in around:
            if member not in devices:
                fail(f"ring {name}: '{member}' is no listed device")
            if DEVICE_TYPES[devices[member]["type"]] != kind:
                fail(f"ring {name}: {member} is {devices[member]['type']}, which a {kind} ring does not hold")
        if name in rings:
            fail(f"ring {name} is listed twice")
        rings[name] = {"name": name, "kind": kind, "around": around}
    # a cell with no MOS device states why it has no ring; the layout check
    # then still fails any MOS diffusion, which no ring can hold
    if "no_ring" in data:
        text(data, "no_ring", "the file")
        if rings or devices:
            fail("no_ring goes only with a cell that lists no device and no ring")
    elif not rings:
        fail("declares no ring")
    return cell, devices, groups, rings


# layout

# a gate is a polygon of GatPoly and Activ, PMOS where pSD covers it and
# NMOS otherwise; its net is traced from GatPoly through contacts, metals
# and vias of the flattened cell and named by every label on it, so a
# device is the set of gates of one type whose net carries its gate label
class Layout:
    def __init__(self, path, cell):
        if not path.is_file():
            raise CheckError(f"{path}: GDS file is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})")
        top = self.layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: holds no cell {cell}")
        top.flatten(-1, True)
        self.top = top
        self.dbu = self.layout.dbu

        activ = self.region(ACTIV)
        psd = self.region(PSD)
        nwell = self.region(NWELL)
        gates = (activ & self.region(GATPOLY)).merged()
        self.gates = {"pmos": gates.overlapping(psd), "nmos": gates.not_overlapping(psd)}
        self.taps = {"psub": (activ & psd) - nwell, "nwell": (activ & nwell) - psd}
        self.cont = self.region(CONT)
        self.metal1 = self.region(METAL1)
        self.labels = self.extract_labels()

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def extract_labels(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        conductors = [l2n.make_layer(self.layout.layer(number, 0), name) for number, name in CONDUCTORS]
        cuts = [l2n.make_layer(self.layout.layer(number, 0), name) for number, name in CUTS]
        for layer in conductors + cuts:
            l2n.connect(layer)
        for below, cut, above in zip(conductors, cuts, conductors[1:]):
            l2n.connect(below, cut)
            l2n.connect(cut, above)
        l2n.extract_netlist()
        self.l2n = l2n
        self.poly_layer = conductors[0]

        labels = {}
        for (number, _), layer in zip(CONDUCTORS, conductors):
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if not shape.is_text():
                        continue
                    net = l2n.probe_net(layer, db.Point(shape.text.x, shape.text.y))
                    if net is not None:
                        labels.setdefault(net.cluster_id, set()).add(shape.text.string)
        return labels

    def gate_labels(self, gate):
        net = self.l2n.probe_net(self.poly_layer, inner_point(gate))
        return self.labels.get(net.cluster_id, set()) if net is not None else set()

    def select(self, kind, net):
        return [gate for gate in self.gates[kind].each() if net in self.gate_labels(gate)]

    def loops(self, kind):
        found = []
        for polygon in self.taps[kind].merged().each():
            for hole in range(polygon.holes()):
                found.append((polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
        return found

    def um(self, value):
        return float(value) * self.dbu


def inner_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


# centroids

def centroid(polygons):
    area = Fraction(0)
    moment_x = Fraction(0)
    moment_y = Fraction(0)
    for polygon in polygons:
        points = list(polygon.each_point_hull())
        for a, b in zip(points, points[1:] + points[:1]):
            cross = Fraction(a.x * b.y - b.x * a.y)
            area += cross
            moment_x += cross * (a.x + b.x)
            moment_y += cross * (a.y + b.y)
    return moment_x / (3 * area), moment_y / (3 * area)


def apart(first, second):
    return abs(first[0] - second[0]), abs(first[1] - second[1])


def within_grid(offset, grid):
    return offset[0] < grid and offset[1] < grid


def units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def describe_point(layout, point):
    return f"({layout.um(point[0]):.4f}, {layout.um(point[1]):.4f}) um"


# checks

def check_devices(layout, devices):
    found = {}
    problems = {}
    for name, device in devices.items():
        gates = layout.select(device["type"], device["gate"])
        found[name] = gates
        if not gates:
            problems[name] = f"{name} ({device['type']} gate {device['gate']}) not found"
        elif device["units"] is not None and len(gates) != device["units"]:
            problems[name] = f"{name} has {units(len(gates))}, not {device['units']}"
    return found, problems


def check_group(layout, group, found, problems, grid):
    issues = [problems[name] for name in group["devices"] if name in problems]
    if issues:
        return issues, None
    names = group["devices"]
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            shared = {g.to_s() for g in found[first]} & {g.to_s() for g in found[second]}
            if shared:
                issues.append(f"{first} and {second} share {len(shared)} gates")
    if issues:
        return issues, None

    centres = {name: centroid(found[name]) for name in names}
    worst = None
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            offset = apart(centres[first], centres[second])
            if worst is None or max(offset) > max(worst[2]):
                worst = (first, second, offset)
    if worst is not None and not within_grid(worst[2], grid):
        first, second, offset = worst
        issues.append(f"centroids of {first} and {second} differ by {layout.um(offset[0]):.4f} um in x "
                      f"and {layout.um(offset[1]):.4f} um in y, limit under {layout.um(grid):.3f} um")
    return issues, centroid([gate for name in names for gate in found[name]])


def check_ring(layout, ring, found, problems):
    kind = ring["kind"]
    around = ring["around"]
    missing = [problems[name] for name in around if name in problems]
    if missing:
        return [f"{'; '.join(missing)}, so nothing to enclose"]
    gates = db.Region()
    for name in around:
        for gate in found[name]:
            gates.insert(gate)
    devices = ", ".join(around)

    enclosing = [(polygon, hole) for polygon, hole in layout.loops(kind)
                 if gates.not_inside(db.Region(hole)).is_empty()]
    if not enclosing:
        box = gates.bbox()
        near = [polygon for polygon in layout.taps[kind].merged().each() if box.inside(polygon.bbox())]
        if near:
            return [f"{kind} tap around {devices} is not a closed loop"]
        return [f"no {kind} ring around {devices}"]

    # the innermost loop that holds every gate
    polygon, hole = min(enclosing, key=lambda loop: loop[1].area())
    tap = db.Region(polygon)
    issues = []
    outer = polygon.bbox()
    inner = hole.bbox()
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    bare_sides = [side for side, box in sides.items()
                  if layout.cont.inside(tap & db.Region(box)).is_empty()]
    if bare_sides:
        issues.append(f"no contacts on its {', '.join(bare_sides)} side")
    bare = tap - layout.metal1
    if not bare.is_empty():
        spot = bare.bbox().center()
        issues.append(f"metal1 leaves the tap bare at ({layout.um(spot.x):.3f}, {layout.um(spot.y):.3f}) um")
    return issues


def check_enclosure(layout, kind):
    ring_kind = DEVICE_TYPES[kind]
    holes = db.Region()
    for _, hole in layout.loops(ring_kind):
        holes.insert(hole)
    gates = layout.gates[kind]
    if gates.is_empty():
        return [], "none drawn"
    outside = gates.not_inside(holes)
    if outside.is_empty():
        return [], f"{gates.count()} inside {ring_kind} rings"
    first = min(outside.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom)).bbox()
    return [f"{outside.count()} of {gates.count()} outside every {ring_kind} ring, "
            f"first at ({layout.um(first.left):.3f}, {layout.um(first.bottom):.3f}) um"], ""


def run(gds, expected):
    cell, devices, groups, rings = read_expected(expected)
    layout = Layout(gds, cell)
    grid = GRID_NM * 1e-3 / layout.dbu
    results = []

    found, problems = check_devices(layout, devices)
    grouped = {name for group in groups.values() for name in group["devices"]}
    for name in devices:
        if name in grouped:
            continue
        if name in problems:
            results.append((f"device {name}", [problems[name]], ""))
        else:
            results.append((f"device {name}", [], units(len(found[name]))))

    centres = {}
    issues = {}
    for name, group in groups.items():
        issues[name], centres[name] = check_group(layout, group, found, problems, grid)
    for name, group in groups.items():
        other = group["centroid"]
        if other is not None and centres[name] is not None:
            if centres[other] is None:
                issues[name].append(f"{other} has no centroid to share")
            else:
                offset = apart(centres[name], centres[other])
                if not within_grid(offset, grid):
                    issues[name].append(f"centroid is {layout.um(offset[0]):.4f} um in x and "
                                        f"{layout.um(offset[1]):.4f} um in y from {other}'s, "
                                        f"limit under {layout.um(grid):.3f} um")
        detail = f"centroid {describe_point(layout, centres[name])}" if centres[name] is not None else ""
        if other is not None:
            detail += f", shared with {other}"
        results.append((f"group {name}", issues[name], detail))

    for name, ring in rings.items():
        results.append((f"ring {name}", check_ring(layout, ring, found, problems),
                        f"{ring['kind']} around {', '.join(ring['around'])}"))
    for kind in DEVICE_TYPES:
        trouble, detail = check_enclosure(layout, kind)
        results.append((f"{kind} gates", trouble, detail))

    # rings are empty only where the file states no_ring
    if not rings:
        count = sum(layout.gates[kind].count() for kind in DEVICE_TYPES)
        trouble = [f"no_ring is stated, but the layout holds {count} MOS gates"] if count else []
        results.append(("no ring", trouble, "no MOS gate drawn"))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--expected", required=True, type=Path)
    arguments = parser.parse_args()

    try:
        results = run(arguments.gds, arguments.expected)
    except CheckError as error:
        print(f"FAIL geometry: {error}")
        print("0 passed, 1 failed")
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"FAIL geometry: the check stopped on {type(error).__name__}: {error}")
        print("0 passed, 1 failed")
        return 1

    failed = 0
    for name, issues, detail in results:
        if issues:
            failed += 1
            print(f"FAIL {name}: {'; '.join(issues)}")
        else:
            print(f"pass {name}: {detail}" if detail else f"pass {name}")
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)

# device groups of the block, each a set of row cells
GROUPS = [
    ("core input pairs", r"gm_core_[np]_pair"),
    ("core tails", r"gm_core_[np]_tail_(lower|upper)"),
    ("replica", r"gm_replica_[np]_(pair|tail_lower|tail_upper)"),
    ("amplifier pair and tail", r"amp_(pair|tail)"),
    ("amplifier load", r"amp_load"),
    ("pass device", r"reg_pass"),
    ("compensation capacitor", r"reg_cc"),
    ("replica supply filter", r"rrep_filter"),
    ("tune mirror", r"tune_mirror_row\d+"),
    ("tune switches and dump cascode", r"tune_(switch\d+|dump)"),
    ("tune bias and cascode", r"tune_(bias|cascode)"),
    ("pin and switch bias", r"tune_(nbias|nsw|pbias)"),
    ("code inverters and switch drivers", r"tune_(inv|drv)_[np]\d+"),
    ("tune pin device and start-up", r"tune_(pin|kill|kick)"),
    ("tune gref capacitor", r"tune_hold"),
    ("switch supply capacitor", r"tune_vsw"),
]


class Refused(Exception):
    pass


def group_of(name):
    found = [group for group, pattern in GROUPS if re.fullmatch(pattern, name)]
    if len(found) != 1:
        raise Refused(f"row cell {name} belongs to {len(found)} device groups, not one")
    return found[0]


# the cell's own shapes, not those of its subcells
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def um2(layout, value):
    return value * layout.dbu * layout.dbu


def placed_cells(cell, path=()):
    for instance in cell.each_inst():
        if instance.is_regular_array():
            raise Refused(f"cell {instance.cell.name} is placed as an array, which this count does not take")
        yield path, instance.cell, instance.dbbox()
        yield from placed_cells(instance.cell, path + (instance.cell.name,))


def measure(path):
    if not path.is_file():
        raise Refused(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path} is not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]

    rows = {}
    boxes = [(0, top.name, top.dbbox())]
    under = {}
    for path, cell, box in placed_cells(top):
        if (not path or path == ("gm_regulator",)) and not cell.name.endswith("_ring"):
            boxes.append((len(path) + 1, cell.name, box))
        active = region(layout, cell, ACTIV)
        poly = region(layout, cell, GATPOLY)
        mim = region(layout, cell, MIM)
        gates = (active & poly).merged()
        if gates.is_empty() and mim.is_empty():
            continue
        group = group_of(cell.name)
        if gates.is_empty():
            gate_area = 0.0
            least = um2(layout, mim.merged().area())
            count = 0
        else:
            gate_area = um2(layout, gates.area())
            least = um2(layout, (active + poly).bbox().area())
            count = gates.count()
        entry = rows.setdefault(group, {"rows": 0, "gates": 0, "gate": 0.0, "least": 0.0})
        entry["rows"] += 1
        entry["gates"] += count
        entry["gate"] += gate_area
        entry["least"] += least
        for name in (top.name,) + path + (cell.name,):
            under[name] = under.get(name, 0.0) + least

    if not rows:
        raise Refused(f"{path} holds no gate and no capacitor of a known device group")
    return boxes, rows, under


def report(path):
    boxes, rows, under = measure(path)
    lines = []
    lines.append("| Device group | Rows | Gates | Gate area (um2) | Least area (um2) |")
    lines.append("|---|---|---|---|---|")
    gate_total = 0.0
    least_total = 0.0
    for group, _ in GROUPS:
        if group not in rows:
            continue
        entry = rows[group]
        gate_total += entry["gate"]
        least_total += entry["least"]
        lines.append(f"| {group} | {entry['rows']} | {entry['gates']} | {entry['gate']:.1f} | {entry['least']:.1f} |")
    lines.append(f"| all | {sum(e['rows'] for e in rows.values())} | {sum(e['gates'] for e in rows.values())} "
                 f"| {gate_total:.1f} | {least_total:.1f} |")
    lines.append("")
    lines.append("| Cell | Level | Box (um) | Area (um2) | Least area of its devices (um2) | Overhead |")
    lines.append("|---|---|---|---|---|---|")
    for level, name, box in boxes:
        area = box.width() * box.height()
        least = under.get(name, 0.0)
        lines.append(f"| {name} | {level} | {box.width():.2f} x {box.height():.2f} | {area:.0f} | {least:.0f} "
                     f"| {100.0 * (area - least) / area:.1f} % |")
    lines.append("")
    _, name, block = boxes[0]
    block_area = block.width() * block.height()
    lines.append(f"block {name}: {block_area:.0f} um2, least area of its devices {least_total:.0f} um2, "
                 f"overhead {block_area - least_total:.0f} um2 ({100.0 * (block_area - least_total) / block_area:.1f} %), "
                 f"gate area {gate_total:.0f} um2 ({100.0 * gate_total / block_area:.1f} %)")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="device areas and boxes of a built block")
    parser.add_argument("--gds", required=True, type=Path)
    arguments = parser.parse_args()
    try:
        text = report(arguments.gds)
    except Refused as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

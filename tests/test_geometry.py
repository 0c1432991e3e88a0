import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/geometry"
sys.path.insert(0, str(ROOT / "tests"))

from test_analysis import harness  # noqa: E402

GRID = 0.005
A_UNITS = (1, 4)
B_UNITS = (2, 3)
TAIL_UNITS = (6, 7)


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name a Python that has the klayout module")
    return python


def small():
    return json.loads((CASES / "geometry_small.json").read_text())


def build(name, spec):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    description = SCRATCH / f"{name}.json"
    description.write_text(json.dumps(spec))
    gds = SCRATCH / f"{name}.gds"
    gds.unlink(missing_ok=True)
    subprocess.run([klayout_python(), str(ROOT / "tests/geometry_layout.py"), str(description), str(gds)],
                   check=True)
    return gds


def expected(name, text):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / f"{name}.toml"
    path.write_text(text)
    return path


def check(gds, expected_file):
    result = subprocess.run([klayout_python(), str(ROOT / "check/geometry.py"), "--gds", str(gds),
                             "--expected", str(expected_file)], capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, lines[-1]
    assert (result.returncode == 0) == (summary.group(2) == "0")
    return result.returncode, lines[:-1]


def item(lines, name):
    found = [line for line in lines if re.match(rf"(pass|FAIL) {re.escape(name)}(:|$)", line)]
    assert len(found) == 1, lines
    return found[0]


def moved(spec, units, dx=0.0, dy=0.0):
    for index in units:
        spec["gates"][index]["x"] += dx
        spec["gates"][index]["y"] += dy
    return spec


def centroid_of(line):
    match = re.search(r"centroid \((-?[\d.]+), (-?[\d.]+)\) um", line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


PAIR = """
[[group]]
name = "pair"
devices = [
    {{ name = "MN1", type = "nmos", gate = "inp", units = 2 }},
    {{ name = "MN2", type = "nmos", gate = "inn", units = 2 }},
]
{pair_reference}
"""
TAIL = """
[[group]]
name = "tail"
devices = [{{ name = "MN3", type = "nmos", gate = "bias", units = 2 }}]
{tail_reference}
"""
RING = """
[[ring]]
name = "ring"
kind = "psub"
around = ["MN1", "MN2", "MN3"]
"""


def groups(tail_first=False, reference="tail"):
    blocks = [PAIR, TAIL][::-1] if tail_first else [PAIR, TAIL]
    text = 'cell = "small"\n' + "".join(blocks) + RING
    return text.format(pair_reference='centroid = "tail"' if reference == "pair" else "",
                       tail_reference='centroid = "pair"' if reference == "tail" else "")


# centroid worked out from the rectangles of the case

def test_hand_centroid():
    # pair: MN1 at x 3.5 and 9.5, MN2 at 5.5 and 7.5, all at y 1.0, so
    # both share (6.5, 1.0); tail: a 4 um2 unit centred at y -4.0 and a
    # 2 um2 unit at y 11.0, so y = (4 * -4.0 + 2 * 11.0) / 6 = 1.0
    status, lines = check(build("hand", small()), CASES / "geometry_small.toml")
    assert status == 0, lines
    assert centroid_of(item(lines, "group pair")) == (6.5, 1.0)
    assert centroid_of(item(lines, "group tail")) == (6.5, 1.0)
    assert item(lines, "ring ring").startswith("pass")
    assert item(lines, "nmos gates") == "pass nmos gates: 8 inside psub rings"


def test_tail_weighted_by_area():
    spec = small()
    spec["gates"][TAIL_UNITS[1]]["w"] = 1.0
    status, lines = check(build("tail_weight", spec), CASES / "geometry_small.toml")
    assert status == 1
    # upper unit now 1 um2 at y 10.5: (4 * -4.0 + 1 * 10.5) / 5 = -1.1
    assert item(lines, "group tail") == ("FAIL group tail: centroid is 0.0000 um in x and 2.1000 um in y "
                                         "from pair's, limit under 0.005 um")


# centroid tolerance: one unit moved by whole grid steps

@pytest.mark.parametrize("device, axis, steps, passes", [
    ("MN1", "x", 0, True),
    ("MN1", "x", 1, True),
    ("MN1", "x", 2, False),
    ("MN1", "x", -2, False),
    ("MN2", "x", 2, False),
    ("MN2", "x", -1, True),
    ("MN1", "y", 1, True),
    ("MN1", "y", 2, False),
    ("MN2", "y", -2, False),
])
def test_unit_moved(device, axis, steps, passes):
    units = A_UNITS[:1] if device == "MN1" else B_UNITS[1:]
    shift = {"dx" if axis == "x" else "dy": steps * GRID}
    name = f"moved_{device}_{axis}_{steps}".replace("-", "minus")
    status, lines = check(build(name, moved(small(), units, **shift)), CASES / "geometry_small.toml")
    line = item(lines, "group pair")
    assert line.startswith("pass" if passes else "FAIL"), line
    assert status == (0 if passes else 1)
    if not passes:
        offset = f"0.0050 um in {axis}"
        assert "centroids of MN1 and MN2 differ by" in line and offset in line, line


@pytest.mark.parametrize("order", [["MN1", "MN2", "MN3"], ["MN3", "MN2", "MN1"]], ids=["MN1_first", "MN3_first"])
def test_worst_pair_is_reported_in_either_order(order):
    # MN1 moves 0.005 um, MN3 -0.010 um: MN1 to MN2 0.005, MN2 to MN3 0.010, MN1 to MN3 0.015
    spec = moved(moved(small(), A_UNITS[:1], dx=2 * GRID), TAIL_UNITS, dx=-2 * GRID)
    devices = {
        "MN1": '{ name = "MN1", type = "nmos", gate = "inp" }',
        "MN2": '{ name = "MN2", type = "nmos", gate = "inn" }',
        "MN3": '{ name = "MN3", type = "nmos", gate = "bias" }',
    }
    text = 'cell = "small"\n[[group]]\nname = "all"\ndevices = [' + ", ".join(devices[n] for n in order) + "]\n" + RING
    status, lines = check(build("worst", spec), expected(f"worst_{order[0]}", text))
    assert status == 1
    line = item(lines, "group all")
    pair = re.search(r"centroids of (\w+) and (\w+) differ by ([\d.]+) um in x", line)
    assert pair and {pair.group(1), pair.group(2)} == {"MN1", "MN3"}, line
    assert pair.group(3) == "0.0150"


# two groups, either listed first, either naming the other

@pytest.mark.parametrize("tail_first", [False, True])
@pytest.mark.parametrize("reference", ["tail", "pair"])
def test_groups_in_both_orders(tail_first, reference):
    text = groups(tail_first, reference)
    name = f"groups_{int(tail_first)}_{reference}"
    status, lines = check(build("groups_clean", small()), expected(name, text))
    assert status == 0, lines

    status, lines = check(build("groups_moved", moved(small(), TAIL_UNITS, dx=2 * GRID)), expected(name, text))
    assert status == 1
    other = "pair" if reference == "tail" else "tail"
    line = item(lines, f"group {reference}")
    assert line == (f"FAIL group {reference}: centroid is 0.0100 um in x and 0.0000 um in y from {other}'s, "
                    "limit under 0.005 um")
    assert item(lines, f"group {other}").startswith("pass")


# rings

def test_ring_with_a_one_grid_gap_in_the_tap():
    spec = small()
    spec["rings"][0]["gap"] = {"layer": "activ", "size": GRID}
    status, lines = check(build("ring_gap_tap", spec), CASES / "geometry_small.toml")
    assert status == 1
    assert item(lines, "ring ring") == "FAIL ring ring: psub tap around MN1, MN2, MN3 is not a closed loop"
    assert item(lines, "nmos gates").startswith("FAIL nmos gates: 8 of 8 outside every psub ring")


def test_ring_with_a_one_grid_gap_in_the_strap():
    spec = small()
    spec["rings"][0]["gap"] = {"layer": "metal1", "size": GRID}
    status, lines = check(build("ring_gap_strap", spec), CASES / "geometry_small.toml")
    assert status == 1
    assert item(lines, "ring ring").startswith("FAIL ring ring: metal1 leaves the tap bare at (14.300, 3.00")
    assert item(lines, "nmos gates").startswith("pass")


def test_ring_without_contacts_on_one_side():
    spec = small()
    spec["rings"][0]["bare"] = "left"
    status, lines = check(build("ring_bare", spec), CASES / "geometry_small.toml")
    assert status == 1
    assert item(lines, "ring ring") == "FAIL ring ring: no contacts on its left side"


def test_ring_missing():
    spec = small()
    spec["rings"] = []
    status, lines = check(build("ring_missing", spec), CASES / "geometry_small.toml")
    assert status == 1
    assert item(lines, "ring ring") == "FAIL ring ring: no psub ring around MN1, MN2, MN3"
    assert item(lines, "nmos gates").startswith("FAIL nmos gates: 8 of 8 outside")


def test_ring_of_the_wrong_kind_does_not_count():
    spec = small()
    spec["rings"][0]["kind"] = "nwell"
    status, lines = check(build("ring_kind", spec), CASES / "geometry_small.toml")
    assert status == 1
    assert item(lines, "ring ring") == "FAIL ring ring: no psub ring around MN1, MN2, MN3"


PMOS = {"type": "pmos", "x": 20.0, "y": 0.0, "l": 1.0, "w": 2.0, "net": "bias_p", "side": "top"}


@pytest.mark.parametrize("enclosed", [True, False])
def test_pmos_gate_needs_an_nwell_ring(enclosed):
    spec = small()
    spec["gates"].append(dict(PMOS))
    if enclosed:
        spec["rings"].append({"kind": "nwell", "box": [18.0, -2.0, 24.0, 4.0], "width": 0.6})
    status, lines = check(build(f"pmos_{enclosed}", spec), CASES / "geometry_small.toml")
    line = item(lines, "pmos gates")
    if enclosed:
        assert status == 0, lines
        assert line == "pass pmos gates: 1 inside nwell rings"
    else:
        assert status == 1
        assert line == "FAIL pmos gates: 1 of 1 outside every nwell ring, first at (20.000, 0.000) um"


# listed devices and groups

def test_group_device_missing():
    text = (CASES / "geometry_small.toml").read_text().replace('gate = "inn"', 'gate = "inm"')
    status, lines = check(build("hand", small()), expected("device_missing", text))
    assert status == 1
    assert item(lines, "group pair") == "FAIL group pair: MN2 (nmos gate inm) not found"
    assert item(lines, "group tail") == "FAIL group tail: pair has no centroid to share"
    assert item(lines, "ring ring").startswith("FAIL ring ring: MN2 (nmos gate inm) not found")


@pytest.mark.parametrize("units, passes", [(1, False), (2, True), (3, False)])
def test_unit_count(units, passes):
    text = (CASES / "geometry_small.toml").read_text().replace(
        'gate = "inp", units = 2', f'gate = "inp", units = {units}')
    status, lines = check(build("hand", small()), expected(f"units_{units}", text))
    assert item(lines, "group pair").startswith("pass" if passes else f"FAIL group pair: MN1 has 2 units, not {units}")
    assert status == (0 if passes else 1)


def test_shared_gates_fail():
    text = (CASES / "geometry_small.toml").read_text().replace('gate = "inn"', 'gate = "inp"')
    status, lines = check(build("hand", small()), expected("shared", text))
    assert status == 1
    assert item(lines, "group pair") == "FAIL group pair: MN1 and MN2 share 2 gates"


# missing and garbled inputs

def test_missing_gds():
    status, lines = check(SCRATCH / "absent.gds", CASES / "geometry_small.toml")
    assert status == 1
    assert lines == [f"FAIL geometry: {SCRATCH / 'absent.gds'}: GDS file is missing"]


@pytest.mark.parametrize("kind", ["text", "truncated", "empty"])
def test_garbled_gds(kind):
    good = build("hand", small()).read_bytes()
    contents = {"text": b"not a stream file\n" * 20, "truncated": good[:len(good) // 2], "empty": b""}[kind]
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / f"garbled_{kind}.gds"
    path.write_bytes(contents)
    status, lines = check(path, CASES / "geometry_small.toml")
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL geometry: {path}: not readable as GDS"), lines


def test_missing_expected_file():
    status, lines = check(build("hand", small()), SCRATCH / "absent.toml")
    assert status == 1
    assert lines == [f"FAIL geometry: {SCRATCH / 'absent.toml'}: expected file is missing"]


GARBLED = {
    "syntax": ('cell = "small"\n[[group]\nname = "pair"\n', "not readable as TOML"),
    "unknown_key": ('cell = "small"\ncolour = "red"\n', "unknown key 'colour' in the file"),
    "unknown_group": ('cell = "small"\n[[group]]\nname = "pair"\n'
                      'devices = [{ name = "MN1", type = "nmos", gate = "inp" }]\ncentroid = "tail"\n',
                      "group pair: centroid names 'tail', which is no other group"),
    "unknown_device": ('cell = "small"\n[[ring]]\nname = "ring"\nkind = "psub"\naround = ["MN9"]\n',
                       "ring ring: 'MN9' is no listed device"),
    "unknown_type": ('cell = "small"\n[[device]]\nname = "MN1"\ntype = "nfet"\ngate = "inp"\n',
                     "device MN1: type 'nfet' is neither nmos nor pmos"),
    "no_cell": ('[[device]]\nname = "MN1"\ntype = "nmos"\ngate = "inp"\n', "the file needs cell as a string"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_expected_file(case):
    text, message = GARBLED[case]
    path = expected(f"garbled_{case}", text)
    status, lines = check(build("hand", small()), path)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"FAIL geometry: {path}: {message}"), lines


NO_RING = {
    "cell_only": 'cell = "small"\n',
    "groups_only": 'cell = "small"\n' + PAIR.format(pair_reference=""),
}


@pytest.mark.parametrize("case", NO_RING)
def test_expected_file_without_ring(case):
    path = expected(f"no_ring_{case}", NO_RING[case])
    status, lines = check(build("hand", small()), path)
    assert status == 1
    assert lines == [f"FAIL geometry: {path}: declares no ring"]


NO_RING_STATED = {
    "empty_reason": ('cell = "small"\nno_ring = ""\n', "the file needs no_ring as a string"),
    "with_devices": ('cell = "small"\nno_ring = "no MOS device"\n' + PAIR.format(pair_reference=""),
                     "no_ring goes only with a cell that lists no device and no ring"),
}


@pytest.mark.parametrize("case", NO_RING_STATED)
def test_stated_no_ring_refused(case):
    text, message = NO_RING_STATED[case]
    path = expected(f"no_ring_stated_{case}", text)
    status, lines = check(build("hand", small()), path)
    assert status == 1
    assert lines == [f"FAIL geometry: {path}: {message}"]


def test_stated_no_ring_still_fails_mos_outside_rings():
    # the small layout holds MOS gates and no ring, so a file that says the
    # cell needs no ring must not pass it
    path = expected("no_ring_stated_mos", 'cell = "small"\nno_ring = "no MOS device"\n')
    status, lines = check(build("hand", small()), path)
    assert status == 1
    assert "FAIL no ring: no_ring is stated, but the layout holds 8 MOS gates" in lines, lines


def test_unknown_cell():
    text = (CASES / "geometry_small.toml").read_text().replace('cell = "small"', 'cell = "large"')
    gds = build("hand", small())
    status, lines = check(gds, expected("unknown_cell", text))
    assert status == 1
    assert lines == [f"FAIL geometry: {gds}: holds no cell large"]


# every cell the build makes

@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "check/expected").glob("*.toml")))
def test_built_cell(cell):
    status, lines = check(ROOT / f"build/gds/{cell}.gds", ROOT / f"check/expected/{cell}.toml")
    assert status == 0, [line for line in lines if line.startswith("FAIL")]


if __name__ == "__main__":
    sys.exit(harness(__file__))

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/wells"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import loop  # noqa: E402
import wells  # noqa: E402
from test_analysis import harness  # noqa: E402

REPLICA_AREA = 986.2
REPLICA_PERIMETER = 152.4


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
    assert path.is_file(), f"no kit diode models at {path}"
    return path


@pytest.fixture(autouse=True)
def klayout_python():
    if not os.environ.get("PYTHON_EXE"):
        pytest.fail("PYTHON_EXE is not set; it must name a Python that has the klayout module")


def schematic():
    return wells.read_schematic((CASES / "wells_schematic.spice").read_text(), "spoilt_gm")


# layouts as gds2 text, in nm

def boundary(layer, box):
    x1, y1, x2, y2 = (round(value * 1000) for value in box)
    points = [(x1, y1), (x1, y2), (x2, y2), (x2, y1), (x1, y1)]
    return ["BOUNDARY", f"LAYER {layer[0]}", f"DATATYPE {layer[1]}",
            "XY " + "\n".join(f"{x}: {y}" for x, y in points), "ENDEL"]


def label(layer, x, y, text):
    return ["TEXT", f"LAYER {layer[0]}", f"TEXTTYPE {layer[1]}", f"XY {round(x * 1000)}: {round(y * 1000)}",
            f"STRING {text}", "ENDEL"]


def reference(cell, x, y):
    return ["SREF", f"SNAME {cell}", f"XY {round(x * 1000)}: {round(y * 1000)}", "ENDEL"]


# a ring cell is a well with an n+ tap strip, a contact and a metal1 strap
# along its left side; its holder is the schematic cell that labels the strap
def ring(box, well=True):
    x1, y1, x2, y2 = box
    strap = (x1 + 1, y1 + 1, x1 + 3, y2 - 1)
    lines = boundary((31, 0), box) if well else []
    lines += boundary((1, 0), strap) + boundary((6, 0), (x1 + 1.5, y1 + 1.5, x1 + 1.66, y1 + 1.66))
    return lines + boundary((8, 0), strap)


def strap_point(box, at=(0, 0)):
    return at[0] + box[0] + 2, at[1] + (box[1] + box[3]) / 2


def write_layout(path, holders, reverse=False, top_labels=(), well=True):
    order = (lambda items: list(reversed(items))) if reverse else list
    cells = []
    for holder, (at, rings) in holders.items():
        body = []
        for index, (box, text) in enumerate(rings):
            name = f"{holder}_ring{index}"
            cells.append((name, ring(box, well)))
            body += reference(name, 0, 0)
            if text:
                body += label((8, 25), *strap_point(box), text)
        cells.append((holder, body))
    top = []
    for holder, (at, _) in order(list(holders.items())):
        top += reference(holder, *at)
    for text, point in top_labels:
        top += label((8, 25), *point, text)
    cells.append(("spoilt_gm", top))
    lines = ["HEADER 600", "BGNLIB", "LIBNAME WELLS", "UNITS 0.001 1e-09"]
    for name, body in order(cells):
        lines += ["BGNSTR", f"STRNAME {name}"] + body + ["ENDSTR"]
    path.write_text("\n".join(lines + ["ENDLIB"]) + "\n")
    return path


def two_nets(core_box=(0, 0, 40, 30), dac_box=(0, 0, 20, 10), dac_at=(100, 0), dac_label="vdd"):
    return {"wells_core": ((0, 0), [(core_box, "supply")]), "wells_dac": (dac_at, [(dac_box, dac_label)])}


def found_wells(name, holders, **options):
    folder = scratch(name)
    gds = write_layout(folder / "case.gds", holders, **options)
    return {well.net: well for well in wells.layout_wells(gds, "spoilt_gm", schematic(), folder)}


def failure(name, holders, message, **options):
    with pytest.raises(wells.WellsError, match=message):
        found_wells(name, holders, **options)


# wells and their nets

@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
@pytest.mark.parametrize("core_box, dac_box, core, dac", [
    ((0, 0, 40, 30), (0, 0, 20, 10), (1200, 140), (200, 60)),
    ((0, 0, 20, 10), (0, 0, 40, 30), (200, 60), (1200, 140)),
], ids=["core larger", "dac larger"])
def test_two_wells_are_counted_with_their_own_areas(reverse, core_box, dac_box, core, dac):
    found = found_wells("two_nets", two_nets(core_box, dac_box), reverse=reverse)
    assert sorted(found) == ["rail", "vdd"]
    assert (found["rail"].area_um2, found["rail"].perimeter_um) == pytest.approx(core)
    assert (found["vdd"].area_um2, found["vdd"].perimeter_um) == pytest.approx(dac)
    assert found["rail"].cells == ["wells_core_ring0"] and found["vdd"].cells == ["wells_dac_ring0"]


def test_inner_net_is_named_by_its_instance_path():
    found = found_wells("inner_net", two_nets(dac_label="nw"))
    assert sorted(found) == ["rail", "xdac_nw"]


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_touching_wells_of_one_net_are_merged(reverse):
    holders = {"wells_core": ((0, 0), [((0, 0, 40, 30), "supply"), ((40, 0, 60, 10), "supply")])}
    found = found_wells("one_net_touching", holders, reverse=reverse)
    assert list(found) == ["rail"]
    assert found["rail"].area_um2 == pytest.approx(1400)
    assert found["rail"].perimeter_um == pytest.approx(180)
    assert found["rail"].islands == 1
    assert found["rail"].cells == ["wells_core_ring0", "wells_core_ring1"]


def test_apart_wells_of_one_net_add_up():
    holders = {"wells_core": ((0, 0), [((0, 0, 40, 30), "supply"), ((50, 0, 70, 10), "supply")])}
    found = found_wells("one_net_apart", holders)
    assert (found["rail"].area_um2, found["rail"].perimeter_um, found["rail"].islands) == pytest.approx((1400, 200, 2))


@pytest.mark.parametrize("gap, touching", [(-0.005, True), (0, True), (0.005, False)],
                         ids=["overlap", "touching", "one grid apart"])
def test_wells_of_two_nets_must_not_touch(gap, touching):
    holders = two_nets(dac_at=(40 + gap, 0))
    if touching:
        failure("two_nets_touching", holders, "the n-wells of rail and vdd touch or overlap near")
    else:
        assert sorted(found_wells("two_nets_apart", holders)) == ["rail", "vdd"]


def test_gds_without_well_fails():
    failure("no_well", two_nets(), r"holds no n-well \(layer 31/0\) in cell spoilt_gm", well=False)


def test_unlabelled_well_fails():
    failure("unlabelled", two_nets(dac_label=None),
            r"n-well of wells_dac_ring0 at \(110.000, 5.000\) um is on a net with no label in any schematic cell")


def test_label_of_no_schematic_net_fails():
    failure("unknown_label", two_nets(dac_label="bogus"), "the label bogus in cell wells_dac names no net")


def test_well_shorted_to_another_net_fails():
    holders = two_nets()
    top_label = ("vdd", strap_point((0, 0, 40, 30)))
    failure("shorted", holders, "is on rail by the label supply in wells_core but on vdd by the label vdd in "
            "spoilt_gm", top_labels=[top_label])


def test_two_labels_on_one_net_fail():
    holders = {"wells_core": ((0, 0), [((0, 0, 40, 30), "supply")])}
    folder = scratch("two_labels")
    gds = write_layout(folder / "case.gds", holders, top_labels=[("rail", (2, 20)), ("vdd", (2, 10))])
    with pytest.raises(wells.WellsError, match="carries the labels rail and vdd in cell spoilt_gm"):
        wells.layout_wells(gds, "spoilt_gm", schematic(), folder)


# missing and garbled inputs

def test_missing_gds_fails():
    folder = scratch("missing_gds")
    with pytest.raises(wells.WellsError, match=f"GDS {folder}/none.gds is missing"):
        wells.layout_wells(folder / "none.gds", "spoilt_gm", schematic(), folder)


def test_unreadable_gds_fails():
    folder = scratch("unreadable_gds")
    (folder / "case.gds").write_text("not a layout\n")
    with pytest.raises(wells.WellsError, match="case.gds can't be read"):
        wells.layout_wells(folder / "case.gds", "spoilt_gm", schematic(), folder)


def test_gds_without_the_cell_fails():
    folder = scratch("other_cell")
    gds = write_layout(folder / "case.gds", two_nets())
    with pytest.raises(wells.WellsError, match="holds no cell gm_core"):
        wells.layout_wells(gds, "gm_core", schematic(), folder)


def test_missing_python_exe_fails(monkeypatch):
    folder = scratch("no_python")
    gds = write_layout(folder / "case.gds", two_nets())
    monkeypatch.delenv("PYTHON_EXE")
    with pytest.raises(wells.WellsError, match="PYTHON_EXE is not set"):
        wells.layout_wells(gds, "spoilt_gm", schematic(), folder)
    monkeypatch.setenv("PYTHON_EXE", str(folder / "python3"))
    with pytest.raises(wells.WellsError, match=f"PYTHON_EXE={folder}/python3 can't be run"):
        wells.layout_wells(gds, "spoilt_gm", schematic(), folder)


# -S keeps site-packages, and with them klayout, out of the interpreter
def test_python_without_klayout_fails(monkeypatch):
    folder = scratch("no_klayout")
    gds = write_layout(folder / "case.gds", two_nets())
    wrapper = folder / "python3"
    wrapper.write_text(f"#!/bin/sh\nexec {os.environ['PYTHON_EXE']} -S \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(wrapper))
    with pytest.raises(wells.WellsError, match="has no klayout module"):
        wells.layout_wells(gds, "spoilt_gm", schematic(), folder)


@pytest.mark.parametrize("line, garbled, message", [
    ("X1 rail rail rail rail sg13_hv_pmos w=2u l=10u", "X1 rail rail rail sg13_hv_pmos w=2u l=10u",
     "X1 is a sg13_hv_pmos with 3 terminals, not 4"),
    ("Rcode3 code3 vss 1g", "Rcode3 code3", "Rcode3 is cut short"),
    ("Vrail rail vss 1", "Vrail rail vss {1", "unbalanced"),
    ("Vvcm vcm vss 1", "%Vvcm vcm vss 1", "not an element or a command"),
    (".ends", "", "has no .ends"),
    ("vcm rail vdd vss", "vcm rail vdd", "has no port vss"),
], ids=["pmos short of a node", "cut short", "unbalanced brace", "not an element", "no ends", "no substrate"])
def test_garbled_netlist_fails(line, garbled, message):
    text = (CASES / "wells_block.spice").read_text()
    assert line in text
    with pytest.raises(loop.LoopError, match=message):
        wells.read_block(text.replace(line, garbled, 1), "spoilt_gm")


@pytest.mark.parametrize("line, garbled, message", [
    ("xdac vdd vss wells_dac", "xdac vdd wells_dac", "xdac in spoilt_gm has 1 nodes for the 2 ports of wells_dac"),
    (".subckt wells_dac vdd vss", "", r"line 1\d: .ends with no .subckt"),
    ("xcore rail vss wells_core\n", "xcore rail vss wells_core\n.subckt inner a\n", ".subckt inside spoilt_gm"),
    ("XM3 nw vdd nw nw sg13_hv_pmos", "XM3 nw vdd nw sg13_hv_pmos", "XM3 is a sg13_hv_pmos with 3 terminals"),
], ids=["instance short of a node", "ends alone", "nested subckt", "pmos short of a node"])
def test_garbled_schematic_fails(line, garbled, message):
    text = (CASES / "wells_schematic.spice").read_text()
    assert line in text
    with pytest.raises(loop.LoopError, match=message):
        wells.read_schematic(text.replace(line, garbled, 1), "spoilt_gm")


def test_schematic_names_ports_and_instances():
    hierarchy = schematic()
    assert hierarchy["top"] == "spoilt_gm"
    assert hierarchy["subckts"]["wells_core"]["ports"] == ["supply", "vss"]
    assert hierarchy["subckts"]["wells_dac"]["nets"] == ["nw", "vdd", "vss"]
    assert hierarchy["subckts"]["spoilt_gm"]["instances"] == [
        {"name": "xcore", "cell": "wells_core", "nodes": ["rail", "vss"]},
        {"name": "xdac", "cell": "wells_dac", "nodes": ["vdd", "vss"]}]


# junctions in the netlist

WELLS = [wells.Well("rail", 1200.0, 140.0, 1, ["wells_core_ring0"]),
         wells.Well("vdd", 200.0, 60.0, 1, ["wells_dac_ring0"])]


def test_junctions_go_inside_the_cell_before_its_end():
    text = (CASES / "wells_block.spice").read_text()
    modified, ports, junctions = wells.insert_junctions(text, "spoilt_gm", WELLS)
    lines = modified.splitlines()
    end = lines.index(".ends")
    assert lines[end - 4:end] == [
        "vwells_rail rail wells_rail 0", "xwells_rail wells_rail vss ddnwpsub ab=1200p pb=140u",
        "vwells_vdd vdd wells_vdd 0", "xwells_vdd wells_vdd vss ddnwpsub ab=200p pb=60u"]
    assert [junction.vector for junction in junctions] == ["i(v.xdut.vwells_rail)", "i(v.xdut.vwells_vdd)"]
    assert [junction.figure for junction in junctions] == ["leak_rail_na", "leak_vdd_na"]
    assert ports[-3:] == ["rail", "vdd", "vss"]


def test_junction_names_avoid_names_in_use():
    text = (CASES / "wells_block.spice").read_text().replace("Rcode3 code3 vss 1g", "Rcode3 code3 wells_rail 1g")
    modified, _, junctions = wells.insert_junctions(text, "spoilt_gm", WELLS)
    assert "vwells_rail rail wells_rail_2 0" in modified.splitlines()


def test_pmos_body_without_well_fails():
    text = (CASES / "wells_block.spice").read_text().replace(
        ".ends", "X3 xdac_nw vdd xdac_nw xdac_nw sg13_hv_pmos w=2u l=10u\n.ends")
    with pytest.raises(wells.WellsError, match="X3 and every other pmos with its body on xdac_nw have no n-well"):
        wells.insert_junctions(text, "spoilt_gm", WELLS)


def test_well_on_a_net_the_netlist_lacks_fails():
    inner = wells.Well("xdac_nw", 200.0, 60.0, 1, ["wells_dac_ring0"])
    with pytest.raises(wells.WellsError, match="sits on xdac_nw, which is no net of spoilt_gm"):
        wells.insert_junctions((CASES / "wells_block.spice").read_text(), "spoilt_gm", WELLS[:1] + [inner])


def test_ports_out_of_the_surroundings_order_fail():
    with pytest.raises(wells.WellsError, match="are not in the order of the xdut line"):
        wells.check_surroundings(ROOT, "spoilt_gm", ["inn", "inp", "iref", "code0", "code1", "code2", "code3",
                                                     "outp", "outn", "vcm", "rail", "vdd", "vss"])
    with pytest.raises(wells.WellsError, match="places spoilt_gm, not gm_core"):
        wells.check_surroundings(ROOT, "gm_core", [])


# figures from the log

LOG = """wells_leak_1        =  1.5e-09
wells_leak_1 = 1.5E-09
wells_leak_2 = 2.5E-10
gm_run_ns = 45.1
gm_27_ns = 50
gm_drift_pct = 9.8
"""


def junctions():
    return [wells.Junction(well, "", "", f"leak_{well.net}_na") for well in WELLS]


def test_figures_are_read_and_leakage_summed():
    folder = scratch("figures")
    (folder / "wells.log").write_text(LOG)
    figures = wells.read_figures(folder / "wells.log", junctions())
    assert list(figures) == ["gm_run_ns", "gm_27_ns", "gm_drift_pct", "leak_rail_na", "leak_vdd_na", "leak_na"]
    assert (figures["leak_rail_na"], figures["leak_vdd_na"], figures["leak_na"]) == pytest.approx((1.5, 0.25, 1.75))


@pytest.mark.parametrize("old, new, message", [
    ("wells_leak_2 = 2.5E-10\n", "", "prints no wells_leak_2"),
    ("gm_27_ns = 50", "gm_27_ns = fifty", "gm_27_ns = fifty, not a number"),
    ("gm_drift_pct = 9.8", "gm_drift_pct = nan", "gm_drift_pct = nan"),
    ("gm_run_ns = 45.1\n", "gm_run_ns = 45.1\ngm_run_ns = 45.2\n", "prints gm_run_ns twice"),
], ids=["missing", "not a number", "nan", "twice"])
def test_garbled_log_fails(old, new, message):
    folder = scratch("garbled_figures")
    (folder / "wells.log").write_text(LOG.replace(old, new))
    with pytest.raises(wells.WellsError, match=message):
        wells.read_figures(folder / "wells.log", junctions())


SUPPLY_LOG = """wells_leak_1 = 1.5E-09
wells_leak_2 = 2.5E-10
idd_na = 12.5
"""


def test_supply_figures_are_read():
    folder = scratch("supply_figures")
    (folder / "wells.log").write_text(SUPPLY_LOG)
    figures = wells.read_figures(folder / "wells.log", junctions(), wells.SUPPLY_FIGURES)
    assert list(figures) == ["idd_na", "leak_rail_na", "leak_vdd_na", "leak_na"]
    assert figures["idd_na"] == pytest.approx(12.5)


@pytest.mark.parametrize("text, names, message", [
    (SUPPLY_LOG.replace("idd_na = 12.5\n", ""), wells.SUPPLY_FIGURES, "prints no idd_na"),
    (SUPPLY_LOG, wells.DRIFT_FIGURES, "prints no gm_run_ns"),
    (LOG + "idd_na = 12.5\n", wells.SUPPLY_FIGURES, "prints gm_27_ns, which this run does not make"),
    (SUPPLY_LOG.replace("12.5", "12,5"), wells.SUPPLY_FIGURES, "idd_na = 12,5, not a number"),
], ids=["missing", "drift run reads a supply log", "supply run reads a drift log", "garbled"])
def test_log_of_another_run_or_garbled_supply_fails(text, names, message):
    folder = scratch("supply_garbled")
    (folder / "wells.log").write_text(text)
    with pytest.raises(wells.WellsError, match=message):
        wells.read_figures(folder / "wells.log", junctions(), names)


def test_supply_deck_measures_vdd_before_vd_moves():
    folder = scratch("supply_deck")
    _, _, found = wells.insert_junctions((CASES / "wells_block.spice").read_text(), "spoilt_gm", WELLS)
    deck = wells.write_deck(folder, "* cells\n", folder / "header.spice", ROOT, 8, found, wells.SUPPLY_TEMPLATE)
    text = deck.read_text()
    assert "vd vd 0 0" in text and "tran 0.2m 10m uic" in text
    assert "meas tran supply_at_end find i(vsupply) at=9.9m" in text
    assert "meas tran wells_leak_2 find i(v.xdut.vwells_vdd) at=9.9m" in text
    assert "$" not in text.replace("$&", "")


def test_unknown_run_fails():
    with pytest.raises(wells.WellsError, match="no run 'ripple'"):
        wells.run_bench(CASES / "wells_block.spice", CASES / "wells_block.spice", scratch("unknown_run"), ROOT,
                        "spoilt_gm", 8, run="ripple")
    done = subprocess.run([sys.executable, str(ROOT / "bench/wells.py"), "--run", "ripple"], capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode != 0 and "invalid choice: 'ripple'" in done.stderr


def test_loop_run_cuts_the_pass_gate_of_the_block_with_junctions():
    text = (CASES / "wells_block.spice").read_text().replace(".ends", "XP rail pg vdd vdd sg13_hv_pmos w=2u l=10u\n.ends")
    modified, _, _ = wells.insert_junctions(text, "spoilt_gm", WELLS)
    split = loop.split_pass_gate(modified, "spoilt_gm")
    lines = split.text.splitlines()
    assert "xwells_rail wells_rail vss ddnwpsub ab=1200p pb=140u" in lines
    assert split.amp_net == "pg" and split.devices == ["XP"]
    assert f"XP rail {split.gate_net} vdd vdd sg13_hv_pmos w=2u l=10u" in lines


# the junctions of the loop run, each alone at its voltage after the power-up

def shown_log(rows, temp="125.000000"):
    lines = [f"Doing analysis at TEMP = {temp} and TNOM = 27.000000"]
    for current, conductance, *capacitance in rows:
        lines += ["     device d.xwells_rail.do", "      model xwells_rail:dsub",
                  f"         id {current}", f"         gd {conductance}",
                  f"         cd {capacitance[0] if capacitance else 1e-14}", ""]
    return "\n".join(lines) + "\n"


def loop_junctions():
    return [wells.Junction(well, "", "", f"leak_{well.net}_na", f"xwells_{well.net}", f"wells_{well.net}")
            for well in WELLS]


def test_shows_name_every_diode_of_every_junction():
    assert wells.show_lines(loop_junctions())[:2] == ["show d.xwells_rail.douter : id gd cd",
                                                      "show d.xwells_rail.douteredge0 : id gd cd"]
    assert len(wells.show_lines(loop_junctions())) == 8


def test_consistent_junctions_pass_at_125_c():
    folder = scratch("shows_good")
    # reverse leakage with its tiny conductance, as ngspice gives at 125 C
    (folder / "junctions.log").write_text(shown_log([(-2.7e-9, 5.6e-13)] * 8))
    temp, shown = wells.read_shows(folder / "junctions.log", loop_junctions())
    assert temp == 125.0 and len(shown) == 8
    wells.check_junction_state(temp, shown)


@pytest.mark.parametrize("current, conductance, passes", [
    (-2.36e-11, 5.99e-8, False),
    (2.6e-10, 4.8e-6, False),
    (-1e-12, 1.1e-12, True),
    (1e-9, 4 * 1e-9 / 0.0343 * 0.99, True),
    (1e-9, 4 * 1e-9 / 0.0343 * 1.01 + 1e-12, False),
], ids=["corner diode at 27 C", "area diode at 27 C", "floor", "just inside", "just past"])
def test_conductance_against_current(current, conductance, passes):
    folder = scratch("shows_bound")
    (folder / "junctions.log").write_text(shown_log([(-1e-15, 1e-15)] * 3 + [(current, conductance)]
                                                    + [(-1e-15, 1e-15)] * 4, temp="125.000000"))
    temp, shown = wells.read_shows(folder / "junctions.log", loop_junctions())
    if passes:
        wells.check_junction_state(temp, shown)
    else:
        with pytest.raises(wells.WellsError, match="doutcaparea of the junction on rail carries"):
            wells.check_junction_state(temp, shown)


@pytest.mark.parametrize("text, message", [
    (shown_log([(-1e-15, 1e-15)] * 7), "shows 7 junction diodes, not 8"),
    (shown_log([(-1e-15, 1e-15)] * 8).replace("Doing analysis", "Analysis"), "names no temperature"),
    (shown_log([(-1e-15, 1e-15)] * 8).replace("gd 1e-15", "gd 1e-15x", 1), "gd = 1e-15x, not a number"),
    (shown_log([(-1e-15, 1e-15)] * 8).replace("         gd 1e-15\n", "", 1), "gives id twice"),
], ids=["one short", "no temperature", "garbled value", "gd missing"])
def test_garbled_shows_fail(text, message):
    folder = scratch("shows_garbled")
    (folder / "junctions.log").write_text(text)
    with pytest.raises(wells.WellsError, match=message):
        wells.read_shows(folder / "junctions.log", loop_junctions())


def test_nan_state_fails():
    folder = scratch("shows_nan")
    (folder / "junctions.log").write_text(shown_log([(float("nan"), float("nan"))] + [(-1e-15, 1e-15)] * 7))
    temp, shown = wells.read_shows(folder / "junctions.log", loop_junctions())
    with pytest.raises(wells.WellsError, match="douter of the junction on rail has no operating point"):
        wells.check_junction_state(temp, shown)


def test_junction_deck_takes_the_voltage_after_the_power_up():
    folder = scratch("junction_deck")
    voltages = {"xdut.wells_rail": 0.43, "xdut.wells_vdd": 3.3}
    deck = wells.write_junction_deck(folder, CASES / "wells_block.spice", loop_junctions(), voltages)
    lines = deck.read_text().splitlines()
    assert "vxwells_rail wells_rail 0 0.43" in lines
    assert "xwells_rail wells_rail 0 ddnwpsub ab=1200p pb=140u" in lines
    assert "show d.xwells_rail.doutcaparea : id gd cd" in lines
    with pytest.raises(wells.WellsError, match="no voltage of xdut.wells_rail"):
        wells.write_junction_deck(folder, CASES / "wells_block.spice", loop_junctions(), {"xdut.wells_vdd": 3.3})


# four diodes in reverse: the source carries their current less what the
# resistor draws at the well's voltage
def test_junction_becomes_source_resistor_and_capacitor():
    junction = loop_junctions()[0]
    shown = [(junction, diode, -1e-9, 1e-13, 2e-14) for diode in wells.JUNCTION_DIODES]
    lines = wells.small_signal_lines(junction, shown, 0.5)
    assert lines == ["ixwells_rail wells_rail vss dc 3.9998e-09", "rxwells_rail wells_rail vss 2.5e+12",
                     "cxwells_rail wells_rail vss 8e-14"]
    with pytest.raises(wells.WellsError, match="shows 0 S"):
        wells.small_signal_lines(junction, [(junction, "douter", -1e-9, 0.0, 1e-14)], 0.5)


def test_junction_line_is_replaced_once():
    folder = scratch("linearise")
    cells = folder / "loop_cells.spice"
    cells.write_text("vwells_rail rail wells_rail 0\nxwells_rail wells_rail vss ddnwpsub ab=1200p pb=140u\n"
                     "vwells_vdd vdd wells_vdd 0\nxwells_vdd wells_vdd vss ddnwpsub ab=800p pb=120u\n")
    shown = [(junction, diode, -1e-9, 1e-13, 2e-14) for junction in loop_junctions() for diode in wells.JUNCTION_DIODES]
    voltages = {"xdut.wells_rail": 0.5, "xdut.wells_vdd": 3.3}
    wells.linearise_junctions(cells, loop_junctions(), shown, voltages)
    lines = cells.read_text().splitlines()
    assert not any("ddnwpsub ab=" in line for line in lines)
    assert "ixwells_rail wells_rail vss dc 3.9998e-09" in lines and "cxwells_vdd wells_vdd vss 8e-14" in lines
    with pytest.raises(wells.WellsError, match="holds 0 lines of xwells_rail, not one"):
        wells.linearise_junctions(cells, loop_junctions(), shown, voltages)


# the stand-in against the kit's ddnwpsub itself in a second simulation: a
# 1 Gohm feed from 1 V, with ac, at 27 C
def test_stand_in_matches_the_junction_in_ac():
    folder = scratch("stand_in")
    junction = loop_junctions()[0]
    kit = f"""* ddnwpsub fed through 1 Gohm
.include "{kit_models()}"
.temp 27
.options gmin=1e-15 abstol=1e-18 reltol=1e-6
vfeed feed 0 dc 1 ac 1
rfeed feed wells_rail 1e9
xwells_rail wells_rail 0 ddnwpsub ab=1200p pb=140u
.control
set num_threads=1
op
print v(wells_rail)
ac dec 10 1 1e6
meas ac corner when vdb(wells_rail)=-3
.endc
.end
"""
    (folder / "kit.spice").write_text(kit)
    loop.simulate(folder / "kit.spice", outputs=(), log_name="kit.log")
    log = (folder / "kit.log").read_text()
    voltage = float(re.search(r"^v\(wells_rail\) = (\S+)$", log, re.MULTILINE).group(1))
    kit_corner = float(re.search(r"^corner\s*=\s*(\S+)", log, re.MULTILINE).group(1))

    deck = wells.write_junction_deck(folder, kit_models(), [junction], {"xdut.wells_rail": voltage})
    deck.write_text(deck.read_text().replace(f'.include "{kit_models()}"', f'.include "{kit_models()}"\n.temp 27'))
    loop.simulate(deck, outputs=(), log_name=wells.JUNCTION_LOG)
    temp, shown = wells.read_shows(folder / wells.JUNCTION_LOG, [junction])
    assert temp == 27.0
    stand_in = kit.replace("xwells_rail wells_rail 0 ddnwpsub ab=1200p pb=140u",
                           "\n".join(wells.small_signal_lines(junction, shown, voltage))).replace(" vss ", " 0 ")
    (folder / "stand_in.spice").write_text(stand_in)
    loop.simulate(folder / "stand_in.spice", outputs=(), log_name="stand_in.log")
    log = (folder / "stand_in.log").read_text()
    assert float(re.search(r"^v\(wells_rail\) = (\S+)$", log, re.MULTILINE).group(1)) == \
        pytest.approx(voltage, abs=1e-6)
    # one pole at 1 / (2 pi 1 Gohm C), C about 0.2 pF for this well
    corner = float(re.search(r"^corner\s*=\s*(\S+)", log, re.MULTILINE).group(1))
    assert corner == pytest.approx(kit_corner, rel=0.01)
    assert 300 < corner < 3000


# hand figure against ngspice

def test_hand_leakage_matches_ngspice_at_125_c():
    folder = scratch("hand_leakage")
    cards = wells.junction_cards(kit_models())
    hand = wells.hand_leakage(cards, REPLICA_AREA, REPLICA_PERIMETER, 125)
    # bottom 4.052e-18 A/um2, edge 4.052e-18 + 17.26e-18 A/um at 27 C, and a
    # rise of about 1.5e5 to 1.7e5 by 125 C
    assert 1.0e-9 < hand < 1.3e-9
    deck = folder / "junction.spice"
    deck.write_text(f"""* ddnwpsub of the replica's well at 125 C and 1 V reverse
.include "{kit_models()}"
.temp 125
.options gmin=1e-18
vwell well 0 1
vsubstrate substrate 0 0
xjunction well substrate ddnwpsub ab={REPLICA_AREA}p pb={REPLICA_PERIMETER}u
.control
set num_threads=1
op
print i(vsubstrate)
.endc
.end
""")
    loop.simulate(deck, outputs=(), log_name="junction.log")
    printed = re.search(r"^i\(vsubstrate\) = (\S+)$", (folder / "junction.log").read_text(), re.MULTILINE)
    assert printed, (folder / "junction.log").read_text()[-2000:]
    assert float(printed.group(1)) == pytest.approx(hand, rel=0.02)


def test_hand_leakage_follows_area_and_perimeter():
    cards = wells.junction_cards(kit_models())
    area = wells.hand_leakage(cards, 1000, 0, 125)
    edge = wells.hand_leakage(cards, 0, 100, 125)
    assert wells.hand_leakage(cards, 2000, 200, 125) == pytest.approx(2 * (area + edge))
    assert wells.hand_leakage(cards, 1000, 100, 27) < area / 1e4


@pytest.mark.parametrize("old, new, message", [
    (".model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2", ".model dsub_mod d tnom=27 level=1 tlevc=0 tlev=0",
     "dsub_mod is not the level 1, tlev=2 card"),
    ("+is=4.052e-18\n+n=1.01\n+ik=1.023e-9", "+is=4.052e-18\n+n=1.01\n+eg=1.11\n+ik=1.023e-9",
     "dsub_mod is not the level 1, tlev=2 card that the hand law covers \\(eg\\)"),
    (".model dsubedge0_mod d", ".model dsubedge_gone d", "holds no model dsubedge0_mod"),
    ("+jsw=17.26e-18", "+jsw=17.26f-18", "gives jsw as '17.26f-18', not a number"),
], ids=["tlev 0", "band gap given", "edge card missing", "garbled value"])
def test_other_diode_card_fails(old, new, message):
    text = kit_models().read_text()
    assert old in text
    path = scratch("other_card") / "diodes.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(wells.WellsError, match=message):
        wells.junction_cards(path)


def test_missing_diode_models_fail():
    with pytest.raises(wells.WellsError, match="diode models .*/none.lib are missing"):
        wells.junction_cards(scratch("no_card") / "none.lib")


# the script as signoff runs it

def header(folder):
    path = folder / "header.spice"
    path.write_text((CASES / "wells_header.spice").read_text() + f'.include "{kit_models()}"\n.param code=0\n')
    return path


def run_script(folder, netlist=CASES / "wells_block.spice", holders=None, **settings):
    gds = write_layout(folder / "case.gds", holders or two_nets())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header(folder)), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="125",
                       SIGNOFF_SEED="", SIGNOFF_CODE="0")
    environment.update(settings)
    return subprocess.run([sys.executable, "bench/wells.py", "--gds", str(gds),
                           "--schematic", str(CASES / "wells_schematic.spice")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_figures():
    folder = scratch("script_figures")
    done = run_script(folder)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(printed) == ["gm_run_ns", "gm_27_ns", "gm_drift_pct", "leak_rail_na", "leak_vdd_na", "leak_na"]
    assert printed["gm_27_ns"] == pytest.approx(50, rel=1e-4)
    assert printed["gm_run_ns"] == pytest.approx(45.1, rel=1e-4)
    assert printed["gm_drift_pct"] == pytest.approx(9.8, rel=1e-3)
    cards = wells.junction_cards(kit_models())
    assert printed["leak_rail_na"] == pytest.approx(wells.hand_leakage(cards, 1200, 140, 125) * 1e9, rel=0.02)
    assert printed["leak_vdd_na"] == pytest.approx(wells.hand_leakage(cards, 200, 60, 125) * 1e9, rel=0.02)
    assert printed["leak_na"] == pytest.approx(printed["leak_rail_na"] + printed["leak_vdd_na"], rel=1e-5)
    table = (folder / wells.TABLE).read_text().splitlines()
    assert table[0] == "net area_um2 perimeter_um islands leak_na cells"
    assert table[1].startswith("rail 1200 140 1 ") and table[1].endswith(" wells_core_ring0")
    deck = (folder / wells.DECK).read_text()
    assert ".param code=0" in deck and f'.include "{ROOT}/bench/ptat.spice"' in deck
    assert deck.count(f".include {ROOT}/bench/gm_steps.spice") == 2


def test_script_fails_on_a_block_with_no_gm():
    folder = scratch("script_no_gm")
    block = folder / "block.spice"
    block.write_text((CASES / "wells_block.spice").read_text().replace("i=-50n", "i=0*").replace("i=50n", "i=0*"))
    done = run_script(folder, netlist=block)
    assert done.returncode != 0
    assert "ngspice failed: Error: no Gm" in done.stderr
    assert "gm_drift_pct" not in done.stdout


def test_script_fails_without_python_exe():
    done = run_script(scratch("script_no_python"), PYTHON_EXE="")
    assert done.returncode != 0
    assert "wells bench: PYTHON_EXE is not set" in done.stderr
    assert "gm_drift_pct" not in done.stdout


def test_script_fails_without_gds():
    folder = scratch("script_no_gds")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "wells_block.spice"),
                       SIGNOFF_HEADER=str(header(folder)), SIGNOFF_DIR=str(folder), SIGNOFF_CODE="0")
    done = subprocess.run([sys.executable, "bench/wells.py", "--gds", str(folder / "none.gds"),
                           "--schematic", str(CASES / "wells_schematic.spice")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert f"wells bench: GDS {folder}/none.gds is missing" in done.stderr


def test_script_fails_without_schematic():
    folder = scratch("script_no_schematic")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "wells_block.spice"),
                       SIGNOFF_HEADER=str(header(folder)), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "bench/wells.py", "--schematic", str(folder / "none.spice")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert f"schematic netlist {folder}/none.spice is missing" in done.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))

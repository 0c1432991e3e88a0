import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/budget"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import budget  # noqa: E402
import loop  # noqa: E402
from test_analysis import harness  # noqa: E402

KNOWN_BRANCHES = {
    "X7": "core", "X8": "core",
    "X9": "amp", "X10": "amp", "X14": "amp",
    "X20": "reference", "X21": "reference", "X22": "reference", "X23": "reference",
    "X19": "replica", "X24": "replica", "X25": "replica", "X26": "replica", "X27": "replica", "X28": "replica",
    "X29": "replica", "X30": "replica", "X31": "replica", "X32": "replica",
    "X33": "logic", "X35": "logic", "X37": "logic",
    "X38": "other",
}


def case(name):
    return (CASES / f"budget_{name}.spice").read_text()


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def classify(text):
    return budget.classify(budget.read_block(text, "spoilt_gm"), "spoilt_gm")


# classification

def test_known_devices_fall_in_their_branches():
    branches, tail, amp_nets = classify(case("known"))
    assert branches == KNOWN_BRANCHES
    assert [device.name for device in tail] == ["X13"]
    assert amp_nets == {"xregulator_out", "xregulator_xamp_d1", "xregulator_xamp_tail"}


def test_every_terminal_on_vdd_gets_an_ammeter():
    original = case("known")
    text, ports, meters, tail_meters = budget.insert_ammeters(original, "spoilt_gm")
    assert ports[-2:] == ["vdd", "vss"]
    placed = {(meter.device, meter.terminal) for meter in meters}
    assert ("X7", "drain") in placed and ("X7", "bulk") in placed and ("X7", "gate") not in placed
    assert {("X38", terminal) for terminal in budget.TERMINALS} <= placed
    assert ("X14", "node2") in placed
    assert all(meter.branch == KNOWN_BRANCHES[meter.device] for meter in meters)
    assert [(meter.device, meter.terminal) for meter in tail_meters] == [("X13", "drain")]

    assert "X7 budget_x7_drain xregulator_out rail budget_x7_bulk sg13_hv_pmos ad=0.5p pd=2.5u as=0.5p" in text
    assert "vbudget_x7_drain vdd budget_x7_drain 0" in text
    assert "vbudget_tail_x13 xregulator_xamp_tail budget_tail_x13 0" in text
    assert "X13 budget_tail_x13 vcm vss vss sg13_hv_nmos" in text
    assert "+ as=0.5p" not in text
    assert "X1 outp inn xcore_ps rail sg13_hv_pmos w=2u l=10u" in text
    assert "C0 rail vdd 1e-15" in text


def test_device_of_no_branch_fails():
    with pytest.raises(budget.BudgetError, match="X38 runs from vdd to a_99_1#, which belongs to no branch"):
        classify(case("unknown_device"))


def test_device_joining_two_branches_fails():
    text = case("known").replace("X38 vdd vdd vdd vdd", "X38 rail vdd iref vdd")
    with pytest.raises(budget.BudgetError, match="X38 joins the core and the reference branch"):
        classify(text)


def test_branches_sharing_a_net_fail():
    text = case("known").replace("X38 vdd vdd vdd vdd", "X38 rail vdd rrep vdd")
    with pytest.raises(budget.BudgetError, match="belongs to both the core and the replica branch"):
        classify(text)


def test_no_pass_device_fails():
    with pytest.raises(loop.LoopError, match="spoilt_gm has no pass device"):
        classify(case("no_pass"))


def test_garbled_line_fails():
    with pytest.raises(loop.LoopError, match="line 26: X22 is a sg13_hv_pmos with 3 terminals, not 4"):
        classify(case("garbled"))


@pytest.mark.parametrize("line, changed, message", [
    ("X13 xregulator_xamp_tail vcm vss vss", "X13 xregulator_xamp_tail rail vss vss", "no nmos with its gate on vcm"),
    ("X12 xregulator_out rrep xregulator_xamp_tail", "X12 xregulator_out rail xregulator_xamp_tail",
     "has inputs on rail, not on rail and one replica supply"),
    ("X31 rrep iref xdac_cas vdd", "X31 a_5_5# iref xdac_cas vdd", "X24 runs from vdd to net_62_6_70_19"),
    ("+ vss", "", "has no port vss"),
    (" iref code0", " code0", "has no port iref"),
    ("C2 xregulator_out vss 1.2e-15", "R2 xregulator_out vdd 1g", "R2 is on vdd and is neither a device"),
    ("X39 vss vss vss vss sg13_hv_nmos w=2u l=10u", "X39 vss vss vss vss sg13_hv_nmos w=2u l=10u stray",
     "'stray' among its parameters"),
], ids=["no tail", "no replica input", "cascode cut", "no vss", "no iref", "resistor on vdd", "stray word"])
def test_missing_or_garbled_structure_fails(line, changed, message):
    text = case("known")
    assert line in text
    with pytest.raises(loop.LoopError, match=message):
        classify(text.replace(line, changed, 1))


# totals

def test_branches_that_add_up_pass():
    figures = {"idd_na": 7.0, "core_na": 4.0, "replica_na": 2.0, "amp_na": 0.7, "reference_na": 0.2999,
               "logic_na": 0.0, "other_na": 0.0}
    budget.check_total(figures)


@pytest.mark.parametrize("core, message", [(4.01, r"\+0.143 %, beyond 0.1 %"), (3.99, r"-0.143 %, beyond 0.1 %")])
def test_branches_that_do_not_add_up_fail(core, message):
    figures = {"idd_na": 7.0, "core_na": core, "replica_na": 2.0, "amp_na": 0.7, "reference_na": 0.3,
               "logic_na": 0.0, "other_na": 0.0}
    with pytest.raises(budget.BudgetError, match=message):
        budget.check_total(figures)


def test_tail_and_dump_are_summed_apart():
    meters = [budget.Meter("va", "X7", "drain", "core")]
    extra = [budget.Meter("vt1", "X13", "drain", "tail"), budget.Meter("vt2", "X40", "source", "tail"),
             budget.Meter("vd", "X29", "source", "dump")]
    values = {"i(vsupply)": -5e-9, "i(v.xdut.va)": 5e-9, "i(v.xdut.vt1)": 1e-9, "i(v.xdut.vt2)": 2e-9,
              "i(v.xdut.vd)": 0.5e-9}
    figures, rows = budget.budget_figures(values, meters, extra)
    assert figures["core_na"] == pytest.approx(5.0)
    assert figures["tail_na"] == pytest.approx(3.0)
    assert figures["dump_na"] == pytest.approx(0.5)
    assert len(rows) == 4


def test_no_supply_current_fails():
    figures = dict.fromkeys(["idd_na"] + [f"{branch}_na" for branch in budget.BRANCHES], 0.0)
    with pytest.raises(budget.BudgetError, match="no budget to split"):
        budget.check_total(figures)


# operating point file

RAW = """Title: * budget
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(v.xdut.vbudget_x7_drain)\tcurrent
\t2\ti(vsupply)\tcurrent
Values:
 0\t3.3
\t4e-09
\t-4e-09
"""


def test_operating_point_is_read():
    path = scratch("raw") / "budget.raw"
    path.write_text(RAW)
    assert budget.read_operating_point(path) == {"v(vdd)": 3.3, "i(v.xdut.vbudget_x7_drain)": 4e-9,
                                                 "i(vsupply)": -4e-9}


@pytest.mark.parametrize("old, new, message", [
    ("Plotname: Operating Point", "Plotname: DC transfer characteristic", "holds no operating point"),
    ("\t-4e-09\n", "", "holds 3 words"),
    ("\t4e-09", "\tnan?", "not a number"),
], ids=["other analysis", "cut short", "not a number"])
def test_bad_operating_point_fails(old, new, message):
    path = scratch("raw_bad") / "budget.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_operating_point(path)


# the script as signoff runs it

def run_script(folder, netlist, header=CASES / "budget_ideal_header.spice", **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="")
    environment.update(settings)
    return subprocess.run([sys.executable, "bench/budget.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# with every channel a 1 G resistor, each inverter output sits at vdd/2, and
# the reference stack carries exactly the 0.235 nA that the ptat source sinks
def test_script_prints_figures():
    folder = scratch("script_figures")
    done = run_script(folder, CASES / "budget_known.spice")
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(printed) == ["idd_na"] + [f"{branch}_na" for branch in budget.BRANCHES] + ["tail_na", "dump_na"]
    # rshunt of 1e15 ohm on every node draws a few tens of fA beside the
    # branch currents, so the figures are held to 50 fA
    assert printed["reference_na"] == pytest.approx(0.235, abs=5e-5)
    assert printed["logic_na"] == pytest.approx(3.3, rel=1e-4)
    assert printed["other_na"] == pytest.approx(0, abs=5e-5)
    assert printed["core_na"] > 0 and printed["replica_na"] > 0 and printed["amp_na"] > 0 and printed["tail_na"] > 0
    branches = sum(printed[f"{branch}_na"] for branch in budget.BRANCHES)
    assert branches == pytest.approx(printed["idd_na"], rel=1e-4)
    deck = (folder / "budget.spice").read_text()
    assert ".param code=8" in deck
    # the operating point starts from the node voltages of the power-up run
    assert budget.power_up_include(folder) in deck
    assert (folder / "power_up_nodeset.spice").read_text().count(".nodeset v(") > 3
    table = (folder / "budget_devices.txt").read_text().splitlines()
    assert table[0] == "device terminal branch current_na"
    assert any(line.startswith("X13 drain tail ") for line in table)


def test_script_fails_when_branches_do_not_add_up():
    done = run_script(scratch("script_unbalanced"), CASES / "budget_unbalanced.spice")
    assert done.returncode != 0
    assert "the branches add up to" in done.stderr and "into vdd" in done.stderr
    assert "idd_na" not in done.stdout


def test_script_fails_without_pass_device():
    done = run_script(scratch("script_no_pass"), CASES / "budget_no_pass.spice")
    assert done.returncode != 0
    assert "spoilt_gm has no pass device" in done.stderr
    assert "idd_na" not in done.stdout


def test_script_fails_when_ngspice_fails():
    folder = scratch("script_ngspice_fails")
    header = folder / "header.spice"
    header.write_text("* header without the stand-in devices\n.temp 27\n.param vdd=3.3\n")
    done = run_script(folder, CASES / "budget_known.spice", header=header)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "idd_na" not in done.stdout


def test_script_fails_without_environment():
    done = run_script(scratch("script_no_dir"), CASES / "budget_known.spice", SIGNOFF_DIR="")
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))


# the tune_dac of the second review: steering, low-swing drivers, pin bias

STEERED_BRANCHES = {
    "X7": "core",
    "X9": "amp", "X10": "amp",
    "X20": "reference", "X21": "reference", "X23": "reference", "X32": "reference",
    "X26": "replica", "X27": "replica", "X28": "replica", "X29": "replica", "X31": "replica",
    "X33": "logic", "X35": "logic", "X37": "logic",
    "X38": "other",
}


def test_steered_array_falls_in_its_branches():
    branches, tail, amp_nets = classify(case("steered"))
    assert branches == STEERED_BRANCHES
    assert [device.name for device in tail] == ["X13", "X40"]
    assert amp_nets == {"xregulator_out", "xregulator_xamp_d1", "xregulator_xamp_tail"}


def test_floor_and_dump_get_ammeters():
    text, ports, meters, tail_meters = budget.insert_ammeters(case("steered"), "spoilt_gm")
    assert [(meter.device, meter.terminal, meter.branch) for meter in tail_meters] == [
        ("X13", "drain", "tail"), ("X40", "source", "tail"), ("X29", "source", "dump")]
    assert "X40 vss nbias budget_tail_x40 vss sg13_hv_nmos w=2u l=10u" in text
    assert "X29 vss xdac_vbc budget_dump_x29 budget_x29_bulk sg13_hv_pmos w=1.9u l=4u" in text
    assert "vbudget_dump_x29 xdac_dump budget_dump_x29 0" in text


def test_driver_pulled_to_vdd_is_no_inverter():
    text = case("steered").replace("X34 xdac_g0 code0 xdac_vsw vss", "X34 xdac_g0 code0 vdd vss")
    with pytest.raises(budget.BudgetError, match="X33 runs from vdd to xdac_g0, which belongs to no branch"):
        classify(text)


def test_pin_bias_outside_the_reference_fails():
    text = case("steered").replace("X22 xdac_vbc xdac_ngate iref", "X22 xdac_vbc xdac_ngate xdac_vbc")
    with pytest.raises(budget.BudgetError, match="belongs to no branch"):
        classify(text)


# the operating point is held to the power-up's end, net by net of the deck
def test_operating_point_off_the_power_up_fails():
    folder = scratch("state")
    (folder / "budget.raw").write_text(RAW.replace("v(vdd)", "v(rail)"))
    (folder / "power_up_nodeset.spice").write_text(".nodeset v(rail)=3.3\n")
    budget.check_operating_point(folder, "budget.raw", budget.BudgetError)
    assert "rail 0 mV over 1 nodes" in (folder / "op_state.txt").read_text()
    (folder / "power_up_nodeset.spice").write_text(".nodeset v(rail)=3.2\n")
    with pytest.raises(budget.BudgetError, match="rail at 3.3 V against 3.2 V at the end of the power-up"):
        budget.check_operating_point(folder, "budget.raw", budget.BudgetError)

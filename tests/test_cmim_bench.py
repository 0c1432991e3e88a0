import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/cmim_bench"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import cmim  # noqa: E402
from test_analysis import harness  # noqa: E402

# a 10 um by 10 um unit of the typical kit model: 1.5 fF/um2 over 100 um2
# and 40 aF/um over its 40 um edge
UNIT_FF = 1.5 * 100 + 0.04 * 40


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def kit_folder(name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = scratch(name)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"
    return folder


# ratio error

def test_just_past_the_limit():
    error, worst, unit = cmim.ratio_error([1.00501, 0.99499], [1, 1])
    assert unit == pytest.approx(1.0)
    assert error == pytest.approx(0.501, abs=1e-9) and error > 0.5
    assert worst == 0


def test_just_within_the_limit():
    error, _, _ = cmim.ratio_error([1.00499, 0.99501], [1, 1])
    assert error == pytest.approx(0.499, abs=1e-9) and error < 0.5


# weights 1 and 2 with 1.0 and 2.02: the unit is 3.02 / 3, so branch 1 is off
# by 0.662 % and branch 2 by 0.331 %, in either order
@pytest.mark.parametrize("capacitances, weights, worst", [([1.0, 2.02], [1, 2], 0), ([2.02, 1.0], [2, 1], 1)])
def test_worst_branch_in_both_orders(capacitances, weights, worst):
    error, found, _ = cmim.ratio_error(capacitances, weights)
    assert found == worst
    assert error == pytest.approx(100 * (1 - 3 / 3.02), rel=1e-9)


def test_first_extracted_array_by_hand():
    # 154.61, 154.48, 308.39, 617.77 fF: the unit is 1235.25 / 8 = 154.406 fF,
    # and the branch of weight 2 is 0.137 % under 308.81 fF
    error, worst, unit = cmim.ratio_error([154.61, 154.48, 308.39, 617.77], [1, 1, 2, 4])
    assert unit == pytest.approx(154.40625)
    assert worst == 2
    assert error == pytest.approx(0.1368, abs=1e-4)


def test_unequal_counts_fail():
    with pytest.raises(cmim.CmimError, match="3 capacitances for 2 weights"):
        cmim.ratio_error([1, 2, 3], [1, 1])


# reading

def test_reads_every_branch():
    text = "noise\ncap b0 = 1.5e-13\ncap b1 = 3e-13\n"
    assert cmim.read_capacitances(text, ["b0", "b1"]) == [1.5e-13, 3e-13]


@pytest.mark.parametrize("text, message", [
    ("cap b0 = 1.5e-13\n", "no capacitance for b1"),
    ("cap b0 = 1.5e-13\ncap b1 = abc\n", "not a number"),
    ("cap b0 = 1.5e-13\ncap b1 = -3e-13\n", "not a positive value"),
    ("cap b0 = 1.5e-13\ncap b0 = 1.5e-13\ncap b1 = 3e-13\n", "two capacitances for b0"),
    ("cap b0 = 1.5e-13\ncap b1 = 3e-13\ncap b9 = 3e-13\n", "b9, which is no bottom plate"),
    ("cap b0 = 1.5e-13\ncap b1 3e-13\n", "unreadable line"),
    ("", "no capacitance for b0, b1"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(cmim.CmimError, match=message):
        cmim.read_capacitances(text, ["b0", "b1"])


def test_ports_around_the_top_plate():
    ports, bottoms = cmim.branch_ports((CASES / "cmim_known.spice").read_text(), "cmim_known", "t", [1, 2])
    assert ports == ["b0", "t", "b1"]
    assert bottoms == ["b0", "b1"]


@pytest.mark.parametrize("top, weights, message", [
    ("top", [1, 2], "no port top"),
    ("t", [1, 2, 4], "2 bottom plates"),
])
def test_ports_that_do_not_fit_fail(top, weights, message):
    with pytest.raises(cmim.CmimError, match=message):
        cmim.branch_ports((CASES / "cmim_known.spice").read_text(), "cmim_known", top, weights)


@pytest.mark.parametrize("text", ["1,a", "1,0", "", "1;2"])
def test_garbled_weights_fail(text):
    with pytest.raises(cmim.CmimError, match="--weights"):
        cmim.parse_weights(text)


def test_missing_netlist_fails():
    folder = scratch("missing")
    with pytest.raises(cmim.CmimError, match="netlist .* is missing"):
        cmim.run_bench(folder / "absent.spice", CASES / "cmim_header.spice", folder, "cmim_known", "t", [1, 2])


def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench/cmim.py"), "--cell", "cmim_known", "--weights", "1,2"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST is not set" in result.stderr


# the ac measurement against the kit model worked out above, with the
# couplings to ground and between bottom plates left out

def test_kit_units_against_the_model():
    folder = kit_folder("known")
    figures = cmim.run_bench(CASES / "cmim_known.spice", CASES / "cmim_header.spice", folder, "cmim_known", "t",
                             [1, 2])
    assert figures["cap_b0_ff"] == pytest.approx(UNIT_FF, rel=1e-4)
    assert figures["cap_b1_ff"] == pytest.approx(2 * UNIT_FF, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(0, abs=1e-3)


if __name__ == "__main__":
    sys.exit(harness(__file__))

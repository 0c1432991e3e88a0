import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build/test/tune_leakage"
EXTRACTED = ROOT / "build/extracted/tune_dac.spice"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import tune_leakage  # noqa: E402
from test_analysis import harness  # noqa: E402

HEADER = ".subckt tune_dac vdd vss iref rrep nbias code0 code1 code2 code3"


def script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "analysis/tune_leakage.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def written(name, text):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / name
    path.write_text(text)
    return path


def test_missing_netlist_fails_and_is_named():
    done = script("--netlist", "build/test/tune_leakage/none.spice")
    assert done.returncode != 0
    assert "none.spice" in done.stderr


def test_netlist_of_another_cell_fails():
    path = written("other.spice", ".subckt gm_core inp inn outp outn vcm rail vss\n.ends\n")
    done = script("--netlist", str(path), "--vdd", "3.3")
    assert done.returncode != 0
    assert "has no '.subckt tune_dac" in done.stderr


def test_netlist_without_switches_fails():
    text = f"{HEADER}\nX1 cas gref vdd vdd sg13_hv_pmos w=2u l=10u\n.ends\n"
    with pytest.raises(tune_leakage.LeakageError, match="no branch switch"):
        tune_leakage.lifted_netlist(text)


def test_driver_on_a_switch_gate_is_no_switch():
    text = f"{HEADER}\nX4 h0 g0 vdd vdd sg13_hv_pmos w=2u l=3u\n.ends\n"
    with pytest.raises(tune_leakage.LeakageError, match="no branch switch"):
        tune_leakage.lifted_netlist(text)


def test_switch_gates_move_and_nothing_else():
    text = (f"{HEADER}\nX1 b0 g0 cas vdd sg13_hv_pmos w=1.9u l=4u\nX2 b0 gref vdd vdd sg13_hv_pmos w=2u l=10u\n"
            "X3 g0 code0 vsw vss sg13_hv_nmos w=2u l=3u\nX4 h0 g0 vdd vdd sg13_hv_pmos w=2u l=3u\n"
            "X5 dump h0 b0 vdd sg13_hv_pmos w=1.9u l=4u\n.ends\n")
    lifted, moved = tune_leakage.lifted_netlist(text)
    assert moved == 1
    assert "X1 b0 lifted cas vdd" in lifted
    assert "X2 b0 gref vdd vdd" in lifted
    assert "X3 g0 code0 vsw vss" in lifted
    assert "X4 h0 g0 vdd vdd" in lifted
    assert "X5 dump h0 b0 vdd" in lifted
    assert f"{HEADER} lifted" in lifted


def test_unit_current_follows_absolute_temperature():
    assert tune_leakage.unit_current(27) == pytest.approx(0.235e-9)
    assert tune_leakage.unit_current(125) == pytest.approx(0.235e-9 * 398.15 / 300.15)


def test_code_0_at_27_c_is_the_half_unit_by_hand():
    # at 27 C leakage is far below a picoampere, so the tune current at code
    # 0 must be half of the 0.235 nA unit current, 117.5 pA
    made = subprocess.run(["make", "-s", "build/gds/tune_dac.gds", "build/netlist/tune_dac.spice"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr[-800:]
    if EXTRACTED.exists():
        EXTRACTED.unlink()
    extracted = subprocess.run(["signoff", "extract", "signoff/spoilt_gm.toml", "tune_dac"],
                               cwd=ROOT, capture_output=True, text=True)
    assert extracted.returncode == 0 and EXTRACTED.is_file(), extracted.stdout[-800:]
    figures, moved = tune_leakage.measure(EXTRACTED, "tt", 27, 3.3)
    print(f"tt, 27 C, code 0: itune {figures['as drawn']:.2f} pA against 117.5 pA from half the unit current, {moved} switch gates")
    assert moved == 4
    assert figures["as drawn"] == pytest.approx(117.5, rel=0.03)
    assert figures["switch gates lifted"] == pytest.approx(figures["as drawn"], rel=0.01)


if __name__ == "__main__":
    sys.exit(harness(__file__))

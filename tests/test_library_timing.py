import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import library_timing  # noqa: E402
from test_analysis import harness  # noqa: E402


# sizes

@pytest.mark.parametrize("units, weights", [(8, [1, 2, 4]), (32, [1, 2, 4, 8, 16]), (4, [1, 2])])
def test_binary_weights(units, weights):
    assert library_timing.binary_weights(units, 1) == weights
    assert sum(weights) + 1 == units


@pytest.mark.parametrize("units", [2, 12, 33])
def test_unit_counts_off_the_powers_of_two_fail(units):
    with pytest.raises(library_timing.TimingError, match=f"{units} units is not a power of two"):
        library_timing.binary_weights(units, 1)


def test_recipes_hold_every_unit():
    mirror = library_timing.mirror_recipe("m", 32)
    assert "weights {1 2 4 8 16} reference 1 depth 1 rows 16" in mirror
    cmim = library_timing.cmim_recipe("c", 32)
    assert "weights {1 1 2 4 8 16}" in cmim


@pytest.mark.parametrize("text", ["8,x", "8;32", "", "8,12"])
def test_garbled_sizes_fail(text):
    with pytest.raises(library_timing.TimingError):
        library_timing.parse_sizes(text)


# the DRC report

def test_violations_counted():
    assert library_timing.violations(CASES / "timing_two_items.lyrdb") == 2


@pytest.mark.parametrize("name, message", [
    ("timing_absent.lyrdb", "is missing"),
    ("timing_garbled.lyrdb", "not readable XML"),
    ("timing_no_items.lyrdb", "no items section"),
])
def test_bad_reports_fail(name, message):
    with pytest.raises(library_timing.TimingError, match=message):
        library_timing.violations(CASES / name)


def test_table_keeps_the_order_given():
    text = library_timing.table([("mirror", 8, 0.5, 9.25, 0), ("cmim", 128, 1.234, 10.0, 2)])
    lines = text.splitlines()
    assert lines[2] == "| mirror | 8 | 0.50 | 9.2 | 0 |"
    assert lines[3] == "| cmim | 128 | 1.23 | 10.0 | 2 |"


def test_missing_tool_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "analysis/library_timing.py"), "--sizes", "8",
                             "--out", str(tmp_path / "table.md")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "magic is not on the PATH" in result.stderr
    assert not (tmp_path / "table.md").exists()


def test_unset_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / "analysis/library_timing.py"), "--sizes", "8",
                             "--out", str(tmp_path / "table.md")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))

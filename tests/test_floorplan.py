import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build/test/floorplan"
sys.path.insert(0, str(ROOT / "tests"))

from test_analysis import harness  # noqa: E402

PAIR = {"activ": [[0, 0, 10, 2]], "gatpoly": [[1, -0.5, 3, 2.5], [5, -0.5, 7, 2.5]]}
CAPACITOR = {"mim": [[0, 0, 4, 5]]}


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name a Python that has the klayout module")
    return python


def build(name, cells, placed, top="spoilt_gm"):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    description = SCRATCH / f"{name}.json"
    description.write_text(json.dumps({"top": top, "cells": cells, "placed": placed}))
    gds = SCRATCH / f"{name}.gds"
    gds.unlink(missing_ok=True)
    subprocess.run([klayout_python(), str(ROOT / "tests/floorplan_layout.py"), str(description), str(gds)],
                   check=True)
    return gds


def measure(gds):
    return subprocess.run([klayout_python(), str(ROOT / "analysis/floorplan.py"), "--gds", str(gds)],
                          cwd=ROOT, capture_output=True, text=True)


def row(text, first):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == first:
            return cells
    pytest.fail(f"no row {first} in\n{text}")


def test_areas_against_a_drawn_pair_and_capacitor():
    gds = build("known", {"gm_core_n_pair": PAIR, "reg_cc": CAPACITOR},
                [["gm_core_n_pair", 10, 5], ["reg_cc", 0, 10]])
    done = measure(gds)
    assert done.returncode == 0, done.stderr

    # two gates of 2 um by 2 um; diffusion and poly span 10 um by 3 um
    assert row(done.stdout, "core input pairs") == ["core input pairs", "1", "2", "8.0", "30.0"]
    assert row(done.stdout, "compensation capacitor")[4] == "20.0"

    # box x 0 to 20, y 4.5 to 15; 50 um2 of it is device
    assert row(done.stdout, "spoilt_gm")[2:6] == ["20.00 x 10.50", "210", "50", "76.2 %"]
    assert "overhead 160 um2" in done.stdout


def test_row_of_no_group_fails_and_is_named():
    gds = build("unknown", {"gm_core_n_pair": PAIR, "mystery_row": PAIR},
                [["gm_core_n_pair", 0, 0], ["mystery_row", 0, 5]])
    done = measure(gds)
    assert done.returncode != 0
    assert "mystery_row" in done.stderr


def test_block_without_devices_fails():
    gds = build("empty", {"spare": {"metal1": [[0, 0, 1, 1]]}}, [["spare", 0, 0]])
    done = measure(gds)
    assert done.returncode != 0
    assert "no gate" in done.stderr


def test_missing_gds_fails_and_is_named():
    done = measure(SCRATCH / "none.gds")
    assert done.returncode != 0
    assert "none.gds" in done.stderr


def test_garbled_gds_fails_and_is_named():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    garbled = SCRATCH / "garbled.gds"
    garbled.write_text("not a stream file\n")
    done = measure(garbled)
    assert done.returncode != 0
    assert "garbled.gds" in done.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))

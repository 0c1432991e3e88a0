import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build/test/mirror_bench"
sys.path.insert(0, str(ROOT / "tests"))

from test_analysis import harness  # noqa: E402

NETLIST = ROOT / "build/netlist/mirror_11248.spice"
WEIGHTS = (1, 2, 4, 8)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# the same mirror at two fixed output voltages, each an operating point of
# its own, with the reference fed 1 nA
OPERATING_POINTS = """* mirror at fixed outputs
.lib cornerMOShv.lib mos_tt
.include {netlist}
xdut g out0 out1 out2 out3 0 mirror_11248
iref 0 g dc 1n
vsweep out 0 dc 0.5
vmeter0 out out0 dc 0
vmeter1 out out1 dc 0
vmeter2 out out2 dc 0
vmeter3 out out3 dc 0
.options abstol=1e-15 reltol=1e-6 gmin=1e-15 itl1=1000 itl2=1000
.control
set num_threads=1
foreach level 0.5 2.2
  alter vsweep dc=$level
  op
  echo "point $level $&i(vmeter0) $&i(vmeter1) $&i(vmeter2) $&i(vmeter3)"
end
quit 0
.endc
.end
"""


def run(name, text):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; make library-netlists builds it")
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice on {folder.relative_to(ROOT)}/deck.spice failed; see ngspice.log there")
    return log


@pytest.fixture(scope="module")
def bench():
    lines = (ROOT / "bench/mirror.spice").read_text().splitlines()
    deck = [lines[0], ".lib cornerMOShv.lib mos_tt", f".include {NETLIST}"] + lines[1:]
    figures = {}
    for line in run("bench", "\n".join(deck) + "\n").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def points():
    found = {}
    for line in run("points", OPERATING_POINTS.format(netlist=NETLIST)).splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            found[float(words[1])] = [float(word) for word in words[2:]]
    if sorted(found) != [0.5, 2.2]:
        pytest.fail(f"the operating points gave {sorted(found)}, not 0.5 V and 2.2 V")
    return found


def test_bench_prints_every_figure(bench):
    for name in ("ratio_err_pct", "out0_err_pct", "out1_err_pct", "out2_err_pct", "out3_err_pct",
                 "i3_low_na", "i3_high_na"):
        assert name in bench


def test_largest_output_at_the_sweep_ends(bench, points):
    assert bench["i3_low_na"] == pytest.approx(points[0.5][3] * 1e9, rel=1e-4)
    assert bench["i3_high_na"] == pytest.approx(points[2.2][3] * 1e9, rel=1e-4)


# the current of a unit stack in saturation rises with its drain voltage,
# so each output's worst error is at one end of the sweep
@pytest.mark.parametrize("output", range(4))
def test_output_error_against_operating_points(bench, points, output):
    ends = [abs(points[level][output] / (WEIGHTS[output] * 1e-9) - 1) * 100 for level in (0.5, 2.2)]
    assert bench[f"out{output}_err_pct"] == pytest.approx(max(ends), abs=5e-3)


def test_ratio_error_is_the_worst_output(bench):
    outputs = [bench[f"out{k}_err_pct"] for k in range(4)]
    assert bench["ratio_err_pct"] == pytest.approx(max(outputs), rel=1e-9)
    assert 0 < bench["ratio_err_pct"] < 5


if __name__ == "__main__":
    sys.exit(harness(__file__))

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build/test/phases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import phases_check as phases  # noqa: E402
from test_analysis import harness  # noqa: E402

GAP = 2e-6


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# waveforms drawn here: phases of 10 ns edges from corner times, on 1 V

def ramp(t, times, edge=10e-9):
    """1 V between each rise and fall of times (pairs), with linear edges centred on them."""
    v = np.zeros_like(t)
    for rise, fall in times:
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge, (fall - t) / edge) + 0.5, 0, 1))
    return v


def grid(stop):
    # fine points around every microsecond mark, so that each edge is drawn
    coarse = np.arange(0, stop, 1e-6)
    fine = np.concatenate([mark + np.arange(-30e-9, 30e-9, 1e-9) for mark in coarse])
    return np.unique(np.concatenate([coarse, fine]))


def drawn(first_gap=GAP, second_gap=GAP, track=900e-6, period=1e-3, periods=3):
    t = grid(periods * period)
    phi1_times, phi2_times = [], []
    for k in range(periods):
        start = k * period + second_gap
        phi1_times.append((start, start + track))
        phi2_times.append((start + track + first_gap, (k + 1) * period))
    return t, ramp(t, phi1_times), ramp(t, phi2_times), np.ones_like(t)


def test_drawn_phases_pass():
    figures = phases.measure(*drawn())
    assert figures["gap_phi1_phi2_us"] == pytest.approx(2.0, abs=1e-4)
    assert figures["gap_phi2_phi1_us"] == pytest.approx(2.0, abs=1e-4)
    assert phases.check(figures, GAP, 900e-6) == []


@pytest.mark.parametrize("first, second, key", [
    (GAP - 10e-9, GAP, "gap_phi1_phi2_us"),
    (GAP, GAP - 10e-9, "gap_phi2_phi1_us"),
])
def test_gap_just_under_fails(first, second, key):
    figures = phases.measure(*drawn(first, second))
    failures = phases.check(figures, GAP, 900e-6)
    assert len(failures) == 1 and failures[0].startswith(key)


# the least of unequal gaps is taken, whichever comes first
@pytest.mark.parametrize("gaps", [(3e-6, 5e-6, 4e-6), (5e-6, 3e-6, 4e-6)])
def test_least_of_unequal_gaps(gaps):
    t = grid(3e-3)
    first, second, third = gaps
    phi1 = ramp(t, [(10e-6, 500e-6), (1.01e-3, 1.5e-3)])
    phi2 = ramp(t, [(500e-6 + first, 1.01e-3 - second), (1.5e-3 + third, 2.9e-3)])
    figures = phases.measure(t, phi1, phi2, np.ones_like(t))
    assert figures["gap_phi1_phi2_us"] == pytest.approx(min(first, third) * 1e6, abs=1e-4)
    assert figures["gap_phi2_phi1_us"] == pytest.approx(second * 1e6, abs=1e-4)


def test_overlap_fails():
    figures = phases.measure(*drawn(first_gap=-GAP))
    failures = phases.check(figures, GAP, 900e-6)
    assert any("overlap" in failure for failure in failures)
    assert figures["overlap_points"] > 0


def test_wrong_track_time_fails():
    figures = phases.measure(*drawn(track=899.99e-6))
    assert any(failure.startswith("track_") for failure in phases.check(figures, GAP, 900e-6))


def test_level_off_the_supply_fails():
    t, phi1, phi2, vdd = drawn()
    figures = phases.measure(t, phi1 * 0.99, phi2, vdd)
    assert any(failure.startswith("high_error_mv") for failure in phases.check(figures, GAP, 900e-6))


@pytest.mark.parametrize("change, message", [
    (lambda t, a, b, v: (t, a[:-1], b, v), "different lengths"),
    (lambda t, a, b, v: (t, np.where(t > 1e-3, np.nan, a), b, v), "not finite"),
    (lambda t, a, b, v: (t[::-1], a, b, v), "does not rise"),
    (lambda t, a, b, v: (t, a, np.zeros_like(b), v), "no fall of phi1 is followed by a rise of phi2"),
])
def test_garbled_waveforms_fail(change, message):
    with pytest.raises(phases.PhaseError, match=message):
        phases.measure(*change(*drawn()))


def test_garbled_data_file_fails():
    folder = scratch("garbled")
    (folder / "phases.dat").write_text("0 1 0 0 0 3.3\nnot numbers\n")
    with pytest.raises(phases.PhaseError, match="not numbers"):
        phases.read_data(folder / "phases.dat")
    with pytest.raises(phases.PhaseError, match="wrote no"):
        phases.read_data(folder / "missing.dat")


@pytest.mark.parametrize("text, value", [("900u", 900e-6), ("1k", 1e3), ("100", 100.0), ("2U", 2e-6)])
def test_numbers_are_read(text, value):
    assert phases.number("track", text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1x", "-2u", "0", "nan"])
def test_bad_numbers_fail_naming_the_argument(text):
    with pytest.raises(phases.PhaseError, match="argument rate"):
        phases.number("rate", text)


# the model itself in ngspice

def run(name, *arguments):
    folder = scratch(name)
    done = subprocess.run([sys.executable, "bench/phases_check.py", "--out", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {key: float(value) for key, value in figures.items()}


@pytest.mark.parametrize("rate, track", [("1k", "900u"), ("100", "9.9m")])
@pytest.mark.parametrize("supply", ["2.7", "3.6"])
def test_model_keeps_its_gaps_and_levels(rate, track, supply):
    done, figures = run(f"model_{rate}_{supply}", "--rate", rate, "--track", track, "--gap", "2u",
                        "--supply", supply)
    assert done.returncode == 0, done.stderr
    # kept for the test's log (printed after the cases by the script's main)
    with (SCRATCH / "gaps.txt").open("a") as gaps:
        gaps.write(f"phase model at {rate} S/s, vdd {supply} V: gap phi1 to phi2 "
                   f"{figures['gap_phi1_phi2_us']:.4f} us, phi2 to phi1 {figures['gap_phi2_phi1_us']:.4f} us\n")
    assert figures["gap_phi1_phi2_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gap_phi2_phi1_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["high_error_mv"] < 1 and figures["low_error_mv"] < 1


def test_levels_follow_a_supply_step():
    done, figures = run("step", "--rate", "1k", "--track", "900u", "--gap", "2u",
                        "--supply", "PWL(0 2.7 1.5m 2.7 1.51m 3.6)")
    assert done.returncode == 0, done.stderr
    assert figures["high_error_mv"] < 1


def test_model_gap_just_under_fails():
    done, figures = run("short_gap", "--rate", "1k", "--track", "900u", "--gap", "2u", "--model-gap", "1.99u")
    assert done.returncode == 1
    assert "under the stated gap" in done.stderr
    assert figures["gap_phi1_phi2_us"] == pytest.approx(1.99, abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["--rate", "abc", "--track", "900u", "--gap", "2u"], "argument rate: 'abc' is not a number"),
    (["--rate", "1k", "--track", "999u", "--gap", "2u"], "the phase model: ngspice failed"),
    (["--rate", "1k", "--track", "900u", "--gap", "2u", "--supply", "PWL(0 abc)"], "the phase model: ngspice failed"),
])
def test_bad_parameters_fail(arguments, message):
    done, _ = run("bad", *arguments)
    assert done.returncode == 1 and message in done.stderr


def test_missing_parameter_fails():
    done, _ = run("missing", "--rate", "1k", "--gap", "2u")
    assert done.returncode == 2 and "--track" in done.stderr


if __name__ == "__main__":
    SCRATCH.mkdir(parents=True, exist_ok=True)
    (SCRATCH / "gaps.txt").write_text("")
    status = harness(__file__)
    print((SCRATCH / "gaps.txt").read_text(), end="")
    sys.exit(status)

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/model_track"
sys.path.insert(0, str(ROOT / "check"))
sys.path.insert(0, str(ROOT / "tests"))

import model_fit as fit  # noqa: E402
import model_track as track  # noqa: E402
from test_analysis import harness  # noqa: E402

KT_27 = 1.380649e-23 / 1.602176634e-19 * 300.15


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def make(*targets):
    done = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make {' '.join(targets)} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return done


# a run file as ngspice writes it, with iout from a given function of vd
def write_run(path, iout, rows=None):
    time = np.arange(0, track.SETTLE + track.RAMP_TIME + track.STEP / 2, track.STEP)
    vd = np.where(time < track.SETTLE, track.VD_START,
                  track.VD_START + (time - track.SETTLE) / track.RAMP_TIME * (track.VD_STOP - track.VD_START))
    current = iout(vd)
    lines = [" ".join(track.COLUMNS)]
    for k in range(len(time)):
        lines.append(f"{time[k]:.12e} {vd[k]:.12e} {current[k]:.12e} {-current[k]:.12e} -7.6e-09 0.448 1.0145")
    if rows is not None:
        lines = rows(lines)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def write_pair(folder, code, temp, transistor, model):
    write_run(folder / track.run_name("transistor", code, temp) / "track.txt", transistor)
    write_run(folder / track.run_name("model", code, temp) / "track.txt", model)


def linear(gm):
    return lambda vd: gm * vd


# window and error

def test_window_matches_hand_calculation():
    # for i = a vd + b vd^3 the secant over vd +- h is a + b (3 vd^2 + h^2)
    a, b, h = 50e-9, -1e-7, track.WINDOW / 2
    vd = np.linspace(track.VD_START, track.VD_STOP, track.GRID_POINTS)
    centre, gm = track.window_gm(vd, a * vd + b * vd ** 3)
    k = int(np.argmin(np.abs(centre - 0.09)))
    assert centre[k] == pytest.approx(0.09, abs=1e-9)
    assert gm[k] == pytest.approx(a + b * (3 * 0.09 ** 2 + h ** 2), rel=1e-9)
    assert h == pytest.approx(4.5e-3)


def test_error_is_share_of_gm_at_balance():
    centre = np.array([-0.01, 0.0, 0.01])
    error = track.errors(centre, np.array([40e-9, 50e-9, 60e-9]), np.array([41e-9, 50e-9, 58e-9]))
    assert list(error) == pytest.approx([2.0, 0.0, -4.0])


def test_no_gm_at_balance_fails():
    with pytest.raises(track.TrackError, match="not positive"):
        track.errors(np.array([-0.01, 0.0, 0.01]), np.array([1e-9, 0.0, 1e-9]), np.array([1e-9, 1e-9, 1e-9]))


@pytest.mark.parametrize("error, passes", [(2.01, False), (1.99, True), (-2.01, False), (-1.99, True)])
def test_tolerance_edge(error, passes):
    assert track.within_tolerance(error) is passes


RECORDS = [{"code": 0, "temp": 27, "error_pct": 0.9}, {"code": 8, "temp": -40, "error_pct": -1.4},
           {"code": 15, "temp": 125, "error_pct": 1.1}]


@pytest.mark.parametrize("records", [RECORDS, RECORDS[::-1]], ids=["forward", "reverse"])
def test_largest_error_is_picked_in_either_order(records):
    assert track.largest_error(records)["error_pct"] == -1.4


def test_run_just_past_tolerance_fails(capsys):
    folder = scratch("past_tolerance")
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            write_pair(folder, code, temp, linear(50e-9), linear(50e-9))
    # 2.05 % high at code 8, -40 C, and within it everywhere else
    write_pair(folder, 8, -40, linear(50e-9), linear(50e-9 * 1.0205))
    write_pair(folder, 15, 27, linear(50e-9), linear(50e-9 * 0.99))
    assert track.main(["--out", str(folder), "--compare-only"]) == 1
    printed = capsys.readouterr().out
    assert "largest Gm error 2.05 % of Gm(0) at code 8, -40 C" in printed and printed.rstrip().endswith("FAIL")
    assert "code 15,   27 C" in printed and "largest error -1.00 %" in printed


def test_run_just_within_tolerance_passes(capsys):
    folder = scratch("within_tolerance")
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            write_pair(folder, code, temp, linear(50e-9), linear(50e-9 * 1.0195))
    assert track.main(["--out", str(folder), "--compare-only"]) == 0
    assert capsys.readouterr().out.rstrip().endswith("tolerance 2 %: pass")
    summary = (folder / "summary.csv").read_text().splitlines()
    assert summary[0].startswith("code,temp_c,gm0_transistor_ns") and len(summary) == 10


# missing and garbled results

def test_missing_result_fails(capsys):
    folder = scratch("missing")
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            write_pair(folder, code, temp, linear(50e-9), linear(50e-9))
    (folder / track.run_name("model", 15, 125) / "track.txt").unlink()
    assert track.main(["--out", str(folder), "--compare-only"]) == 1
    assert "model_code15_t125/track.txt: simulation result is missing" in capsys.readouterr().err
    assert not (folder / "summary.csv").exists()


@pytest.mark.parametrize("rows, message", [
    (lambda lines: lines[:1] + [lines[1].replace("e-09", "e-0x")] + lines[2:], "line 2: can't parse"),
    (lambda lines: lines[:700] + [lines[700].rsplit(" ", 1)[0]] + lines[701:], "line 701: can't parse"),
    (lambda lines: lines[:700] + [lines[700].replace("e", "n", 1)] + lines[701:], "line 701: can't parse"),
    (lambda lines: lines[:-10], "991 points on the ramp, not 1001"),
    (lambda lines: [lines[0].replace("v(vd)", "v(vin)")] + lines[1:], "columns time v(vin)"),
    (lambda lines: [], "simulation result is empty"),
    (lambda lines: lines[:500] + [" ".join(["nan"] * 7)] + lines[501:], "line 501: can't parse"),
], ids=["letter", "short line", "not a number", "cut short", "wrong column", "empty", "nan"])
def test_garbled_result_fails(rows, message):
    path = scratch("garbled") / "track.txt"
    write_run(path, linear(50e-9), rows)
    with pytest.raises(track.TrackError, match=re.escape(message)):
        track.read_track(path)


def test_ramp_that_stops_short_fails():
    path = scratch("short_ramp") / "track.txt"
    write_run(path, linear(50e-9), lambda lines: [lines[0]] + [
        " ".join([line.split()[0], f"{float(line.split()[1]) * 0.5:.12e}"] + line.split()[2:]) for line in lines[1:]])
    with pytest.raises(track.TrackError, match="vd does not follow the ramp"):
        track.read_track(path)


@pytest.mark.parametrize("arguments, message", [
    (["--jobs", "0"], "--jobs 0: must be at least 1"),
    (["--netlist", "build/test/model_track/gone.spice"], "gone.spice: extracted netlist is missing"),
    (["--osdi", "build/test/model_track/gone.osdi"], "gone.osdi: OSDI file is missing"),
], ids=["no jobs", "no netlist", "no osdi"])
def test_bad_arguments_fail(arguments, message):
    done = subprocess.run([sys.executable, "check/model_track.py", "--out", str(scratch("arguments")), *arguments],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr


def test_wrong_kit_fails():
    with pytest.raises(track.TrackError, match="PDK_ROOT '/nokit' holds no ihp-sg13g2"):
        track.spiceinit("/nokit")


# the model in ngspice

def model_run(name, card, code, temp):
    make("build/spoilt_gm.osdi")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = scratch(name)
    init = track.spiceinit(pdk_root, ROOT / "build/spoilt_gm.osdi")
    track.simulate(folder / "run", "model", code, temp, card, init)
    return track.read_track(folder / "run/track.txt")


# with the defaults of the .va, Gm(0) = 2 Iu (0.5 + code) / 4 (1/(n_n kT/q) + 1/(n_p kT/q)),
# and the supply current is 2 Itune for the core, Itune (1 + 0.70) and Iu for the reference
def test_model_defaults_match_hand_calculation():
    run = model_run("defaults", CASES / "model_defaults.spice", 8, 27)
    centre, gm = track.window_gm(run["vd"], run["iout"])
    itune = 0.235e-9 * 8.5
    gm0 = 2 * itune / 4 * (1 / (1.390 * KT_27) + 1 / (1.589 * KT_27))
    assert gm0 == pytest.approx(52.1e-9, rel=1e-3)
    assert gm[track.balance_index(centre)] == pytest.approx(gm0, rel=1e-3)
    middle = track.GRID_POINTS // 2
    # the reference's unit, the core's two Itune, the whole tune array of
    # 15.5 units and the amplifier's 0.70 Itune
    assert run["idd"][middle] == pytest.approx(2.7 * itune + 16.5 * 0.235e-9, rel=1e-3)
    assert run["iout"][-1] > 0 > run["iout"][0]
    assert run["vcm"][middle] == pytest.approx(0.448, abs=1e-4)
    assert run["rail"][middle] == pytest.approx(1.0145, abs=1e-4)


# the law that model_fit fits must be the law that the compiled model computes
def test_model_card_matches_fit_law():
    run = model_run("card", ROOT / "veriloga/spoilt_gm.spice", 15, -40)
    params = {}
    for line in (ROOT / "veriloga/spoilt_gm.spice").read_text().splitlines():
        if line.startswith("+ "):
            name, value = line[2:].split("=")
            params[name] = float(value)
    assert set(params) == set(fit.ORDER)
    centre, gm = track.window_gm(run["vd"], run["iout"])
    _, law = track.window_gm(run["vd"], fit.law_iout(run["vd"], 15, -40, params, fit.unit_current_at_27()))
    assert np.max(np.abs(gm / law - 1)) < 2e-4


# the fit

def test_fit_recovers_known_card(tmp_path):
    slopes = fit.analysis.read_slopes()
    unit27 = fit.unit_current_at_27()
    known = dict(fit.slope_terms(slopes), r0=4.9, r1=-0.02, s0=1.01, s1=0.02, st=3e-4, g0=0.03, g1=-3e-4,
                 g2=-2e-6, k0=0.008, k1=-6e-5, k2=2e-7, ileak_hot=20e-12)
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            write_run(tmp_path / track.run_name("transistor", code, temp) / "track.txt",
                      lambda vd, code=code, temp=temp: fit.law_iout(vd, code, temp, known, unit27))
    params, residual = fit.fit(fit.read_runs(tmp_path), slopes, unit27)
    assert residual < 0.01
    for name in ("r0", "s0", "g0", "k0"):
        assert params[name] == pytest.approx(known[name], rel=0.02, abs=1e-4)


@pytest.mark.parametrize("amp_share, bias_units", [(0.65, 4.5), (1.2, 0.5)])
def test_operating_terms_split_amplifier_and_bias(amp_share, bias_units):
    unit27 = fit.unit_current_at_27()
    params = {"ileak_hot": 20e-12}
    runs = {}
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            unit = unit27 * (temp + fit.CELSIUS) / (fit.TNOM + fit.CELSIUS)
            itune = fit.tune_current(code, temp, params, unit27)
            idd = unit + 2 * itune + 15.5 * unit + amp_share * itune + bias_units * unit
            runs[(code, temp)] = {"idd": np.full(track.GRID_POINTS, idd), "vcm": np.full(track.GRID_POINTS, 0.44),
                                  "rail": np.full(track.GRID_POINTS, 1.0)}
    terms = fit.operating_terms(runs, params, unit27)
    assert terms["amp_share"] == pytest.approx(amp_share, rel=1e-6)
    assert terms["bias_units"] == pytest.approx(bias_units, rel=1e-6)


def test_fit_without_runs_fails(tmp_path, capsys):
    assert fit.main(["--runs", str(tmp_path), "--card", str(tmp_path / "card.spice")]) == 1
    assert "transistor_code0_t-40/track.txt: simulation result is missing" in capsys.readouterr().err
    assert not (tmp_path / "card.spice").exists()


def test_ptat_without_unit_current_fails(tmp_path):
    path = tmp_path / "ptat.spice"
    path.write_text("* ptat reference\nbptat iref 0 i=1n\n")
    with pytest.raises(fit.FitError, match="no '.param iref27=...n' line"):
        fit.unit_current_at_27(path)


# the gate: the committed model against the extracted block

# make leaves runs that are up to date alone, so the verdict is printed again from them
def test_model_tracks_extracted_block():
    make("model-track")
    done = subprocess.run([sys.executable, "check/model_track.py", "--compare-only"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout[-1500:] + done.stderr[-1500:]
    assert done.stdout.rstrip().endswith("tolerance 2 %: pass")


if __name__ == "__main__":
    sys.exit(harness(__file__))

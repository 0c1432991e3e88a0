import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))
sys.path.insert(0, str(ROOT / "analysis"))

import model_track as track  # noqa: E402
import spoilt_source as analysis  # noqa: E402

PTAT = ROOT / "bench/ptat.spice"
CARD = ROOT / "veriloga/spoilt_gm.spice"
COMMAND = "python3 check/model_fit.py"

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
CELSIUS = 273.15
TNOM = 27.0
I_SCALE = 1e-9
T_HOT = 125.0
T_LEAK = 10.0
# units of the tune array, all running at every code: 15 binary and the half
ARRAY_UNITS = 15.5

# fitted, with their starting points and scales
FITTED = {
    "r0": (5.0, 0.5), "r1": (0.0, 0.01), "s0": (1.0, 0.1), "s1": (0.0, 0.01), "st": (0.0, 1e-4),
    "g0": (0.0, 0.01), "g1": (0.0, 1e-4), "g2": (0.0, 1e-6), "k0": (0.0, 1e-3), "k1": (0.0, 1e-5),
    "k2": (0.0, 1e-7), "ileak_hot": (10e-12, 10e-12),
}
DEVICE_KEYS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


class FitError(Exception):
    pass


def unit_current_at_27(path=PTAT):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{track.shown(path)}: the PTAT include is missing")
    match = re.search(r"^\.param\s+iref27\s*=\s*([0-9.eE+-]+)n\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise FitError(f"{track.shown(path)}: no '.param iref27=...n' line")
    return float(match.group(1)) * 1e-9


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + CELSIUS)


# n against kT/q at tt from the device slopes, as n27 (1 + a dt + b dt^2)
def slope_terms(slopes):
    terms = {}
    steps = np.array([temp - TNOM for temp in track.TEMPERATURES])
    for half, device in DEVICE_KEYS.items():
        n = np.array([slopes[(device, "tt", temp)].n_ut / thermal_voltage(temp)
                      for temp in track.TEMPERATURES])
        second, first, n27 = np.polyfit(steps, n, 2)
        terms[f"n_{half}"] = n27
        terms[f"tcn1_{half}"] = first / n27
        terms[f"tcn2_{half}"] = second / n27
    return terms


def tune_current(code, temp, params, unit27):
    unit = unit27 * (temp + CELSIUS) / (TNOM + CELSIUS)
    return unit * (0.5 + code) + params["ileak_hot"] * np.exp((temp - T_HOT) / T_LEAK)


# the same law as veriloga/spoilt_gm.va, with the supply on
def law_iout(vd, code, temp, params, unit27):
    dt = temp - TNOM
    icore = 2 * tune_current(code, temp, params, unit27)
    q = icore / I_SCALE
    r = params["r0"] * (1 + params["r1"] * q)
    s = params["s0"] * (1 + params["s1"] * q) * (1 + params["st"] * dt)
    gain = (1 + params["g0"] + params["g1"] * dt + params["g2"] * dt * dt) \
        * (1 - (params["k0"] + params["k1"] * dt + params["k2"] * dt * dt) * q)
    iout = 0.0
    for half in DEVICE_KEYS:
        n = params[f"n_{half}"] * (1 + params[f"tcn1_{half}"] * dt + params[f"tcn2_{half}"] * dt * dt)
        x = np.asarray(vd) / (2 * n * thermal_voltage(temp) * s)
        iout = iout + gain * s * icore * (r + 2) / 2 * np.sinh(x) / (r + 2 * np.cosh(x))
    return iout


def read_runs(out):
    runs = {}
    for code in track.CODES:
        for temp in track.TEMPERATURES:
            runs[(code, temp)] = track.read_track(out / track.run_name("transistor", code, temp) / "track.txt")
    return runs


def fit(runs, slopes, unit27):
    fixed = slope_terms(slopes)
    targets = {}
    for key, run in runs.items():
        centre, gm = track.window_gm(run["vd"], run["iout"])
        targets[key] = (run["vd"], gm, gm[track.balance_index(centre)])

    def residuals(values):
        params = dict(fixed, **dict(zip(FITTED, values)))
        parts = []
        for (code, temp), (vd, gm, gm0) in targets.items():
            _, model = track.window_gm(vd, law_iout(vd, code, temp, params, unit27))
            parts.append((model - gm) / gm0)
        return np.concatenate(parts)

    start = [value for value, _ in FITTED.values()]
    scale = [size for _, size in FITTED.values()]
    result = least_squares(residuals, start, x_scale=scale, xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    params = dict(fixed, **dict(zip(FITTED, result.x)))
    return params, 100 * float(np.max(np.abs(residuals(result.x))))


# supply share of the amplifier and the two voltage outputs, from the runs at vd = 0
def operating_terms(runs, params, unit27):
    middle = track.GRID_POINTS // 2
    shares = []
    for (code, temp), run in runs.items():
        unit = unit27 * (temp + CELSIUS) / (TNOM + CELSIUS)
        itune = tune_current(code, temp, params, unit27)
        # beside the reference's unit, the core's two Itune and the whole
        # tune array, which runs at every code, the rest is the amplifier's
        # share of Itune and the bias branches' units
        shares.append((itune, unit, run["idd"][middle] - unit - 2 * itune - ARRAY_UNITS * unit))
    columns = np.array([[itune, unit] for itune, unit, _ in shares])
    rest = np.array([value for _, _, value in shares])
    (amp_share, bias_units), *_ = np.linalg.lstsq(columns, rest, rcond=None)
    mid = [(temp - TNOM, runs[(8, temp)]) for temp in track.TEMPERATURES]
    steps = np.array([step for step, _ in mid])
    terms = {"amp_share": float(amp_share), "bias_units": float(bias_units)}
    for name in ("vcm", "rail"):
        slope, level = np.polyfit(steps, [run[name][middle] for _, run in mid], 1)
        terms[f"{name}_nom"] = level
        terms[f"tc_{name}"] = slope
    return terms


ORDER = ("n_n", "tcn1_n", "tcn2_n", "n_p", "tcn1_p", "tcn2_p", "r0", "r1", "s0", "s1", "st",
         "g0", "g1", "g2", "k0", "k1", "k2", "ileak_hot", "amp_share", "bias_units", "vcm_nom", "tc_vcm", "rail_nom", "tc_rail")


def card(params, residual_pct):
    lines = [
        "* spoilt_gm behavioural model, loaded from spoilt_gm.osdi",
        f"* generated by {COMMAND} (make model-fit) from the transistor runs of check/model_track.py",
        f"* at tt; largest Gm residual of the fit {residual_pct:.2f} % of Gm(0). Rerun it rather than edit this file",
        "",
        ".model spoilt_gm_model spoilt_gm",
    ]
    lines += [f"+ {name}={params[name]:.6g}" for name in ORDER]
    lines += [
        "",
        ".subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss",
        "Nmodel inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss spoilt_gm_model",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fits the model card of spoilt_gm to its transistor runs")
    parser.add_argument("--runs", type=Path, default=track.OUT)
    parser.add_argument("--slopes", type=Path, default=analysis.SLOPES_FIXTURE)
    parser.add_argument("--card", type=Path, default=CARD)
    args = parser.parse_args(argv)
    try:
        unit27 = unit_current_at_27()
        slopes = analysis.read_slopes(args.slopes)
        runs = read_runs(args.runs)
        params, residual = fit(runs, slopes, unit27)
        params.update(operating_terms(runs, params, unit27))
    except (FitError, track.TrackError, analysis.FixtureError) as error:
        print(f"model_fit: error: {error}", file=sys.stderr)
        return 1
    args.card.write_text(card(params, residual))
    print(" ".join(f"{name}={params[name]:.6g}" for name in ORDER))
    print(f"largest Gm residual {residual:.2f} % of Gm(0); wrote {track.shown(args.card)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

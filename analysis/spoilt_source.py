import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp

ROOT = Path(__file__).resolve().parents[1]
SLOPES_FIXTURE = ROOT / "tests/fixtures/device_slopes.csv"
LEAKAGE_FIXTURE = ROOT / "tests/fixtures/drain_leakage.csv"
RAIL_FIXTURE = ROOT / "tests/fixtures/replica_rail.csv"
UNIT_FIXTURE = ROOT / "tests/fixtures/unit_inversion.csv"
CORE_FIXTURE = ROOT / "tests/fixtures/core_flatness.csv"
SCHEMATIC = ROOT / "xschem/gm_core.sch"
DOC_NAME = "spoilt_source.md"
PLOT_NAME = "spoilt_source_gm.png"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
RATIOS = tuple(range(2, 9))

CORE_CURRENT = 4e-9
WINDOW = 0.100
FLATNESS_LIMIT = 8.0
VD_GRID = np.linspace(-0.150, 0.150, 3001)
THERMAL_VOLTAGE_PER_KELVIN = 1.380649e-23 / 1.602176634e-19

LINE_CORNER = "ff"
LINE_TEMPERATURE = 125
UNIT_TUNE_CURRENT = 0.235e-9
MID_CODE = 8
LINE_VDD = (2.7, 3.6)
NOMINAL_VDD = 3.3
DRAIN_COUNTS = (9, 1)
LINE_LIMIT = 3.0
LINE_TABLE_VDD = (2.7, 3.0, 3.3, 3.6)

COMMAND = "python3 analysis/spoilt_source.py"

CODES = (0, MID_CODE, 15)
SECANT = 0.009
PAIR_UNITS = 2
SPECIFIC_SPAN = (0.1e-9, 30e-9)
DRAWN_RATIO = 5


class FixtureError(Exception):
    pass


class DerivationError(Exception):
    pass


@dataclass(frozen=True)
class Slope:
    gate: float
    n_ut: float
    ut: float

    @property
    def n(self):
        return self.n_ut / self.ut


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def drawn_ratio(path=SCHEMATIC):
    if not Path(path).is_file():
        raise FixtureError(f"{shown(path)}: schematic is missing")
    units = {}
    for name in ("MN1", "MN3", "MP1", "MP3"):
        match = re.search(r"\{name=" + name + r"\s[^}]*?\bm=(\d+)", Path(path).read_text())
        if not match:
            raise FixtureError(f"{shown(path)}: no m= for {name}")
        units[name] = int(match.group(1))
    ratios = {units["MN3"] / units["MN1"], units["MP3"] / units["MP1"]}
    if len(ratios) != 1:
        raise FixtureError(f"{shown(path)}: the N and P tails have different ratios {sorted(ratios)}")
    return ratios.pop()


# derivation

def derive():
    i0, size, r, n, ut = sp.symbols("I_0 S r n U_T", positive=True)
    vcm, vs, vd, it0, x, c = sp.symbols("V_CM V_S v_d I_T0 x c", positive=True)

    def law(scale, gate, source, drain=sp.oo):
        return i0 * scale * sp.exp(gate / (n * ut)) * (sp.exp(-source / ut) - sp.exp(-drain / ut))

    # pair saturated, tail in triode with its source on vss
    pair_plus = law(size, vcm + vd / 2, vs)
    pair_minus = law(size, vcm - vd / 2, vs)
    tail = law(r * size, vcm, 0, vs)

    solutions = sp.solve(sp.Eq(pair_plus + pair_minus, tail), vs)
    if len(solutions) != 1:
        raise DerivationError(f"expected one common-source voltage, sympy gave {solutions}")
    source = solutions[0]

    output = sp.simplify(((pair_plus - pair_minus) / 2).subs(vs, source))
    tail_balance = sp.simplify(tail.subs(vs, source).subs(vd, 0))
    gm = sp.diff(output, vd)
    gm0 = sp.simplify(gm.subs(vd, 0))
    gnorm = sp.simplify(gm / gm0)

    x_of_vd = vd / (2 * n * ut)
    output_closed = it0 * (r + 2) / 2 * sp.sinh(x) / (r + 2 * sp.cosh(x))
    gnorm_closed = (r + 2) * (r * sp.cosh(x) + 2) / (r + 2 * sp.cosh(x)) ** 2
    gnorm_of_c = (r + 2) * (r * c + 2) / (r + 2 * c) ** 2
    peaks = sp.solve(sp.diff(gnorm_of_c, c), c)
    returns = [root for root in sp.solve(sp.Eq(gnorm_of_c, 1), c) if sp.simplify(root - 1) != 0]

    return {
        "common_source_difference": sp.simplify(
            (sp.exp(-source / ut) - r / (r + 2 * sp.cosh(x_of_vd))).rewrite(sp.exp)),
        "output_difference": sp.simplify(
            (output - output_closed.subs({it0: tail_balance, x: x_of_vd})).rewrite(sp.exp)),
        "gm0_over_tail": sp.simplify(gm0 / tail_balance),
        "gnorm_difference": sp.simplify((gnorm - gnorm_closed.subs(x, x_of_vd)).rewrite(sp.exp)),
        "tail_balance": tail_balance,
        "balance_source": sp.simplify(source.subs(vd, 0)),
        "peak_cosh": peaks,
        "peak_ratio": [sp.factor(sp.simplify(gnorm_of_c.subs(c, peak))) for peak in peaks],
        "return_cosh": returns,
        "x2_coefficient": sp.factor(sp.series(gnorm_closed, x, 0, 4).removeO().coeff(x, 2)),
        "symbols": {"r": r, "n": n, "U_T": ut, "A": i0 * size * sp.exp(vcm / (n * ut))},
    }


def check_derivation(result):
    r, n, ut, a = (result["symbols"][name] for name in ("r", "n", "U_T", "A"))
    expected = {
        "common_source_difference": 0,
        "output_difference": 0,
        "gm0_over_tail": 1 / (4 * n * ut),
        "gnorm_difference": 0,
        "tail_balance": 2 * a * r / (r + 2),
        "balance_source": ut * sp.log((r + 2) / r),
        "peak_cosh": [(r**2 - 8) / (2 * r)],
        "peak_ratio": [r**2 / (8 * (r - 2))],
        "return_cosh": [(r**2 - 2 * r - 4) / 4],
        "x2_coefficient": (r - 4) / (2 * (r + 2)),
    }
    for key, value in expected.items():
        got = result[key]
        pairs = zip(got, value) if isinstance(value, list) else [(got, value)]
        if isinstance(value, list) and len(got) != len(value):
            raise DerivationError(f"{key}: sympy gave {got}, expected {value}")
        for left, right in pairs:
            if sp.simplify(sp.expand_log(left - right, force=True)) != 0:
                raise DerivationError(f"{key}: sympy gave {left}, expected {right}")


# model

def gnorm(r, x):
    c = np.cosh(x)
    return (r + 2) * (r * c + 2) / (r + 2 * c) ** 2


def gm_half(vd, r, n_ut, current=CORE_CURRENT):
    return current / (4 * n_ut) * gnorm(r, np.asarray(vd) / (2 * n_ut))


def gm_core(vd, r, nmos, pmos, current=CORE_CURRENT):
    return gm_half(vd, r, nmos.n_ut, current) + gm_half(vd, r, pmos.n_ut, current)


def peak_ratio(r):
    return r * r / (8 * (r - 2)) if r >= 4 else 1.0


def peak_x(r):
    return math.acosh((r * r - 8) / (2 * r)) if r >= 4 else 0.0


def flatness(vd, gm):
    vd = np.asarray(vd, dtype=float)
    gm = np.asarray(gm, dtype=float)
    zero = np.flatnonzero(np.abs(vd) <= 1e-12)
    if len(zero) != 1:
        raise ValueError("the vd grid must hold vd = 0 exactly once")
    inside = np.abs(vd) <= WINDOW + 1e-12
    return 100 * float(np.max(np.abs(gm[inside] / gm[zero[0]] - 1)))


def within_limit(flatness_pct):
    return flatness_pct <= FLATNESS_LIMIT


def corner_flatness(slopes, ratios=RATIOS):
    records = []
    for r in ratios:
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                nmos = slopes[("sg13_hv_nmos", corner, temperature)]
                pmos = slopes[("sg13_hv_pmos", corner, temperature)]
                records.append((r, corner, temperature, flatness(VD_GRID, gm_core(VD_GRID, r, nmos, pmos))))
    return records


# equal worst figures go to the first corner and temperature of the plan's order,
# so the answer never depends on the order of the records
def worst_by_ratio(records):
    rank = {(corner, temperature): k for k, (corner, temperature) in
            enumerate((c, t) for c in CORNERS for t in TEMPERATURES)}
    worst = {}
    for r, corner, temperature, value in records:
        key = (value, -rank.get((corner, temperature), len(rank)))
        if r not in worst or key > worst[r][0]:
            worst[r] = (key, corner, temperature, value)
    return {r: (value, corner, temperature) for r, (_, corner, temperature, value) in worst.items()}


def pick_ratio(records):
    worst = worst_by_ratio(records)
    if not worst:
        raise ValueError("no flatness figures to pick r from")
    chosen = min(sorted(worst), key=lambda r: worst[r][0])
    return chosen, worst


# inversion level

def secant_gm(vd, current, width=SECANT):
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape or len(vd) < 3:
        raise ValueError("vd and the output current must be equal-length sweeps")
    steps = np.diff(vd)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ValueError("the vd sweep must rise in equal steps")
    half = int(round(width / 2 / steps.mean()))
    if half < 1 or 2 * half >= len(vd):
        raise ValueError(f"a {width * 1e3:g} mV window does not fit the vd sweep")
    return vd[half:-half], (current[2 * half:] - current[:-2 * half]) / (vd[2 * half:] - vd[:-2 * half])


def curve_figures(vd, current):
    points, gm = secant_gm(vd, current)
    zero = int(np.argmin(np.abs(points)))
    if abs(points[zero]) > 1e-9:
        raise ValueError("the vd sweep must hold vd = 0")
    points = np.where(np.arange(len(points)) == zero, 0.0, points)
    inside = np.abs(points) <= WINDOW + 1e-9
    if points[inside].min() > -WINDOW + 1e-4 or points[inside].max() < WINDOW - 1e-4:
        raise ValueError(f"the vd sweep does not cover +-{WINDOW * 1e3:g} mV with the secant window")
    ratio = gm[inside] / gm[zero]
    top = int(np.argmax(ratio))
    return {"flatness": flatness(points, gm), "peak": float(ratio[top]),
            "peak_vd": float(points[inside][top]), "gm0": float(gm[zero])}


def effective_ratio(peak):
    if not peak > 1:
        return None
    return 4 * peak + 4 * math.sqrt(peak * peak - peak)


def core_current(code, temperature):
    return 2 * unit_tune_current(temperature) * (0.5 + code)


def interpolation(v):
    return np.log1p(np.exp(np.asarray(v) / 2)) ** 2


def inverse_interpolation(f):
    return 2 * np.log(np.expm1(np.sqrt(f)))


def moderate_factor(current, specific):
    q = np.sqrt(np.asarray(current) / specific)
    return -np.expm1(-q) / q


def specific_current(currents, source_ut, ut):
    from scipy.optimize import minimize_scalar
    currents = np.asarray(currents)
    chosen = (currents >= SPECIFIC_SPAN[0]) & (currents <= SPECIFIC_SPAN[1])
    if chosen.sum() < 3:
        raise FixtureError(f"fewer than three rows between {SPECIFIC_SPAN[0]:g} A and {SPECIFIC_SPAN[1]:g} A")
    measured = ut / np.asarray(source_ut)[chosen]

    def misfit(log_specific):
        return float(np.sum((moderate_factor(currents[chosen], math.exp(log_specific)) - measured) ** 2))

    best = minimize_scalar(misfit, bounds=(math.log(1e-9), math.log(1e-5)), method="bounded",
                           options={"xatol": 1e-6})
    return math.exp(best.x)


@dataclass(frozen=True)
class Unit:
    gate: np.ndarray
    current: np.ndarray
    saturation_slope: np.ndarray
    drain_excess: np.ndarray
    specific: float
    ut: float

    def pinch(self, gate):
        if not self.gate[0] <= gate <= self.gate[-1]:
            raise ValueError(f"gate voltage {gate:.3f} V is outside the unit curve")
        log_current = float(self._spline()(gate))
        return float(inverse_interpolation(math.exp(log_current) / self.specific))

    def _spline(self):
        from scipy.interpolate import CubicSpline
        if not hasattr(self, "_cache"):
            object.__setattr__(self, "_cache", CubicSpline(self.gate, np.log(self.current)))
        return self._cache

    def slope(self, gate):
        return float(np.interp(gate, self.gate, self.saturation_slope))

    def current_at(self, gate, source, drain):
        v = self.pinch(gate)
        return self.specific * float(interpolation(v - source / self.ut) - interpolation(v - drain / self.ut))


def half_output(unit, current, vd, ratio=DRAWN_RATIO, dibl=False):
    from scipy.optimize import brentq
    tail_units = 2 * ratio

    def tail(gate, source):
        gain = math.exp(unit.slope(gate) * source) if dibl else 1.0
        return tail_units * unit.current_at(gate, 0.0, source) * gain

    def pair(gate, source, vcm):
        gain = math.exp(unit.slope(gate) * (vcm - source)) if dibl else 1.0
        return PAIR_UNITS * unit.current_at(gate, source, vcm) * gain

    def common_source(vcm, swing):
        def balance(source):
            return pair(vcm + swing / 2, source, vcm) + pair(vcm - swing / 2, source, vcm) - tail(vcm, source)
        return brentq(balance, 1e-9, 0.3, xtol=1e-15, rtol=1e-14)

    low, high = unit.gate[0] + 0.08, unit.gate[-1] - 0.08
    vcm = brentq(lambda gate: math.log(tail(gate, common_source(gate, 0.0)) / current), low, high, xtol=1e-12)
    sources = np.array([common_source(vcm, swing) for swing in vd])
    outputs = np.array([(pair(vcm + swing / 2, source, vcm) - pair(vcm - swing / 2, source, vcm)) / 2
                        for swing, source in zip(vd, sources)])
    return outputs, vcm, sources


MODEL_VD = np.round(np.arange(-300, 301) * 0.5e-3, 12)


def model_figures(units, temperature, current, dibl=False):
    total = np.zeros_like(MODEL_VD)
    halves = {}
    for device in DEVICES:
        outputs, vcm, sources = half_output(units[(device, temperature)], current, MODEL_VD, dibl=dibl)
        total += outputs
        halves[device] = (vcm, sources)
    figures = curve_figures(MODEL_VD, total)
    figures["halves"] = halves
    return figures


def law_figures(slopes, temperature, current):
    nmos = slopes[("sg13_hv_nmos", "tt", temperature)]
    pmos = slopes[("sg13_hv_pmos", "tt", temperature)]
    return curve_figures(MODEL_VD, sum(current * (2 + DRAWN_RATIO) / 2 * np.sinh(MODEL_VD / (2 * s.n_ut))
                                       / (DRAWN_RATIO + 2 * np.cosh(MODEL_VD / (2 * s.n_ut)))
                                       for s in (nmos, pmos)))


# equal figures go to the lower code, so the answer never depends on the order of the records
def least_flat_code(records):
    worst = {}
    for temperature, code, value in records:
        key = (value, -code)
        if temperature not in worst or key > worst[temperature][0]:
            worst[temperature] = (key, code, value)
    if not worst:
        raise ValueError("no flatness figures to pick a code from")
    return {temperature: (code, value) for temperature, (_, code, value) in worst.items()}


# line case

def unit_tune_current(temperature):
    return UNIT_TUNE_CURRENT * (temperature + 273.15) / 300.15


def tune_current(leak, drains, temperature=LINE_TEMPERATURE, code=MID_CODE):
    return unit_tune_current(temperature) * (0.5 + code) + drains * np.asarray(leak)


def line_case(leakage, rail):
    vdd, leak = leakage
    core, rail_voltage = rail
    inside = (vdd >= LINE_VDD[0] - 1e-9) & (vdd <= LINE_VDD[1] + 1e-9)
    cases = {}
    for drains in DRAIN_COUNTS:
        itune = tune_current(leak, drains)
        nominal = float(np.interp(NOMINAL_VDD, vdd, itune))
        span = 100 * (itune[inside].max() - itune[inside].min()) / nominal
        needed = 2 * itune
        if needed.min() < core.min() or needed.max() > core.max():
            raise FixtureError(f"{shown(RAIL_FIXTURE)}: core currents {core.min():.3g} A to {core.max():.3g} A "
                               f"do not cover 2 Itune of {needed.min():.3g} A to {needed.max():.3g} A")
        rails = np.interp(np.log(needed), np.log(core), rail_voltage)
        cases[drains] = {
            "itune": itune,
            "rail": rails,
            "span_pct": span,
            "rail_span_mv": 1e3 * (rails[inside].max() - rails[inside].min()),
        }
    return cases


# fixtures

def read_fixture(path, header, convert):
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{shown(path)}: fixture is missing")
    body = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if not line.startswith("#")]
    if not body:
        raise FixtureError(f"{shown(path)}: fixture is empty")
    number, first = body[0]
    if first.strip() != header:
        raise FixtureError(f"{shown(path)}: line {number}: expected the header '{header}', found '{first}'")
    rows = []
    for number, line in body[1:]:
        try:
            rows.append(convert(line.split(",")))
        except (ValueError, KeyError) as error:
            raise FixtureError(f"{shown(path)}: line {number}: can't parse '{line}' ({error})") from None
    if not rows:
        raise FixtureError(f"{shown(path)}: fixture has a header and no data")
    return rows


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def fields(parts, count):
    if len(parts) != count:
        raise ValueError(f"{len(parts)} fields, expected {count}")
    return [part.strip() for part in parts]


def slope_row(parts):
    device, corner, temperature, gate, n_ut, ut = fields(parts, 6)
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    if int(temperature) not in TEMPERATURES:
        raise ValueError(f"unknown temperature {temperature}")
    slope = Slope(finite(gate), finite(n_ut) * 1e-3, finite(ut) * 1e-3)
    if slope.ut <= 0 or not 1.0 < slope.n < 3.0:
        raise ValueError(f"n = {n_ut}/{ut} is outside 1 to 3")
    return (device, corner, int(temperature)), slope


def read_slopes(path=SLOPES_FIXTURE):
    slopes = {}
    for key, slope in read_fixture(path, "device,corner,temp_c,vgs_v,n_ut_mv,ut_mv", slope_row):
        if key in slopes:
            raise FixtureError(f"{shown(path)}: {' '.join(map(str, key))} appears twice")
        slopes[key] = slope
    missing = [key for key in ((d, c, t) for d in DEVICES for c in CORNERS for t in TEMPERATURES)
               if key not in slopes]
    if missing:
        names = ", ".join(f"{d} {c} {t} C" for d, c, t in missing)
        raise FixtureError(f"{shown(path)}: no row for {names}")
    return slopes


def positive_pair(parts):
    first, second = (finite(part) for part in fields(parts, 2))
    if first <= 0 or second <= 0:
        raise ValueError("values must be positive")
    return first, second


def read_curve(path, header, first_scale, second_scale, span=None):
    rows = read_fixture(path, header, positive_pair)
    first = np.array([row[0] for row in rows]) * first_scale
    second = np.array([row[1] for row in rows]) * second_scale
    if np.any(np.diff(first) <= 0):
        raise FixtureError(f"{shown(path)}: the first column does not rise from row to row")
    if span and (first[0] > span[0] + 1e-9 or first[-1] < span[1] - 1e-9):
        raise FixtureError(f"{shown(path)}: the rows cover {first[0]:g} to {first[-1]:g}, "
                           f"not {span[0]:g} to {span[1]:g}")
    return first, second


def read_leakage(path=LEAKAGE_FIXTURE):
    return read_curve(path, "vdd_v,leak_pa", 1.0, 1e-12, LINE_VDD)


def read_rail(path=RAIL_FIXTURE):
    return read_curve(path, "core_na,rail_v", 1e-9, 1.0)


def unit_row(parts):
    device, temperature, gate, current, source_ut, excess, saturation = fields(parts, 7)
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if int(temperature) not in TEMPERATURES:
        raise ValueError(f"unknown temperature {temperature}")
    values = [finite(text) for text in (gate, current, source_ut, excess, saturation)]
    if values[1] <= 0 or values[2] <= 0:
        raise ValueError("current and source UT must be positive")
    return (device, int(temperature)), values


def read_units(path=UNIT_FIXTURE):
    grouped = {}
    for key, values in read_fixture(path, "device,temp_c,vgs_v,id_na,source_ut_mv,drain_excess_per_v,"
                                    "saturation_slope_per_v", unit_row):
        grouped.setdefault(key, []).append(values)
    units = {}
    for device in DEVICES:
        for temperature in TEMPERATURES:
            rows = grouped.get((device, temperature))
            if not rows or len(rows) < 10:
                raise FixtureError(f"{shown(path)}: fewer than ten rows for {device} {temperature} C")
            gate, current, source_ut, excess, saturation = (np.array(column) for column in zip(*rows))
            if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) <= 0):
                raise FixtureError(f"{shown(path)}: {device} {temperature} C gate or current does not rise")
            ut = THERMAL_VOLTAGE_PER_KELVIN * (temperature + 273.15)
            specific = specific_current(current * 1e-9, source_ut * 1e-3, ut)
            units[(device, temperature)] = Unit(gate, current * 1e-9, saturation, excess, specific, ut)
    return units


def core_row(parts):
    temperature, code, current, value, peak, peak_vd, gm0, tail, tail_edge = fields(parts, 9)
    if int(temperature) not in TEMPERATURES:
        raise ValueError(f"unknown temperature {temperature}")
    if int(code) not in CODES:
        raise ValueError(f"unknown code {code}")
    numbers = [finite(text) for text in (current, value, peak, peak_vd, gm0, tail, tail_edge)]
    if numbers[0] <= 0 or numbers[1] < 0 or numbers[2] <= 0 or numbers[4] <= 0:
        raise ValueError("current, flatness, peak and Gm0 must be positive")
    return (int(temperature), int(code)), dict(zip(("current", "flatness", "peak", "peak_vd", "gm0", "tail", "tail_edge"), numbers))


def read_core(path=CORE_FIXTURE):
    core = {}
    for key, figures in read_fixture(path, "temp_c,code,core_na,flatness_pct,peak_ratio,peak_vd_mv,gm0_ns,"
                                     "tail_vds_mv,tail_vds_edge_mv", core_row):
        if key in core:
            raise FixtureError(f"{shown(path)}: {key[0]} C code {key[1]} appears twice")
        figures["current"] *= 1e-9
        figures["peak_vd"] *= 1e-3
        figures["gm0"] *= 1e-9
        figures["tail"] *= 1e-3
        figures["tail_edge"] *= 1e-3
        core[key] = figures
    missing = [f"{t} C code {c}" for t in TEMPERATURES for c in CODES if (t, c) not in core]
    if missing:
        raise FixtureError(f"{shown(path)}: no row for {', '.join(missing)}")
    return core


# report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def plot(path, slopes, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    nmos = slopes[("sg13_hv_nmos", "tt", 27)]
    pmos = slopes[("sg13_hv_pmos", "tt", 27)]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for r in (chosen - 1, chosen, chosen + 1):
        if r in RATIOS:
            style = "-" if r == chosen else "--"
            axes.plot(VD_GRID * 1e3, gm_core(VD_GRID, r, nmos, pmos) * 1e9, style, label=f"r = {r}")
    for edge in (-WINDOW, WINDOW):
        axes.axvline(edge * 1e3, color="grey", linewidth=0.8)
    axes.set_xlabel("vd (mV)")
    axes.set_ylabel("Gm (nS)")
    axes.set_title("gm_core, tt, 27 C, 4 nA a half, from the weak-inversion law")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def report(slopes, leakage, records, chosen, worst, cases, drawn):
    nmos_tt = slopes[("sg13_hv_nmos", "tt", 27)]
    pmos_tt = slopes[("sg13_hv_pmos", "tt", 27)]
    gm0_tt = CORE_CURRENT / 4 * (1 / nmos_tt.n_ut + 1 / pmos_tt.n_ut)
    ut_ratios = [s.ut / (THERMAL_VOLTAGE_PER_KELVIN * (key[2] + 273.15)) for key, s in slopes.items()]
    value, worst_corner, worst_temperature = worst[chosen]
    flatness_of = {(r, c, t): v for r, c, t, v in records}
    iu = unit_tune_current(LINE_TEMPERATURE)
    vdd, leak = leakage
    text = []

    text.append(f"""# Spoilt current source

This page is generated by `{COMMAND}` (`make analysis`) from the fixtures in tests/fixtures/. \
Edit the script or rerun the fixtures, never the page.

## Design

Each half of gm_core is a weak-inversion differential pair whose tail device has its gate on vcm and \
r times the W/L of one pair device, so the tail works in the triode region as the spoilt current source \
of "Low-Power MOS Integrated Filter with Transconductors with Spoilt Current Sources", Section II. When vd \
rises, the common source of the pair follows the higher gate, the tail current grows, and the falling Gm \
of the pair is made up. The N half (MN1 to MN3) and the P half (MP1 to MP3) carry the same core current \
and their Gm add, as in the paper's Fig. 3. Every device is built from the unit W = 2 um, L = 10 um, \
a pair device is two units and a tail is 2 r units, so r can be drawn from 2 to 8. gm_core is drawn with \
r = {drawn:g}.

## Equations

The drain current of a device in weak inversion, with every voltage referred to its bulk, is

    I = I0 (W/L) exp(VG/(n UT)) [exp(-VS/UT) - exp(-VD/UT)]

where the last term vanishes once VD exceeds VS by a few UT. With the pair gates at vcm + vd/2 and \
vcm - vd/2, the pair saturated, the tail gate at vcm, the tail source on vss and its drain on the common \
source vs, the node equation I1 + I2 = I3 gives

    u = exp(-vs/UT) = r / (r + 2 cosh x),    x = vd / (2 n UT)

so vs = UT ln((r + 2)/r) at balance. The tail current at balance is IT0 = 2 A r/(r + 2) with \
A = I0 (W/L) exp(vcm/(n UT)), and the floating-load current (I1 - I2)/2 is

    i_out = IT0 (r + 2)/2 * sinh x / (r + 2 cosh x)

Its derivative with respect to vd gives

    Gm = Gm0 * gnorm,    Gm0 = IT0 / (4 n UT),    gnorm = (r + 2)(r cosh x + 2) / (r + 2 cosh x)^2

Gm0 is the Gm of a plain pair with the same tail current. Expanded about balance, \
gnorm = 1 + (r - 4)/(2 (r + 2)) x^2 + ..., so r = 4 is maximally flat. For r > 4, Gm rises to a peak at \
cosh x = (r^2 - 8)/(2 r), where

    Gm(peak) / Gm0 = r^2 / (8 (r - 2))

and comes back to Gm0 at cosh x = (r^2 - 2 r - 4)/4 before it falls. For r <= 4, Gm falls from balance.

In gm_core both halves carry the core current IT0 = {CORE_CURRENT * 1e9:g} nA (the core_dc bench servoes the rail \
so that a replica core draws that current), and

    Gm = IT0/(4 (n UT)_N) gnorm(r, vd/(2 (n UT)_N)) + IT0/(4 (n UT)_P) gnorm(r, vd/(2 (n UT)_P))

Gm depends on the products n UT of the two device types only. UT alone sets vs. The script checks every \
expression above against a sympy solution of the node equation from the law itself and stops if one differs.

Flatness is the largest abs(Gm(vd)/Gm(0) - 1) for abs(vd) up to {WINDOW * 1e3:g} mV, on a 0.1 mV grid, \
and its limit is {FLATNESS_LIMIT:g} %.

## Device slopes

n UT is the inverse of d ln I/d VG and UT the inverse of -d ln I/d VS at fixed VG, both for one unit at \
1 nA (the current of a pair unit at balance) with abs(VDS) = 0.5 V and source and bulk together. The figures \
come from `python3 analysis/extract_slopes.py`, which runs analysis/device_slopes.spice in ngspice with \
the kit's cornerMOShv models, and are stored in tests/fixtures/device_slopes.csv. UT from the source slope \
lies {100 * (min(ut_ratios) - 1):.1f} % to {100 * (max(ut_ratios) - 1):.1f} % above kT/q.
""")

    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            thermal = THERMAL_VOLTAGE_PER_KELVIN * (temperature + 273.15)
            row = [corner, f"{temperature}", f"{thermal * 1e3:.2f}"]
            for device in DEVICES:
                s = slopes[(device, corner, temperature)]
                row += [f"{s.gate:.3f}", f"{s.n_ut * 1e3:.2f}", f"{s.ut * 1e3:.2f}", f"{s.n:.3f}"]
            rows.append(row)
    text.append(table(["Corner", "T (C)", "kT/q (mV)",
                       "NMOS VGS (V)", "NMOS n UT (mV)", "NMOS UT (mV)", "NMOS n",
                       "PMOS VSG (V)", "PMOS n UT (mV)", "PMOS UT (mV)", "PMOS n"], rows))

    text.append(f"""
At tt, 27 C the analysis gives Gm0 = {gm0_tt * 1e9:.1f} nS for gm_core \
({CORE_CURRENT / (4 * nmos_tt.n_ut) * 1e9:.1f} nS from the N half and \
{CORE_CURRENT / (4 * pmos_tt.n_ut) * 1e9:.1f} nS from the P half).

## Peak-to-balance ratio

x is vd/(2 n UT). The last column gives the vd of the peak for the NMOS at tt, 27 C.
""")
    rows = []
    for r in RATIOS:
        if r > 4:
            back = math.acosh((r * r - 2 * r - 4) / 4)
            rows.append([f"{r}", f"{2 * r}", f"{peak_ratio(r):.4f}", f"{peak_x(r):.3f}", f"{back:.3f}",
                         f"{2 * nmos_tt.n_ut * peak_x(r) * 1e3:.1f}"])
        else:
            rows.append([f"{r}", f"{2 * r}", "1 (no peak)", "0", "0", "0"])
    text.append(table(["r", "Tail units", "Gm(peak)/Gm0", "x at peak", "x where Gm = Gm0 again",
                       "vd at peak (mV)"], rows))

    text.append(f"""
## Flatness against r

Flatness of gm_core in percent, from the fixture's n UT at every corner and temperature. \
The last row is the worst over the fifteen points.
""")
    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            rows.append([corner, f"{temperature}"] +
                        [f"{flatness_of[(r, corner, temperature)]:.2f}" for r in RATIOS])
    rows.append(["worst", ""] + [f"{worst[r][0]:.2f}" for r in RATIOS])
    text.append(table(["Corner", "T (C)"] + [f"r = {r}" for r in RATIOS], rows))

    neighbours = [r for r in (chosen - 1, chosen + 1) if r in worst]
    verdict = "within" if within_limit(value) else "outside"
    text.append(f"""
## Chosen ratio

The chosen ratio is the drawable r with the least worst-case flatness, and the smaller r on a tie. \
It is r = {chosen} ({2 * chosen} tail units), whose worst case is {value:.2f} % at {worst_corner}, \
{worst_temperature} C, {verdict} the {FLATNESS_LIMIT:g} % limit. \
{"gm_core is drawn with this ratio." if chosen == drawn else f"gm_core is drawn with r = {drawn:g} and must be resized."}
""")
    spread = [v for r, c, t, v in records if r == chosen]
    text.append(f"""For r = {chosen} the fifteen figures lie between {min(spread):.2f} % and {max(spread):.2f} %, \
so the worst corner is only slightly worse than the others.
""")
    rows = [[f"{r}", f"{worst[r][0]:.2f}", worst[r][1], f"{worst[r][2]}",
             "pass" if within_limit(worst[r][0]) else "fail"] for r in sorted(worst)]
    text.append(table(["r", "Worst flatness (%)", "Corner", "T (C)", f"Within {FLATNESS_LIMIT:g} %"], rows))

    text.append(f"""
![Gm of gm_core against vd at tt, 27 C for r = {", ".join(str(r) for r in sorted([chosen] + neighbours))}]\
({PLOT_NAME})

The law holds n and UT constant over the swing of the gates, so it is a guide to the shape and to the \
choice of r, not a figure to sign off. The difference below comes from the inversion level of the units, \
as the section on the inversion level shows. \
tests/test_analysis_vs_sim.py compares the law at tt and the drawn r with an ngspice sweep of the extracted \
gm_core at -40 C and at 27 C. Gm(0) agrees within 5 % at both. Flatness agrees within 1 point at -40 C, and \
at 27 C it does not (the law gives about 4.1 %, the extracted core about 2.3 %), so that case is a listed \
miss in tests/misses. The test prints its figures on each run of `make test`.

## Line case at {LINE_CORNER}, {LINE_TEMPERATURE} C

Every p+ drain on rrep sits in the n-well at vdd, so its junction leaks into rrep and adds to the tune \
current, and the leakage grows with vdd. At mid code {MID_CODE}

    Itune = Iu (0.5 + code) + N I_leak(vdd)

with Iu = {UNIT_TUNE_CURRENT * 1e9:.3f} nA at 27 C scaled with absolute temperature, \
{iu * 1e9:.4f} nA at {LINE_TEMPERATURE} C. N = 9 counts the four weighted branches, the always-on branch \
and the four switches when all of them are tied to rrep, one W = 2 um drain each. Wider branches that \
keep a drain for every unit would add more. N = 1 is the single shared cascode of the plan. gm_core \
carries 2 Itune, and weak-inversion Gm is proportional to that current, so the Gm span is the span of Itune.

I_leak is the current into the drain of one off sg13_hv_pmos unit (gate, source and n-well at vdd, drain \
at 0.7 V), from an ngspice run of analysis/drain_leakage.spice stored in tests/fixtures/drain_leakage.csv. \
The rail is read from an ngspice run of analysis/replica_rail.spice, where the schematic gm_core is \
diode-connected and fed the core current, as gm_replica at half scale is fed Itune \
(tests/fixtures/replica_rail.csv). Both come from `python3 analysis/extract_line_case.py`. The rail loop, \
the amplifier and the pass device are not simulated, so the rail follows the replica exactly.
""")
    rows = []
    for point in LINE_TABLE_VDD:
        k = int(np.argmin(np.abs(vdd - point)))
        row = [f"{vdd[k]:.2f}", f"{leak[k] * 1e12:.1f}"]
        for drains in DRAIN_COUNTS:
            row += [f"{cases[drains]['itune'][k] * 1e9:.3f}", f"{cases[drains]['rail'][k]:.4f}"]
        rows.append(row)
    text.append(table(["vdd (V)", "I_leak (pA)"] +
                      [f"{label} N = {drains}" for drains in DRAIN_COUNTS
                       for label in ("Itune (nA),", "rail (V),")], rows))
    text.append(f"""
Over vdd from {LINE_VDD[0]:g} V to {LINE_VDD[1]:g} V, the Gm span is the largest less the least Gm as a share \
of Gm at {NOMINAL_VDD:g} V, and the rail span is in millivolts.
""")
    rows = [[f"{drains}", f"{cases[drains]['span_pct']:.2f}", f"{cases[drains]['rail_span_mv']:.2f}",
             "pass" if cases[drains]["span_pct"] <= LINE_LIMIT else "fail"] for drains in DRAIN_COUNTS]
    text.append(table(["N", "Gm span (%)", "Rail span (mV)", f"Within the {LINE_LIMIT:g} % of gm_line"], rows))
    text.append("""
The drain is held at 0.7 V while the replica puts the rail a little lower. The leakage grows with the \
voltage across the junction, so a lower rail raises it slightly for both counts alike.
""")
    return "\n".join(text)


# inversion level report

RAIL_DROOP = 25e-6
RAIL_DROOP_CODE = 0
LEAKAGE_RISE = (0.45, 0.74)
LEAKAGE_TEMPERATURE = 125
FACTOR = 2.0


def inversion_comparison(units, core, slopes):
    rows = {}
    for temperature in TEMPERATURES:
        for code in CODES:
            measured = core[(temperature, code)]
            current = measured["current"]
            rows[(temperature, code)] = {
                "core": measured,
                "model": model_figures(units, temperature, current),
                "dibl": model_figures(units, temperature, current, dibl=True),
                "law": law_figures(slopes, temperature, current),
            }
    return rows


def within_factor(model, measured, factor=FACTOR):
    if model <= 0 or measured <= 0:
        raise ValueError("both figures must be positive to compare them as a ratio")
    return 1 / factor < model / measured < factor


def ratio_text(peak):
    value = effective_ratio(peak)
    return f"{value:.2f}" if value is not None else "below 4"


def inversion_report(units, comparison):
    text = []
    nmos, pmos = units[("sg13_hv_nmos", 27)], units[("sg13_hv_pmos", 27)]
    text.append(f"""
## Inversion level

The weak-inversion law leaves out four things that move with the current level: the inversion level of \
the pair and tail units, the drain-induced barrier lowering of the tail and the pair, the droop of the rail \
when the driven core draws more current, and the leakage into rrep. Each is given a figure below, and the \
first two are built into a second analysis that is set beside ngspice runs of the extracted gm_core.

The second analysis replaces the exponential of the law by the interpolation of the EKV model, \
I = IS [F(vp - VS/UT) - F(vp - VD/UT)] with F(v) = ln^2(1 + exp(v/2)), UT = kT/q and every voltage \
referred to the bulk. IS is the specific current of one unit. The pinch-off voltage vp of a gate voltage \
is read from the kit's saturated current of one unit through F, so the gate curve of the kit (with its \
n UT changing with the gate voltage) is kept exactly, and IS sets only how the source and drain terms soften \
as the unit leaves weak inversion. IS is fitted to the source slope of one unit, since \
UT/(d VS/d ln I) = (1 - exp(-q))/q with q = sqrt(I/IS), over unit currents from \
{SPECIFIC_SPAN[0] * 1e9:g} nA to {SPECIFIC_SPAN[1] * 1e9:g} nA. The node equation of each half (two pair \
units a side, saturated with the drains at vcm, and {2 * DRAWN_RATIO} tail units in triode) is solved \
numerically, vcm is set so that the tail carries the core current at balance, and Gm is taken with the \
same {SECANT * 1e3:g} mV secant as the ngspice runs.

The unit curves come from `python3 analysis/extract_inversion.py`, which runs \
analysis/unit_inversion.spice at tt and each temperature (tests/fixtures/unit_inversion.csv). The same \
script runs analysis/core_flatness.spice on the extracted gm_core from `signoff extract signoff/spoilt_gm.toml \
gm_core`, with the rail and vcm set by a diode-connected copy fed the core current, and a dc sweep of vd \
in 0.5 mV steps (tests/fixtures/core_flatness.csv). The core current is 2 Iu (0.5 + code) with Iu \
scaled with absolute temperature.
""")
    rows = []
    for temperature in TEMPERATURES:
        row = [f"{temperature}"]
        for device in DEVICES:
            unit = units[(device, temperature)]
            row += [f"{unit.specific * 1e9:.1f}"]
        rows.append(row)
    text.append(table(["T (C)", "NMOS IS (nA)", "PMOS IS (nA)"], rows))

    text.append(f"""
At tt, 27 C a pair unit at code 0 carries {core_current(0, 27) / 4 * 1e12:.0f} pA, an inversion \
coefficient I/IS of {core_current(0, 27) / 4 / nmos.specific:.4f} (NMOS) and \
{core_current(0, 27) / 4 / pmos.specific:.4f} (PMOS). At code 15 it carries \
{core_current(15, 27) / 4 * 1e9:.2f} nA, {core_current(15, 27) / 4 / nmos.specific:.3f} and \
{core_current(15, 27) / 4 / pmos.specific:.3f}.

## Flatness against the current level

Flatness in percent and the effective r, which is the r whose peak r^2/(8 (r - 2)) equals the peak of Gm \
within the window. "below 4" means that Gm has no peak above Gm0 inside the window, so the flatness is the \
droop at the window edge. The law is the weak-inversion law at r = {DRAWN_RATIO} with the n UT of \
tests/fixtures/device_slopes.csv.
""")
    rows = []
    for (temperature, code), figures in comparison.items():
        core, model = figures["core"], figures["model"]
        rows.append([f"{temperature}", f"{code}", f"{core['current'] * 1e9:.3f}",
                     f"{figures['law']['flatness']:.2f}", f"{model['flatness']:.2f}", f"{core['flatness']:.2f}",
                     ratio_text(model["peak"]), ratio_text(core["peak"]),
                     f"{model['gm0'] * 1e9:.2f}", f"{core['gm0'] * 1e9:.2f}"])
    text.append(table(["T (C)", "Code", "Core (nA)", "Law (%)", "EKV (%)", "Extracted (%)",
                       "EKV r", "Extracted r", "EKV Gm0 (nS)", "Extracted Gm0 (nS)"], rows))

    point = comparison[(27, 0)]
    least = least_flat_code([(t, c, f["core"]["flatness"]) for (t, c), f in comparison.items()])
    modelled = least_flat_code([(t, c, f["model"]["flatness"]) for (t, c), f in comparison.items()])
    misses = [f"{c} at {t} C" for (t, c), f in comparison.items()
              if not within_factor(f["model"]["flatness"], f["core"]["flatness"])]
    text.append(f"""
At tt, 27 C and code 0 the second analysis gives {point['model']['flatness']:.2f} % and an effective \
r of {ratio_text(point['model']['peak'])}, the extracted core {point['core']['flatness']:.2f} % and \
{ratio_text(point['core']['peak'])}. The extracted core is least flat at code \
{", ".join(f"{least[t][0]} at {t} C" for t in TEMPERATURES)}, and the second analysis at code \
{", ".join(f"{modelled[t][0]} at {t} C" for t in TEMPERATURES)}. Gm0 agrees within \
{100 * max(abs(f['model']['gm0'] / f['core']['gm0'] - 1) for f in comparison.values()):.1f} % at every point.

At code 0 the second analysis follows the extracted core at every temperature. At codes {MID_CODE} and 15 \
it lowers the effective r further than the extracted core does, so the inversion level is overstated \
there, and flatness is not within a factor of {FACTOR:g} at code {", code ".join(misses) or "none"}. \
tests/test_inversion.py holds the code 0 point at 27 C to 25 % and lists the others as misses where \
they fall outside a factor of {FACTOR:g}.
""")

    balance = comparison[(27, 0)]
    vs = balance["model"]["halves"]["sg13_hv_nmos"][1]
    swing = vs[np.argmin(np.abs(MODEL_VD - WINDOW))] - vs[np.argmin(np.abs(MODEL_VD))]
    vcm = balance["model"]["halves"]["sg13_hv_nmos"][0]
    slope = nmos.slope(vcm)
    dibl_shift = max(abs(f["dibl"]["flatness"] - f["model"]["flatness"]) for f in comparison.values())
    low = comparison[(LEAKAGE_TEMPERATURE, 0)]
    raised = [model_figures(units, LEAKAGE_TEMPERATURE, low["core"]["current"] * (1 + rise))
              for rise in LEAKAGE_RISE]
    text.append(f"""
## Other causes

Drain-induced barrier lowering is d ln I/d VDS of one unit at 0.4 V, {slope:.4f} /V for the NMOS at the \
tail's gate voltage at code 0, tt, 27 C. Over the sweep to vd = {WINDOW * 1e3:g} mV the common source, \
which is the tail's drain, rises by {swing * 1e3:.1f} mV in the second analysis \
({(balance['core']['tail_edge'] - balance['core']['tail']) * 1e3:.1f} mV on the extracted core), so the \
tail current gains {100 * slope * swing:.3f} % and the pair loses as much. Built into the second analysis, \
it moves flatness by {dibl_shift:.2f} points at most over the nine points.

The rail of the whole extracted block moved by {RAIL_DROOP * 1e6:g} uV over the vd ramp at code \
{RAIL_DROOP_CODE}, tt, 27 C, in a dc run of spoilt_gm that the scripts of this page do not repeat. \
Against the PMOS n UT of {pmos_nut(units) * 1e3:.1f} mV that changes the P half's current by \
{100 * RAIL_DROOP / pmos_nut(units):.3f} %, far below the flatness figures above.

Leakage into rrep raises Itune at code 0 and {LEAKAGE_TEMPERATURE} C by {100 * LEAKAGE_RISE[0]:g} % to \
{100 * LEAKAGE_RISE[1]:g} % (tune_dac alone). Gm0 follows the current, from \
{low['model']['gm0'] * 1e9:.2f} nS to {raised[0]['gm0'] * 1e9:.2f} nS and {raised[1]['gm0'] * 1e9:.2f} nS \
in the second analysis, while flatness moves from {low['model']['flatness']:.2f} % to \
{raised[0]['flatness']:.2f} % and {raised[1]['flatness']:.2f} %. The leakage sets the level of Gm and \
barely its shape.

## Cause of the low-code flatness loss

The cause is the inversion level of the pair and tail units. At code 0 they are deep in weak inversion \
(inversion coefficient of 0.001 to 0.003), the tail sets an effective r of about 5.1, and Gm rises to the peak of \
the law at that r, about 5 % at every temperature. At codes {MID_CODE} and 15 the units move toward moderate \
inversion, the source and drain terms soften, and the effective r falls toward 4, the maximally flat ratio, \
so Gm is flatter there. Low code is not made worse by a fault at low current. It is the point where the \
flattening that the inversion level brings at higher codes is absent. The inversion level moves flatness \
by several points between code 0 and code 15, while drain-induced barrier lowering moves it by \
{dibl_shift:.2f} points at most, the rail droop changes the P half's current by \
{100 * RAIL_DROOP / pmos_nut(units):.2f} %, and the leakage changes the level of Gm rather than its shape.

At -40 C, n UT is smallest, so the {WINDOW * 1e3:g} mV window reaches the largest x = vd/(2 n UT), past \
the point where Gm returns to Gm0. With the effective r below 5 at the higher codes, Gm falls below Gm0 at \
the window edge, and the flatness at code 15 is this droop \
({comparison[(-40, 15)]['core']['flatness']:.2f} % on the extracted core) rather than a peak.
""")
    return "\n".join(text)


def pmos_nut(units, temperature=27):
    unit = units[("sg13_hv_pmos", temperature)]
    log_current = np.log(unit.current)
    slope = np.gradient(log_current, unit.gate)
    return float(1 / np.interp(math.log(UNIT_TUNE_CURRENT / 4), log_current, slope))


def analyse(slopes_path, leakage_path, rail_path, unit_path=UNIT_FIXTURE, core_path=CORE_FIXTURE):
    slopes = read_slopes(slopes_path)
    units = read_units(unit_path)
    core = read_core(core_path)
    leakage = read_leakage(leakage_path)
    rail = read_rail(rail_path)
    check_derivation(derive())
    records = corner_flatness(slopes)
    chosen, worst = pick_ratio(records)
    cases = line_case(leakage, rail)
    comparison = inversion_comparison(units, core, slopes)
    return slopes, leakage, records, chosen, worst, cases, units, comparison


def main(argv=None):
    parser = argparse.ArgumentParser(description="spoilt current source analysis of gm_core")
    parser.add_argument("--slopes", type=Path, default=SLOPES_FIXTURE)
    parser.add_argument("--leakage", type=Path, default=LEAKAGE_FIXTURE)
    parser.add_argument("--rail", type=Path, default=RAIL_FIXTURE)
    parser.add_argument("--units", type=Path, default=UNIT_FIXTURE)
    parser.add_argument("--core", type=Path, default=CORE_FIXTURE)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the page and the plot")
    args = parser.parse_args(argv)

    try:
        slopes, leakage, records, chosen, worst, cases, units, comparison = analyse(
            args.slopes, args.leakage, args.rail, args.units, args.core)
        drawn = drawn_ratio()
    except (FixtureError, DerivationError, ValueError) as error:
        print(f"spoilt_source: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / DOC_NAME).write_text(report(slopes, leakage, records, chosen, worst, cases, drawn)
                                     + inversion_report(units, comparison))
    plot(args.out / PLOT_NAME, slopes, chosen)

    value, corner, temperature = worst[chosen]
    print(f"r = {chosen}: worst flatness {value:.2f} % at {corner}, {temperature} C; "
          + ", ".join(f"r = {r}: {worst[r][0]:.2f} %" for r in (chosen - 1, chosen + 1) if r in worst))
    for drains in DRAIN_COUNTS:
        print(f"line case N = {drains}: Gm span {cases[drains]['span_pct']:.2f} %")
    print(f"wrote {shown(args.out / DOC_NAME)} and {shown(args.out / PLOT_NAME)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "tests"))

import spoilt_source as analysis  # noqa: E402
from test_analysis import harness  # noqa: E402

UNITS = ROOT / "tests/fixtures/unit_inversion.csv"
CORE = ROOT / "tests/fixtures/core_flatness.csv"
POINT_TOLERANCE = 0.25
FIGURES = {}


def comparison(temperature, code):
    if not FIGURES:
        FIGURES["units"] = analysis.read_units()
        FIGURES["core"] = analysis.read_core()
    units, core = FIGURES["units"], FIGURES["core"]
    key = (temperature, code)
    if key not in FIGURES:
        FIGURES[key] = (analysis.model_figures(units, temperature, core[key]["current"]), core[key])
    return FIGURES[key]


# the one point held tight: code 0, tt, 27 C
def test_code0_flatness_agrees():
    model, core = comparison(27, 0)
    print(f"code 0, tt, 27 C: flatness {model['flatness']:.2f} % EKV, {core['flatness']:.2f} % extracted")
    assert abs(model["flatness"] / core["flatness"] - 1) <= POINT_TOLERANCE


def test_code0_effective_ratio_agrees():
    model, core = comparison(27, 0)
    excess = (analysis.effective_ratio(model["peak"]) - 4, analysis.effective_ratio(core["peak"]) - 4)
    assert abs(excess[0] / excess[1] - 1) <= POINT_TOLERANCE


@pytest.mark.parametrize("temperature, code", [(t, c) for t in analysis.TEMPERATURES for c in analysis.CODES],
                         ids=lambda value: str(value))
def test_flatness_within_factor(temperature, code):
    model, core = comparison(temperature, code)
    assert analysis.within_factor(model["flatness"], core["flatness"]), (
        f"{temperature} C code {code}: EKV {model['flatness']:.2f} %, extracted {core['flatness']:.2f} %")


def test_gm0_agrees_everywhere():
    for temperature in analysis.TEMPERATURES:
        for code in analysis.CODES:
            model, core = comparison(temperature, code)
            assert abs(model["gm0"] / core["gm0"] - 1) < 0.05


# limits and picks

@pytest.mark.parametrize("model, passes", [(2.01, False), (1.99, True), (0.499, False), (0.501, True)])
def test_factor_edge(model, passes):
    assert analysis.within_factor(model, 1.0) is passes


@pytest.mark.parametrize("records", [[(27, 0, 5.1), (27, 8, 2.3), (27, 15, 0.8)],
                                     [(27, 15, 0.8), (27, 8, 2.3), (27, 0, 5.1)]])
def test_least_flat_code_either_order(records):
    assert analysis.least_flat_code(records) == {27: (0, 5.1)}


@pytest.mark.parametrize("records", [[(27, 8, 3.0), (27, 15, 3.0)], [(27, 15, 3.0), (27, 8, 3.0)]])
def test_least_flat_code_tie_goes_to_lower(records):
    assert analysis.least_flat_code(records)[27][0] == 8


def test_effective_ratio_worked_out():
    # r = 5 peaks at 25/24, r = 8 at 4/3
    assert analysis.effective_ratio(25 / 24) == pytest.approx(5)
    assert analysis.effective_ratio(4 / 3) == pytest.approx(8)
    assert analysis.effective_ratio(1.0) is None


def test_secant_of_a_line_and_a_cube():
    vd = np.round(np.arange(-300, 301) * 0.5e-3, 12)
    points, gm = analysis.secant_gm(vd, 3e-9 * vd)
    assert np.allclose(gm, 3e-9)
    # d/dv v^3 by a 9 mV secant is 3 v^2 + (4.5 mV)^2
    points, gm = analysis.secant_gm(vd, vd**3)
    assert gm[np.argmin(np.abs(points))] == pytest.approx(4.5e-3**2, rel=1e-6)


def test_law_in_weak_inversion_limit():
    # with a huge specific current the interpolation is the exponential, so r = 5 gives the law's peak
    units = analysis.read_units()
    strong = {key: analysis.Unit(unit.gate, unit.current, unit.saturation_slope * 0, unit.drain_excess,
                                 1e3, unit.ut) for key, unit in units.items()}
    nmos = strong[("sg13_hv_nmos", 27)]
    x = np.linspace(-0.02, 0.02, 5)
    outputs, vcm, sources = analysis.half_output(nmos, 1e-10, x)
    assert sources[2] == pytest.approx(nmos.ut * np.log(7 / 5), rel=1e-3)


# fixtures

def rewrite(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_missing_unit_fixture_fails(tmp_path):
    with pytest.raises(analysis.FixtureError, match="unit_inversion.csv: fixture is missing"):
        analysis.read_units(tmp_path / "unit_inversion.csv")


def test_garbled_core_fixture_fails(tmp_path):
    lines = CORE.read_text().splitlines()
    number = next(k for k, line in enumerate(lines) if line.startswith("27,0,"))
    lines[number] = "27,0,0.235,five"
    with pytest.raises(analysis.FixtureError, match=rf"core_flatness.csv: line {number + 1}: can't parse"):
        analysis.read_core(rewrite(tmp_path, "core_flatness.csv", "\n".join(lines) + "\n"))


def test_missing_core_point_fails(tmp_path):
    lines = [line for line in CORE.read_text().splitlines() if not line.startswith("125,15,")]
    with pytest.raises(analysis.FixtureError, match="core_flatness.csv: no row for 125 C code 15"):
        analysis.read_core(rewrite(tmp_path, "core_flatness.csv", "\n".join(lines) + "\n"))


def test_unit_fixture_with_few_rows_fails(tmp_path):
    lines = [line for line in UNITS.read_text().splitlines() if not line.startswith("sg13_hv_pmos,-40,")]
    with pytest.raises(analysis.FixtureError, match="fewer than ten rows for sg13_hv_pmos -40 C"):
        analysis.read_units(rewrite(tmp_path, "unit_inversion.csv", "\n".join(lines) + "\n"))


def test_main_names_missing_core_fixture(tmp_path, capsys):
    assert analysis.main(["--core", str(tmp_path / "gone.csv"), "--out", str(tmp_path)]) != 0
    assert "gone.csv: fixture is missing" in capsys.readouterr().err


if __name__ == "__main__":
    sys.exit(harness(__file__))

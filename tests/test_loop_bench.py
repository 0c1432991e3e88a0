import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRATCH = ROOT / "build/test/loop_bench"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import loop  # noqa: E402
from test_analysis import harness  # noqa: E402


def case(name):
    return (CASES / f"loop_{name}.spice").read_text()


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# net split

def test_one_pass_device_moves_only_its_gate():
    original = case("one_pass")
    split = loop.split_pass_gate(original, "spoilt_gm")
    assert split.devices == ["X8"]
    assert (split.amp_net, split.gate_net) == ("xregulator_amp", "loop_probe_gate")

    before = [s for s in loop.read_statements(original) if s.text]
    after = [s for s in loop.read_statements(split.text) if s.text]
    assert len(before) == len(after)
    for old, new in zip(before, after):
        old_words, new_words = loop.words(old.text), loop.words(new.text)
        if old_words[0] == "X8":
            assert new_words == old_words[:2] + ["loop_probe_gate"] + old_words[3:]
        elif old_words[0] == ".subckt":
            assert new_words == old_words + ["xregulator_amp", "loop_probe_gate"]
        else:
            assert new.text == old.text


def test_swapped_source_and_drain_is_found():
    split = loop.split_pass_gate(case("swapped_pass"), "spoilt_gm")
    assert split.devices == ["X8"]
    assert "X8 vdd loop_probe_gate rail vdd sg13_hv_pmos" in split.text


def test_parallel_units_on_one_gate_move_together():
    split = loop.split_pass_gate(case("parallel_pass"), "spoilt_gm")
    assert split.devices == ["X8", "X13"]
    assert "X13 vdd loop_probe_gate rail vdd" in split.text


def test_no_pass_device_fails():
    with pytest.raises(loop.LoopError, match="spoilt_gm has no pass device: no sg13_hv_pmos"):
        loop.split_pass_gate(case("no_pass"), "spoilt_gm")


def test_two_pass_devices_fail():
    with pytest.raises(loop.LoopError, match="2 pass devices on 2 different gates") as failure:
        loop.split_pass_gate(case("two_pass"), "spoilt_gm")
    assert "X8 (gate xregulator_amp)" in str(failure.value)
    assert "X13 (gate a_61_7#)" in str(failure.value)


def test_pass_gate_on_port_fails():
    with pytest.raises(loop.LoopError, match="is the port vcm of spoilt_gm"):
        loop.split_pass_gate(case("gate_port"), "spoilt_gm")


def test_garbled_line_fails():
    with pytest.raises(loop.LoopError, match="line 11: X7 is a sg13_hv_pmos with 3 terminals, not 4"):
        loop.split_pass_gate(case("garbled"), "spoilt_gm")


@pytest.mark.parametrize("line, garbled, message", [
    ("X8 rail xregulator_amp vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p",
     "X8 rail xregulator_amp vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p leftover", "'leftover' among its parameters"),
    ("C2 rail vss 3e-15", "C2 rail", "C2 is cut short"),
    ("C3 a_61_7# xregulator_amp 2e-17", "%C3 a_61_7# xregulator_amp 2e-17", "not an element or a command"),
    ("X12 xregulator_amp rail cap_cmim w=10u l=10u", "X12 xregulator_amp rail cap_cmim w={10u l=10u", "unbalanced"),
    ("X12 xregulator_amp rail cap_cmim w=10u l=10u", "X12 w=10u l=10u", "names no nodes or no model"),
    (".ends", "", "has no .ends"),
    ("+ rail", "", "has no port rail"),
    ("* spoilt_gm reduced to a few devices of each kind, with one pass device", "+ w=2u", "line 1: continuation"),
], ids=["stray word", "cut short", "not an element", "unbalanced brace", "no nodes", "no ends", "no rail port",
        "leading continuation"])
def test_garbled_forms_fail(line, garbled, message):
    text = case("one_pass")
    assert line in text
    with pytest.raises(loop.LoopError, match=message):
        loop.split_pass_gate(text.replace(line, garbled, 1), "spoilt_gm")


def test_missing_cell_fails():
    with pytest.raises(loop.LoopError, match="holds no .subckt gm_regulator"):
        loop.split_pass_gate(case("one_pass"), "gm_regulator")


# bench around the cell

def test_instance_follows_port_names():
    split = loop.split_pass_gate(case("two_pole"), "loop_two_pole")
    assert loop.bench_instance("loop_two_pole", split) == (
        "xdut 0 vdd rail vcm iref code3 code2 code1 code0 outn outp inn inp loop_amp loop_gate loop_two_pole")
    assert ".subckt loop_two_pole vss vdd rail vcm iref code3 code2 code1 code0 outn outp inn inp " \
           "a_123_45# loop_probe_gate" in split.text


def test_unknown_port_fails():
    split = loop.split_pass_gate(case("one_pass").replace("+ rail", "+ rail sub"), "spoilt_gm")
    with pytest.raises(loop.LoopError, match="port sub of spoilt_gm has no net on the loop bench"):
        loop.bench_instance("spoilt_gm", split)


@pytest.mark.parametrize("value, code", [(None, 8), ("", 8), ("0", 0), ("15", 15), ("8.0", 8)])
def test_code_from_environment(value, code):
    assert loop.tune_code(value) == code


@pytest.mark.parametrize("value", ["16", "-1", "8.5", "eight"])
def test_bad_code_fails(value):
    with pytest.raises(loop.LoopError, match="SIGNOFF_CODE"):
        loop.tune_code(value)


# loop gain formula

def probe_runs(y):
    total = y.sum()
    v1 = (y[0, 1] + y[1, 1]) / total
    i1 = -(y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]) / total
    return v1, i1, 1 / total, (y[1, 0] + y[1, 1]) / total


def test_formula_is_the_same_either_way_round():
    y = np.random.default_rng(5).normal(size=(2, 2)) + 1j * np.random.default_rng(6).normal(size=(2, 2))
    expected = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
    assert loop.loop_gain(*probe_runs(y)) == pytest.approx(expected, rel=1e-12)
    assert loop.loop_gain(*probe_runs(y[::-1, ::-1])) == pytest.approx(expected, rel=1e-12)


def test_formula_gives_return_ratio_of_unilateral_loop():
    gain, output, load = 40.0, 1 / 3e-6, 1 / 1e-6
    y = np.array([[1 / output, gain / output], [0, 1 / load]])
    assert loop.loop_gain(*probe_runs(y)).real == pytest.approx(gain * load / (load + output), rel=1e-12)


# figures

FREQUENCY = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
RIPPLE_DB = np.array([20.0, -20.0, 20.0, -20.0, -40.0])


def polar(decibels, degrees):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(degrees))


@pytest.mark.parametrize("degrees, margin, unity", [
    ([0, -40, -80, -140, -160], 70.0, 10 ** 2.5),
    ([-100, -120, -60, -20, 0], 70.0, 10 ** 0.5),
], ids=["worst last", "worst first"])
def test_least_margin_is_taken(degrees, margin, unity):
    figures = loop.loop_figures(FREQUENCY, polar(RIPPLE_DB, degrees))
    assert figures["pm_deg"] == pytest.approx(margin)
    assert figures["unity_hz"] == pytest.approx(unity)
    assert figures["dc_gain_db"] == pytest.approx(20.0)


@pytest.mark.parametrize("gain", [0.5 / (1 + 1j * FREQUENCY), 1000 * np.ones(5)], ids=["below", "above"])
def test_no_unity_crossing_fails(gain):
    with pytest.raises(loop.LoopError, match="does not cross 0 dB"):
        loop.loop_figures(FREQUENCY, gain)


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError, match="phase of 180 degrees"):
        loop.loop_figures(FREQUENCY, -1000 / (1 + 1j * FREQUENCY / 1000))


def test_non_finite_gain_fails():
    with pytest.raises(loop.LoopError, match="infinite or zero"):
        loop.loop_figures(FREQUENCY, np.array([1000, 100, np.inf, 1, 0.1]))


# raw files

RAW = """Title: * probe
Date: now
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(loop_amp)\tvoltage
\t2\t{current}\tcurrent
Values:
 0\t1.0e-03,0.0e+00
\t-1.0e-03,2.0e-07
\t3.0e-07,1.0e-06
 1\t1.0e-02,0.0e+00
\t-1.0e-03,2.0e-06
\t3.0e-06,1.0e-05
"""


def test_raw_vectors_are_read():
    folder = scratch("raw_read")
    (folder / "run.raw").write_text(RAW.format(current="i(vprobe)"))
    frequency, vectors = loop.read_raw(folder / "run.raw", loop.PROBE_VECTORS)
    assert list(frequency) == [1e-3, 1e-2]
    assert vectors["i(vprobe)"][1] == 3e-6 + 1e-5j


def test_missing_vector_fails():
    folder = scratch("raw_missing_vector")
    (folder / loop.VOLTAGE_RUN).write_text(RAW.format(current="i(vprobe)"))
    (folder / loop.CURRENT_RUN).write_text(RAW.format(current="i(vother)"))
    with pytest.raises(loop.LoopError, match="loop_current.raw holds no vector i\\(vprobe\\)"):
        loop.read_runs(folder)


def test_missing_raw_file_fails():
    folder = scratch("raw_missing_file")
    (folder / loop.VOLTAGE_RUN).write_text(RAW.format(current="i(vprobe)"))
    with pytest.raises(loop.LoopError, match="ngspice wrote no loop_current.raw"):
        loop.read_runs(folder)


def test_cut_raw_file_fails():
    folder = scratch("raw_cut")
    (folder / "run.raw").write_text(RAW.format(current="i(vprobe)").rsplit("\n", 3)[0])
    with pytest.raises(loop.LoopError, match="not 2 points of 3 vectors"):
        loop.read_raw(folder / "run.raw", loop.PROBE_VECTORS)


# power-up run

TRAN_RAW = """Title: * power-up
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(rail)\tvoltage
\t2\txdut.xdac_gref\tvoltage
\t3\tvsupply#branch\tcurrent
Values:
 0\t9.98e-03
\t1.01
\t2.80
\t-7.0e-09
 1\t1.00e-02
\t1.02
\t2.81
\t-7.1e-09
"""


def test_final_voltages_are_read():
    folder = scratch("final_voltages")
    (folder / "power_up.raw").write_text(TRAN_RAW)
    voltages = loop.read_final_voltages(folder / "power_up.raw")
    assert voltages == {"rail": 1.02, "xdut.xdac_gref": 2.81}
    loop.write_nodeset(folder, voltages)
    assert (folder / loop.NODESET).read_text().splitlines()[1:] == [
        ".nodeset v(rail)=1.02", ".nodeset v(xdut.xdac_gref)=2.81"]


@pytest.mark.parametrize("old, new, message", [
    ("Plotname: Transient Analysis", "Plotname: AC Analysis", "holds no transient analysis"),
    ("No. Points: 2", "No. Points: 3", "holds 10 words, not 3 points"),
    ("\t2.81\n", "\tnan_x\n", "not a number: xdut.xdac_gref = nan_x"),
    ("Values:", "Valeurs:", "is not an ASCII raw file"),
    ("v(rail)\tvoltage", "v(rail)\tcurrent", None),
])
def test_garbled_power_up_raw_fails(old, new, message):
    folder = scratch("garbled_power_up")
    assert old in TRAN_RAW
    (folder / "power_up.raw").write_text(TRAN_RAW.replace(old, new))
    if message is None:
        # a raw file whose only other vector is no voltage still holds gref
        assert loop.read_final_voltages(folder / "power_up.raw") == {"xdut.xdac_gref": 2.81}
        return
    with pytest.raises(loop.LoopError, match=message):
        loop.read_final_voltages(folder / "power_up.raw")


def test_missing_power_up_raw_fails():
    with pytest.raises(loop.LoopError, match="ngspice wrote no power_up.raw"):
        loop.read_final_voltages(scratch("no_power_up") / "power_up.raw")


def test_raw_without_voltages_fails():
    folder = scratch("no_voltages")
    text = TRAN_RAW.replace("v(rail)\tvoltage", "v(rail)\tcurrent").replace("xdac_gref\tvoltage", "xdac_gref\tcurrent")
    (folder / "power_up.raw").write_text(text)
    with pytest.raises(loop.LoopError, match="holds no node voltage"):
        loop.read_final_voltages(folder / "power_up.raw")


def bistable_deck(folder):
    body = (CASES / "loop_bistable.spice").read_text()
    deck = folder / "bistable.spice"
    deck.write_text(body.replace("vsupply vdd 0 {vdd}\n", "vsupply vdd 0 {vdd}\n" + loop.power_up_include(folder)
                                 + "\n") + ".control\nop\nprint v(a) v(y)\n.endc\n.end\n")
    return deck


def printed_voltages(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("v(a)", "v(y)") and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_power_up_deck_ramps_vdd_and_drops_the_nodeset():
    folder = scratch("power_up_deck")
    start = loop.write_power_up_deck(bistable_deck(folder))
    text = start.read_text()
    assert "vsupply vdd 0 PWL(0 0 1m {vdd})" in text and "vsupply vdd 0 {vdd}\n" not in text
    assert loop.NODESET not in text
    assert "tran 20u 10m 9.98m 20u\n" in text and "write power_up.raw" in text
    with_uic = loop.write_power_up_deck(bistable_deck(folder), uic=True).read_text()
    assert "tran 20u 10m 9.98m 20u uic\n" in with_uic and with_uic.replace(" uic", "") == text


@pytest.mark.parametrize("old, message", [
    ("vsupply vdd 0 {vdd}\n", "holds no line 'vsupply vdd 0 {vdd}'"),
    (".control\n", "has no .control block"),
])
def test_power_up_deck_needs_supply_and_control(old, message):
    folder = scratch("power_up_bad")
    deck = bistable_deck(folder)
    deck.write_text(deck.read_text().replace(old, "* gone\n", 1))
    with pytest.raises(loop.LoopError, match=message):
        loop.write_power_up_deck(deck)


# the operating point from nothing is the balance point; from the power-up
# it is the state the ramp leaves, a low and y high
def test_power_up_picks_the_state_a_ramp_leaves():
    folder = scratch("bistable")
    deck = bistable_deck(folder)
    (folder / loop.NODESET).write_text("* none\n")
    loop.simulate(deck, outputs=(), log_name="plain.log")
    plain = printed_voltages(folder / "plain.log")
    assert plain["v(a)"] == pytest.approx(0.5, abs=1e-3) and plain["v(y)"] == pytest.approx(0.5, abs=1e-3)
    loop.power_up(deck)
    loop.simulate(deck, outputs=(), log_name="started.log")
    started = printed_voltages(folder / "started.log")
    assert started["v(a)"] < 0.01 and started["v(y)"] > 0.99


# known loop in ngspice

def two_pole_by_hand():
    dc_gain = 10e-9 * 10e9 * 100e-9 * 100e6
    amplifier_pole = 1 / (10e9 * (5e-12 + 5e-12))
    rail_pole = 1 / (100e6 * 1e-12)
    # abs(T) = 1 as a quadratic in the square of the angular frequency
    a = 1 / (amplifier_pole * rail_pole) ** 2
    b = 1 / amplifier_pole ** 2 + 1 / rail_pole ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / amplifier_pole) + math.atan(unity / rail_pole))
    return {"pm_deg": margin, "unity_hz": unity / (2 * math.pi), "dc_gain_db": 20 * math.log10(dc_gain)}


def test_two_pole_loop_matches_hand_values():
    hand = two_pole_by_hand()
    assert hand["unity_hz"] == pytest.approx(1251.2, abs=0.1)
    assert hand["pm_deg"] == pytest.approx(51.90, abs=0.01)
    figures = loop.run_bench(CASES / "loop_two_pole.spice", CASES / "loop_ideal_header.spice",
                             scratch("two_pole"), ROOT, "loop_two_pole")
    assert figures["unity_hz"] == pytest.approx(hand["unity_hz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.05)


# kit devices, against the peak of the closed loop

def kit_setup(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    models = sorted((kit / "osdi").glob("*.osdi"))
    assert models, f"no OSDI models under {kit}"
    init = folder / "init"
    init.mkdir()
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* tt, 3.3 V, 27 C\n.lib {kit}/models/cornerMOShv.lib mos_tt\n"
                      ".option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd=3.3\n")
    return init, header


def closed_loop_peak(folder, unity):
    bench = (folder / "loop.spice").read_text().split(".control")[0]
    bench = bench.replace("vprobe loop_amp loop_gate dc 0 ac 1", "vprobe loop_amp loop_gate dc 0")
    bench = bench.replace("iprobe 0 loop_amp dc 0 ac 0", "iprobe 0 loop_amp dc 0\nirail 0 rail dc 0 ac 1")
    # the bench part of the deck includes the power-up's .nodeset, so the
    # closed loop is solved at the loop bench's operating point
    (folder / "closed.spice").write_text(bench + f""".control
set num_threads=1
ac dec 400 {unity / 3:g} {unity * 3:g}
let response = abs(v(rail))
meas ac peak max response
let corner = peak/sqrt(2)
meas ac low when response=corner rise=1
meas ac high when response=corner fall=last
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "closed.spice"], cwd=folder, capture_output=True, text=True)
    errors = [line for line in done.stdout.splitlines() if loop.NGSPICE_ERROR.search(line)]
    assert done.returncode == 0 and not errors, done.stdout[-2000:]
    found = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in ("peak", "low", "high") and words[1] == "=":
            found[words[0]] = float(words[2])
            if "at" in words:
                found["peak_hz"] = float(words[words.index("at") + 2])
    return found


# with a phase margin this small the closed-loop poles sit at the unity-gain
# frequency with a damping of pm/2, so the response at the rail peaks there
# with a quality factor of 1/pm
def test_kit_regulator_matches_closed_loop_peak(monkeypatch):
    folder = scratch("kit_regulator")
    init, header = kit_setup(folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    figures = loop.run_bench(CASES / "loop_kit_regulator.spice", header, folder, ROOT, "spoilt_gm")
    assert 0 < figures["pm_deg"] < 10

    peak = closed_loop_peak(folder, figures["unity_hz"])
    quality = peak["peak_hz"] / (peak["high"] - peak["low"])
    assert peak["peak_hz"] == pytest.approx(figures["unity_hz"], rel=0.05)
    assert math.degrees(1 / quality) == pytest.approx(figures["pm_deg"], rel=0.25)


# the script as signoff runs it

def run_script(folder, netlist, cell, header=CASES / "loop_ideal_header.spice", **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="")
    environment.update(settings)
    return subprocess.run([sys.executable, "bench/loop.py", "--cell", cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures():
    folder = scratch("script_figures")
    done = run_script(folder, CASES / "loop_two_pole.spice", "loop_two_pole", SIGNOFF_CODE="15")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(printed) == ["dc_gain_db", "pm_deg", "unity_hz"]
    hand = two_pole_by_hand()
    assert float(printed["pm_deg"]) == pytest.approx(hand["pm_deg"], abs=0.5)
    assert float(printed["unity_hz"]) == pytest.approx(hand["unity_hz"], rel=0.01)
    deck = (folder / "loop.spice").read_text()
    assert ".param code=15" in deck
    assert f'.include "{ROOT}/bench/ptat.spice"' in deck
    # the operating point starts from the node voltages of the power-up run
    assert loop.power_up_include(folder) in deck
    assert (folder / loop.NODESET).read_text().count(".nodeset v(") > 3
    assert "vsupply vdd 0 PWL(0 0 1m {vdd})" in (folder / loop.POWER_UP_DECK).read_text()


def test_script_fails_without_pass_device():
    done = run_script(scratch("script_no_pass"), CASES / "loop_no_pass.spice", "spoilt_gm")
    assert done.returncode != 0
    assert "spoilt_gm has no pass device" in done.stderr
    assert "pm_deg" not in done.stdout


def test_script_fails_when_ngspice_fails():
    folder = scratch("script_ngspice_fails")
    header = folder / "header.spice"
    header.write_text("* header without the stand-in pmos\n.temp 27\n.param vdd=3.3\n")
    done = run_script(folder, CASES / "loop_two_pole.spice", "loop_two_pole", header=header)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "pm_deg" not in done.stdout


def test_script_fails_without_environment():
    done = run_script(scratch("script_no_dir"), CASES / "loop_two_pole.spice", "loop_two_pole", SIGNOFF_DIR="")
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


if __name__ == "__main__":
    sys.exit(harness(__file__))


# the operating point held to the power-up's end

def test_nodeset_is_read_and_garbled_lines_fail():
    folder = scratch("nodeset")
    path = folder / loop.NODESET
    path.write_text("* node voltages\n.nodeset v(rail)=1.0145\n.nodeset v(xdut.rrep)=1.01454\n")
    assert loop.read_nodeset(path) == {"rail": 1.0145, "xdut.rrep": 1.01454}
    path.write_text("* node voltages\n.nodeset v(rail)=one\n")
    with pytest.raises(loop.LoopError, match="line 2 is not a .nodeset of one node"):
        loop.read_nodeset(path)
    path.write_text("* node voltages\n")
    with pytest.raises(loop.LoopError, match="holds no node voltage"):
        loop.read_nodeset(path)
    path.unlink()
    with pytest.raises(loop.LoopError, match="power_up_nodeset.spice is missing"):
        loop.read_nodeset(path)


def state(rail, vcm, inner=0.0):
    return {"v(rail)": rail, "v(vcm)": vcm, "xdut.dump": inner, "i(vsupply)": -1e-8}


END = {"rail": 1.0, "vcm": 0.4, "xdut.dump": 2.0}


def test_state_just_inside_the_tolerance_passes():
    tolerance = loop.STATE_TOLERANCE_V
    assert loop.check_power_up_state(state(1.0 + 0.99 * tolerance, 0.4), END) == \
        pytest.approx((0.99 * tolerance, "rail"))


def test_state_just_past_the_tolerance_fails_naming_the_net():
    tolerance = loop.STATE_TOLERANCE_V
    with pytest.raises(loop.LoopError, match=r"not the power-up's state: vcm at 0\.4101 V against 0\.4 V"):
        loop.check_power_up_state(state(1.0, 0.4 + 1.01 * tolerance), END)


@pytest.mark.parametrize("rail, vcm, worst", [(1.004, 0.402, "rail"), (1.002, 0.404, "vcm")])
def test_the_larger_difference_is_reported_in_either_order(rail, vcm, worst):
    difference, name = loop.check_power_up_state(state(rail, vcm), END)
    assert name == worst and difference == pytest.approx(0.004)


# a net inside the block may float (dump at code 15) and is not compared
def test_nets_inside_the_block_are_left_out():
    assert loop.check_power_up_state(state(1.0, 0.4, inner=0.0), END)[1] in ("rail", "vcm")


def test_state_without_rail_fails():
    with pytest.raises(loop.LoopError, match="share no node rail"):
        loop.check_power_up_state({"v(vcm)": 0.4}, END)


def test_bench_deck_keeps_the_operating_point():
    text = loop.TEMPLATE.read_text()
    assert "\nop\nwrite $op_run all\nac dec" in text[text.index(".control"):]


def test_fallback_operating_point_fails():
    folder = scratch("fallback")
    log = folder / "loop.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(loop.LoopError, match="only by ngspice's pseudo-transient fallback"):
        loop.check_direct_solve(log)
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    loop.check_direct_solve(log)
    log.unlink()
    with pytest.raises(loop.LoopError, match="loop.log is missing"):
        loop.check_direct_solve(log)

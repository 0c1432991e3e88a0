import functools
import math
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
SCRATCH = ROOT / "build/test/code_step"
BENCH = ROOT / "build/bench/code_step.spice"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import code_step_post as post  # noqa: E402
from loop import LoopError  # noqa: E402
from loop import simulate  # noqa: E402
from test_analysis import harness  # noqa: E402

SEQUENCE = ((0.0, 7), (20e-3, 8), (30e-3, 7), (40e-3, 0), (55e-3, 15), (65e-3, 0))
STOP = 80e-3
FINALS = {7: 40e-9, 8: 45e-9, 0: 5e-9, 15: 80e-9}
VD = 0.01
# the pins' edges start 3 ns after the clock and take 100 ns
LAG = 3e-9
EDGE = 100e-9


def scratch(name):
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def bits(code, supply):
    return [(code >> bit & 1) * supply for bit in range(4)]


# records drawn here: each window holds its final Gm, and a kick (peak,
# tau) after a change starts Gm at peak and decays it to the final value

def drawn(kicks=None, sequence=SEQUENCE, stop=STOP, finals=FINALS, supply=3.3, step=2e-6):
    kicks = kicks or {}
    changes = np.array([at for at, _ in sequence[1:]])
    time = np.unique(np.concatenate([np.arange(step, stop + step / 2, step), changes, changes + 1e-9]))
    code = np.zeros_like(time)
    gm = np.zeros_like(time)
    for k, (at, value) in enumerate(sequence):
        inside = time > at
        code[inside] = value
        gm[inside] = finals[value]
        name = f"{sequence[k - 1][1]}_{value}" if k else None
        if name in kicks:
            peak, tau = kicks[name]
            gm[inside] = finals[value] + (peak - finals[value]) * np.exp(-(time[inside] - at) / tau)
    record = {"time": time, "v(vdd)": np.full_like(time, supply), "v(code_value)": code, "v(vd)": np.full_like(time, VD),
              "i(voutp)": gm * VD, "i(voutn)": -gm * VD}
    for bit in range(4):
        record[f"v(code{bit})"] = np.array([bits(int(value), supply)[bit] for value in code])
    return record


def kick(change, settle, peak):
    """The kick after change whose Gm leaves the 1 % band settle seconds after it."""
    final = FINALS[int(change.split("_")[1])]
    return peak, settle / math.log(abs(peak - final) / (0.01 * abs(final)))


def write_record(path, record):
    rows = np.column_stack([record[name] for name in post.COLUMNS])
    lines = [" ".join(post.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def at_time(record, moment):
    return int(np.searchsorted(record["time"], moment))


# figures of drawn records

def test_drawn_changes_give_their_figures():
    kicks = {"7_8": kick("7_8", 1.2e-3, 90e-9), "8_7": kick("8_7", 0.8e-3, 20e-9),
             "0_15": kick("0_15", 1.6e-3, 200e-9), "15_0": kick("15_0", 1.4e-3, -40e-9)}
    figures = post.measure(drawn(kicks))
    assert figures["settle_7_8_ms"] == pytest.approx(1.2, abs=1e-3)
    assert figures["settle_8_7_ms"] == pytest.approx(0.8, abs=1e-3)
    assert figures["settle_0_15_ms"] == pytest.approx(1.6, abs=1e-3)
    assert figures["settle_15_0_ms"] == pytest.approx(1.4, abs=1e-3)
    assert figures["overshoot_7_8"] == pytest.approx(2.0, rel=1e-4)
    assert figures["overshoot_8_7"] == pytest.approx(40 / 45, rel=1e-4)
    assert figures["overshoot_0_15"] == pytest.approx(2.5, rel=1e-4)
    assert figures["overshoot_15_0"] == pytest.approx(0.5, rel=1e-4)
    assert figures["gm_before_7_8_ns"] == pytest.approx(40) and figures["gm_after_7_8_ns"] == pytest.approx(45)
    assert figures["gm_before_0_15_ns"] == pytest.approx(5) and figures["gm_after_0_15_ns"] == pytest.approx(80)
    assert figures["gm_peak_0_15_ns"] == pytest.approx(200, rel=1e-4)
    assert figures["gm_least_15_0_ns"] == pytest.approx(-40, rel=1e-4)
    assert figures["settle_ms"] == pytest.approx(1.6, abs=1e-3)
    assert figures["overshoot"] == pytest.approx(2.5, rel=1e-4)


@pytest.mark.parametrize("settle", [1.99e-3, 2.01e-3])
def test_settle_either_side_of_the_limit(settle):
    figures = post.measure(drawn({"7_8": kick("7_8", settle, 60e-9)}))
    assert figures["settle_7_8_ms"] == pytest.approx(settle * 1e3, abs=2e-4)
    assert (figures["settle_ms"] < 2) == (settle < 2e-3)


# one sample 3 ms after the change, just outside or just inside the band
@pytest.mark.parametrize("share, settle", [(0.0101, 3.0), (0.0099, 1.0)])
def test_band_either_side(share, settle):
    record = drawn({"7_8": kick("7_8", 1e-3, 60e-9)})
    k = at_time(record, 23e-3)
    gm = FINALS[8] * (1 + share)
    record["i(voutp)"][k], record["i(voutn)"][k] = gm * VD, -gm * VD
    assert post.measure(record)["settle_7_8_ms"] == pytest.approx(settle, abs=3e-3)


@pytest.mark.parametrize("ratio", [1.51, 1.49])
def test_overshoot_either_side_of_the_limit(ratio):
    figures = post.measure(drawn({"7_8": (ratio * FINALS[8], 0.2e-3)}))
    assert figures["overshoot_7_8"] == pytest.approx(ratio, rel=1e-4)
    assert (figures["overshoot"] > 1.5) == (ratio > 1.5)


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_worst_of_unequal_changes_is_taken(order):
    names = ["7_8", "8_7", "0_15", "15_0"][::order]
    settles = dict(zip(names, [1.0e-3, 1.5e-3, 2.5e-3, 3.0e-3]))
    ratios = dict(zip(names, [2.0, 3.0, 4.0, 5.0]))
    greater = {"7_8": 45e-9, "8_7": 45e-9, "0_15": 80e-9, "15_0": 80e-9}
    figures = post.measure(drawn({name: kick(name, settles[name], ratios[name] * greater[name]) for name in names}))
    for name in names:
        assert figures[f"settle_{name}_ms"] == pytest.approx(settles[name] * 1e3, abs=1e-3)
        assert figures[f"overshoot_{name}"] == pytest.approx(ratios[name], rel=1e-4)
    assert figures["settle_ms"] == pytest.approx(3.0, abs=1e-3)
    assert figures["overshoot"] == pytest.approx(5.0, rel=1e-4)


def test_reversed_sign_counts_by_its_size():
    figures = post.measure(drawn({"15_0": (-300e-9, 0.5e-3)}))
    assert figures["overshoot_15_0"] == pytest.approx(300 / 80, rel=1e-4)
    assert figures["gm_peak_15_0_ns"] == pytest.approx(-300, rel=1e-4)
    assert figures["gm_least_15_0_ns"] == pytest.approx(-300, rel=1e-4)


def test_settled_change_has_no_settling_time():
    assert post.measure(drawn())["settle_7_8_ms"] == 0


# records that give no figures

def test_zero_final_fails():
    with pytest.raises(post.CodeStepError, match="window of code 0 from 40.000 ms ends with a Gm of 0 nS"):
        post.measure(drawn(finals={**FINALS, 0: 0.0}))


def test_final_that_is_not_a_number_fails():
    record = drawn()
    record["i(voutp)"][at_time(record, 30e-3)] = np.nan
    with pytest.raises(post.CodeStepError, match="Gm is not a number at 30.0000 ms"):
        post.measure(record)


def test_gm_still_moving_late_in_its_window_fails():
    with pytest.raises(post.CodeStepError, match=r"code 0 from 65.000 ms leaves the 1 % band of its final Gm [78]\.\d+ ms after the change, past half of its 15.000 ms"):
        post.measure(drawn({"15_0": kick("15_0", 8e-3, 200e-9)}))


def test_short_window_fails():
    sequence = ((0.0, 7), (20e-3, 8), (28e-3, 7), (40e-3, 0), (55e-3, 15), (65e-3, 0))
    with pytest.raises(post.CodeStepError, match="code 8 from 20.000 ms lasts 8.000 ms, less than 10 ms"):
        post.measure(drawn(sequence=sequence))


def test_record_cut_short_fails():
    with pytest.raises(post.CodeStepError, match="code 0 from 65.000 ms lasts 5.000 ms"):
        post.measure(drawn(stop=70e-3))


@pytest.mark.parametrize("sequence, message", [
    (((0.0, 7), (20e-3, 8), (30e-3, 7), (40e-3, 0), (55e-3, 15), (65e-3, 8)), "change 15 to 0 0 times"),
    (((0.0, 7), (20e-3, 8), (30e-3, 7), (40e-3, 8), (55e-3, 0), (65e-3, 15)), "change 7 to 8 2 times"),
], ids=["missing", "twice"])
def test_change_missing_or_twice_fails(sequence, message):
    with pytest.raises(post.CodeStepError, match=message):
        post.measure(drawn(sequence=sequence, finals=FINALS))


# code3 over the window of code 15, off its level by a little more and a
# little less than the 10 mV allowed
@pytest.mark.parametrize("offset", [0.015, 0.005])
def test_pin_off_its_level(offset):
    record = drawn()
    inside = (record["time"] > 55e-3) & (record["time"] <= 65e-3)
    record["v(code3)"][inside] -= offset
    if offset > post.PIN_TOLERANCE:
        with pytest.raises(post.CodeStepError, match="code3 is at 3.2850 V at 65.0000 ms, not the 3.3000 V of code 15"):
            post.measure(record)
    else:
        post.measure(record)


def test_pins_follow_the_recorded_supply():
    post.measure(drawn(supply=2.7))
    record = drawn(supply=2.7)
    record["v(vdd)"][:] = 3.3
    with pytest.raises(post.CodeStepError, match="not the 3.3000 V of code 7"):
        post.measure(record)


def passing_through(record, at, value, length):
    """The record with code_value on another whole code for length seconds just after the change at at."""
    extra = at + np.linspace(2e-9, length, 5)
    time = record["time"]
    order = np.argsort(np.concatenate([time, extra]), kind="stable")
    changed = {}
    for name, column in record.items():
        if name == "time":
            added = extra
        else:
            added = np.full_like(extra, column[np.searchsorted(time, at + 1.5e-9)])
        changed[name] = np.concatenate([column, added])[order]
    inside = (changed["time"] > at + 1e-9) & (changed["time"] <= at + length)
    changed["v(code_value)"][inside] = value
    return changed


# the pins of a change cross their thresholds apart, so code_value can
# pass a whole code on the way
def test_code_passed_on_the_way_is_part_of_the_change():
    kicks = {"7_8": kick("7_8", 1.2e-3, 90e-9)}
    clean = post.measure(drawn(kicks))
    passed = post.measure(passing_through(drawn(kicks), 20e-3, 15, 0.9e-6))
    assert passed == pytest.approx(clean)


def test_code_held_past_the_step_time_is_a_window():
    record = passing_through(drawn(), 20e-3, 15, 1.1e-6)
    with pytest.raises(post.CodeStepError, match="window of code 15 .* lasts 0.00[01] ms, less than 10 ms"):
        post.measure(record)


@pytest.mark.parametrize("start, stop, value, message", [
    (25e-3, 26e-3, 7.5, r"not a whole code from 0 to 15 between 2[45]\.\d+ ms and 26\.\d+ ms"),
    (25e-3, 26e-3, 16, "not a whole code from 0 to 15 between"),
    (0.0, 1e-3, 7.5, "does not start and end on a whole code"),
])
def test_garbled_code_value_fails(start, stop, value, message):
    record = drawn()
    record["v(code_value)"][(record["time"] > start) & (record["time"] < stop)] = value
    with pytest.raises(post.CodeStepError, match=message):
        post.measure(record)


def test_vd_not_held_fails():
    record = drawn()
    record["v(vd)"] = np.linspace(0.009, 0.011, len(record["time"]))
    with pytest.raises(post.CodeStepError, match="vd is not held"):
        post.measure(record)


# the file the deck writes

def test_file_round_trip():
    folder = scratch("round_trip")
    record = drawn({"0_15": (160e-9, 0.3e-3)})
    write_record(folder / post.DATA, record)
    read = post.read_data(folder / post.DATA)
    assert post.measure(read) == pytest.approx(post.measure(record), rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["time v(vdd)"] + lines[1:], "does not open with the columns"),
    (lambda lines: lines[:500] + ["not numbers"] + lines[500:], "line 501 of code_step.dat is not 10 numbers"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:], "line 501 of code_step.dat is not 10"),
    (lambda lines: lines[:500] + [lines[500].replace(lines[500].split()[1], "nan", 1)] + lines[501:], "not finite"),
    (lambda lines: lines[:1] + lines[1:500][::-1] + lines[500:], "time of code_step.dat falls"),
    (lambda lines: lines[:50], "holds 49 rows, fewer than 100"),
    (lambda lines: [], "does not open with the columns"),
], ids=["header", "text", "short line", "nan", "time falls", "few rows", "empty"])
def test_garbled_file_fails(change, message):
    folder = scratch("garbled")
    write_record(folder / post.DATA, drawn())
    lines = (folder / post.DATA).read_text().splitlines()
    (folder / post.DATA).write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(post.CodeStepError, match=message):
        post.read_data(folder / post.DATA)


def test_rows_of_one_time_keep_the_last():
    folder = scratch("one_time")
    write_record(folder / post.DATA, drawn())
    rows = len(post.read_data(folder / post.DATA)["time"])
    lines = (folder / post.DATA).read_text().splitlines()
    words = lines[300].split()
    later = " ".join(words[:1] + [f"{float(word) * 1.001:.12e}" for word in words[1:]])
    (folder / post.DATA).write_text("\n".join(lines[:301] + [later] + lines[301:]) + "\n")
    read = post.read_data(folder / post.DATA)
    assert len(read["time"]) == rows
    assert read["v(vdd)"][np.searchsorted(read["time"], float(words[0]))] == pytest.approx(3.3 * 1.001)


def test_missing_file_fails():
    with pytest.raises(post.CodeStepError, match="the bench wrote no .*missing/code_step.dat"):
        post.read_data(scratch("missing") / post.DATA)


def run_script(folder, *arguments):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "bench/code_step_post.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in printed.items()}


def test_script_prints_figures():
    folder = scratch("script")
    write_record(folder / post.DATA, drawn({"15_0": kick("15_0", 2.5e-3, 120e-9)}))
    done, figures = run_script(folder)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ms"] == pytest.approx(2.5, abs=1e-3)
    assert figures["overshoot"] == pytest.approx(1.5, rel=1e-5)
    assert len(figures) == 4 * 6 + 2


@pytest.mark.parametrize("folder, arguments, message", [
    (None, [], "SIGNOFF_DIR is not set and no --data is given"),
    ("empty", [], "the bench wrote no"),
], ids=["no folder", "no file"])
def test_script_fails_without_its_file(folder, arguments, message):
    done, figures = run_script(scratch(folder) if folder else None, *arguments)
    assert done.returncode == 1 and message in done.stderr and not figures


# the register alone in ngspice, with the sequence of the bench

@functools.cache
def bench_text():
    made = subprocess.run(["make", "-s", str(BENCH.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    return BENCH.read_text()


def register_line():
    found = re.search(r"(?m)^xcode .*(\n\+.*)*", bench_text())
    assert found, f"{BENCH.name} holds no xcode instance"
    return found[0]


def register_run(name, supply="PWL(0 0 1m 3.3)", line=None):
    folder = scratch(name)
    deck = folder / "register.spice"
    deck.write_text(f"""* code_steps alone
.include {ROOT}/bench/code_steps.spice
vsupply vdd 0 {supply}
{line or register_line()}
ccode0 code0 0 1p
ccode1 code1 0 1p
ccode2 code2 0 1p
ccode3 code3 0 1p
.control
set num_threads=1
tran 2u 80m 0 20u uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata register.dat v(vdd) v(code_value) v(code0) v(code1) v(code2) v(code3)
.endc
.end
""")
    simulate(deck, outputs=("register.dat",), log_name="register.log")
    table = np.loadtxt(folder / "register.dat", skiprows=1)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3:7].T


def test_bench_steps_the_stated_sequence():
    line = register_line()
    for word in ("start=7", "at1=20m", "to1=8", "at2=30m", "to2=7", "at3=40m", "to3=0", "at4=55m", "to4=15",
                 "at5=65m", "to5=0", "edge=100n"):
        assert re.search(rf"(?<!\S){re.escape(word)}(?!\S)", line), f"{word} is not in {line}"
    assert "tran 2u 80m 0 20u uic" in bench_text()


@pytest.mark.parametrize("supply, level", [("PWL(0 0 1m 3.3)", 3.3), ("PWL(0 0 1m 2.7)", 2.7),
                                           ("PWL(0 0 1m 3.6)", 3.6)], ids=["3.3 V", "2.7 V", "3.6 V"])
def test_pins_hold_each_code_at_the_supply(supply, level):
    time, vdd, code, pins = register_run(f"levels_{level}", supply)
    for start, value in SEQUENCE:
        for moment in (start + 5e-3, start + 9.99e-3):
            k = np.searchsorted(time, moment)
            assert code[k] == pytest.approx(value)
            assert vdd[k] == pytest.approx(level)
            for bit in range(4):
                assert pins[bit][k] == pytest.approx(bits(value, level)[bit], abs=1e-3), (moment, bit)


def test_pins_change_together_at_the_stated_times():
    time, vdd, code, pins = register_run("edges")
    for (_, before), (at, after) in zip(SEQUENCE, SEQUENCE[1:]):
        window = (time > at - 1e-6) & (time < at + 1e-6)
        for bit in range(4):
            old, new = bits(before, 3.3)[bit], bits(after, 3.3)[bit]
            v = pins[bit][window]
            t = time[window]
            if old == new:
                assert np.all(np.abs(v - old) < 1e-3), (at, bit)
                continue
            rising = new > old
            share = (v - old) / (new - old)
            assert np.all(np.diff(share) >= -1e-9), (at, bit)
            crossing = {level: np.interp(level, share, t) for level in (0.1, 0.5, 0.9)}
            assert crossing[0.5] - at == pytest.approx(LAG + EDGE / 2, abs=1e-9), (at, bit, rising)
            assert crossing[0.9] - crossing[0.1] == pytest.approx(0.8 * EDGE, abs=1e-9), (at, bit, rising)
        assert code[np.searchsorted(time, at) - 1] == before and code[np.searchsorted(time, at + 1e-8)] == after


def test_pins_follow_the_supply_ramp_and_a_step():
    time, vdd, code, pins = register_run("supply_step", "PWL(0 0 1m 2.7 60m 2.7 60.01m 3.6)")
    for moment, supply, value in ((0.5e-3, 1.35, 7), (59.9e-3, 2.7, 15), (62e-3, 3.6, 15)):
        assert np.interp(moment, time, vdd) == pytest.approx(supply, abs=1e-3)
        for bit in range(4):
            want = bits(value, supply)[bit]
            assert np.interp(moment, time, pins[bit]) == pytest.approx(want, abs=1e-3), (moment, bit)


@pytest.mark.parametrize("old, new", [
    ("to4=15", "to4=16"),
    ("to1=8", "to1=8.5"),
    ("at3=40m", "at3=25m"),
    ("edge=100n", ""),
    ("edge=100n", "edge=0"),
], ids=["code 16", "code 8.5", "times fall", "no edge", "edge 0"])
def test_bad_sequence_stops_ngspice(old, new):
    line = register_line()
    assert old in line
    with pytest.raises(LoopError, match="ngspice failed") as failure:
        register_run("bad", line=line.replace(old, new))
    assert "xcode.vclock" in (SCRATCH / "bad/register.log").read_text(), str(failure.value)


# the bench on a stand-in block whose figures are known by hand: after a
# step from G1 to G2, Gm = G2 + 4 (G2 - G1) exp(-t/0.5 ms)

TAU = 0.5e-3
STAND_IN = {code: 5e-9 * (code + 1) for code in (7, 8, 0, 15)}


def hand_figures(before, after):
    first, second = STAND_IN[before], STAND_IN[after]
    peak = second + 4 * (second - first)
    settle = TAU * math.log(abs(peak - second) / (0.01 * second))
    return settle * 1e3, max(abs(peak), first, second) / max(first, second)


@functools.cache
def stand_in_run():
    folder = scratch("stand_in")
    text = bench_text().replace("$ROOT", str(ROOT))
    lines = [line for line in text.splitlines() if not line.lower().startswith(".lib")]
    lines.insert(1, f".include {CASES / 'code_step_block.spice'}")
    deck = folder / "code_step.spice"
    deck.write_text("\n".join(lines) + "\n")
    simulate(deck, outputs=(post.DATA,), log_name="code_step.log")
    done, figures = run_script(folder)
    assert done.returncode == 0, done.stderr
    assert "code pins hold code 0" in (folder / "code_step.log").read_text()
    return folder, figures


@pytest.mark.parametrize("before, after", [(7, 8), (8, 7), (0, 15), (15, 0)])
def test_stand_in_matches_hand_figures(before, after):
    _, figures = stand_in_run()
    settle, overshoot = hand_figures(before, after)
    assert figures[f"settle_{before}_{after}_ms"] == pytest.approx(settle, abs=0.01)
    assert figures[f"overshoot_{before}_{after}"] == pytest.approx(overshoot, rel=0.005)
    assert figures[f"gm_after_{before}_{after}_ns"] == pytest.approx(STAND_IN[after] * 1e9, rel=1e-3)


def test_stand_in_worst_figures():
    _, figures = stand_in_run()
    assert figures["settle_ms"] == pytest.approx(hand_figures(15, 0)[0], abs=0.01)
    assert figures["overshoot"] == pytest.approx(hand_figures(0, 15)[1], rel=0.005)


# the same run read here between the stated change times, the settling
# time on a grid of 1 us
def test_stand_in_matches_own_reading_of_the_waveform():
    folder, figures = stand_in_run()
    table = np.loadtxt(folder / post.DATA, skiprows=1)
    time = table[:, 0]
    gm = (table[:, 8] - table[:, 9]) / 2 / table[:, 7]
    ends = [at for at, _ in SEQUENCE[2:]] + [STOP]
    for (_, before), (at, after), end in zip(SEQUENCE, SEQUENCE[1:], ends):
        name = f"{before}_{after}"
        if f"settle_{name}_ms" not in figures:
            continue
        grid = np.arange(at, end, 1e-6)
        reading = np.interp(grid, time, gm)
        final = reading[-1]
        outside = np.nonzero(np.abs(reading - final) > 0.01 * abs(final))[0]
        settle = (grid[outside[-1]] - at) * 1e3
        inside = (time > at) & (time <= end)
        overshoot = np.max(np.abs(gm[inside])) / max(abs(reading[0]), abs(final))
        assert figures[f"settle_{name}_ms"] == pytest.approx(settle, abs=2e-3)
        assert figures[f"overshoot_{name}"] == pytest.approx(overshoot, rel=1e-3)


if __name__ == "__main__":
    sys.exit(harness(__file__))

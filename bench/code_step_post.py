"""Settling and overshoot of Gm after the code changes of the code_step bench, from the file its deck writes."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

DATA = "code_step.dat"
COLUMNS = ("time", "v(vdd)", "v(code_value)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(vd)",
           "i(voutp)", "i(voutn)")
CHANGES = ((7, 8), (8, 7), (0, 15), (15, 0))
BAND = 0.01
LEAST_WINDOW = 10e-3
LEAST_ROWS = 100
PIN_TOLERANCE = 0.01
# under 1 pS, the current at vd = 10 mV is under the benches' abstol of 10 fA
LEAST_GM = 1e-12
# code_value steps from one code to the next in 1 ns, so samples off a
# whole code for longer than this are garbled
STEP_TIME = 1e-6


class CodeStepError(Exception):
    pass


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise CodeStepError(f"the bench wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(word.lower() for word in lines[0].split()) != COLUMNS:
        raise CodeStepError(f"{path.name} does not open with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise CodeStepError(f"line {number} of {path.name} is not {len(COLUMNS)} numbers: '{line.strip()[:80]}'")
        rows.append(values)
    if len(rows) < LEAST_ROWS:
        raise CodeStepError(f"{path.name} holds {len(rows)} rows, fewer than {LEAST_ROWS}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CodeStepError(f"{path.name} holds a value that is not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise CodeStepError(f"the time of {path.name} falls")
    # ngspice takes steps finer than the printed time resolves (ss, -40 C),
    # so of rows that print one time only the last is kept
    table = table[np.append(steps > 0, True)]
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


def transconductance(record):
    vd = record["v(vd)"]
    if vd[-1] == 0 or np.any(np.abs(vd - vd[-1]) > 1e-3 * abs(vd[-1])):
        raise CodeStepError("vd is not held at one level other than 0 V")
    gm = (record["i(voutp)"] - record["i(voutn)"]) / 2 / vd
    if not np.all(np.isfinite(gm)):
        raise CodeStepError(f"Gm is not a number at {record['time'][~np.isfinite(gm)][0] * 1e3:.4f} ms")
    return gm


def windows(time, code):
    """Each held code as (code, index of the change, index of its last sample); the first starts at index 0."""
    whole = np.round(code)
    held = (np.abs(code - whole) <= 0.01) & (whole >= 0) & (whole <= 15)
    if not (held[0] and held[-1]):
        raise CodeStepError("code_value does not start and end on a whole code from 0 to 15")
    found = []
    last = None
    for k in np.nonzero(held)[0]:
        if last is not None and k > last + 1 and time[k] - time[last] > STEP_TIME:
            raise CodeStepError(f"code_value is not a whole code from 0 to 15 between {time[last] * 1e3:.4f} ms "
                                f"and {time[k] * 1e3:.4f} ms")
        if found and whole[k] == found[-1][0]:
            found[-1][2] = k
        else:
            found.append([int(whole[k]), last if last is not None else 0, k])
        last = k

    # the four pins of a change cross their thresholds a few nanoseconds
    # apart, so code_value can pass through another whole code for a sample
    # or two on the way; such a pass is part of the change, not a window
    kept = []
    for code, change, end in found:
        if kept and time[end] - time[change] < STEP_TIME and end != len(time) - 1:
            continue
        if kept and code == kept[-1][0]:
            kept[-1][2] = end
            continue
        kept.append([code, kept[-1][2] if kept else change, end])
    return [tuple(window) for window in kept]


def check_pins(record, code, k):
    supply = record["v(vdd)"][k]
    for bit in range(4):
        want = (code >> bit & 1) * supply
        got = record[f"v(code{bit})"][k]
        if abs(got - want) > PIN_TOLERANCE:
            raise CodeStepError(f"code{bit} is at {got:.4f} V at {record['time'][k] * 1e3:.4f} ms, not the "
                                f"{want:.4f} V of code {code} (supply {supply:.4f} V)")


def settling(time, gm, change, last):
    """Final Gm, settling time, the Gm of greatest size and the least Gm after the change at index change."""
    t, g = time[change + 1:last + 1], gm[change + 1:last + 1]
    final = g[-1]
    deviation = g - final
    band = BAND * abs(final)
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        settled = time[change]
    else:
        j = outside[-1]
        edge = math.copysign(band, deviation[j])
        settled = t[j] + (deviation[j] - edge) / (deviation[j] - deviation[j + 1]) * (t[j + 1] - t[j])
    peak = g[np.argmax(np.abs(g))]
    return final, settled - time[change], peak, g.min()


def measure(record):
    time = record["time"]
    gm = transconductance(record)
    found = windows(time, record["v(code_value)"])
    settled = []
    for code, change, last in found:
        length = time[last] - time[change]
        start = f"the window of code {code} from {time[change] * 1e3:.3f} ms"
        if length < LEAST_WINDOW - STEP_TIME:
            raise CodeStepError(f"{start} lasts {length * 1e3:.3f} ms, less than {LEAST_WINDOW * 1e3:g} ms")
        check_pins(record, code, last)
        final, settle, peak, least = settling(time, gm, change, last)
        if not abs(final) >= LEAST_GM:
            raise CodeStepError(f"{start} ends with a Gm of {final * 1e9:.6g} nS, which is no value")
        # a Gm still moving in the second half of its window has no final
        # value to be held to
        if settle > length / 2:
            raise CodeStepError(f"{start} leaves the 1 % band of its final Gm {settle * 1e3:.3f} ms after the "
                                f"change, past half of its {length * 1e3:.3f} ms")
        settled.append((code, final, settle, peak, least))

    figures = {}
    for before, after in CHANGES:
        matches = [k for k in range(1, len(settled)) if (settled[k - 1][0], settled[k][0]) == (before, after)]
        if len(matches) != 1:
            raise CodeStepError(f"the record holds the change {before} to {after} {len(matches)} times, not once")
        k = matches[0]
        gm_before = settled[k - 1][1]
        _, gm_after, settle, peak, least = settled[k]
        name = f"{before}_{after}"
        figures[f"settle_{name}_ms"] = settle * 1e3
        figures[f"overshoot_{name}"] = abs(peak) / max(abs(gm_before), abs(gm_after))
        figures[f"gm_before_{name}_ns"] = gm_before * 1e9
        figures[f"gm_after_{name}_ns"] = gm_after * 1e9
        figures[f"gm_peak_{name}_ns"] = peak * 1e9
        figures[f"gm_least_{name}_ns"] = least * 1e9
    names = [f"{before}_{after}" for before, after in CHANGES]
    figures["settle_ms"] = max(figures[f"settle_{name}_ms"] for name in names)
    figures["overshoot"] = max(figures[f"overshoot_{name}"] for name in names)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help=f"the file the deck wrote (default $SIGNOFF_DIR/{DATA})")
    arguments = parser.parse_args(argv)
    try:
        if arguments.data:
            path = Path(arguments.data)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA
        else:
            raise CodeStepError("SIGNOFF_DIR is not set and no --data is given")
        figures = measure(read_data(path))
    except CodeStepError as error:
        print(f"code_step: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

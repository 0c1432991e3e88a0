"""Runs the phase model of bench/phases.spice alone in ngspice and measures its phases.

The gaps are taken between 50 % crossings of the supply at that moment: from
each fall of phi1 to the next rise of phi2, and from each fall of phi2 to the
next rise of phi1. The clearance is the same at 10 % of the supply, and a
clearance of zero or less is an overlap. The levels are read in the middle of
each high and low interval, against the supply there.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import LoopError  # noqa: E402
from loop import simulate as run_ngspice  # noqa: E402

MODEL = Path(__file__).resolve().parent / "phases.spice"
DATA = "phases.dat"
LOG = "phases.log"
# the gaps and widths of the model are exact at 50 %, since both edges of a
# gap are the same 10 ns ramp; 1 ns allows for the master clock's own 1 ns
# edges, and a gap 10 ns short of the stated one fails
TIME_TOLERANCE = 1e-9
LEVEL_TOLERANCE = 1e-3
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class PhaseError(Exception):
    pass


def number(name, text):
    """A positive SPICE number such as 900u or 1k; anything else fails naming the argument."""
    raw = str(text).strip().lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if raw.endswith(suffix):
            head, scale = raw[:-len(suffix)], UNITS[suffix]
            break
    else:
        head, scale = raw, 1.0
    try:
        value = float(head) * scale
    except ValueError:
        raise PhaseError(f"argument {name}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PhaseError(f"argument {name}: '{text}' is not a positive number")
    return value


def deck_text(rate, track, gap, supply, stop, model=MODEL):
    return f"""* phase model alone
.include {Path(model).resolve()}
vsupply vdd 0 {supply}
xphases phi1 phi2 vdd phases rate={rate!r} track={track!r} gap={gap!r}
.control
set num_threads=1
tran 1u {stop!r} 0 1u
wrdata {DATA} v(phi1) v(phi2) v(vdd)
.endc
.end
"""


def simulate(folder, rate, track, gap, supply, periods=3, model=MODEL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "phases.spice"
    deck.write_text(deck_text(rate, track, gap, supply, periods / rate, model))
    # the loop bench's runner: one thread, and every error line of ngspice fails
    try:
        run_ngspice(deck, outputs=(DATA,), log_name=LOG)
    except LoopError as error:
        raise PhaseError(f"the phase model: {error}") from None
    return read_data(folder / DATA)


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise PhaseError(f"{path.name} holds a line that is not numbers") from None
    if table.shape[0] < 3 or table.shape[1] != 6:
        raise PhaseError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns, not time and "
                         "three vectors")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def crossings(t, v, level, rising):
    above = v > level
    distance = v - level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        if bool(above[k + 1]) != rising:
            continue
        share = distance[k] / (distance[k] - distance[k + 1])
        found.append(t[k] + share * (t[k + 1] - t[k]))
    return found


def least_gap(falls, rises):
    """Least time from each fall of one phase to the next rise of the other; None if no pair."""
    gaps = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall - 1e-15]
        if later:
            gaps.append(later[0] - fall)
    return min(gaps) if gaps else None


def intervals(t, rises, falls, stop):
    spans = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        spans.append((rise, later[0] if later else stop))
    return spans


def measure(t, phi1, phi2, vdd):
    t, phi1, phi2, vdd = (np.asarray(x, dtype=float) for x in (t, phi1, phi2, vdd))
    if not (len(t) == len(phi1) == len(phi2) == len(vdd)) or len(t) < 3:
        raise PhaseError("the phases, the supply and the time have different lengths or too few points")
    if not np.all(np.isfinite(np.concatenate([t, phi1, phi2, vdd]))) or np.any(np.diff(t) <= 0):
        raise PhaseError("the phases hold a value that is not finite or a time that does not rise")
    if np.any(vdd <= 0):
        raise PhaseError("the supply is not above 0 V everywhere")
    figures = {}
    edges = {}
    for share, tag in ((0.5, "half"), (0.1, "tenth")):
        level = share * vdd
        edges[tag] = {name: (crossings(t, v, level, True), crossings(t, v, level, False))
                      for name, v in (("phi1", phi1), ("phi2", phi2))}
    half, tenth = edges["half"], edges["tenth"]
    for first, second in (("phi1", "phi2"), ("phi2", "phi1")):
        gap = least_gap(half[first][1], half[second][0])
        if gap is None:
            raise PhaseError(f"no fall of {first} is followed by a rise of {second}")
        figures[f"gap_{first}_{second}_us"] = gap * 1e6
        clear = least_gap(tenth[first][1], tenth[second][0])
        figures[f"clear_{first}_{second}_us"] = clear * 1e6 if clear is not None else -math.inf
    # both above a tenth of the supply at one sample is an overlap too
    both = (phi1 > 0.1 * vdd) & (phi2 > 0.1 * vdd)
    figures["overlap_points"] = int(np.count_nonzero(both))
    widths = [fall - rise for rise, fall in intervals(t, *half["phi1"], t[-1]) if fall < t[-1]]
    if not widths:
        raise PhaseError("phi1 has no whole high interval")
    figures["track_least_us"] = min(widths) * 1e6
    figures["track_greatest_us"] = max(widths) * 1e6
    high, low = 0.0, 0.0
    for name, v in (("phi1", phi1), ("phi2", phi2)):
        rises, falls = half[name]
        for rise, fall in intervals(t, rises, falls, t[-1]):
            mid = 0.5 * (rise + fall)
            high = max(high, abs(np.interp(mid, t, v) - np.interp(mid, t, vdd)))
        for fall, rise in intervals(t, falls, rises, t[-1]):
            low = max(low, abs(np.interp(0.5 * (fall + rise), t, v)))
    figures["high_error_mv"] = high * 1e3
    figures["low_error_mv"] = low * 1e3
    return figures


def check(figures, gap, track):
    failures = []
    for key in ("gap_phi1_phi2_us", "gap_phi2_phi1_us"):
        if figures[key] * 1e-6 < gap - TIME_TOLERANCE:
            failures.append(f"{key} = {figures[key]:.4f} us is under the stated gap of {gap * 1e6:g} us")
    for key in ("clear_phi1_phi2_us", "clear_phi2_phi1_us"):
        if figures[key] <= 0:
            failures.append(f"the phases overlap ({key} = {figures[key]:.4f} us)")
    if figures["overlap_points"]:
        failures.append(f"the phases overlap at {figures['overlap_points']} points")
    for key in ("track_least_us", "track_greatest_us"):
        if abs(figures[key] * 1e-6 - track) > TIME_TOLERANCE:
            failures.append(f"{key} = {figures[key]:.4f} us is not the stated track time of {track * 1e6:g} us")
    for key in ("high_error_mv", "low_error_mv"):
        if figures[key] > LEVEL_TOLERANCE * 1e3:
            failures.append(f"{key} = {figures[key]:.3f} mV is more than {LEVEL_TOLERANCE * 1e3:g} mV")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rate", required=True, help="samples per second, such as 1k or 100")
    parser.add_argument("--track", required=True, help="track time, such as 900u")
    parser.add_argument("--gap", required=True, help="gap the phases are stated to keep, such as 2u")
    parser.add_argument("--model-gap", help="gap given to the model, if not the stated one")
    parser.add_argument("--supply", default="3.3", help="vdd source, a level or a PWL(...) of a step")
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--out", default="build/phases")
    arguments = parser.parse_args(argv)
    try:
        rate = number("rate", arguments.rate)
        track = number("track", arguments.track)
        gap = number("gap", arguments.gap)
        model_gap = number("model-gap", arguments.model_gap) if arguments.model_gap else gap
        if arguments.periods < 2:
            raise PhaseError(f"argument periods: {arguments.periods} leaves no whole period")
        figures = measure(*simulate(arguments.out, rate, track, model_gap, arguments.supply, arguments.periods))
        failures = check(figures, gap, track)
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for failure in failures:
        print(f"phases: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

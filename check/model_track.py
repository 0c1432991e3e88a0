import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/spoilt_gm.spice"
OSDI = ROOT / "build/spoilt_gm.osdi"
MODEL = ROOT / "veriloga/spoilt_gm.spice"
OUT = ROOT / "build/model_track"
PORTS = "inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss"

CODES = (0, 8, 15)
TEMPERATURES = (-40, 27, 125)
CORNER = "tt"
VDD = 3.3
KINDS = ("transistor", "model")

# vd is held at -150 mV through the supply ramp and then ramped to +150 mV at
# 0.15 V/s, the rate of the dc bench, on a 2 ms (0.3 mV) grid
VD_START = -0.150
VD_STOP = 0.150
SETTLE = 20e-3
STEP = 2e-3
RAMP_TIME = 2.0
GRID_POINTS = 1001
WINDOW_STEPS = 30
WINDOW = WINDOW_STEPS * (VD_STOP - VD_START) / (GRID_POINTS - 1)
RUN_SECONDS = 600

# the model may miss the transistor Gm by at most this share of the
# transistor Gm at balance, anywhere over the vd range. The first fitted
# card left 1.18 % (the card's header gives the figure of the last fit), and
# 2 % is a quarter of the 8 % flatness limit, so a filter corner set on the
# model lands within 2 % on the block
TOLERANCE_PCT = 2.0

COLUMNS = ("time", "v(vd)", "i(voutp)", "i(voutn)", "i(vsupply)", "v(vcm)", "v(rail)")
COMMAND = "python3 check/model_track.py"

DECK = """* model_track, {kind} spoilt_gm at {corner}, code {code}, {temp} C
.lib cornerMOShv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
.include {dut}
.include {root}/bench/code_register.spice
.include {root}/bench/ptat.spice
.temp {temp}
.param vdd={vdd}
.param code={code}

Vsupply vdd 0 PWL(0 0 1m {{vdd}})
xdut inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd 0 spoilt_gm
Ecm cm 0 vcm 0 1
Vd vd 0 PWL(0 {start} {settle} {start} {end_time} {stop})
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Voutp outp cm 0
Voutn outn cm 0
Ciref iref 0 1p
Ccode0 code0 0 1p
Ccode1 code1 0 1p
Ccode2 code2 0 1p
Ccode3 code3 0 1p

.options abstol=1e-14 reltol=1e-6 gmin=1e-15 rshunt=1e15 itl1=1000 itl2=1000 method=gear

.control
set num_threads=1
tran {step} {end_time} uic
.include {root}/bench/code_check.spice
linearize
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata track.txt v(vd) i(Voutp) i(Voutn) i(Vsupply) v(vcm) v(rail)
quit 0
.endc
.end
"""


class TrackError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_name(kind, code, temp):
    return f"{kind}_code{code}_t{temp}"


def deck(kind, code, temp, dut):
    return DECK.format(kind=kind, corner=CORNER, code=code, temp=temp, dut=dut, root=ROOT, vdd=VDD,
                       start=VD_START, stop=VD_STOP, settle=SETTLE, end_time=SETTLE + RAMP_TIME, step=STEP)


def spiceinit(pdk_root, osdi=None):
    kit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise TrackError(f"PDK_ROOT '{pdk_root}' holds no ihp-sg13g2 ngspice start-up file ({kit})")
    text = kit.read_text()
    if osdi is not None:
        text += f"\nosdi '{Path(osdi).resolve()}'\n"
    return text


# one run folder a worker; ngspice has one thread
def simulate(folder, kind, code, temp, dut, init):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.spice").write_text(deck(kind, code, temp, dut))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise TrackError(f"{shown(folder)}: ngspice ran past {RUN_SECONDS} s") from None
    except FileNotFoundError:
        raise TrackError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise TrackError(f"{shown(folder)}: ngspice failed ({errors[0] if errors else 'exit ' + str(done.returncode)})")
    if f"code pins hold code {code}" not in log:
        raise TrackError(f"{shown(folder)}: the code check did not report code {code}")


def read_track(path):
    path = Path(path)
    if not path.is_file():
        raise TrackError(f"{shown(path)}: simulation result is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise TrackError(f"{shown(path)}: simulation result is empty")
    header = tuple(word.lower() for word in lines[0].split())
    if header != COLUMNS:
        raise TrackError(f"{shown(path)}: columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(np.isfinite(values)):
            raise TrackError(f"{shown(path)}: line {number}: can't parse '{line.strip()}'")
        rows.append(values)
    data = np.array(rows).reshape(-1, len(COLUMNS))
    time = data[:, 0]
    ramp = time >= SETTLE - STEP / 100
    if np.count_nonzero(ramp) != GRID_POINTS:
        raise TrackError(f"{shown(path)}: {np.count_nonzero(ramp)} points on the ramp, not {GRID_POINTS}")
    data = data[ramp]
    vd = data[:, 1]
    expected = np.linspace(VD_START, VD_STOP, GRID_POINTS)
    if np.max(np.abs(vd - expected)) > 1e-6:
        raise TrackError(f"{shown(path)}: vd does not follow the ramp from {VD_START * 1e3:g} mV "
                         f"to {VD_STOP * 1e3:g} mV")
    return {
        "vd": expected,
        "iout": (data[:, 2] - data[:, 3]) / 2,
        "idd": -data[:, 4],
        "vcm": data[:, 5],
        "rail": data[:, 6],
    }


# Gm is the secant of iout over a window of WINDOW_STEPS grid steps, as in the dc bench
def window_gm(vd, iout):
    vd = np.asarray(vd, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if len(vd) != len(iout) or len(vd) <= WINDOW_STEPS:
        raise TrackError(f"{len(vd)} vd points and {len(iout)} currents can't make a {WINDOW_STEPS}-step window")
    centre = (vd[WINDOW_STEPS:] + vd[:-WINDOW_STEPS]) / 2
    gm = (iout[WINDOW_STEPS:] - iout[:-WINDOW_STEPS]) / (vd[WINDOW_STEPS:] - vd[:-WINDOW_STEPS])
    return centre, gm


def balance_index(centre):
    index = int(np.argmin(np.abs(centre)))
    if abs(centre[index]) > 1e-9:
        raise TrackError("no Gm window is centred on vd = 0")
    return index


# the error of every window, as a share of the transistor Gm at balance
def errors(centre, gm_transistor, gm_model):
    gm0 = gm_transistor[balance_index(centre)]
    if not gm0 > 0:
        raise TrackError(f"the transistor Gm at balance is {gm0 * 1e9:.4g} nS, not positive")
    return 100 * (np.asarray(gm_model) - np.asarray(gm_transistor)) / gm0


def largest_error(records):
    if not records:
        raise TrackError("no code and temperature to compare")
    return max(records, key=lambda record: (abs(record["error_pct"]), -record["code"], -record["temp"]))


def within_tolerance(error_pct, tolerance=TOLERANCE_PCT):
    return abs(error_pct) <= tolerance


def compare(out, code, temp):
    transistor = read_track(out / run_name("transistor", code, temp) / "track.txt")
    model = read_track(out / run_name("model", code, temp) / "track.txt")
    centre, gm_transistor = window_gm(transistor["vd"], transistor["iout"])
    _, gm_model = window_gm(model["vd"], model["iout"])
    error = errors(centre, gm_transistor, gm_model)
    worst = int(np.argmax(np.abs(error)))
    zero = balance_index(centre)
    record = {
        "code": code, "temp": temp,
        "gm0_transistor_ns": gm_transistor[zero] * 1e9, "gm0_model_ns": gm_model[zero] * 1e9,
        "error_pct": float(error[worst]), "at_vd_mv": float(centre[worst] * 1e3),
        "idd_transistor_na": float(transistor["idd"][GRID_POINTS // 2] * 1e9),
        "idd_model_na": float(model["idd"][GRID_POINTS // 2] * 1e9),
    }
    curve = [(code, temp, centre[k] * 1e3, gm_transistor[k] * 1e9, gm_model[k] * 1e9)
             for k in range(len(centre))]
    return record, curve


def write_results(out, records, curves):
    with open(out / "track.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["code", "temp_c", "vd_mv", "gm_transistor_ns", "gm_model_ns"])
        for code, temp, vd_mv, gm_transistor, gm_model in curves:
            writer.writerow([code, temp, f"{vd_mv:.1f}", f"{gm_transistor:.4f}", f"{gm_model:.4f}"])
    with open(out / "summary.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        names = ["code", "temp", "gm0_transistor_ns", "gm0_model_ns", "error_pct", "at_vd_mv",
                 "idd_transistor_na", "idd_model_na"]
        writer.writerow([name if name != "temp" else "temp_c" for name in names])
        for record in records:
            writer.writerow([record["code"], record["temp"]]
                            + [f"{record[name]:.4f}" for name in names[2:]])


def run_all(out, netlist, osdi, model, jobs, kinds=KINDS):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrackError("PDK_ROOT is not set")
    needed = {"transistor": [(netlist, "extracted netlist")], "model": [(osdi, "OSDI file"), (model, "model card")]}
    for path, what in (item for kind in kinds for item in needed[kind]):
        if not Path(path).is_file():
            raise TrackError(f"{shown(path)}: {what} is missing")
    if "transistor" in kinds and f".subckt spoilt_gm {PORTS}" not in Path(netlist).read_text():
        raise TrackError(f"{shown(netlist)}: no .subckt spoilt_gm with the ports {PORTS}")
    inits = {"transistor": spiceinit(pdk_root), "model": spiceinit(pdk_root, osdi)}
    duts = {"transistor": Path(netlist).resolve(), "model": Path(model).resolve()}
    tasks = [(kind, code, temp) for code in CODES for temp in TEMPERATURES for kind in kinds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, out / run_name(kind, code, temp), kind, code, temp, duts[kind], inits[kind])
                   for kind, code, temp in tasks]
        failures = []
        for future in futures:
            try:
                future.result()
            except TrackError as error:
                failures.append(str(error))
    if failures:
        raise TrackError("; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Verilog-A model of spoilt_gm against its extracted netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--osdi", type=Path, default=OSDI)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--compare-only", action="store_true",
                        help="judge the runs already in --out, without ngspice")
    parser.add_argument("--transistor-only", action="store_true",
                        help="run the extracted netlist alone, for check/model_fit.py, and judge nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: must be at least 1")

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for name in ("track.csv", "summary.csv"):
            (args.out / name).unlink(missing_ok=True)
        if not args.compare_only:
            run_all(args.out, args.netlist, args.osdi, args.model, args.jobs,
                    ("transistor",) if args.transistor_only else KINDS)
        if args.transistor_only:
            print(f"wrote the transistor runs into {shown(args.out)}")
            return 0
        records, curves = [], []
        for code in CODES:
            for temp in TEMPERATURES:
                record, curve = compare(args.out, code, temp)
                records.append(record)
                curves.extend(curve)
    except TrackError as error:
        print(f"model_track: error: {error}", file=sys.stderr)
        return 1

    write_results(args.out, records, curves)
    for record in records:
        print(f"code {record['code']:2d}, {record['temp']:4d} C: Gm(0) {record['gm0_transistor_ns']:.2f} nS "
              f"transistor, {record['gm0_model_ns']:.2f} nS model; largest error {record['error_pct']:+.2f} % "
              f"at vd = {record['at_vd_mv']:+.1f} mV")
    worst = largest_error(records)
    verdict = "pass" if within_tolerance(worst["error_pct"]) else "FAIL"
    print(f"largest Gm error {abs(worst['error_pct']):.2f} % of Gm(0) at code {worst['code']}, {worst['temp']} C, "
          f"vd = {worst['at_vd_mv']:+.1f} mV, tolerance {TOLERANCE_PCT:g} %: {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())

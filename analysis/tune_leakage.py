"""Tune current of the extracted tune_dac at one corner, as drawn and with the
gates of the branch switches to cas lifted above vdd, which leaves the
junctions alone."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/tune_dac.spice"
OPTIONS = ROOT / "bench/options.spice"
PORTS = "vdd vss iref rrep nbias code0 code1 code2 code3"
SWITCH_GATES = ("g0", "g1", "g2", "g3")
UNIT_CURRENT_27 = 0.235e-9
LIFT = 0.3
RREP = 0.7

DECK = """* tune current of tune_dac, {label}
.lib {models}/cornerMOShv.lib mos_{corner}
.lib {models}/cornerCAP.lib cap_typ
.temp {temp}
.include {netlist}
vdd vdd 0 pwl(0 0 1m {vdd})
vlift lifted vdd {lift}
iref iref 0 {iref}
vrrep rrep 0 pwl(0 0 1m {rrep})
{codes}
x1 vdd 0 iref rrep nbias code0 code1 code2 code3 lifted tune_dac
* the solver options of the whole-block benches; the tighter abstol and
* reltol of an operating point stopped the ramp
.include {options}
.control
set num_threads=1
* the block starts from a ramp of vdd and rrep and is read at 10 ms: an operating
* point from nothing can land on a state of the self-biased reference with
* far more current than the iref source sinks
tran 20u 10m 9.98m 20u
let last = length(time) - 1
let itune_pa = i(vrrep)[last]*1e12
print itune_pa
.endc
.end
"""


class LeakageError(Exception):
    pass


def unit_current(temperature):
    return UNIT_CURRENT_27 * (temperature + 273.15) / 300.15


def lifted_netlist(text):
    """Adds a port 'lifted' and moves the gates of the branch switches onto it."""
    header = f".subckt tune_dac {PORTS}"
    if header not in text:
        raise LeakageError(f"the netlist has no '{header}'")
    moved = 0
    lines = []
    for line in text.splitlines():
        fields = line.split()
        # a switch to cas, not the driver that the same gate net drives
        if (len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] == "sg13_hv_pmos"
                and fields[2] in SWITCH_GATES and "cas" in (fields[1], fields[3])):
            fields[2] = "lifted"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise LeakageError("no pmos from cas with its gate on g0 to g3: no branch switch found")
    return "\n".join(lines).replace(header, header + " lifted") + "\n", moved


def run(deck, folder):
    path = Path(folder) / "deck.spice"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=env)
    found = re.findall(r"^itune_pa\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or re.search(r"^\s*Error", result.stdout, re.M):
        raise LeakageError(f"ngspice failed (exit {result.returncode}): {result.stdout[-800:]}{result.stderr[-400:]}")
    return float(found[0])


def measure(netlist, corner, temperature, vdd, code=0):
    text = Path(netlist).read_text()
    lifted, moved = lifted_netlist(text)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    codes = "\n".join(f"vcode{k} code{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(4))
    figures = {}
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(spiceinit.read_text())
        (Path(folder) / "tune_dac.spice").write_text(lifted)
        # code 0 drives the gate of every switch to cas to vdd, and the gates
        # are moved onto a port that sits at vdd or above it
        for label, lift in (("as drawn", 0.0), ("switch gates lifted", LIFT)):
            deck = DECK.format(label=label, models=models, corner=corner, temp=temperature,
                               netlist="tune_dac.spice", vdd=vdd, lift=lift,
                               iref=unit_current(temperature), rrep=RREP, codes=codes, options=OPTIONS)
            figures[label] = run(deck, folder)
    return figures, moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="ff", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--vdd", type=float, nargs="+", default=[2.7, 3.6])
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"tune_leakage: no netlist {args.netlist}; run signoff extract signoff/spoilt_gm.toml tune_dac",
              file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("tune_leakage: PDK_ROOT is not set", file=sys.stderr)
        return 2
    nominal = 0.5 * unit_current(args.temp) * 1e12
    print(f"corner {args.corner}, {args.temp:g} C, code 0, rrep at {RREP} V")
    print(f"half-unit current from the reference: {nominal:.1f} pA")
    try:
        for vdd in args.vdd:
            figures, moved = measure(args.netlist, args.corner, args.temp, vdd, 0)
            drawn = figures["as drawn"]
            lifted = figures["switch gates lifted"]
            print(f"vdd {vdd:g} V: itune {drawn:.1f} pA, {100 * (drawn / nominal - 1):+.1f} %; "
                  f"through the {moved} switch gates {drawn - lifted:.1f} pA; "
                  f"left with the gates lifted {lifted - nominal:.1f} pA")
    except LeakageError as error:
        print(f"tune_leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

TEMPLATE = Path(__file__).resolve().parent / "loop_bench.spice"

PASS_MODEL = "sg13_hv_pmos"
MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}

# ports of the cell and the bench nets they land on
BENCH_NETS = {
    "vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vcm": "vcm",
    "iref": "iref", "code0": "code0", "code1": "code1", "code2": "code2", "code3": "code3", "rail": "rail",
}
AMP_NET = "loop_amp"
GATE_NET = "loop_gate"
PROBE_NET = "loop_probe_gate"

POINTS_PER_DECADE = 20
START_HZ = 1e-3
STOP_HZ = 1e7
MID_CODE = 8
VOLTAGE_RUN = "loop_voltage.raw"
CURRENT_RUN = "loop_current.raw"
PROBE_VECTORS = (f"v({AMP_NET})", "i(vprobe)")

# power-up run: the operating point solver, started from nothing, can land on
# a state of the self-biased tune reference in which the rail does not follow
# the replica (tt, code 0, -40 C: rail 0.78 V, replica 1.41 V). So each bench
# first ramps vdd from 0 V in 1 ms, as the dc bench does, and every node's
# voltage at 10 ms, by when the dc bench has the block settled, is written as
# a .nodeset, from which the operating point of the bench is then solved.
# Only the last 20 us are kept, and the step is held to 20 us, since the
# default largest step of a run that keeps 20 us would be 0.4 us
POWER_UP_DECK = "power_up.spice"
POWER_UP_RUN = "power_up.raw"
POWER_UP_LOG = "power_up.log"
NODESET = "power_up_nodeset.spice"
# the operating point that the analyses start from is written here, and must
# be the power-up's state: each net of the bench deck within
# STATE_TOLERANCE_V of its voltage at the end of the power-up
OP_RUN = "loop_op.raw"
STATE_TOLERANCE_V = 10e-3
SUPPLY_LINE = "vsupply vdd 0 {vdd}"
RAMP_LINE = "vsupply vdd 0 PWL(0 0 1m {vdd})"
POWER_UP_CONTROL = """.control
set num_threads=1
set filetype=ascii
tran 20u 10m 9.98m 20u{uic}
write {run}
.endc
.end
"""

# fewest words after the name of each element that is not a device
LEAST_WORDS = {"b": 3, "c": 3, "d": 3, "e": 4, "f": 4, "g": 4, "h": 4, "i": 2, "l": 3, "q": 4, "r": 3, "v": 2}

NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|MIF-ERROR|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line|Undefined parameter|Unable to open|"
    r"Message: .*(failed to|cannot open)|Too (few|many) parameters for subcircuit")


class LoopError(Exception):
    pass


@dataclass
class Statement:
    lines: list
    text: str

    @property
    def number(self):
        return self.lines[0] + 1


@dataclass
class Device:
    statement: Statement
    name: str
    nodes: list
    model: str


@dataclass
class Split:
    text: str
    ports: list
    amp_net: str
    gate_net: str
    devices: list


# netlist reading

def words(text):
    joined = re.sub(r"\s*=\s*", "=", text)
    found = re.findall(r"(?:\{[^{}]*\}|'[^']*'|[^\s{}']+)+", joined)
    if "".join(found) != re.sub(r"\s+", "", joined):
        raise LoopError(f"unbalanced braces or quotes in '{text}'")
    return found


def read_statements(text):
    statements = []
    last = None
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise LoopError(f"line {index + 1}: continuation with no line to continue")
            last.lines.append(index)
            last.text += " " + stripped[1:].strip()
            continue
        statement = Statement([index], stripped)
        statements.append(statement)
        if stripped and not stripped.startswith("*"):
            last = statement
    return statements


def keyword(statement):
    return statement.text.split()[0].lower() if statement.text else ""


def cell_block(statements, cell):
    starts = [k for k, statement in enumerate(statements)
              if keyword(statement) == ".subckt" and len(statement.text.split()) > 1
              and statement.text.split()[1].lower() == cell.lower()]
    if not starts:
        raise LoopError(f"the netlist holds no .subckt {cell}")
    if len(starts) > 1:
        raise LoopError(f"the netlist defines .subckt {cell} {len(starts)} times")
    for k in range(starts[0] + 1, len(statements)):
        if keyword(statements[k]) == ".ends":
            return starts[0], k
        if keyword(statements[k]) == ".subckt":
            raise LoopError(f"line {statements[k].number}: .subckt inside {cell}, which must be flat")
    raise LoopError(f".subckt {cell} has no .ends")


def subckt_ports(statement):
    ports = []
    for word in words(statement.text)[2:]:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    repeated = sorted({port for port in ports if [p.lower() for p in ports].count(port.lower()) > 1})
    if repeated:
        raise LoopError(f"line {statement.number}: port {repeated[0]} is listed twice")
    return ports


def read_element(statement):
    found = words(statement.text)
    name = found[0]
    letter = name[0].lower()
    if letter in "xm":
        head = next((k for k, word in enumerate(found) if "=" in word), len(found))
        stray = [word for word in found[head:] if "=" not in word]
        if stray:
            raise LoopError(f"line {statement.number}: {name} has '{stray[0]}' among its parameters")
        if head < 3:
            raise LoopError(f"line {statement.number}: {name} names no nodes or no model: '{statement.text}'")
        model = found[head - 1].lower()
        nodes = found[1:head - 1]
        if (model in MOS_MODELS or letter == "m") and len(nodes) != 4:
            raise LoopError(f"line {statement.number}: {name} is a {model} with {len(nodes)} terminals, not 4")
        return Device(statement, name, nodes, model)
    if letter in LEAST_WORDS:
        if len(found) - 1 < LEAST_WORDS[letter]:
            raise LoopError(f"line {statement.number}: {name} is cut short: '{statement.text}'")
        return None
    raise LoopError(f"line {statement.number}: not an element or a command: '{statement.text}'")


# pass device and probe nets

def find_pass_units(devices, cell):
    supplies = {"vdd", "rail"}
    units = [device for device in devices
             if device.model == PASS_MODEL
             and {device.nodes[0].lower(), device.nodes[2].lower()} == supplies
             and device.nodes[1].lower() not in supplies]
    gates = {unit.nodes[1].lower() for unit in units}
    if not gates:
        raise LoopError(f"{cell} has no pass device: no {PASS_MODEL} has its source and drain on vdd and rail "
                        "and its gate on another net")
    if len(gates) > 1:
        listed = ", ".join(f"{unit.name} (gate {unit.nodes[1]})" for unit in units)
        raise LoopError(f"{cell} has {len(units)} pass devices on {len(gates)} different gates, one expected: {listed}")
    return units


# parallel units on one gate net are one pass device drawn from units, so
# every one of them has its gate moved
def split_pass_gate(text, cell):
    statements = read_statements(text)
    start, end = cell_block(statements, cell)
    ports = subckt_ports(statements[start])
    lowered = {port.lower() for port in ports}
    for needed in ("vdd", "rail"):
        if needed not in lowered:
            raise LoopError(f"{cell} has no port {needed}")

    devices = []
    used = set(lowered)
    for statement in statements[start + 1:end]:
        if statement.text and statement.text[0] not in "*.":
            device = read_element(statement)
            if device:
                devices.append(device)
            used.update(word.lower() for word in words(statement.text)[1:])

    units = find_pass_units(devices, cell)
    amp_net = units[0].nodes[1]
    if amp_net.lower() in lowered:
        raise LoopError(f"the gate of pass device {units[0].name} is the port {amp_net} of {cell}, "
                        "so the loop can't be cut inside the cell")

    gate_net = PROBE_NET
    suffix = 1
    while gate_net in used:
        suffix += 1
        gate_net = f"{PROBE_NET}_{suffix}"

    rewritten = {}
    for unit in units:
        found = words(unit.statement.text)
        found[2] = gate_net
        rewritten[unit.statement.lines[0]] = " ".join(found)
        rewritten.update((index, None) for index in unit.statement.lines[1:])
    # both nets become ports, so the probe and its vectors sit at the top level
    found = words(statements[start].text)
    found[2 + len(ports):2 + len(ports)] = [amp_net, gate_net]
    rewritten[statements[start].lines[0]] = " ".join(found)
    rewritten.update((index, None) for index in statements[start].lines[1:])

    lines = [rewritten.get(index, line) for index, line in enumerate(text.splitlines())]
    modified = "\n".join(line for line in lines if line is not None) + "\n"
    return Split(modified, ports, amp_net, gate_net, [unit.name for unit in units])


# deck

def tune_code(value):
    if value is None or not value.strip():
        return MID_CODE
    try:
        number = float(value)
    except ValueError:
        raise LoopError(f"SIGNOFF_CODE={value} is not a number") from None
    if not number.is_integer() or not 0 <= number <= 15:
        raise LoopError(f"SIGNOFF_CODE={value} is not a whole code from 0 to 15")
    return int(number)


def bench_instance(cell, split):
    lowered = [port.lower() for port in split.ports]
    unknown = [port for port in split.ports if port.lower() not in BENCH_NETS]
    if unknown:
        raise LoopError(f"port {unknown[0]} of {cell} has no net on the loop bench")
    missing = [port for port in BENCH_NETS if port not in lowered]
    if missing:
        raise LoopError(f"{cell} has no port {missing[0]}")
    nets = [BENCH_NETS[port] for port in lowered] + [AMP_NET, GATE_NET]
    return f"xdut {' '.join(nets)} {cell}"


# the bench deck up to its control block, with vdd ramped and no .nodeset
def write_power_up_deck(deck, uic=False):
    deck = Path(deck)
    head, found, _ = deck.read_text().partition("\n.control")
    if not found:
        raise LoopError(f"{deck.name} has no .control block")
    include = f'.include "{(deck.parent / NODESET).resolve()}"'
    supply = [line for line in head.splitlines() if line.strip() == SUPPLY_LINE]
    if len(supply) != 1 or include not in head.splitlines():
        raise LoopError(f"{deck.name} holds no line '{SUPPLY_LINE}' or no include of {NODESET}, "
                        "so vdd can't be ramped for its power-up run")
    lines = ["* power-up run of " + deck.name + ": vdd ramps from 0 V in 1 ms"]
    for line in head.splitlines():
        if line == include:
            continue
        lines.append(RAMP_LINE if line.strip() == SUPPLY_LINE else line)
    start = deck.parent / POWER_UP_DECK
    start.write_text("\n".join(lines) + "\n" + POWER_UP_CONTROL.format(run=POWER_UP_RUN, uic=" uic" if uic else ""))
    return start


# header and words of an ASCII raw file
@dataclass
class RawFile:
    plotname: str
    flags: str
    names: list
    kinds: list
    count: int
    points: int
    values: list


def read_raw_file(path, error=None):
    error = error or LoopError
    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    fields = {}
    for index, line in enumerate(lines):
        label, _, value = line.partition(":")
        if label in ("Plotname", "Flags", "No. Variables", "No. Points"):
            fields[label] = value.strip()
        if label in ("Variables", "Values"):
            fields[label] = index
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        table = [line.split() for line in lines[fields["Variables"] + 1:fields["Variables"] + 1 + count]]
        names = [row[1] for row in table]
        kinds = [row[2] for row in table]
        values = " ".join(lines[fields["Values"] + 1:]).split()
    except (KeyError, ValueError, IndexError):
        raise error(f"{path.name} is not an ASCII raw file") from None
    return RawFile(fields.get("Plotname", ""), fields.get("Flags", ""), names, kinds, count, points, values)


# every node voltage at the last point of a transient raw file
def read_final_voltages(path):
    raw = read_raw_file(path)
    names, kinds, values, count, points = raw.names, raw.kinds, raw.values, raw.count, raw.points
    if raw.plotname != "Transient Analysis" or raw.flags != "real" or names[:1] != ["time"]:
        raise LoopError(f"{path.name} holds no transient analysis")
    if len(values) != points * (count + 1) or points < 1 or len(names) != count:
        raise LoopError(f"{path.name} holds {len(values)} words, not {points} points of {count} vectors")
    last = values[(points - 1) * (count + 1) + 1:points * (count + 1)]
    voltages = {}
    for name, kind, value in zip(names, kinds, last):
        if kind != "voltage":
            continue
        # ngspice writes a top-level node as v(a) and a node inside an
        # instance as xdut.a
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        try:
            voltages[name] = float(value)
        except ValueError:
            raise LoopError(f"{path.name} holds a value that is not a number: {name} = {value}") from None
    if not voltages:
        raise LoopError(f"{path.name} holds no node voltage")
    return voltages


def write_nodeset(folder, voltages):
    lines = [f"* node voltages at the end of {POWER_UP_RUN}, written by bench/loop.py"]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(voltages.items())]
    path = Path(folder) / NODESET
    path.write_text("\n".join(lines) + "\n")
    return path


# runs the power-up and leaves the .nodeset file that the bench deck includes
# uic starts the ramp from every node at 0 V without an operating point at
# vdd = 0, which the kit's well junctions can deny at 27 C (bench/wells.py)
def power_up(deck, uic=False):
    deck = Path(deck)
    (deck.parent / NODESET).unlink(missing_ok=True)
    start = write_power_up_deck(deck, uic)
    simulate(start, outputs=(POWER_UP_RUN,), log_name=POWER_UP_LOG)
    return write_nodeset(deck.parent, read_final_voltages(deck.parent / POWER_UP_RUN))


# every vector of an operating point raw file, by its name in lower case
def read_operating_point(path, error=None):
    error = error or LoopError
    path = Path(path)
    raw = read_raw_file(path, error)
    count, points, values = raw.count, raw.points, raw.values
    names = [name.lower() for name in raw.names]
    if raw.plotname != "Operating Point" or raw.flags != "real" or points != 1:
        raise error(f"{path.name} holds no operating point")
    if len(values) != count + 1 or len(names) != count:
        raise error(f"{path.name} holds {len(values)} words, not one point of {count} vectors")
    try:
        return dict(zip(names, map(float, values[1:])))
    except ValueError:
        raise error(f"{path.name} holds a value that is not a number") from None


def read_nodeset(path, error=None):
    error = error or LoopError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path.name} is missing: the power-up run left no node voltages")
    voltages = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line.strip())
        try:
            voltages[found.group(1).lower()] = float(found.group(2))
        except (AttributeError, ValueError):
            raise error(f"{path.name}: line {number} is not a .nodeset of one node: {line.strip()}") from None
    if not voltages:
        raise error(f"{path.name} holds no node voltage")
    return voltages


# the state found must be the one the power-up ended in, rather than another
# state of the block (which differs by hundreds of mV). Only the nets of the
# bench deck are compared, the block's ports among them: a net inside the
# block can float, as dump does at code 15 with every branch steered to cas,
# and take longer than the power-up to settle
def state_difference(values, nodeset, needed=("rail",), error=None):
    error = error or LoopError
    found = {}
    for name, value in values.items():
        plain = re.sub(r"^v\((.*)\)$", r"\1", name)
        if plain != name or "(" not in name:
            found[plain] = value
    missing = [name for name in needed if name not in found or name not in nodeset]
    if missing:
        raise error(f"the operating point and the power-up's end share no node {missing[0]}")
    shared = [name for name in nodeset if name in found and "." not in name]
    difference, name = max((abs(found[name] - nodeset[name]), name) for name in shared)
    return difference, name, found[name], nodeset[name], len(shared)


def check_power_up_state(values, nodeset, needed=("rail",), tolerance=STATE_TOLERANCE_V, error=None):
    return judge_state(*state_difference(values, nodeset, needed, error)[:4], tolerance, error)


def judge_state(difference, name, value, end, tolerance=STATE_TOLERANCE_V, error=None):
    error = error or LoopError
    if difference > tolerance:
        raise error(f"the operating point is not the power-up's state: {name} at {value:.6g} V against "
                    f"{end:.6g} V at the end of the power-up (tolerance {tolerance * 1e3:g} mV)")
    return difference, name


# ngspice's pseudo-transient fallback (optran), which it takes where the
# first iteration from the .nodeset fails, runs 10 us in steps of 100 ns:
# not enough to settle the block, and its last step's companion conductance
# of every junction capacitance stays in the state that the ac analysis
# reads. The loop gain is taken only about an operating point that the
# iteration itself reached
FALLBACK = "Transient op started"


def check_direct_solve(log, error=None):
    error = error or LoopError
    log = Path(log)
    if not log.is_file():
        raise error(f"{log.name} is missing")
    if FALLBACK in log.read_text(errors="replace"):
        raise error(f"the operating point was reached only by ngspice's pseudo-transient fallback ({log.name}), "
                    "about which the loop gain can't be taken")


# the run folder keeps the largest difference in STATE_NOTE, also where the
# check passes
STATE_NOTE = "op_state.txt"


def check_operating_point(folder, run=OP_RUN, error=None):
    folder = Path(folder)
    (folder / STATE_NOTE).unlink(missing_ok=True)
    values, nodeset = read_operating_point(folder / run, error), read_nodeset(folder / NODESET, error)
    difference, name, value, end, count = state_difference(values, nodeset, error=error)
    (folder / STATE_NOTE).write_text(f"largest difference from the power-up's end: {name} {difference * 1e3:.4g} mV "
                                     f"over {count} nodes\n")
    return judge_state(difference, name, value, end, error=error)


def power_up_include(folder):
    return f'.include "{(Path(folder) / NODESET).resolve()}"'


def write_deck(folder, cell, split, header, root, code):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for include in ("ptat.spice", "code_register.spice"):
        if not (Path(root) / "bench" / include).is_file():
            raise LoopError(f"{root} holds no bench/{include}; start the bench in the project root")
    netlist = folder / "loop_cells.spice"
    netlist.write_text(split.text)
    deck = folder / "loop.spice"
    deck.write_text(Template(TEMPLATE.read_text()).substitute(
        header=Path(header).resolve(), netlist=netlist.resolve(), root=Path(root).resolve(), code=code,
        instance=bench_instance(cell, split), amp=AMP_NET, gate=GATE_NET, points=POINTS_PER_DECADE,
        start=f"{START_HZ:g}", stop=f"{STOP_HZ:g}", voltage_run=VOLTAGE_RUN, current_run=CURRENT_RUN,
        op_run=OP_RUN, power_up=power_up_include(folder)))
    return deck


# simulation

def simulate(deck, outputs=(OP_RUN, VOLTAGE_RUN, CURRENT_RUN), log_name="loop.log"):
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / log_name
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise LoopError("ngspice is not on the PATH") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise LoopError(f"ngspice failed: {errors[0]}; see {log}")
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with status {done.returncode}; see {log}")


def read_raw(path, names):
    raw = read_raw_file(path)
    count, points, values = raw.count, raw.points, raw.values
    variables = [re.sub(r"^(\w+)#branch$", r"i(\1)", name.lower()) for name in raw.names]
    if "complex" not in raw.flags or variables[:1] != ["frequency"]:
        raise LoopError(f"{path.name} holds no AC analysis")
    if len(values) != points * (count + 1) or points < 2:
        raise LoopError(f"{path.name} holds {len(values)} words, not {points} points of {count} vectors")
    rows = [values[k * (count + 1) + 1:(k + 1) * (count + 1)] for k in range(points)]
    try:
        grid = np.array([[complex(*map(float, word.split(","))) for word in row] for row in rows])
    except (TypeError, ValueError):
        raise LoopError(f"{path.name} holds a value that is not a complex number") from None
    vectors = {}
    for name in names:
        if name.lower() not in variables:
            raise LoopError(f"{path.name} holds no vector {name}")
        vectors[name] = grid[:, variables.index(name.lower())]
    return grid[:, 0].real, vectors


# loop gain
#
# vprobe runs from the amplifier output x to the pass gate y, and iprobe
# drives current from ground into x. seen from x and y, the rest of the
# circuit is a two-port with admittances y11, y12, y21, y22 (currents into
# it), and s = y11 + y12 + y21 + y22 vanishes at the poles of the closed
# loop. with v the voltage of x and i the current through vprobe, run 1
# (1 V in vprobe) gives
#     v1 = (y12 + y22)/s    i1 = -(y11 y22 - y12 y21)/s
# and run 2 (1 A in iprobe) gives
#     v2 = 1/s              i2 = (y21 + y22)/s
# so 2(i1 v2 - v1 i2) + v1 + i2 = (y12 + y21)/s = u, and Tian's loop gain is
#     T = (y12 + y21)/(y11 + y22) = u/(1 - u) = -1/(1 - 1/u)
# which does not depend on which way round the probe is placed, and equals
# the return ratio of the amplifier when the loop is unilateral. T is
# positive real at dc for negative feedback and the closed loop goes as
# 1/(1 + T), so the phase margin is 180 degrees plus the phase of T,
# unwrapped from dc, where abs(T) = 1.
def loop_gain(v1, i1, v2, i2):
    u = 2 * (np.asarray(i1) * v2 - np.asarray(v1) * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return u / (1 - u)


def loop_figures(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(gain) != len(frequency):
        raise LoopError("the loop gain has too few points")
    if not (np.all(np.isfinite(gain)) and np.all(gain != 0)):
        raise LoopError("the loop gain is infinite or zero at some frequency")

    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 120:
        raise LoopError(f"the loop gain has a phase of {phase[0]:.0f} degrees at {frequency[0]:g} Hz, so the loop "
                        "is not negative feedback there or its poles lie below the band")

    # the crossing with the least margin
    above = decibels >= 0
    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        unity = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((margin, unity))
    if not crossings:
        raise LoopError(f"the loop gain does not cross 0 dB from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                        f"({decibels[0]:.1f} dB to {decibels[-1]:.1f} dB)")
    margin, unity = min(crossings)
    return {"pm_deg": margin, "unity_hz": unity, "dc_gain_db": decibels[0]}


# the figures of a loop run, once its operating point has passed both checks
def checked_figures(folder, error=None):
    folder = Path(folder)
    check_direct_solve(folder / "loop.log", error)
    check_operating_point(folder, error=error)
    return loop_figures(*read_runs(folder))


def read_runs(folder):
    folder = Path(folder)
    frequency, first = read_raw(folder / VOLTAGE_RUN, PROBE_VECTORS)
    second_frequency, second = read_raw(folder / CURRENT_RUN, PROBE_VECTORS)
    if len(frequency) != len(second_frequency) or not np.allclose(frequency, second_frequency, rtol=1e-9):
        raise LoopError(f"{VOLTAGE_RUN} and {CURRENT_RUN} have different frequencies")
    voltage, current = PROBE_VECTORS
    return frequency, loop_gain(first[voltage], first[current], second[voltage], second[current])


def run_bench(netlist, header, folder, root, cell, code=MID_CODE):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LoopError(f"netlist {netlist} is missing")
    if not Path(header).is_file():
        raise LoopError(f"header {header} is missing")
    split = split_pass_gate(netlist.read_text(errors="replace"), cell)
    deck = write_deck(folder, cell, split, header, root, code)
    power_up(deck)
    simulate(deck)
    return checked_figures(folder)


def bench_main(name, description, run, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cell", default="spoilt_gm", help="subcircuit in $SIGNOFF_NETLIST (default spoilt_gm)")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        settings = {}
        for key in ("NETLIST", "HEADER", "DIR"):
            settings[key] = os.environ.get(f"SIGNOFF_{key}", "")
            if not settings[key]:
                raise LoopError(f"SIGNOFF_{key} is not set")
        code = tune_code(os.environ.get("SIGNOFF_CODE"))
        figures = run(settings["NETLIST"], settings["HEADER"], settings["DIR"], root, arguments.cell, code)
    except LoopError as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    return bench_main("loop", "rail loop gain by Tian's probe at the pass gate", run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from loop import (BENCH_NETS, NODESET, LoopError, bench_main, cell_block, checked_figures, keyword, power_up,
                  read_element, read_nodeset, read_statements, simulate, split_pass_gate, subckt_ports, words)
from loop import write_deck as write_loop_deck

LAYOUT_HELPER = Path(__file__).resolve().parent / "wells_layout.py"
SURROUNDINGS = "bench/surroundings.spice"
INCLUDES = ("code_register.spice", "ptat.spice", "surroundings.spice", "options.spice", "code_check.spice",
            "gm_steps.spice")
PMOS_MODELS = {"sg13_hv_pmos", "sg13_lv_pmos"}
SUBSTRATE = "vss"
DECK = "wells.spice"
LOG = "wells.log"
HIERARCHY = "wells_schematic.json"
TABLE = "wells_table.txt"
LEAK_AT = "9.9m"
FIGURE_LINE = re.compile(r"^(gm_run_ns|gm_27_ns|gm_drift_pct|idd_na|wells_leak_\d+) = (\S+)$")
DRIFT_FIGURES = ("gm_run_ns", "gm_27_ns", "gm_drift_pct")
SUPPLY_FIGURES = ("idd_na",)

# the well junction
#
# ddnwpsub is the junction of the n-well and n-buried region of an isolation
# box to the p substrate, the only junction in the kit's diodes.lib between a
# lightly doped n region and the substrate, and its bottom and edge terms
# (dsub_mod, dsubedge0_mod) are fitted from -40 C to 125 C in reverse, the
# direction a well sits in. dantenna is an n+ diffusion in the substrate;
# with the replica's well area and perimeter it leaks 0.65 nA against
# 1.15 nA at 125 C and 1 V, so it would hide part of the well's leakage. ab
# and pb are the drawn area and perimeter in m2 and m, from which the subckt
# takes abus and pbs.
JUNCTION = "ddnwpsub"
JUNCTION_MODELS = ("dsub_mod", "dsubedge0_mod")

# the includes of every run's deck
DECK_HEAD = """.include "$header"
.include "$netlist"
.include "$root/bench/code_register.spice"
.include "$root/bench/ptat.spice"
.include "$root/bench/surroundings.spice"
.include "$root/bench/options.spice"
.param code=$code
"""

DECK_TEMPLATE = """* gm against 27 C with the junction of every n-well to the substrate
""" + DECK_HEAD + """
vsupply vdd 0 PWL(0 0 1m {vdd})
vd vd 0 PWL(0 0 10m 0 10.1m 2m 14m 2m 14.1m -2m 18m -2m)

.control
set num_threads=1
setplot const
let gm_run = 0
let gm_27 = 0
tran 0.2m 18m uic
.include $root/bench/code_check.spice
.include $root/bench/gm_steps.spice
let const.gm_run = gm_step
$leakage
option temp=27
tran 0.2m 18m uic
.include $root/bench/code_check.spice
.include $root/bench/gm_steps.spice
let const.gm_27 = gm_step
setplot const

if gm_run <= 0 | gm_27 <= 0
  echo Error: no Gm
  quit 1
end
let gm_drift_pct = 100*abs(gm_run/gm_27 - 1)
echo gm_run_ns = $$&gm_run
echo gm_27_ns = $$&gm_27
echo gm_drift_pct = $$&gm_drift_pct
.endc
.end
"""

# the current into vdd at the corner's temperature, taken as the dc bench
# takes it: vd = 0, 9 ms after the end of a 1 ms ramp of vdd
SUPPLY_TEMPLATE = """* current into vdd with the junction of every n-well to the substrate
""" + DECK_HEAD + """
vsupply vdd 0 PWL(0 0 1m {vdd})
vd vd 0 0

.control
set num_threads=1
tran 0.2m 10m uic
.include $root/bench/code_check.spice
meas tran supply_at_end find i(vsupply) at=$leak_at
let idd_na = -supply_at_end*1e9
if idd_na <= 0
  echo Error: no current into vdd
  quit 1
end
echo idd_na = $$&idd_na
$leakage
.endc
.end
"""


class WellsError(LoopError):
    pass


@dataclass
class Well:
    net: str
    area_um2: float
    perimeter_um: float
    islands: int
    cells: list


@dataclass
class Junction:
    well: Well
    meter: str
    vector: str
    figure: str
    instance: str = ""
    node: str = ""


# schematic hierarchy

def element_nets(statement):
    device = read_element(statement)
    if device:
        return device.model, device.nodes
    found = words(statement.text)
    count = 4 if found[0][0].lower() in "eg" else 2
    return None, found[1:1 + count]


def read_schematic(text, cell):
    statements = read_statements(text)
    blocks = {}
    current = None
    for statement in statements:
        if not statement.text or statement.text[0] == "*":
            continue
        if keyword(statement) == ".subckt":
            if current is not None:
                raise WellsError(f"line {statement.number}: .subckt inside {current['name']}")
            found = words(statement.text)
            if len(found) < 2:
                raise WellsError(f"line {statement.number}: .subckt with no name")
            current = {"name": found[1].lower(), "ports": [port.lower() for port in subckt_ports(statement)],
                       "elements": []}
            if current["name"] in blocks:
                raise WellsError(f"line {statement.number}: .subckt {found[1]} is defined twice")
            continue
        if keyword(statement) == ".ends":
            if current is None:
                raise WellsError(f"line {statement.number}: .ends with no .subckt")
            blocks[current["name"]] = current
            current = None
            continue
        if statement.text[0] == "." or current is None:
            continue
        model, nodes = element_nets(statement)
        current["elements"].append((words(statement.text)[0], model, [node.lower() for node in nodes]))
    if current is not None:
        raise WellsError(f".subckt {current['name']} has no .ends")
    if cell.lower() not in blocks:
        raise WellsError(f"the schematic holds no .subckt {cell}")

    subckts = {}
    for name, block in blocks.items():
        nets = set(block["ports"])
        instances = []
        for element, model, nodes in block["elements"]:
            nets.update(nodes)
            if model in blocks:
                if len(nodes) != len(blocks[model]["ports"]):
                    raise WellsError(f"{element} in {name} has {len(nodes)} nodes for the "
                                     f"{len(blocks[model]['ports'])} ports of {model}")
                instances.append({"name": element, "cell": model, "nodes": nodes})
        subckts[name] = {"ports": block["ports"], "nets": sorted(nets), "instances": instances}
    return {"top": cell.lower(), "subckts": subckts}


# wells from the layout

def layout_wells(gds, cell, hierarchy, folder):
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        raise WellsError("PYTHON_EXE is not set; it must name a Python with the klayout module")
    gds = Path(gds)
    if not gds.is_file():
        raise WellsError(f"GDS {gds} is missing")
    description = Path(folder) / HIERARCHY
    description.write_text(json.dumps(hierarchy))
    try:
        done = subprocess.run([python, str(LAYOUT_HELPER), "--gds", str(gds), "--cell", cell,
                               "--hierarchy", str(description)], capture_output=True, text=True)
    except OSError as error:
        raise WellsError(f"PYTHON_EXE={python} can't be run: {error.strerror}") from None
    if done.returncode != 0:
        told = [line for line in done.stderr.splitlines() if line.startswith("wells layout: ")]
        if told:
            raise WellsError(told[-1].removeprefix("wells layout: "))
        last = " | ".join(done.stderr.strip().splitlines()[-3:])
        raise WellsError(f"{LAYOUT_HELPER.name} failed with status {done.returncode}: {last}")
    try:
        found = json.loads(done.stdout)["wells"]
        return [Well(item["net"], float(item["area_um2"]), float(item["perimeter_um"]), int(item["islands"]),
                     list(item["cells"])) for item in found]
    except (ValueError, KeyError, TypeError):
        raise WellsError(f"{LAYOUT_HELPER.name} printed no list of wells: '{done.stdout[:200]}'") from None


# extracted block

@dataclass
class Block:
    ports: list
    nets: set
    used: set
    bodies: dict
    end: int


def read_block(text, cell):
    statements = read_statements(text)
    start, end = cell_block(statements, cell)
    ports = subckt_ports(statements[start])
    nets = {port.lower() for port in ports}
    if SUBSTRATE not in nets:
        raise WellsError(f"{cell} has no port {SUBSTRATE} for the substrate")
    used = set(nets)
    bodies = {}
    for statement in statements[start + 1:end]:
        if not statement.text or statement.text[0] in "*.":
            continue
        model, nodes = element_nets(statement)
        nets.update(node.lower() for node in nodes)
        used.update(word.lower() for word in words(statement.text))
        if model in PMOS_MODELS:
            bodies.setdefault(nodes[3].lower(), words(statement.text)[0])
    return Block(ports, nets, used, bodies, statements[end].lines[0])


def check_wells(wells, block, cell):
    for well in wells:
        if well.net not in block.nets:
            raise WellsError(f"the n-well of {', '.join(well.cells)} sits on {well.net}, which is no net of {cell} "
                             "in the extracted netlist")
    covered = {well.net for well in wells}
    for body, device in sorted(block.bodies.items()):
        if body not in covered:
            raise WellsError(f"{device} and every other pmos with its body on {body} have no n-well in the GDS")


def fresh(name, used):
    candidate = name
    suffix = 1
    while candidate in used:
        suffix += 1
        candidate = f"{name}_{suffix}"
    used.add(candidate)
    return candidate


def plain(net):
    return re.sub(r"\W", "_", net)


def insert_junctions(text, cell, wells):
    block = read_block(text, cell)
    check_wells(wells, block, cell)
    used = set(block.used)
    lines = []
    junctions = []
    for well in wells:
        meter = fresh(f"vwells_{plain(well.net)}", used)
        node = fresh(f"wells_{plain(well.net)}", used)
        lines.append(f"{meter} {well.net} {node} 0")
        instance = fresh(f"xwells_{plain(well.net)}", used)
        lines.append(f"{instance} {node} {SUBSTRATE} {JUNCTION} ab={well.area_um2:.9g}p pb={well.perimeter_um:.9g}u")
        junctions.append(Junction(well, meter, f"i(v.xdut.{meter})", f"leak_{plain(well.net)}_na", instance, node))
    figures = [junction.figure for junction in junctions]
    if len(set(figures)) != len(figures):
        raise WellsError(f"two well nets give the same figure name: {', '.join(figures)}")
    original = text.splitlines()
    return "\n".join(original[:block.end] + lines + original[block.end:]) + "\n", block.ports, junctions


# deck

# the surroundings place the cell with a fixed order of nets, so the ports
# of the extracted cell must come in that order
def check_surroundings(root, cell, ports):
    path = Path(root) / SURROUNDINGS
    if not path.is_file():
        raise WellsError(f"{root} holds no {SURROUNDINGS}; start the bench in the project root")
    placed = [words(statement.text) for statement in read_statements(path.read_text())
              if statement.text.lower().startswith("xdut ")]
    if len(placed) != 1:
        raise WellsError(f"{SURROUNDINGS} holds {len(placed)} xdut lines, not one")
    nets, placed_cell = placed[0][1:-1], placed[0][-1]
    if placed_cell.lower() != cell.lower():
        raise WellsError(f"{SURROUNDINGS} places {placed_cell}, not {cell}")
    expected = [BENCH_NETS.get(port.lower(), f"<{port}>") for port in ports]
    if [net.lower() for net in nets] != expected:
        raise WellsError(f"the ports of {cell} ({' '.join(ports)}) are not in the order of the xdut line of "
                         f"{SURROUNDINGS} ({' '.join(nets)})")


def write_deck(folder, text, header, root, code, junctions, template=DECK_TEMPLATE):
    folder = Path(folder)
    for include in INCLUDES:
        if not (Path(root) / "bench" / include).is_file():
            raise WellsError(f"{root} holds no bench/{include}; start the bench in the project root")
    netlist = folder / "wells_cells.spice"
    netlist.write_text(text)
    leakage = []
    for index, junction in enumerate(junctions, 1):
        leakage.append(f"meas tran wells_leak_{index} find {junction.vector} at={LEAK_AT}")
        leakage.append(f"echo wells_leak_{index} = $&wells_leak_{index}")
    deck = folder / DECK
    deck.write_text(Template(template).substitute(
        header=Path(header).resolve(), netlist=netlist.resolve(), root=Path(root).resolve(), code=code,
        leakage="\n".join(leakage), leak_at=LEAK_AT))
    return deck


def read_figures(log, junctions, names=DRIFT_FIGURES):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise WellsError(f"{Path(log).name} prints {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise WellsError(f"{Path(log).name} prints {name} = {value}, not a number") from None
        if not math.isfinite(found[name]):
            raise WellsError(f"{Path(log).name} prints {name} = {value}")
    expected = list(names) + [f"wells_leak_{k}" for k in range(1, len(junctions) + 1)]
    missing = [name for name in expected if name not in found]
    if missing:
        raise WellsError(f"{Path(log).name} prints no {missing[0]}")

    unexpected = sorted(set(found) - set(expected))
    if unexpected:
        raise WellsError(f"{Path(log).name} prints {unexpected[0]}, which this run does not make")
    figures = {name: found[name] for name in names}
    for index, junction in enumerate(junctions, 1):
        figures[junction.figure] = found[f"wells_leak_{index}"] * 1e9
    figures["leak_na"] = sum(figures[junction.figure] for junction in junctions)
    return figures


def write_table(folder, junctions, figures):
    lines = ["net area_um2 perimeter_um islands leak_na cells"]
    lines += [f"{junction.well.net} {junction.well.area_um2:.6g} {junction.well.perimeter_um:.6g} "
              f"{junction.well.islands} {figures[junction.figure]:.6g} {','.join(junction.well.cells)}"
              for junction in junctions]
    (Path(folder) / TABLE).write_text("\n".join(lines) + "\n")


# hand figure
#
# reverse current of ddnwpsub from the bottom and edge terms of the kit's
# card, ngspice's level 1 diode: Is = is*abus + (is + jsw)*pbs at tnom, each
# term scaled by exp(Eg(tnom)/(n Vt(tnom)) - Eg(T)/(n Vt(T)) + xti/n ln(T/tnom))
# with tlev=2's gap Eg(T) = 1.16 - 7.02e-4 T^2/(T + 1108), where the jsw term
# takes the sidewall emission coefficient, 1 unless the card gives ns. isr is
# left out, since ngspice's level 1 diode does not use it, and so are the
# corner and capacitance diodes of the subckt, whose breakdown terms conduct
# about 1 pA at 125 C whatever the well's size
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
COVERED_KEYS = {"tnom", "level", "tlevc", "tlev", "is", "n", "ns", "jsw", "ik", "xti", "bv", "nbv", "tcv", "isr", "rs"}


def junction_cards(path):
    path = Path(path)
    if not path.is_file():
        raise WellsError(f"diode models {path} are missing")
    statements = read_statements(path.read_text(errors="replace"))
    inside = False
    cards = {}
    for statement in statements:
        found = words(statement.text) if statement.text and statement.text[0] != "*" else []
        if not found:
            continue
        if found[0].lower() == ".subckt" and len(found) > 1:
            inside = found[1].lower() == JUNCTION
        elif found[0].lower() == ".ends":
            inside = False
        elif inside and found[0].lower() == ".model" and len(found) > 2 and found[1].lower() in JUNCTION_MODELS:
            card = {}
            for word in found[3:]:
                key, _, value = word.partition("=")
                try:
                    card[key.lower()] = float(value)
                except ValueError:
                    raise WellsError(f"{path.name}: {found[1]} gives {key} as '{value}', not a number") from None
            cards[found[1].lower()] = card
    for name in JUNCTION_MODELS:
        if name not in cards:
            raise WellsError(f"{path.name} holds no model {name} in .subckt {JUNCTION}")
        unknown = sorted(set(cards[name]) - COVERED_KEYS)
        if unknown or cards[name].get("tlev") != 2 or cards[name].get("level", 1) != 1:
            raise WellsError(f"{path.name}: {name} is not the level 1, tlev=2 card that the hand law covers "
                             f"({', '.join(unknown) or 'tlev ' + str(cards[name].get('tlev'))})")
    return cards


def temperature_factor(card, emission, temp_c):
    def gap(kelvin):
        return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)

    nominal = card.get("tnom", 27) + KELVIN
    kelvin = temp_c + KELVIN
    return math.exp(gap(nominal) / (emission * BOLTZMANN_OVER_CHARGE * nominal)
                    - gap(kelvin) / (emission * BOLTZMANN_OVER_CHARGE * kelvin)
                    + card["xti"] / emission * math.log(kelvin / nominal))


def hand_leakage(cards, area_um2, perimeter_um, temp_c):
    bottom, edge = (cards[name] for name in JUNCTION_MODELS)
    return (bottom["is"] * area_um2 * temperature_factor(bottom, bottom["n"], temp_c)
            + edge["is"] * perimeter_um * temperature_factor(edge, edge["n"], temp_c)
            + edge["jsw"] * perimeter_um * temperature_factor(edge, edge.get("ns", 1.0), temp_c))


# junctions of the loop run
#
# the loop gain is taken about an operating point that ngspice solves from
# the power-up's .nodeset, which does not reach the devices' inner nodes.
# With ddnwpsub in the block the first iteration failed at 39 of 45 points,
# and ngspice's pseudo-transient fallback then left the last step's
# companion conductance of each capacitance diode in the state that the ac
# analysis reads (doutcaparea of rail with 4.8 uS at 0.26 nA, tt, code 8,
# 27 C, against 5 fS for the diode alone). So the loop run takes each
# junction's current, conductance and capacitance from an operating point of
# ddnwpsub alone at its voltage at the end of the power-up, and puts them in
# the loop deck in the junction's place. A diode in reverse or forward gives
# at most its current over its emission voltage, and breakdown with the
# cards' least nbv of 0.5 twice that, so the run stops where a diode's
# conductance exceeds four times its current over kT/q, plus 1 pS
JUNCTION_DIODES = ("douter", "douteredge0", "doutcapcorner", "doutcaparea")
SHOWN = re.compile(r"^\s*(id|gd|cd)\s+(\S+)\s*$")
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
CONDUCTANCE_MARGIN = 4.0
CONDUCTANCE_FLOOR = 1e-12
JUNCTION_DECK = "junctions.spice"
JUNCTION_LOG = "junctions.log"
JUNCTION_CONTROL = """
* the default gmin of 1 pS would outweigh every diode in reverse
.options gmin=1e-15 abstol=1e-18 reltol=1e-6
.control
set num_threads=1
op
{shows}
.endc
.end
"""


def show_lines(junctions):
    return [f"show d.{junction.instance}.{diode} : id gd cd" for junction in junctions for diode in JUNCTION_DIODES]


def write_junction_deck(folder, header, junctions, voltages):
    lines = ["* each n-well junction alone at its voltage at the end of the power-up",
             f'.include "{Path(header).resolve()}"']
    for junction in junctions:
        name = f"xdut.{junction.node}"
        if name not in voltages:
            raise WellsError(f"the power-up gives no voltage of {name}, the well of the junction on "
                             f"{junction.well.net}")
        lines += [f"v{junction.instance} {junction.node} 0 {voltages[name]:.9g}",
                  f"{junction.instance} {junction.node} 0 {JUNCTION} ab={junction.well.area_um2:.9g}p "
                  f"pb={junction.well.perimeter_um:.9g}u"]
    deck = Path(folder) / JUNCTION_DECK
    deck.write_text("\n".join(lines) + JUNCTION_CONTROL.format(shows="\n".join(show_lines(junctions))))
    return deck


def read_shows(log, junctions):
    text = Path(log).read_text(errors="replace")
    temperatures = TEMPERATURE_LINE.findall(text)
    tables = []
    current = {}
    for line in text.splitlines():
        match = SHOWN.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in current:
            raise WellsError(f"{Path(log).name}: a device table gives {name} twice")
        try:
            current[name] = float(value)
        except ValueError:
            raise WellsError(f"{Path(log).name}: {name} = {value}, not a number") from None
        if len(current) == 3:
            tables.append((current["id"], current["gd"], current["cd"]))
            current = {}
    expected = [(junction, diode) for junction in junctions for diode in JUNCTION_DIODES]
    if current or len(tables) != len(expected):
        raise WellsError(f"{Path(log).name} shows {len(tables)} junction diodes, not {len(expected)}")
    if not temperatures:
        raise WellsError(f"{Path(log).name} names no temperature of its analysis")
    return float(temperatures[0]), [(junction, diode, *table) for (junction, diode), table in zip(expected, tables)]


def check_junction_state(temp_c, shown):
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN)
    for junction, diode, current, conductance, capacitance in shown:
        if not all(math.isfinite(value) for value in (current, conductance, capacitance)):
            raise WellsError(f"{diode} of the junction on {junction.well.net} has no operating point")
        if conductance > CONDUCTANCE_MARGIN * abs(current) / thermal + CONDUCTANCE_FLOOR:
            raise WellsError(f"at its voltage at the end of the power-up ({temp_c:g} C) {diode} of the junction "
                             f"on {junction.well.net} carries {current:.3g} A with {conductance:.3g} S, a "
                             "conductance that no junction gives at that current, so the kit's ddnwpsub has no "
                             "consistent operating point here and the loop gain can't be taken")


# a current source, a resistor and a capacitor from the well to the
# substrate, which carry the junction's own current at its voltage. The
# diodes run from the substrate to the well, so their current in reverse is
# negative
def small_signal_lines(junction, shown, voltage):
    rows = [row for row in shown if row[0].instance == junction.instance]
    current = -sum(row[2] for row in rows)
    conductance = sum(row[3] for row in rows)
    capacitance = sum(row[4] for row in rows)
    if conductance <= 0 or capacitance <= 0:
        raise WellsError(f"the junction on {junction.well.net} shows {conductance:.3g} S and {capacitance:.3g} F")
    name, node = junction.instance, junction.node
    return [f"i{name} {node} {SUBSTRATE} dc {current - voltage * conductance:.9g}",
            f"r{name} {node} {SUBSTRATE} {1 / conductance:.9g}",
            f"c{name} {node} {SUBSTRATE} {capacitance:.9g}"]


def linearise_junctions(cells, junctions, shown, voltages):
    cells = Path(cells)
    lines = cells.read_text().splitlines()
    for junction in junctions:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [junction.instance]]
        if len(found) != 1:
            raise WellsError(f"{cells.name} holds {len(found)} lines of {junction.instance}, not one")
        index = found[0]
        lines[index:index + 1] = [f"* {junction.instance}: {JUNCTION} at the power-up's end, small-signal"] + \
            small_signal_lines(junction, shown, voltages[f"xdut.{junction.node}"])
    cells.write_text("\n".join(lines) + "\n")


def loop_junctions(folder, header, junctions):
    folder = Path(folder)
    voltages = read_nodeset(folder / NODESET, WellsError)
    deck = write_junction_deck(folder, header, junctions, voltages)
    simulate(deck, outputs=(), log_name=JUNCTION_LOG)
    temp_c, shown = read_shows(folder / JUNCTION_LOG, junctions)
    check_junction_state(temp_c, shown)
    linearise_junctions(folder / "loop_cells.spice", junctions, shown, voltages)
    return shown


# bench
#
# three runs share the junctions: drift, Gm at 125 C against 27 C (the
# gm_temperature_wells row); supply, the current into vdd at the corner's
# temperature (supply_current_wells); loop, the rail loop's phase margin by
# the loop bench's probe at the pass gate (phase_margin_wells), with its
# power-up started by uic
RUNS = ("drift", "supply", "loop")


def junction_netlist(netlist, header, folder, root, cell, gds=None, schematic=None):
    root = Path(root)
    netlist = Path(netlist)
    gds = Path(gds) if gds else root / "build/gds" / f"{cell}.gds"
    schematic = Path(schematic) if schematic else root / "build/netlist" / f"{cell}.spice"
    for kind, path in (("netlist", netlist), ("header", Path(header)), ("schematic netlist", schematic)):
        if not path.is_file():
            raise WellsError(f"{kind} {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    text = netlist.read_text(errors="replace")
    read_block(text, cell)
    hierarchy = read_schematic(schematic.read_text(errors="replace"), cell)
    drawn = layout_wells(gds, cell, hierarchy, folder)
    modified, ports, junctions = insert_junctions(text, cell, drawn)
    check_surroundings(root, cell, ports)
    return modified, junctions


def run_bench(netlist, header, folder, root, cell, code, gds=None, schematic=None, run="drift"):
    if run not in RUNS:
        raise WellsError(f"no run '{run}': the runs are {', '.join(RUNS)}")
    modified, junctions = junction_netlist(netlist, header, folder, root, cell, gds, schematic)
    folder = Path(folder)
    if run == "loop":
        deck = write_loop_deck(folder, cell, split_pass_gate(modified, cell), header, root, code)
        power_up(deck, uic=True)
        loop_junctions(folder, header, junctions)
        simulate(deck)
        return checked_figures(folder, WellsError)
    template, names = (SUPPLY_TEMPLATE, SUPPLY_FIGURES) if run == "supply" else (DECK_TEMPLATE, DRIFT_FIGURES)
    deck = write_deck(folder, modified, header, root, code, junctions, template)
    simulate(deck, outputs=(), log_name=LOG)
    figures = read_figures(folder / LOG, junctions, names)
    write_table(folder, junctions, figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block with the junction of every n-well added: Gm drift to "
                                                 "27 C, current into vdd, or the rail loop's phase margin")
    parser.add_argument("--cell", default="spoilt_gm", help="subcircuit in $SIGNOFF_NETLIST (default spoilt_gm)")
    parser.add_argument("--gds", help="layout of the cell (default build/gds/CELL.gds)")
    parser.add_argument("--schematic", help="schematic netlist of the cell (default build/netlist/CELL.spice)")
    parser.add_argument("--run", default="drift", choices=RUNS, help="what to measure (default drift)")
    arguments = parser.parse_args(argv)

    def run(netlist, header, folder, root, cell, code):
        return run_bench(netlist, header, folder, root, cell, code, arguments.gds, arguments.schematic,
                         arguments.run)

    name = "wells" if arguments.run == "drift" else f"wells {arguments.run}"
    return bench_main(name, parser.description, run, ["--cell", arguments.cell])


if __name__ == "__main__":
    sys.exit(main())

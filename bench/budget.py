import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from loop import read_operating_point as loop_read_operating_point
from loop import simulate as loop_simulate
from loop import (BENCH_NETS, bench_main, MID_CODE, MOS_MODELS, NGSPICE_ERROR, LoopError, cell_block,
                  check_operating_point, find_pass_units, power_up, power_up_include, read_element, read_statements,
                  subckt_ports, tune_code, words)

TEMPLATE = Path(__file__).resolve().parent / "budget_bench.spice"

BRANCHES = ("core", "replica", "amp", "reference", "logic", "other")
NEEDED_PORTS = ("vdd", "vss", "rail", "iref", "vcm")
TERMINALS = ("drain", "gate", "source", "bulk")
CODE_PORT = re.compile(r"code\d+$")
TOLERANCE = 1e-3

RUN = "budget.raw"
DEVICE_TABLE = "budget_devices.txt"


class BudgetError(LoopError):
    pass


@dataclass
class Block:
    ports: list
    devices: list
    start: int
    used: set


@dataclass
class Meter:
    source: str
    device: str
    terminal: str
    branch: str

    @property
    def vector(self):
        return f"i(v.xdut.{self.source})"


# netlist reading

def read_block(text, cell):
    statements = read_statements(text)
    start, end = cell_block(statements, cell)
    ports = subckt_ports(statements[start])
    lowered = {port.lower() for port in ports}
    for needed in NEEDED_PORTS:
        if needed not in lowered:
            raise BudgetError(f"{cell} has no port {needed}")

    devices = []
    used = set(lowered)
    for statement in statements[start + 1:end]:
        if not statement.text or statement.text[0] in "*.":
            continue
        found = words(statement.text)
        device = read_element(statement)
        used.update(word.lower() for word in found)
        if device:
            devices.append(device)
        elif found[0][0].lower() != "c" and "vdd" in (word.lower() for word in found[1:]):
            raise BudgetError(f"line {statement.number}: {found[0]} is on vdd and is neither a device nor a "
                              "capacitor, so no branch can own its current")
    return Block(ports, devices, start, used)


def is_mos(device):
    return device.model in MOS_MODELS or device.name[0].lower() == "m"


def polarity(device):
    if not is_mos(device):
        return None
    for kind in ("nmos", "pmos"):
        if kind in device.model:
            return kind
    return None


def channel(device):
    nodes = [node.lower() for node in device.nodes]
    return [nodes[0], nodes[2]] if is_mos(device) else nodes


def terminal_name(device, index):
    return TERMINALS[index] if is_mos(device) else f"node{index + 1}"


# nets of each branch

def channel_groups(devices, barriers):
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        nets = [net for net in channel(device) if net not in barriers]
        for net in nets:
            parent.setdefault(net, net)
        for net in nets[1:]:
            parent[root(net)] = root(nets[0])

    groups = {}
    for net in parent:
        groups.setdefault(root(net), set()).add(net)
    return {net: groups[root(net)] for net in parent}


# a port or supply stops the search, so the group of a port holds the port
# and the inner nets one channel away from it
def reach(net, devices, groups, barriers):
    if net not in barriers:
        return set(groups.get(net, {net}))
    found = {net}
    for device in devices:
        nets = channel(device)
        if net in nets:
            for other in nets:
                if other not in barriers:
                    found |= groups[other]
    return found


def inverter_outputs(devices, ports):
    outputs = set()
    for pull_up in devices:
        gate = pull_up.nodes[1].lower()
        nets = channel(pull_up)
        if polarity(pull_up) != "pmos" or not CODE_PORT.match(gate) or gate not in ports or "vdd" not in nets:
            continue
        output = next((net for net in nets if net != "vdd"), None)
        if output is None or output in ports:
            continue
        # the pull-down may end on vss or on a low-swing rail above it
        if any(polarity(pull_down) == "nmos" and pull_down.nodes[1].lower() == gate
               and output in channel(pull_down) and "vdd" not in channel(pull_down) for pull_down in devices):
            outputs.add(output)
    return outputs


# the reference is what iref reaches, and the bias that sets the gate of the
# device taking iref in (tune_dac's pin device, biased from the mirror's gate)
def reference_nets(devices, groups, barriers):
    nets = reach("iref", devices, groups, barriers)
    for device in devices:
        gate = device.nodes[1].lower() if is_mos(device) else None
        if "iref" in channel(device) and gate not in barriers and gate not in nets:
            nets |= reach(gate, devices, groups, barriers)
    return nets


def branch_nets(block, cell):
    ports = {port.lower() for port in block.ports}
    barriers = ports | {"vdd", "vss"}
    groups = channel_groups(block.devices, barriers)

    units = find_pass_units(block.devices, cell)
    amp_output = units[0].nodes[1].lower()
    if amp_output in ports:
        raise BudgetError(f"the gate of pass device {units[0].name} is the port {amp_output} of {cell}, "
                          "so the amplifier's nets can't be told from the ports")
    amp = reach(amp_output, block.devices, groups, barriers)

    amp_nmos = [device for device in block.devices
                if polarity(device) == "nmos" and any(net in amp for net in channel(device))]
    # the tail is every nmos from the amplifier's nets to vss: the source on vcm and any floor beside it
    tail = [device for device in amp_nmos if "vss" in channel(device)]
    inputs = {device.nodes[1].lower() for device in amp_nmos if device not in tail} - {"vdd", "vss", "vcm"} - amp
    if "rail" not in inputs or len(inputs) != 2:
        listed = ", ".join(sorted(inputs)) or "no nets"
        raise BudgetError(f"the amplifier driving {amp_output} has inputs on {listed}, not on rail and one "
                          "replica supply")
    replica_supply = (inputs - {"rail"}).pop()
    if replica_supply in ports:
        raise BudgetError(f"the replica supply {replica_supply} is a port of {cell}")

    if not any(device.nodes[1].lower() == "vcm" for device in tail):
        raise BudgetError(f"no nmos with its gate on vcm runs from the amplifier's nets ({', '.join(sorted(amp))}) "
                          "to vss, so there is no tail to measure")

    nets = {
        "core": reach("rail", block.devices, groups, barriers),
        "amp": amp,
        "replica": reach(replica_supply, block.devices, groups, barriers),
        "reference": reference_nets(block.devices, groups, barriers),
        "logic": set(),
    }
    for output in inverter_outputs(block.devices, ports):
        nets["logic"] |= reach(output, block.devices, groups, barriers)

    owner = {}
    for branch, group in nets.items():
        for net in sorted(group):
            if net in owner:
                raise BudgetError(f"net {net} belongs to both the {owner[net]} and the {branch} branch")
            owner[net] = branch
    return owner, tail


def classify(block, cell):
    owner, tail = branch_nets(block, cell)
    branches = {}
    for device in block.devices:
        if "vdd" not in (node.lower() for node in device.nodes):
            continue
        # vss owns no branch: a device from a branch's net to vss (with its bulk
        # on vdd) goes to that branch
        far = [net for net in channel(device) if net not in ("vdd", "vss")]
        if not far:
            branches[device.name] = "other"
            continue
        lost = [net for net in far if net not in owner]
        if lost:
            raise BudgetError(f"line {device.statement.number}: {device.name} runs from vdd to {lost[0]}, "
                              "which belongs to no branch")
        found = sorted({owner[net] for net in far})
        if len(found) > 1:
            raise BudgetError(f"line {device.statement.number}: {device.name} joins the {found[0]} and the "
                              f"{found[1]} branch")
        branches[device.name] = found[0]
    return branches, tail, {net for net, branch in owner.items() if branch == "amp"}


# the tune array's current that the steering sends to vss: a pmos from a
# net of the replica branch to vss, which is the dump's cascode
def dump_devices(block, cell):
    owner, _ = branch_nets(block, cell)
    return [device for device in block.devices if polarity(device) == "pmos" and "vss" in channel(device)
            and any(owner.get(net) == "replica" for net in channel(device))]


# ammeters

def fresh(name, used):
    candidate = name
    suffix = 1
    while candidate.lower() in used:
        suffix += 1
        candidate = f"{name}_{suffix}"
    used.add(candidate.lower())
    return candidate


def insert_ammeters(text, cell):
    block = read_block(text, cell)
    branches, tail, amp_nets = classify(block, cell)
    used = set(block.used)
    tail_names = {device.name for device in tail}
    dump_names = {device.name for device in dump_devices(block, cell)}
    owner, _ = branch_nets(block, cell)

    meters = []
    tail_meters = []
    rewritten = {}
    for device in block.devices:
        found = words(device.statement.text)
        added = []
        for index, node in enumerate(device.nodes):
            terminal = terminal_name(device, index)
            if device.name in branches and node.lower() == "vdd":
                net = fresh(f"budget_{device.name}_{terminal}".lower(), used)
                source = fresh(f"vbudget_{device.name}_{terminal}".lower(), used)
                meters.append(Meter(source, device.name, terminal, branches[device.name]))
            elif device.name in tail_names and index in (0, 2) and node.lower() in amp_nets:
                net = fresh(f"budget_tail_{device.name}".lower(), used)
                source = fresh(f"vbudget_tail_{device.name}".lower(), used)
                tail_meters.append(Meter(source, device.name, terminal, "tail"))
            elif device.name in dump_names and index in (0, 2) and owner.get(node.lower()) == "replica":
                net = fresh(f"budget_dump_{device.name}".lower(), used)
                source = fresh(f"vbudget_dump_{device.name}".lower(), used)
                tail_meters.append(Meter(source, device.name, terminal, "dump"))
            else:
                continue
            added.append(f"{source} {node} {net} 0")
            found[1 + index] = net
        if added:
            rewritten[device.statement.lines[0]] = "\n".join([" ".join(found)] + added)
            rewritten.update((index, None) for index in device.statement.lines[1:])

    if not meters:
        raise BudgetError(f"no device of {cell} is on vdd")
    lines = [rewritten.get(index, line) for index, line in enumerate(text.splitlines())]
    modified = "\n".join(line for line in lines if line is not None) + "\n"
    return modified, block.ports, meters, tail_meters


# deck

def bench_instance(cell, ports):
    lowered = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in BENCH_NETS]
    if unknown:
        raise BudgetError(f"port {unknown[0]} of {cell} has no net on the budget bench")
    missing = [port for port in BENCH_NETS if port not in lowered]
    if missing:
        raise BudgetError(f"{cell} has no port {missing[0]}")
    return f"xdut {' '.join(BENCH_NETS[port] for port in lowered)} {cell}"


def write_deck(folder, cell, text, ports, header, root, code):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for include in ("ptat.spice", "code_register.spice"):
        if not (Path(root) / "bench" / include).is_file():
            raise BudgetError(f"{root} holds no bench/{include}; start the bench in the project root")
    netlist = folder / "budget_cells.spice"
    netlist.write_text(text)
    deck = folder / "budget.spice"
    deck.write_text(Template(TEMPLATE.read_text()).substitute(
        header=Path(header).resolve(), netlist=netlist.resolve(), root=Path(root).resolve(), code=code,
        instance=bench_instance(cell, ports), run=RUN, power_up=power_up_include(folder)))
    return deck


# simulation

def simulate(deck):
    loop_simulate(deck, outputs=(RUN,), log_name="budget.log")


def read_operating_point(path):
    return loop_read_operating_point(path, BudgetError)


# figures

def budget_figures(values, meters, tail_meters):
    def current(meter):
        if meter.vector not in values:
            raise BudgetError(f"the operating point holds no vector {meter.vector}")
        return values[meter.vector] * 1e9

    if "i(vsupply)" not in values:
        raise BudgetError("the operating point holds no supply current i(vsupply)")
    figures = {"idd_na": -values["i(vsupply)"] * 1e9}
    figures.update((f"{branch}_na", 0.0) for branch in BRANCHES)
    rows = []
    for meter in meters:
        figures[f"{meter.branch}_na"] += current(meter)
        rows.append((meter, current(meter)))
    for kind in ("tail", "dump"):
        figures[f"{kind}_na"] = sum(current(meter) for meter in tail_meters if meter.branch == kind)
    rows.extend((meter, current(meter)) for meter in tail_meters)
    return figures, rows


def check_total(figures):
    total = figures["idd_na"]
    branches = sum(figures[f"{branch}_na"] for branch in BRANCHES)
    if not total > 0:
        raise BudgetError(f"the supply delivers {total:.6g} nA, so there is no budget to split")
    if abs(branches - total) > TOLERANCE * total:
        raise BudgetError(f"the branches add up to {branches:.6g} nA against {total:.6g} nA into vdd, "
                          f"{100 * (branches - total) / total:+.3g} %, beyond {100 * TOLERANCE:g} %")


def write_device_table(folder, rows):
    lines = ["device terminal branch current_na"]
    lines += [f"{meter.device} {meter.terminal} {meter.branch} {value:.6g}" for meter, value in rows]
    (Path(folder) / DEVICE_TABLE).write_text("\n".join(lines) + "\n")


def run_bench(netlist, header, folder, root, cell, code=MID_CODE):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BudgetError(f"netlist {netlist} is missing")
    if not Path(header).is_file():
        raise BudgetError(f"header {header} is missing")
    text, ports, meters, tail_meters = insert_ammeters(netlist.read_text(errors="replace"), cell)
    deck = write_deck(folder, cell, text, ports, header, root, code)
    power_up(deck)
    simulate(deck)
    check_operating_point(folder, RUN, BudgetError)
    figures, rows = budget_figures(read_operating_point(Path(folder) / RUN), meters, tail_meters)
    write_device_table(folder, rows)
    check_total(figures)
    return figures


def main(argv=None):
    return bench_main("budget", "current into vdd split by branch at one operating point", run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())

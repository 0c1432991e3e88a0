import argparse
import math
import os
import re
import sys
from pathlib import Path

from loop import LoopError, read_statements, simulate, subckt_ports, cell_block

FREQUENCY = 1e6
DECK = "cmim.spice"
LOG = "cmim.log"
CAP_LINE = re.compile(r"^cap (\S+) = (\S+)\s*$")


class CmimError(LoopError):
    pass


def parse_weights(text):
    try:
        weights = [int(word) for word in text.split(",")]
    except ValueError:
        raise CmimError(f"--weights '{text}' is not a comma-separated list of whole numbers") from None
    if not weights or any(weight < 1 for weight in weights):
        raise CmimError(f"--weights '{text}' needs one whole number of at least 1 for each branch")
    return weights


# ports of the array: the top plate and one bottom plate for each branch
def branch_ports(text, cell, top, weights):
    statements = read_statements(text)
    start, _ = cell_block(statements, cell)
    ports = subckt_ports(statements[start])
    if top not in ports:
        raise CmimError(f"{cell} has no port {top} for the top plate (ports: {' '.join(ports)})")
    bottoms = [port for port in ports if port != top]
    if len(bottoms) != len(weights):
        raise CmimError(f"{cell} has {len(bottoms)} bottom plates ({' '.join(bottoms)}) for {len(weights)} weights")
    return ports, bottoms


def write_deck(folder, header, netlist, cell, ports, top, bottoms):
    lines = [
        f"* cmim bench: capacitance of each branch of {cell} from its ac current",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(ports)} {cell}",
        f"vtop {top} 0 dc 0 ac 1",
    ]
    lines += [f"vmeter_{net} {net} 0 dc 0" for net in bottoms]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for net in bottoms:
        lines.append(f"let cap_{net} = imag(i(vmeter_{net}))/(2*pi*{FREQUENCY:g})")
        lines.append(f'echo "cap {net} = $&cap_{net}"')
    lines += ["quit 0", ".endc", ".end"]
    deck = Path(folder) / DECK
    deck.write_text("\n".join(lines) + "\n")
    return deck


# one value in farads for each bottom plate, read from the lines the deck echoes
def read_capacitances(text, bottoms):
    found = {}
    for line in text.splitlines():
        match = CAP_LINE.match(line.strip())
        if not match:
            if line.startswith("cap "):
                raise CmimError(f"unreadable line '{line.strip()}'")
            continue
        net, value = match.groups()
        if net not in bottoms:
            raise CmimError(f"a capacitance for {net}, which is no bottom plate")
        if net in found:
            raise CmimError(f"two capacitances for {net}")
        try:
            number = float(value)
        except ValueError:
            raise CmimError(f"capacitance of {net} is '{value}', not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise CmimError(f"capacitance of {net} is {value}, not a positive value")
        found[net] = number
    missing = [net for net in bottoms if net not in found]
    if missing:
        raise CmimError(f"no capacitance for {', '.join(missing)}")
    return [found[net] for net in bottoms]


# the unit is the array's mean, total capacitance over total weight
def ratio_error(capacitances, weights):
    if len(capacitances) != len(weights) or not weights:
        raise CmimError(f"{len(capacitances)} capacitances for {len(weights)} weights")
    unit = sum(capacitances) / sum(weights)
    errors = [abs(value / (weight * unit) - 1) * 100 for value, weight in zip(capacitances, weights)]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return errors[worst], worst, unit


def run_bench(netlist, header, folder, cell, top, weights):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CmimError(f"netlist {netlist} is missing")
    if not Path(header).is_file():
        raise CmimError(f"header {header} is missing")
    ports, bottoms = branch_ports(netlist.read_text(errors="replace"), cell, top, weights)
    deck = write_deck(folder, Path(header).resolve(), netlist.resolve(), cell, ports, top, bottoms)
    simulate(deck, outputs=(), log_name=LOG)
    capacitances = read_capacitances((Path(folder) / LOG).read_text(errors="replace"), bottoms)
    error, worst, unit = ratio_error(capacitances, weights)
    figures = {f"cap_{net}_ff": value * 1e15 for net, value in zip(bottoms, capacitances)}
    figures["unit_ff"] = unit * 1e15
    figures["worst_branch"] = worst
    figures["ratio_err_pct"] = error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of each branch of a cap_cmim array and its ratio error")
    parser.add_argument("--cell", required=True, help="subcircuit in $SIGNOFF_NETLIST")
    parser.add_argument("--weights", required=True, help="weights of the branches in port order, such as 1,1,2,4")
    parser.add_argument("--top", default="t", help="port of the common top plate (default t)")
    arguments = parser.parse_args(argv)
    try:
        weights = parse_weights(arguments.weights)
        settings = {}
        for key in ("NETLIST", "HEADER", "DIR"):
            settings[key] = os.environ.get(f"SIGNOFF_{key}", "")
            if not settings[key]:
                raise CmimError(f"SIGNOFF_{key} is not set")
        figures = run_bench(settings["NETLIST"], settings["HEADER"], settings["DIR"], arguments.cell,
                            arguments.top, weights)
    except LoopError as error:
        print(f"cmim bench: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

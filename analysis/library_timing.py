import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/timing"
SIZES = (8, 32, 128, 512)
GENERATORS = ("mirror", "cmim")
TIME_LIMIT = 3600


class TimingError(Exception):
    pass


# mirror: one reference unit and binary outputs, two stacks a row so that
# no row holds more than the two drain nets its tracks carry
def mirror_recipe(name, units):
    weights = binary_weights(units, 1)
    rows = units // 2
    return (f"return [spevra::mirror {{name {name} device nmos weights {{{' '.join(map(str, weights))}}} "
            f"reference 1 depth 1 rows {rows}}}]\n")


# cmim: 1:1:2:4... on 10 um units
def cmim_recipe(name, units):
    weights = [1] + binary_weights(units, 1)
    return f"return [spevra::cmim {{name {name} unit 10 weights {{{' '.join(map(str, weights))}}}}}]\n"


RECIPES = {"mirror": mirror_recipe, "cmim": cmim_recipe}


# binary weights 1, 2, 4 ... that add up to units less the ones taken apart
def binary_weights(units, apart):
    left = units - apart
    weights = []
    weight = 1
    while left > 0:
        weights.append(weight)
        left -= weight
        weight *= 2
    if left != 0 or units < 4:
        raise TimingError(f"{units} units is not a power of two of at least 4")
    return weights


def parse_sizes(text):
    try:
        sizes = [int(word) for word in text.split(",")]
    except ValueError:
        raise TimingError(f"--sizes '{text}' is not a comma-separated list of whole numbers") from None
    for size in sizes:
        binary_weights(size, 1)
    return sizes


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise TimingError(f"{name} is not on the PATH")
    return path


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TimingError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise TimingError(f"no ihp-sg13g2 under PDK_ROOT={pdk_root}")
    return kit


def timed(command, log, cwd=ROOT, env=None):
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env,
                                  timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise TimingError(f"{command[0]} ran past {TIME_LIMIT} s; see {log}") from None
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise TimingError(f"{Path(command[0]).name} exited with status {done.returncode}; see {log}")
    return seconds


def generate(kit, folder, name, recipe):
    recipe_file = folder / f"{name}.tcl"
    recipe_file.write_text(recipe)
    gds = folder / f"{name}.gds"
    gds.unlink(missing_ok=True)
    environment = dict(os.environ, SPEVRA_RECIPE=str(recipe_file), SPEVRA_GDS=str(gds), SPEVRA_LEF="")
    rcfile = kit / "libs.tech/magic/ihp-sg13g2.magicrc"
    seconds = timed([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "gen/run.tcl")],
                    folder / f"{name}.magic.log", env=environment)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise TimingError(f"magic wrote no {gds}")
    return gds, seconds


# the kit's full deck, one thread, as the sign-off runs it on the back end
def drc(kit, folder, name, gds):
    deck = kit / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    if not deck.is_file():
        raise TimingError(f"the kit's DRC deck {deck} is missing")
    report = folder / f"{name}.lyrdb"
    report.unlink(missing_ok=True)
    seconds = timed([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                     "-rd", f"topcell={name}", "-rd", "threads=1", "-rd", "run_mode=deep"],
                    folder / f"{name}.drc.log", cwd=folder)
    return violations(report), seconds


def violations(report):
    if not Path(report).is_file():
        raise TimingError(f"DRC report {report} is missing")
    try:
        tree = ElementTree.parse(report)
    except ElementTree.ParseError as error:
        raise TimingError(f"DRC report {report} is not readable XML ({error})") from None
    items = tree.getroot().find("items")
    if tree.getroot().tag != "report-database" or items is None:
        raise TimingError(f"DRC report {report} has no items section")
    return len(items.findall("item"))


def table(rows):
    lines = ["| Generator | Units | Generation (s) | DRC (s) | DRC violations |", "|---|---|---|---|---|"]
    for generator, units, generation, check, count in rows:
        lines.append(f"| {generator} | {units} | {generation:.2f} | {check:.1f} | {count} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="generation and DRC time of the mirror and cmim generators")
    parser.add_argument("--sizes", default=",".join(map(str, SIZES)), help="unit counts, such as 8,32,128")
    parser.add_argument("--out", type=Path, default=BUILD / "library_timing.md")
    arguments = parser.parse_args(argv)
    try:
        sizes = parse_sizes(arguments.sizes)
        kit = kit_root()
        for name in ("magic", "klayout"):
            tool(name)
        BUILD.mkdir(parents=True, exist_ok=True)
        empty, start_up = generate(kit, BUILD, "timing_empty", "spevra::new_cell timing_empty\nreturn timing_empty\n")
        rows = []
        for generator in GENERATORS:
            for units in sizes:
                name = f"timing_{generator}_{units}"
                gds, generation = generate(kit, BUILD, name, RECIPES[generator](name, units))
                count, check = drc(kit, BUILD, name, gds)
                rows.append((generator, units, generation, check, count))
                print(f"{generator} {units} units: generation {generation:.2f} s, DRC {check:.1f} s, "
                      f"{count} violations", flush=True)
    except TimingError as error:
        print(f"library timing: {error}", file=sys.stderr)
        return 1
    text = f"Magic start-up with an empty recipe: {start_up:.2f} s.\n\n" + table(rows)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))

import model_fit as fit  # noqa: E402
import model_track as track  # noqa: E402

PAGE = "spoilt_gm.md"
VD_PLOT = "spoilt_gm_gm_vd.png"
CODE_PLOT = "spoilt_gm_gm_code.png"
README = ROOT / "README.md"
LIMITS = ROOT / "signoff/spoilt_gm.limits.toml"
CONFIG = ROOT / "signoff/spoilt_gm.toml"
SPEC = ROOT / "build/signoff/spoilt_gm/spec"
TRACK = ROOT / "build/model_track"
COMMAND = "python3 doc/datasheet.py"
STAMP = re.compile(r"^The page was made at commit (\S+) \((\d{4}-\d{2}-\d{2})\)(, with uncommitted changes)?, "
                   r"from the runs then in build/\.$", re.MULTILINE)
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
CODES = range(16)
TUNE_CORNER = "tt"
AGREEMENT_PCT = 1.0


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: {what} is missing")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{shown(path)}: {what} is empty")
    return text


# inputs

def read_section_table(path, heading):
    lines = read_text(path, "README").splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"{shown(path)}: no section '{heading}'") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"{shown(path)}: section '{heading}' holds no table")
    return table


def read_common_mode(path):
    text = read_text(path, "README")
    match = re.search(r"^The input common mode must stay within [^\n]*$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{shown(path)}: no sentence on the input common-mode range")
    return re.sub(r" \(cm study in [^)]*\)", "", match.group(0))


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def read_limits(path):
    limits = read_toml(path, "limits file")
    corners = limits.get("corner", [])
    if not corners or any({"name", "process", "vdd", "temp"} - set(corner) for corner in corners):
        raise DatasheetError(f"{shown(path)}: no corners with name, process, vdd and temp")
    temperatures = sorted({temp for spec in limits.get("spec", [])
                           for temp in spec.get("at", {}).get("temp", [])} | {corner["temp"] for corner in corners})
    return corners, temperatures


def read_spec_table(path):
    lines = read_text(path, "spec table").splitlines()
    if TABLE_HEADER not in lines:
        raise DatasheetError(f"{shown(path)}: no table with the header '{TABLE_HEADER}'")
    start = lines.index(TABLE_HEADER)
    rows = []
    for number, line in enumerate(lines[start + 2:], start=start + 3):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)}: line {number}: {len(cells)} cells, not 8")
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{shown(path)}: the spec table has no rows")
    return rows


# the spec table names its rows by their about text only
def read_row_names(config):
    settings = read_toml(config, "signoff configuration")
    included = settings.get("include", [])
    specs = list(settings.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        specs += read_toml(ROOT / name, "included limits file").get("spec", [])
    names = {}
    for spec in specs:
        if "name" not in spec or "about" not in spec:
            raise DatasheetError(f"{shown(config)}: a [[spec]] row without name or about")
        names[spec["about"]] = spec["name"]
    return names


# the titles of the records of the attempts after which a row stands as out
# of reach, by row name, from the project's own configuration (out_of_reach
# of a [[spec]] row: at least three files)
def read_out_of_reach(config):
    records = {}
    for spec in read_toml(config, "signoff configuration").get("spec", []):
        paths = spec.get("out_of_reach")
        if paths is None:
            continue
        if not isinstance(paths, list) or len(set(paths)) < 3 or not all(isinstance(path, str) for path in paths):
            raise DatasheetError(f"{shown(config)}: out_of_reach of {spec.get('name')} names no three records")
        titles = []
        for path in paths:
            if not (ROOT / path).is_file():
                raise DatasheetError(f"{shown(config)}: the record {path} of {spec.get('name')} is missing")
            first = read_text(ROOT / path, "attempt record").splitlines()[:1]
            if not first or not first[0].startswith("# "):
                raise DatasheetError(f"{path} begins with no title")
            titles.append(first[0][2:].strip())
        records[spec.get("name")] = titles
    return records


# words that the row's about text in the locked file can't carry: the
# conditions under which a figure holds, added to the row's description
ROW_NOTES = {
    "supply_current": "Taken on the extracted netlist, which has no n-well junction; supply_current_wells adds them.",
    "phase_margin": "Taken on the extracted netlist, which has no n-well junction; phase_margin_wells adds them.",
    "code_overshoot": "Taken on the extracted netlist, which has no n-well junction; with the junctions added as the "
                      "wells bench adds them, the change from 0 to 15 exceeds the limit of 1.5.",
    "phase_margin_wells": "Each junction enters the loop deck as the current, conductance and capacitance of the "
                          "kit's ddnwpsub at its voltage after the power-up (*Design review*, section n-well "
                          "junctions).",
}


def described(name, about):
    note = ROW_NOTES.get(name)
    return f"{about}. {note}" if note else about


# a sentence for each row that is not met, from its status
def unmet_sentences(spec_rows, out_of_reach=None):
    out_of_reach = out_of_reach or {}
    sentences = []
    for name, _, limit, _, worst, unit, where, _, _, status in spec_rows:
        if status.startswith("missed"):
            kind = "stretch row" if "stretch" in status else "row"
            sentence = f"The {kind} {name} is not met: its worst figure is {worst} {unit} at {where}, against {limit}."
            if name in out_of_reach:
                titles = ", ".join(f"*{title}*" for title in out_of_reach[name])
                sentence += (" The analysis and three recorded attempts, none of which kept every other row, "
                             f"leave it out of reach of the present structure ({titles}), so this is its best "
                             "figure.")
            sentences.append(f"{sentence} It stands on signoff/pending.")
        elif status.startswith("not measured"):
            sentences.append(f"The row {name} has no figure at some or all of its points; it stands on "
                             "signoff/pending.")
        elif not status.startswith(("met", "measured")):
            raise DatasheetError(f"row {name} has the status '{status}', which the page can't put in words")
    return sentences


def typical(values, name):
    found = [value for row, where, value, _ in values if row == name and where.startswith("tt")
             and "sample" not in where and ("temp=" not in where or "temp=27" in where.split())]
    if not found:
        return ""
    low, high = min(found), max(found)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def read_values(path):
    text = read_text(path, "values file")
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit"}
    if not reader.fieldnames or needed - set(reader.fieldnames):
        raise DatasheetError(f"{shown(path)}: columns {reader.fieldnames}, expected {sorted(needed)}")
    values = []
    for number, row in enumerate(reader, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{shown(path)}: line {number}: can't parse value '{row['value']}'") from None
        values.append((row["row"], row["where"], value, row["unit"]))
    if not values:
        raise DatasheetError(f"{shown(path)}: no figures")
    return values


def read_tune(spec, temperatures):
    curves = {}
    for temp in temperatures:
        log = Path(spec) / "tune" / f"{TUNE_CORNER}_temp_{temp}" / "run.log"
        text = read_text(log, "tune bench log")
        gm = {}
        for code in CODES:
            found = re.findall(rf"^gm_{code}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise DatasheetError(f"{shown(log)}: {len(found)} lines 'gm_{code} = ...', not 1")
            try:
                gm[code] = float(found[0])
            except ValueError:
                raise DatasheetError(f"{shown(log)}: gm_{code} = '{found[0]}' is not a number") from None
        curves[temp] = [round(gm[code], 2) for code in CODES]
    return curves


def read_track_results(folder):
    summary_path = Path(folder) / "summary.csv"
    curves_path = Path(folder) / "track.csv"
    summary = list(csv.DictReader(read_text(summary_path, "model-track summary").splitlines()))
    curves = list(csv.DictReader(read_text(curves_path, "model-track curves").splitlines()))
    expected = {(code, temp) for code in track.CODES for temp in track.TEMPERATURES}
    try:
        records = {(int(row["code"]), int(row["temp_c"])): {name: float(row[name]) for name in
                   ("gm0_transistor_ns", "gm0_model_ns", "error_pct", "at_vd_mv", "idd_transistor_na",
                    "idd_model_na")} for row in summary}
        points = [(int(row["code"]), int(row["temp_c"]), float(row["vd_mv"]), float(row["gm_transistor_ns"]),
                   float(row["gm_model_ns"])) for row in curves]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{shown(folder)}: can't parse the model-track results ({error})") from None
    if set(records) != expected:
        raise DatasheetError(f"{shown(summary_path)}: holds {sorted(records)}, not every code and temperature")
    return records, points


# Gm at balance of the model-track runs is taken again by the tune bench, from
# vd steps of +-2 mV, so the two must agree
def check_agreement(records, tune, tolerance_pct=AGREEMENT_PCT):
    for (code, temp), record in sorted(records.items()):
        if temp not in tune:
            continue
        bench = tune[temp][code]
        gap = 100 * (record["gm0_transistor_ns"] / bench - 1)
        if abs(gap) > tolerance_pct:
            raise DatasheetError(f"Gm(0) at code {code}, {temp} C is {record['gm0_transistor_ns']:.2f} nS in the "
                                 f"model-track run and {bench:.2f} nS in the tune bench, {gap:+.2f} % apart "
                                 f"against {tolerance_pct:g} %")


# provenance

def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH, so the run's commit can't be named") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def stamp_from_git():
    commit = git("rev-parse", "--short=12", "HEAD")
    date = git("log", "-1", "--format=%cs", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/")]
    return commit, date, bool(changed)


def stamp_from_page(path):
    match = STAMP.search(read_text(path, "datasheet"))
    if not match:
        raise DatasheetError(f"{shown(path)}: no line naming the commit of its figures")
    return match.group(1), match.group(2), bool(match.group(3))


# plots

def plot_gm_vd(path, points):
    figure, axes = plt.subplots(1, len(track.CODES), figsize=(11, 3.6), sharex=True)
    colours = dict(zip(track.TEMPERATURES, ("tab:blue", "tab:green", "tab:red")))
    for axis, code in zip(axes, track.CODES):
        for temp in track.TEMPERATURES:
            chosen = [point for point in points if point[0] == code and point[1] == temp]
            vd = [point[2] for point in chosen]
            axis.plot(vd, [point[3] for point in chosen], color=colours[temp], label=f"{temp} C, transistor")
            axis.plot(vd, [point[4] for point in chosen], color=colours[temp], linestyle="--",
                      label=f"{temp} C, model")
        axis.set_title(f"code {code}")
        axis.set_xlabel("vd (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Gm (nS)")
    axes[-1].legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_gm_code(path, curves):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for temp, gm in curves.items():
        axis.plot(list(CODES), gm, marker="o", markersize=3, label=f"{TUNE_CORNER}, {temp} C")
    axis.set_xlabel("code")
    axis.set_ylabel("Gm at vd = 0 (nS)")
    axis.set_xticks(list(CODES))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# page

def page(stamp, pins, common_mode, corners, temperatures, spec_rows, tune, records, unit27, out_of_reach=None):
    commit, date, dirty = stamp
    worst = track.largest_error([dict(record, code=code, temp=temp) for (code, temp), record in records.items()])
    unmet = unmet_sentences(spec_rows, out_of_reach)
    lines = [
        "# spoilt_gm",
        "",
        f"This page is generated by `{COMMAND}` (`make datasheet`) from the last signoff run and the model-track "
        "runs in build/. Edit the script or rerun them, never the page.",
        "",
        "spoilt_gm is a weak-inversion transconductor for slow-signal Gm-C filters in IHP SG13G2, built from "
        "3.3 V devices only. An N and a P differential pair, each with a spoilt current source as its tail, "
        "share one core current and add their Gm, so that Gm stays flat over a wide differential input. The core "
        "runs from a rail that a replica loop sets, and a 4-bit binary mirror array scales the core current, and "
        "with it Gm, over the tune codes. The tune current follows a reference current sunk from the iref pin, "
        "so a PTAT reference holds Gm nearly constant over temperature.",
        "",
        "| Figure | Typical (tt, 27 C) |",
        "|---|---|",
        f"| Gm at vd = 0, codes 0, 8 and 15 | {records[(0, 27)]['gm0_transistor_ns']:.2f} nS, "
        f"{records[(8, 27)]['gm0_transistor_ns']:.2f} nS, {records[(15, 27)]['gm0_transistor_ns']:.2f} nS |",
        f"| Supply current at vd = 0, code 8 | {records[(8, 27)]['idd_transistor_na']:.2f} nA |",
        "",
        "## Pins",
        "",
        *pins,
        "",
        "## Operating conditions",
        "",
        f"The block is specified for a supply from {min(c['vdd'] for c in corners):g} V to "
        f"{max(c['vdd'] for c in corners):g} V and from {min(temperatures):g} C to {max(temperatures):g} C. "
        f"{common_mode} The outputs must be held at vcm by the load. Every figure is taken with iref sunk by the "
        f"PTAT model of the benches, {unit27 * 1e9:g} nA at 27 C in proportion to absolute temperature.",
        "",
        "| Corner | Process | vdd (V) | T (C) |",
        "|---|---|---|---|",
        *[f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} |" for c in corners],
        "",
        "Rows that name temperatures are run at each of them in every corner.",
        "",
        "## Specification",
        "",
        "Limits, worst figures and the place of the worst figure, as signoff's specification table gives them, "
        "with the name of each row. Typical is the figure at tt and 27 C (or the least and greatest over the "
        "codes of the row), blank where the row is not run there. Stretch rows are printed and gate nothing.",
        "",
        "| Name | Row | Limit | Typical | Worst | Unit | Where | Least | Greatest | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *["| " + " | ".join(row) + " |" for row in spec_rows],
        "",
        *([" ".join(unmet), ""] if unmet else []),
        "## Gm against vd",
        "",
        f"Gm of the extracted block (solid) and of the behavioural model (dashed) at tt, from the secant of the "
        f"floating-load current over a {track.WINDOW * 1e3:g} mV window of a slow vd ramp.",
        "",
        f"![Gm against vd at codes 0, 8 and 15](spoilt_gm_gm_vd.png)",
        "",
        "## Gm against code",
        "",
        f"Gm at vd = 0 of the extracted block at every code, at {TUNE_CORNER} and "
        + ", ".join(f"{temp} C" for temp in tune) + ", from the tune bench.",
        "",
        f"![Gm against code](spoilt_gm_gm_code.png)",
        "",
        "| Code | " + " | ".join(f"Gm at {temp} C (nS)" for temp in tune) + " |",
        "|---|" + "---|" * len(tune),
        *[f"| {code} | " + " | ".join(f"{tune[temp][code]:.2f}" for temp in tune) + " |" for code in CODES],
        "",
        "## Behavioural model",
        "",
        "veriloga/spoilt_gm.va models the block with the pins of its symbol. veriloga/spoilt_gm.spice holds the "
        "model card and a subcircuit spoilt_gm around it, so a bench runs on the model when it includes that file "
        "in place of the extracted netlist and its .spiceinit loads build/spoilt_gm.osdi (`make veriloga`).",
        "",
        "The model reads the current sunk at iref as Iu, sets Itune = Iu (0.5 + code) plus a junction leakage "
        "that matters only when hot, and gives each half of the core the current 2 Itune. Each half follows the "
        "spoilt-source law of *Spoilt current source*, section Equations, with n from the kit's device slopes. "
        "The tail ratio, a stretch of x and the Gm at balance are fitted to the extracted block, as linear "
        "functions of the core current and the temperature. The supply current is the core's P tail current "
        "plus the whole tune array of 15.5 Iu, which runs at every code to the replica or the dump, a fitted "
        "share of Itune for the amplifier, a fitted number of Iu for the bias branches, and the reference "
        "current. vcm "
        "and rail are voltage outputs of 1 Mohm set by fitted levels and temperature slopes, and do not follow "
        "the code. The model does not model the input common mode, the output voltage, noise, mismatch, other "
        "process corners or the supply below 2.7 V, where its currents fade out about 2 V.",
        "",
        f"The model is held to the extracted block by `make model-track` at tt and {track.VDD:g} V, at codes "
        + ", ".join(str(code) for code in track.CODES) + " and "
        + ", ".join(f"{temp} C" for temp in track.TEMPERATURES)
        + f", over vd from {track.VD_START * 1e3:g} mV to {track.VD_STOP * 1e3:g} mV. The error is the model's Gm "
        "less the transistor Gm as a share of the transistor Gm at vd = 0, and its tolerance is "
        f"{track.TOLERANCE_PCT:g} %, a quarter of the flatness limit, so a filter corner set on the model lands "
        "within that share on the block. The card is fitted at these same points, so the check shows that the "
        "card still describes the block, not how it predicts points between them.",
        "",
        "| Code | T (C) | Gm(0) transistor (nS) | Gm(0) model (nS) | Largest error (%) | At vd (mV) "
        "| Supply transistor (nA) | Supply model (nA) |",
        "|---|---|---|---|---|---|---|---|",
        *[f"| {code} | {temp} | {r['gm0_transistor_ns']:.2f} | {r['gm0_model_ns']:.2f} | {r['error_pct']:+.2f} "
          f"| {r['at_vd_mv']:+.1f} | {r['idd_transistor_na']:.2f} | {r['idd_model_na']:.2f} |"
          for (code, temp), r in sorted(records.items())],
        "",
        f"The largest error is {abs(worst['error_pct']):.2f} % at code {worst['code']}, {worst['temp']} C. "
        "The supply current is reported and not held to a tolerance. The transistor Gm(0) of these runs agrees "
        f"with the tune bench's within {AGREEMENT_PCT:g} % at every code and temperature that both run, which the "
        "generator checks.",
        "",
        "## Runs",
        "",
        f"The page was made at commit {commit} ({date})" + (", with uncommitted changes" if dirty else "")
        + ", from the runs then in build/.",
        "",
        "| Figures | Run |",
        "|---|---|",
        "| Specification table, Gm against code | `make` (`signoff run signoff/spoilt_gm.toml`): "
        "build/signoff/spoilt_gm/spec/table.md and the tune bench's logs |",
        "| Gm against vd, model error, supply current | `make model-track` (`python3 check/model_track.py`): "
        "build/model_track/ |",
        "| Model card | `make model-fit` (`python3 check/model_fit.py`) |",
        "",
    ]
    return "\n".join(lines)


def generate(spec, track_folder, out, stamp):
    pins = read_section_table(README, "### Pins of spoilt_gm")
    common_mode = read_common_mode(README)
    corners, temperatures = read_limits(LIMITS)
    names = read_row_names(CONFIG)
    table = read_spec_table(Path(spec) / "table.md")
    values = read_values(Path(spec) / "values.csv")
    spec_rows = []
    for row in table:
        if row[0] not in names:
            raise DatasheetError(f"{shown(Path(spec) / 'table.md')}: row '{row[0]}' is no [[spec]] of "
                                 f"{shown(CONFIG)}")
        spec_rows.append([names[row[0]], described(names[row[0]], row[0]), row[1], typical(values, names[row[0]])]
                         + row[2:])
    tune = read_tune(spec, [temp for temp in temperatures if temp in (-40, 27, 125)])
    records, points = read_track_results(track_folder)
    check_agreement(records, tune)
    try:
        unit27 = fit.unit_current_at_27()
    except fit.FitError as error:
        raise DatasheetError(str(error)) from None
    text = page(stamp, pins, common_mode, corners, temperatures, spec_rows, tune, records, unit27,
                read_out_of_reach(CONFIG))
    out.mkdir(parents=True, exist_ok=True)
    plot_gm_vd(out / VD_PLOT, points)
    plot_gm_code(out / CODE_PLOT, tune)
    (out / PAGE).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet of spoilt_gm")
    parser.add_argument("--spec", type=Path, default=SPEC, help="spec folder of the signoff run")
    parser.add_argument("--track", type=Path, default=TRACK, help="folder of the model-track runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--stamp-from", type=Path,
                        help="take the commit line from this page instead of from git, to compare with it")
    args = parser.parse_args(argv)
    try:
        stamp = stamp_from_page(args.stamp_from) if args.stamp_from else stamp_from_git()
        generate(args.spec, args.track, args.out, stamp)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {shown(args.out / PAGE)}, {shown(args.out / VD_PLOT)} and {shown(args.out / CODE_PLOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

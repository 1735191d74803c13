"""The resistor's corners and the crossings of a configuration, on the kit's model and on the study model.

The sign-off keeps the resistor typical, so we write a configuration of our own beside the sign-off one that adds
res and cap high and low to every corner and a fast corner at low supply, and let `signoff sim` run the dc bench
there on the extracted block, and the dc, gmr, line and startup benches at the signed-off corners. The decks are
written again with a longer settle, since their seeds hold the typical resistor. The study model then runs each of
those decks again with every xhigh_po segment swapped for the wrapper in study/, which restores the model card's
temperature coefficients. Every value is judged against the specification's rows, and the table goes to a Markdown
page, the values to a CSV file and each condition with a miss to a row of signoff/pending. The same runs serve a
variant's schematic netlists, such as a compensation attempt, with mismatch samples at tt.
"""

import argparse
import csv
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kongmbias import benches, design_file, ngspice, record
from kongmbias.circuit import InputError
from kongmbias.kits import KitError

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "study" / "xhigh_po_card_tc.spice"
KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po"
STUDY_RESISTOR = "study_res_xhigh_po"
MODELS = ("kit", "study")
RESISTORS = ("typical", "high", "low")
# the crossing of fast transistors, heat and low supply, which no signed-off corner holds
LOW_SUPPLY_CORNER = ("ff", "ff_low_supply")
TYPICAL_CORNER = "tt"
# With ten settling microseconds every run of the general block's crossings passes the benches' settle guard from
# the typical resistor's seeds; the benches' own 2 us leave a 0.14 % drift at tt with res high.
SETTLE_US = 10
SWEPT = ("dc",)
SIGNED_OFF = ("dc", "gmr", "line", "startup")
# rows judged here; gmr_reference holds the record at tt and 27 C on the kit's model alone
JUDGED = ("iref", "gmr_spread", "line_sensitivity", "supply_current", "startup_time", "zero_state")
MISMATCH = "mc"
MISMATCH_FIGURES = ("i1_ua", "itap_norm_ua")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<sample>\d+)$")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)_temp_(?P<temp>[-+\d.]+)(?:_vdd_(?P<vdd>[-+\d.]+))?$")

PENDING_CROSSINGS = "kongmbias:crossings"
PENDING_STUDY = "kongmbias:study:resistor_tc"
KEY_WIDTH = 38
COMMENT = "#"


class CrossingsError(Exception):
    """An input or a run that cannot be read; one line with the reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    resistor: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float | None
    greatest: float | None
    unit: str
    temps: tuple = ()
    supplies: tuple = ()

    def holds(self, value):
        return (self.least is None or value >= self.least) and (self.greatest is None or value <= self.greatest)

    def band(self):
        if self.least is not None and self.greatest is not None:
            return f"{self.least:g} to {self.greatest:g} {self.unit}"
        if self.least is not None:
            return f"at least {self.least:g} {self.unit}"
        return f"at most {self.greatest:g} {self.unit}"


@dataclass(frozen=True)
class Value:
    model: str
    bench: str
    figure: str
    corner: str
    temp: float
    vdd: float
    value: float


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CrossingsError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not TOML ({error})") from None


def limits_path(signoff):
    include = read_toml(signoff).get("include")
    if not isinstance(include, str):
        raise CrossingsError(f"{signoff}: key 'include' must name the limits file")
    return include


def corners(limits):
    """Every signed-off corner with its res high and low twins, then the fast corner at low supply with each
    resistor; the signed-off corners keep the typical resistor."""
    found = []
    entries = read_toml(limits).get("corner")
    if not entries:
        raise CrossingsError(f"{limits}: no [[corner]]")
    for entry in entries:
        try:
            name, process, vdd = entry["name"], entry["process"], float(entry["vdd"])
        except (KeyError, TypeError, ValueError):
            raise CrossingsError(f"{limits}: a [[corner]] lacks name, process or vdd") from None
        found.append(Corner(name, process, vdd, "typical"))
        found += [Corner(f"{name}_res_{resistor}", process, vdd, resistor) for resistor in RESISTORS[1:]]
    least = min(corner.vdd for corner in found)
    process, name = LOW_SUPPLY_CORNER
    found += [Corner(name if resistor == "typical" else f"{name}_res_{resistor}", process, least, resistor)
              for resistor in RESISTORS]
    return found


def rows(limits):
    found = {}
    for entry in read_toml(limits).get("spec", []):
        if entry.get("name") not in JUDGED:
            continue
        if not isinstance(entry.get("figure"), str) or "." not in entry["figure"]:
            raise CrossingsError(f"{limits}: row {entry['name']} has no figure of the form BENCH.NAME")
        bench, _, figure = entry["figure"].partition(".")
        at = entry.get("at", {})
        found[entry["name"]] = Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"),
                                   entry.get("unit", ""), tuple(map(float, at.get("temp", ()))),
                                   tuple(map(float, at.get("vdd", ()))))
    missing = [name for name in JUDGED if name not in found]
    if missing:
        raise CrossingsError(f"{limits}: no row {', '.join(missing)}")
    return found


def quoted(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    raise CrossingsError(f"cannot write {value!r} into the configuration")


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]" if name != "library" else "[library]")
        lines += [f"{key} = {quoted(value)}" for key, value in entry.items()]
        lines.append("")
    return lines


def configuration(signoff, decks, found, schematic=None):
    """The text of a configuration that runs the sign-off's cells with our decks at every corner of found, and
    takes its schematic netlists from the folder schematic where given."""
    data = read_toml(signoff)
    lines = [f"# Written by python3 -m kongmbias.crossings from {signoff}, for signoff sim outside the sign-off",
             f"include = {quoted(data['include'])}", ""]
    library = dict(data["library"])
    if schematic:
        library["schematic"] = str(Path(schematic) / "{cell}.spice")
    lines += table("library", [library])
    lines += table("cell", data.get("cell", []))
    entries = []
    wanted = (*SIGNED_OFF, MISMATCH)
    for bench in data.get("bench", []):
        if bench["name"] in wanted:
            entries.append({**bench, "deck": str(Path(decks) / f"{bench['name']}.sp")})
    if sorted(entry["name"] for entry in entries) != sorted(wanted):
        raise CrossingsError(f"{signoff}: the benches {', '.join(wanted)} must all be there")
    lines += table("bench", entries)
    added = [corner for corner in found if corner.resistor != "typical" or corner.name == LOW_SUPPLY_CORNER[1]]
    for corner in added:
        entry = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": 27}
        if corner.resistor != "typical":
            entry |= {"res": corner.resistor, "cap": corner.resistor}
        lines += table("corner", [entry])
    return "\n".join(lines)


# runs

def simulate(config, benches_run, names, out, jobs, schematic=False, samples=0):
    """signoff sim of some benches at some corners; a missed row gives exit 1, which the table then shows."""
    command = ["signoff", "sim", str(config), *benches_run, "--corner", ",".join(names), "--out", str(out),
               "-j", str(jobs), "--samples", str(samples), *(["--schematic"] if schematic else [])]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out)).mkdir(parents=True, exist_ok=True)
    Path(out, "sim.out").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise CrossingsError(f"{' '.join(command)} exited {done.returncode}; see {out}/sim.out")
    return Path(out) / "spec"


def run_condition(folder, known):
    """(corner, temp, vdd or None) of a run folder's name, such as ss_res_high_temp_-40.0_vdd_1.62."""
    sample = SAMPLE_FOLDER.match(folder.name)
    if sample and sample["corner"] in known:
        corner = known[sample["corner"]]
        return corner, 27.0, corner.vdd
    found = RUN_FOLDER.match(folder.name)
    if not found or found["corner"] not in known:
        raise CrossingsError(f"{folder}: a run folder that names no corner of the crossings")
    corner = known[found["corner"]]
    return corner, float(found["temp"]), float(found["vdd"]) if found["vdd"] else corner.vdd


def figures_of(text, where, tolerated):
    """{figure: [values]} of a run's output; a void or an ngspice error gives CrossingsError."""
    void = ngspice.VOID.search(text)
    if void:
        raise CrossingsError(void[0])
    try:
        return ngspice.read_output(text, where, tolerated)
    except ngspice.SimulationError as error:
        raise CrossingsError(str(error)) from None


def run_folders(spec, bench, known):
    """The run folders of one bench. gmr_reference, which names the typical corner alone, runs at each corner's
    own temperature in a folder that bears the corner's name only; gmr_spread's run at 27 C is the same deck at the
    same condition, so we leave those out."""
    folder = Path(spec, bench)
    if not folder.is_dir():
        raise CrossingsError(f"{folder}: signoff sim left no runs of the {bench} bench")
    return [run for run in sorted(folder.iterdir()) if run.is_dir() and run.name not in known]


def sample_sigmas(values, model):
    """{figure: (mean, sigma over mean, least, greatest, count)} of the mismatch samples of one model."""
    found = {}
    for figure in MISMATCH_FIGURES:
        numbers = [value.value for value in values if value.model == model and value.bench == MISMATCH and
                   value.figure == figure]
        if len(numbers) < 2:
            continue
        mean = statistics.fmean(numbers)
        found[figure] = (mean, statistics.stdev(numbers) / mean, min(numbers), max(numbers), len(numbers))
    return found


def kit_values(spec, known, wanted, tolerated):
    """Values of the kit's model from each run's log, and the runs that gave none, with their reasons."""
    values, voids = [], []
    for bench in wanted:
        for folder in run_folders(spec, bench, known):
            corner, temp, vdd = run_condition(folder, known)
            log = folder / "run.log"
            try:
                figures = figures_of(log.read_text(), log, tolerated)
            except OSError:
                voids.append(("kit", bench, corner.name, temp, vdd, f"{log} cannot be read"))
                continue
            except CrossingsError as error:
                voids.append(("kit", bench, corner.name, temp, vdd, str(error)))
                continue
            values += [Value("kit", bench, figure, corner.name, temp, vdd, value)
                       for figure, found in figures.items() for value in found]
    return values, voids


def study_deck(folder, target):
    """The run's deck and cells with every kit xhigh_po instance on the study wrapper, in target."""
    target.mkdir(parents=True, exist_ok=True)
    cells = (folder / "cells.spice").read_text()
    swapped = re.sub(rf"\b{KIT_RESISTOR}\b", STUDY_RESISTOR, cells)
    if swapped == cells:
        raise CrossingsError(f"{folder}/cells.spice: no {KIT_RESISTOR} instance to swap")
    (target / "cells.spice").write_text(swapped)
    deck = (folder / "run.sp").read_text()
    if ".include cells.spice" not in deck:
        raise CrossingsError(f"{folder}/run.sp: no '.include cells.spice' line")
    return deck.replace(".include cells.spice", f".include cells.spice\n.include {WRAPPER}", 1)


def study_run(job):
    folder, target, bench, tolerated = job
    try:
        deck = study_deck(folder, target)
        found = ngspice.run(deck, target, "run", tolerated=tolerated)
    except (CrossingsError, ngspice.SimulationError, OSError) as error:
        return None, str(error)
    return found, None


def study_values(spec, known, wanted, folder, tolerated, jobs):
    jobs_list = []
    for bench in wanted:
        for run in run_folders(spec, bench, known):
            jobs_list.append((run, Path(folder) / bench / run.name, bench, tolerated))
    values, voids = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for job, (found, reason) in zip(jobs_list, pool.map(study_run, jobs_list)):
            run, _, bench, _ = job
            corner, temp, vdd = run_condition(run, known)
            if reason:
                voids.append(("study", bench, corner.name, temp, vdd, reason))
                continue
            values += [Value("study", bench, figure, corner.name, temp, vdd, value)
                       for figure, found_values in found.items() for value in found_values]
    return values, voids


def missing_runs(values, voids, found_rows, bench, corners, samples=0):
    """The conditions of a bench's rows at the given corners that no run gave a value or a reason for."""
    seen = {(value.corner, value.temp, value.vdd) for value in values if value.bench == bench}
    seen |= {(corner, temp, vdd) for _, void_bench, corner, temp, vdd, _ in voids if void_bench == bench}
    if bench == MISMATCH:
        count = len([value for value in values if value.bench == bench and value.figure == MISMATCH_FIGURES[0]])
        count += len([void for void in voids if void[1] == bench])
        return [] if count == samples else [f"{samples - count} of {samples} samples"]
    wanted = set()
    for row in found_rows.values():
        if row.bench != bench:
            continue
        for corner in corners:
            for temp in row.temps or (27.0,):
                for vdd in row.supplies or (corner.vdd,):
                    wanted.add((corner.name, temp, vdd))
    return [f"{corner}, {vdd:g} V, {temp:g} C" for corner, temp, vdd in sorted(wanted - seen)]


# judging and writing

def gmr_deviations(values):
    """The values with gmr_dev_pct taken against the kit's model at tt and 27 C of the same run, in place of the
    record, so that a variant of the block is judged about its own typical g_mn1*R."""
    typical = [value.value for value in values if (value.model, value.bench, value.figure, value.corner,
                                                   value.temp) == ("kit", "gmr", "gmr", TYPICAL_CORNER, 27.0)]
    if len(typical) != 1:
        raise CrossingsError(f"{len(typical)} values of gmr at tt and 27 C on the kit's model, where one is needed")
    found = [value for value in values if (value.bench, value.figure) != ("gmr", "gmr_dev_pct")]
    found += [Value(value.model, value.bench, "gmr_dev_pct", value.corner, value.temp, value.vdd,
                    100 * (value.value / typical[0] - 1))
              for value in values if (value.bench, value.figure) == ("gmr", "gmr")]
    return found



def judged(values, found_rows):
    """(row, value) for every value of a judged row's figure."""
    by_figure = {(row.bench, row.figure): row for row in found_rows.values()}
    return [(by_figure[(value.bench, value.figure)], value) for value in values
            if (value.bench, value.figure) in by_figure]


def spread(pairs):
    """(least, greatest) of the values."""
    numbers = [value.value for _, value in pairs]
    return min(numbers), max(numbers)


def grouped(pairs):
    """{(model, row, corner, temp, vdd): [(row, value)]} in the order of first appearance."""
    groups = {}
    for row, value in pairs:
        groups.setdefault((value.model, row.name, value.corner, value.temp, value.vdd), []).append((row, value))
    return groups


def where(corner, temp, vdd):
    return f"{corner}, {vdd:g} V, {temp:g} C"


def misses(pairs):
    """{(model, corner, temp, vdd): [(row, least, greatest)]} of every condition where a row is missed."""
    found = {}
    for (model, name, corner, temp, vdd), group in grouped(pairs).items():
        if all(row.holds(value.value) for row, value in group):
            continue
        least, greatest = spread(group)
        found.setdefault((model, corner, temp, vdd), []).append((group[0][0], least, greatest))
    return found


def figure_text(row, least, greatest):
    if abs(greatest - least) <= 5e-4 * max(abs(least), abs(greatest), 1e-12):
        return f"{row.name} {least:.4g} {row.unit}".rstrip()
    return f"{row.name} {least:.4g} to {greatest:.4g} {row.unit}".rstrip()


def pending_rows(config_name, found_misses, voids, run_name):
    lines = []
    for (model, corner, temp, vdd), missed in found_misses.items():
        prefix = PENDING_CROSSINGS + f":{config_name}" if model == "kit" else PENDING_STUDY
        key = f"{prefix}:{corner}_{temp:g}C" + ("" if model == "kit" else f"_{vdd:g}V")
        text = ", ".join(f"{figure_text(row, least, greatest)} against {row.band()}" for row, least, greatest in missed)
        model_text = "the kit's model" if model == "kit" else "the study model with the card's coefficients"
        lines.append(f"{key:<{KEY_WIDTH}} {text} at {where(corner, temp, vdd)}, on {model_text} ({run_name})")
    for model, bench, corner, temp, vdd, reason in voids:
        prefix = PENDING_CROSSINGS + f":{config_name}" if model == "kit" else PENDING_STUDY
        key = f"{prefix}:{corner}_{temp:g}C_{vdd:g}V_{bench}"
        lines.append(f"{key:<{KEY_WIDTH}} the {bench} bench gave no value at {where(corner, temp, vdd)}: {reason} "
                     f"({run_name})")
    return lines


def update_pending(path, config_name, lines):
    """Every earlier crossings row of this configuration and every study row give way to lines."""
    kept = []
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key == PENDING_CROSSINGS or key.startswith(f"{PENDING_CROSSINGS}:{config_name}") or \
                key.startswith(PENDING_STUDY):
            continue
        kept.append(line)
    Path(path).write_text("\n".join(kept + lines) + "\n")


def cell(pairs):
    if not pairs:
        return "no value"
    least, greatest = spread(pairs)
    text = f"{least:.3f}" if abs(greatest - least) < 5e-4 else f"{least:.3f} to {greatest:.3f}"
    return text + ("" if all(row.holds(value.value) for row, value in pairs) else " (miss)")


def page(title, found, pairs, voids, run_name, command, netlist, values=()):
    groups = grouped(pairs)
    lines = [f"# {title}",
             "",
             f"Written by `{command}` ({run_name}). Do not edit; run it again.",
             "",
             f"Each figure is the least and greatest over the taps of {netlist}. The "
             "kit's model is what ngspice makes of the kit's cards, with the resistor's temperature coefficients "
             "dropped. The study model is the same deck with every xhigh_po segment on the wrapper in study/, which "
             "restores the card's coefficients. g_mn1*R is taken against its value on the kit's model at tt and 27 C in "
             "the same run. Res high and low set the kit's res and cap corners together, and "
             f"{LOW_SUPPLY_CORNER[1]} is the fast corner at the least supply. A figure outside its row is marked "
             "(miss).",
             "",
             "## Reference current over the resistor's corners",
             "",
             "| Corner | Process | Res | Supply (V) | Temp (C) | iref, kit's model (uA) | iref, study model (uA) |",
             "|---|---|---|---|---|---|---|"]
    temps = sorted({value.temp for _, value in pairs if value.bench == "dc"})
    for corner in found:
        for temp in temps:
            kit = groups.get(("kit", "iref", corner.name, temp, corner.vdd), [])
            study = groups.get(("study", "iref", corner.name, temp, corner.vdd), [])
            if not kit and not study:
                continue
            lines.append(f"| {corner.name} | {corner.process} | {corner.resistor} | {corner.vdd:g} | {temp:g} | "
                         f"{cell(kit)} | {cell(study)} |")
    lines += ["", "## Every row at the signed-off corners, on both models", "",
              "Least and greatest over the runs of each row at the five signed-off corners with the typical "
              "resistor, each temperature and, for the start-up rows, each supply.", "",
              "| Row | Limit | Kit's model | Study model | Study model misses at |", "|---|---|---|---|---|"]
    signed_off = {corner.name for corner in found if corner.resistor == "typical" and
                  corner.name != LOW_SUPPLY_CORNER[1]}
    row_names = dict.fromkeys(row.name for row, _ in pairs)
    for name in row_names:
        chosen = {model: [(row, value) for row, value in pairs if row.name == name and value.model == model and
                          value.corner in signed_off] for model in MODELS}
        if not chosen["kit"] and not chosen["study"]:
            continue
        row = (chosen["kit"] or chosen["study"])[0][0]
        missed = sorted({where(value.corner, value.temp, value.vdd) for row_, value in chosen["study"]
                         if not row_.holds(value.value)})
        lines.append(f"| {name} | {row.band()} | {cell(chosen['kit'])} | {cell(chosen['study'])} | "
                     f"{'; '.join(missed) if missed else 'none'} |")
    for model in MODELS:
        sigmas = sample_sigmas(values, model)
        if not sigmas:
            continue
        if model == MODELS[0]:
            lines += ["", "## Under mismatch at tt and 27 C", "",
                      "I1 from the mc bench's replica of n1, and each tap's current over its ratio, over the samples "
                      "that signoff draws with its fixed seeds.", "",
                      "| Model | Figure | Samples | Mean (uA) | Sigma/mean (%) | Least (uA) | Greatest (uA) |",
                      "|---|---|---|---|---|---|---|"]
        for figure, (mean, ratio, least, greatest, count) in sigmas.items():
            lines.append(f"| {model} | {figure} | {count} | {mean:.3f} | {100 * ratio:.2f} | {least:.3f} | "
                         f"{greatest:.3f} |")
    if voids:
        lines += ["", "## Runs without a value", "", "| Model | Bench | Condition | Reason |", "|---|---|---|---|"]
        lines += [f"| {model} | {bench} | {where(corner, temp, vdd)} | {reason} |"
                  for model, bench, corner, temp, vdd, reason in voids]
    return "\n".join(lines) + "\n"


def write_values(path, values, run_name=""):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"{COMMENT} Written by python3 -m kongmbias.crossings ({run_name}); do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["model", "bench", "figure", "corner", "temp", "vdd", "value"])
        for value in values:
            writer.writerow([value.model, value.bench, value.figure, value.corner, f"{value.temp:g}",
                             f"{value.vdd:g}", f"{value.value:.6g}"])


def read_values(path):
    """Values of a CSV file that write_values wrote; a garbled line raises CrossingsError."""
    found = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(line for line in handle if not line.startswith(COMMENT))
            for index, line in enumerate(reader, start=1):
                try:
                    found.append(Value(line["model"], line["bench"], line["figure"], line["corner"],
                                       float(line["temp"]), float(line["vdd"]), float(line["value"])))
                except (KeyError, TypeError, ValueError):
                    raise CrossingsError(f"{path}: value {index} is not a crossing value") from None
    except OSError as error:
        raise CrossingsError(f"{path}: cannot read ({error.strerror})") from None
    if not found:
        raise CrossingsError(f"{path}: no values")
    return found


# command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m kongmbias.crossings",
                                     description="Run the resistor's corners and the crossings on both models.")
    parser.add_argument("design", help="design.json of the built configuration")
    parser.add_argument("--spec", required=True, help="the spec file that the design was sized from")
    parser.add_argument("--record", required=True, help="the configuration's record file")
    parser.add_argument("--signoff", required=True, help="the configuration's sign-off file")
    parser.add_argument("--folder", required=True, help="folder of the runs, emptied first")
    parser.add_argument("--doc", required=True, help="Markdown page to write")
    parser.add_argument("--title", help="the page's heading")
    parser.add_argument("--values", help="CSV file of every value to write")
    parser.add_argument("--pending", help="the pending list whose crossings and study rows are rewritten")
    parser.add_argument("--schematic", help="folder of schematic netlists to run in place of the extracted block")
    parser.add_argument("--string-bottom", help="labelled net at the string's lower end, where a device sits "
                                                "between it and VSS")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the mc bench at tt")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one thread each")
    options = parser.parse_args(argv)
    command = f"python3 -m kongmbias.crossings {' '.join(argv)}"
    lines, voids = [], []

    try:
        if options.jobs < 1:
            raise CrossingsError(f"--jobs must be at least 1, not {options.jobs}")
        if options.samples < 0 or options.samples == 1:
            raise CrossingsError(f"--samples must be 0 or at least 2, not {options.samples}")
        if not WRAPPER.is_file():
            raise CrossingsError(f"{WRAPPER}: the study wrapper is missing")
        design = design_file.load(options.design)
        run_name = f"commit {record.commit(options.spec, design)}"
        recorded = record.read(options.record, design).gmr
        limits = limits_path(options.signoff)
        found = corners(ROOT / limits)
        found_rows = rows(ROOT / limits)
        known = {corner.name: corner for corner in found}
        tolerated = benches.may_fail(design)
        config_name = design.top.removeprefix("gmbias_")
        schematic = Path(options.schematic).resolve() if options.schematic else None
        netlist = "the schematic netlists in " + str(options.schematic) if schematic else \
            "the block extracted with wire resistance"

        folder = Path(options.folder).resolve()
        if folder.exists():
            shutil.rmtree(folder)
        decks = folder / "benches"
        benches.write(design, decks, recorded, SETTLE_US, options.string_bottom)
        config = folder / f"{design.top}.toml"
        config.write_text(configuration(ROOT / options.signoff, decks, found, schematic))
        signed_off = [corner.name for corner in found if corner.resistor == "typical" and
                      corner.name != LOW_SUPPLY_CORNER[1]]
        others = [bench for bench in SIGNED_OFF if bench not in SWEPT]

        # kit's model
        on_schematic = schematic is not None
        swept = simulate(config, SWEPT, list(known), folder / "kit" / "swept", options.jobs, on_schematic)
        signed = simulate(config, others, signed_off, folder / "kit" / "signed_off", options.jobs, on_schematic)
        runs = [(swept, SWEPT), (signed, others)]
        if options.samples:
            sampled = simulate(config, [MISMATCH], [TYPICAL_CORNER], folder / "kit" / "mismatch", options.jobs,
                               on_schematic, options.samples)
            runs.append((sampled, [MISMATCH]))
        values = []
        for spec, wanted in runs:
            more, more_voids = kit_values(spec, known, wanted, tolerated)
            values, voids = values + more, voids + more_voids
        everywhere = list(known.values())
        at_signed_off = [known[name] for name in signed_off]
        for bench, places in ((*SWEPT, everywhere), *((bench, at_signed_off) for bench in others)):
            missing = missing_runs(values, voids, found_rows, bench, places)
            if missing:
                raise CrossingsError(f"signoff sim gave no run of the {bench} bench at {'; '.join(missing)}")
        if options.samples and missing_runs(values, voids, found_rows, MISMATCH, [], options.samples):
            raise CrossingsError(f"signoff sim gave fewer than {options.samples} samples of the mc bench")

        # study model
        for spec, wanted in runs:
            more, more_voids = study_values(spec, known, wanted, folder / "study", tolerated, options.jobs)
            values, voids = values + more, voids + more_voids

        values = gmr_deviations(values)
        pairs = judged(values, found_rows)
        title = options.title or f"Crossings of the {config_name} configuration"
        Path(options.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(options.doc).write_text(page(title, found, pairs, voids, run_name, command, netlist, values))
        if options.values:
            write_values(options.values, values, run_name)
        if options.pending:
            lines = pending_rows(config_name, misses(pairs), voids, f"make crossings of {run_name}")
            update_pending(options.pending, config_name, lines)
    except (CrossingsError, InputError, KitError, record.RecordError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.doc}" + (f" and {len(lines)} rows of {options.pending}" if options.pending else ""))
    if voids:
        print(f"crossings: {len(voids)} runs gave no value; see {options.doc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

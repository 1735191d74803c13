"""Statistics of the mc bench under the kit's mismatch, from the folder that `signoff sim ... mc --out OUT` leaves or
its folder of samples.

Every sample is one ngspice run with a fixed seed, in a folder OUT/spec/mc/<corner>_sample_<N> that holds run.sp and
run.log. We read itap_norm_ua of each tap, the ratio figures of each tap kind and I1 from the replica from every
run.log, in the design's tap order, and write a Markdown report with signoff's own verdict table, the sigmas against
the engine's prediction and an SVG of histograms. An input that cannot be read stops the command with one line
before anything is written.
"""

import argparse
import math
import re
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from kongmbias import design_file, ngspice, record
from kongmbias.benches import TAP_RATIOS
from kongmbias.circuit import InputError
from kongmbias.kits import KitError
from kongmbias.sigma import I1, I1_REPLICA

BENCH = "mc"
TAP_FIGURE = "itap_norm_ua"
REPLICA_FIGURE = "i1_ua"
# a measured sigma within this share of the engine's prediction agrees with it
AGREEMENT = 0.15
SAMPLE = re.compile(r"^[a-z]+_sample_(\d+)$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.I | re.M)
CONDITION = re.compile(r"^\* run at (.+)$")
CONDITION_PARTS = re.compile(r"^(\w+), ([-+\d.]+) V, ([-+\d.]+) C$")

# histogram layout, in SVG pixels
PANEL_WIDTH = 440
PANEL_HEIGHT = 250
COLUMNS = 2
BINS = 40
HEADER = 40


class McError(Exception):
    """An input that cannot be read; the message names the file and the reason in one line."""


@dataclass(frozen=True)
class Band:
    row: str
    least: float
    greatest: float
    unit: str

    def holds(self, value):
        return self.least <= value <= self.greatest

    def text(self):
        return f"{self.least:g} to {self.greatest:g} {self.unit}".rstrip()


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    condition: str
    figures: dict


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    least: float
    least_sample: int
    greatest: float
    greatest_sample: int

    @property
    def sigma_over_mean(self):
        return self.sigma / self.mean


# design, band and verdicts

def ratio_figures(design):
    """{figure: (first tap, [other taps])} of each tap kind with more than one tap, in the bench's order."""
    kinds = {}
    for tap in design.taps:
        kinds.setdefault(tap["kind"], []).append(tap["name"])
    return {TAP_RATIOS[kind]: (names[0], names[1:]) for kind, names in kinds.items() if len(names) > 1}


def expected_counts(design):
    counts = {TAP_FIGURE: len(design.taps), REPLICA_FIGURE: 1}
    counts.update({figure: len(others) for figure, (_, others) in ratio_figures(design).items()})
    return counts


def limit_rows(path):
    """The [[spec]] tables of a limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise McError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise McError(f"{path}: not valid TOML, {error}") from None
    entries = data.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise McError(f"{path}: spec must be an array of tables")
    return entries


def load_band(path):
    """The specification's band of the tap currents under mismatch, which the histograms shade."""
    for row in limit_rows(path):
        if row.get("figure") != f"{BENCH}.{TAP_FIGURE}" or row.get("statistic"):
            continue
        least, greatest = row.get("min"), row.get("max")
        if all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in (least, greatest)):
            return Band(str(row.get("name")), float(least), float(greatest), str(row.get("unit", "")))
    raise McError(f"{path}: no row holds {BENCH}.{TAP_FIGURE} between a min and a max in every sample")


def bench_rows(path):
    """The about text of each row of the limits file on a figure of the mc bench, which signoff's table shows in
    its Row column."""
    rows = []
    for entry in limit_rows(path):
        figure = entry.get("figure")
        if not isinstance(figure, str) or not figure.startswith(f"{BENCH}."):
            continue
        about = entry.get("about")
        if not isinstance(about, str) or not about.strip():
            raise McError(f"{path}: the {BENCH} row {entry.get('name')!r} has no about text to find it by in "
                          "signoff's table")
        rows.append(about.strip())
    if not rows:
        raise McError(f"{path}: holds no row on a figure of the {BENCH} bench")
    return rows


def read_verdicts(path, rows):
    """signoff's own table of the run, cut to its header and the rows of the mc bench, which it names by their about
    text. After a whole signoff run the table holds every row of the specification."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise McError(f"{path}: cannot read signoff's table of the run ({error.strerror})") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    heads = [line for _, line in lines[:2]]
    if len(heads) < 2 or not heads[0].startswith("| Row |") or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", heads[1]):
        raise McError(f"{path}: holds no table of rows")

    # rows of the bench, in the table's order
    kept, found = heads, {}
    for number, line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|") and line.count("|") >= 3):
            raise McError(f"{path}: line {number} is not a row of the table")
        row = line.split("|")[1].strip()
        if row in rows:
            if row in found:
                raise McError(f"{path}: holds the row '{row}' on lines {found[row]} and {number}")
            found[row] = number
            kept.append(line)
    if not found:
        raise McError(f"{path}: holds none of the {len(rows)} rows of the {BENCH} bench")
    missing = [row for row in rows if row not in found]
    if missing:
        raise McError(f"{path}: lacks the {BENCH} row '{missing[0]}'")
    return kept


def run_folders(folder):
    """(folder of samples, signoff's table) of the folder that signoff sim wrote with --out, or of its spec/mc
    folder, whose entries are the sample folders and beside which the table lies."""
    folder = Path(folder)
    if not folder.is_dir():
        raise McError(f"{folder}: no such folder")
    if (folder / "spec" / BENCH).is_dir():
        return folder / "spec" / BENCH, folder / "spec" / "table.md"
    if any(SAMPLE.match(entry.name) and entry.is_dir() for entry in folder.iterdir()):
        # absolute, since the parent of a folder given as "." is itself
        return folder, folder.absolute().parent / "table.md"
    raise McError(f"{folder}: neither the folder that signoff sim wrote with --out nor its spec/{BENCH} folder of "
                  "samples")


# samples

def read_log(path, counts):
    """{figure: [values]} of one run.log, each expected figure printed as often as the design needs."""
    try:
        text = path.read_text()
    except OSError as error:
        raise McError(f"{path}: cannot read the run log ({error.strerror})") from None
    try:
        found = ngspice.printed(text)
    except ValueError as error:
        raise McError(f"{path}: {error}") from None
    for name, count in counts.items():
        printed = len(found.get(name, []))
        if printed != count:
            raise McError(f"{path}: {name} printed {printed} times, the design's taps need {count}")
    return found


def read_deck(path):
    """The seed and the condition of one run, from the deck that signoff wrote for it."""
    try:
        text = path.read_text()
    except OSError as error:
        raise McError(f"{path}: cannot read the run's deck ({error.strerror})") from None
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise McError(f"{path}: sets the seed {len(seeds)} times, expected once")
    condition = CONDITION.match(text.splitlines()[0] if text else "")
    if not condition:
        raise McError(f"{path}: its title line names no condition")
    return int(seeds[0]), condition[1]


def read_samples(folder, runs, counts):
    folder = Path(folder)
    if not folder.is_dir():
        raise McError(f"{folder}: no such folder of samples")
    numbered = []
    for entry in sorted(folder.iterdir()):
        found = SAMPLE.match(entry.name)
        if not found or not entry.is_dir():
            raise McError(f"{entry}: not a sample folder of signoff")
        numbered.append((int(found[1]), entry))
    if len(numbered) != runs:
        raise McError(f"{folder}: holds {len(numbered)} samples, --runs asks for {runs}")
    numbered.sort()
    if [number for number, _ in numbered] != list(range(1, runs + 1)):
        raise McError(f"{folder}: the samples are not numbered 1 to {runs}")
    samples = []
    for number, entry in numbered:
        seed, condition = read_deck(entry / "run.sp")
        samples.append(Sample(number, seed, condition, read_log(entry / "run.log", counts)))
    return samples


# statistics

def spread(values, numbers):
    """Mean, sample sigma (n - 1), and the least and greatest value with their sample; ties go to the first."""
    least = min(range(len(values)), key=values.__getitem__)
    greatest = max(range(len(values)), key=values.__getitem__)
    return Spread(statistics.fmean(values), statistics.stdev(values), values[least], numbers[least],
                  values[greatest], numbers[greatest])


def tap_values(design, samples):
    """{tap: ([values], [sample numbers])}, the n-th itap_norm_ua of a run being the n-th tap of the design."""
    taps = {}
    for index, tap in enumerate(design.taps):
        taps[tap["name"]] = ([sample.figures[TAP_FIGURE][index] for sample in samples],
                             [sample.number for sample in samples])
    return taps


def figure_values(samples, figure):
    values, numbers = [], []
    for sample in samples:
        values += sample.figures.get(figure, [])
        numbers += [sample.number] * len(sample.figures.get(figure, []))
    return values, numbers


# report

def spans(numbers):
    """Numbers written as runs, such as "1 to 40" or "1 to 3, 7"."""
    parts, start = [], None
    for index, number in enumerate(numbers):
        if start is None:
            start = number
        if index + 1 == len(numbers) or numbers[index + 1] != number + 1:
            parts.append(f"{start}" if start == number else f"{start} to {number}")
            start = None
    return ", ".join(parts)


def names(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


# the engine's prediction

@dataclass(frozen=True)
class Comparison:
    figure: str
    predicted_pct: float
    measured_pct: float

    @property
    def error(self):
        return self.measured_pct / self.predicted_pct - 1

    @property
    def agrees(self):
        return abs(self.error) <= AGREEMENT


def condition_of(samples):
    """(corner, temperature, supply) of the samples, which must share one."""
    texts = list(dict.fromkeys(sample.condition for sample in samples))
    if len(texts) != 1:
        raise McError(f"the samples ran at {len(texts)} conditions ({'; '.join(texts)}), and the prediction is "
                      "compared at one")
    found = CONDITION_PARTS.match(texts[0])
    if not found:
        raise McError(f"the samples' condition '{texts[0]}' names no corner, supply and temperature")
    return found[1], float(found[3]), float(found[2])


def measured(values):
    return 100 * statistics.stdev(values) / statistics.fmean(values)


def compare(design, samples):
    """Each figure's measured sigma/mean against the engine's prediction at the samples' condition. The replica's
    I1 carries its own fingers' offset, which the prediction holds as the difference of I1 replica and I1 in
    quadrature; taking it out gives I1's own sigma."""
    condition = condition_of(samples)
    try:
        predicted = design.sigma_pct(condition)
    except StopIteration:
        raise McError(f"{design.source}: holds no operating point at {condition[0]}, {condition[1]:g} C, "
                      f"{condition[2]:g} V") from None
    except InputError as error:
        raise McError(str(error)) from None
    found = []
    replica = measured([sample.figures[REPLICA_FIGURE][0] for sample in samples])
    own = predicted[I1_REPLICA] ** 2 - predicted[I1] ** 2
    found.append(Comparison(I1_REPLICA, predicted[I1_REPLICA], replica))
    if replica ** 2 > own:
        found.append(Comparison(I1, predicted[I1], math.sqrt(replica ** 2 - own)))
    for index, tap in enumerate(design.taps):
        found.append(Comparison(tap["name"], predicted[tap["name"]],
                                measured([sample.figures[TAP_FIGURE][index] for sample in samples])))
    for figure, (first, others) in ratio_figures(design).items():
        for index, other in enumerate(others):
            name = f"{first}/{other}"
            found.append(Comparison(name, predicted[name],
                                    measured([sample.figures[figure][index] for sample in samples])))
    return found


def comparison_lines(found, count):
    misses = [entry.figure for entry in found if not entry.agrees]
    verdict = (f"Every figure agrees within {100 * AGREEMENT:g} %." if not misses else
               f"{names(misses)} {'misses' if len(misses) == 1 else 'miss'} the prediction by more than "
               f"{100 * AGREEMENT:g} %.")
    return [
        "## Against the prediction",
        "",
        f"kon-gmbias size predicts each sigma/mean from the kit's coefficients and the loop, at the samples' "
        f"condition, and design.json holds it. The I1 replica's fingers draw their own mismatch; the I1 row takes "
        f"that share out in quadrature. A figure agrees when its {count} samples read within "
        f"{100 * AGREEMENT:g} % of the prediction. {verdict}",
        "",
        "| Figure | Predicted (%) | Measured (%) | Measured over predicted | Agrees |",
        "|---|---|---|---|---|",
        *(f"| {entry.figure} | {entry.predicted_pct:.3f} | {entry.measured_pct:.3f} | {1 + entry.error:.3f} | "
          f"{'yes' if entry.agrees else 'no, a miss'} |" for entry in found),
        "",
    ]


def report(design, samples, verdicts, command, folder, commit, picture):
    top, count = design.top, len(samples)
    conditions = list(dict.fromkeys(sample.condition for sample in samples))
    taps = tap_values(design, samples)
    ratios = ratio_figures(design)
    lines = [
        f"# Mismatch of {top}",
        "",
        f"This report covers {top}, the {design.name} configuration, under the kit's mismatch. signoff ran the "
        f"{BENCH} bench {count} times at {'; '.join(conditions)}, one ngspice run per sample with a fixed seed. "
        f"Each run prints every tap's current divided by its ratio as {TAP_FIGURE}, and the first tap of each kind "
        "against every other tap of that kind as a ratio figure.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Samples | {count}, in {folder} |",
        f"| Seeds | {spans([sample.seed for sample in samples])} |",
        f"| Condition | {'; '.join(conditions)} |",
        f"| Commit | {commit} |",
        "",
        "## Verdict",
        "",
        "signoff judged the rows of the mc bench over these samples as follows; the stretch rows gate nothing.",
        "",
        *verdicts,
        "",
        "## Tap currents",
        "",
        f"Sigma is the sample standard deviation over the {count} samples, with n - 1 in the denominator.",
        "",
        "| Tap | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (values, numbers) in taps.items():
        tap = spread(values, numbers)
        lines.append(f"| {name} | {tap.mean:.4g} | {tap.sigma:.4g} | {tap.sigma_over_mean:.4g} | {tap.least:g} | "
                     f"{tap.least_sample} | {tap.greatest:g} | {tap.greatest_sample} |")
    if ratios:
        lines += ["", "## Tap ratios", "", "| Figure | Taps | Mean | Sigma | Sigma/mean |", "|---|---|---|---|---|"]
        for figure, (first, others) in ratios.items():
            ratio = spread(*figure_values(samples, figure))
            lines.append(f"| {figure} | {first} over {names(others)} | {ratio.mean:.4g} | {ratio.sigma:.4g} | "
                         f"{ratio.sigma_over_mean:.4g} |")
    replica = spread(*figure_values(samples, REPLICA_FIGURE))
    lines += ["", "## I1 from the replica", "",
              "| Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Sample | Greatest (uA) | Sample |",
              "|---|---|---|---|---|---|---|",
              f"| {replica.mean:.4g} | {replica.sigma:.4g} | {replica.sigma_over_mean:.4g} | {replica.least:g} | "
              f"{replica.least_sample} | {replica.greatest:g} | {replica.greatest_sample} |", ""]
    lines += comparison_lines(compare(design, samples), count)
    lines += [
        "## Histograms",
        "",
        "Each tap's panel shades the band of the specification and stacks the values outside it in red. The tap "
        "panels share one axis.",
        "",
        f"![Histograms of {TAP_FIGURE} at each tap and of the tap ratios]({picture})",
    ]
    return "\n".join(lines) + "\n"


# histograms

def tick_step(span, count=5):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    return next(factor * power for factor in (1, 2, 5, 10) if factor * power >= raw * (1 - 1e-9))


def tick_values(lo, hi, step):
    return [index * step for index in range(math.ceil(lo / step - 1e-9), math.floor(hi / step + 1e-9) + 1)]


def axis(values, band=None):
    lo, hi = min(values), max(values)
    if band:
        lo, hi = min(lo, band.least), max(hi, band.greatest)
    span = (hi - lo) or (abs(hi) or 1.0) * 0.02
    return lo - 0.05 * span, hi + 0.05 * span


def panel(left_edge, top_edge, title, unit, values, span, band=None):
    lo, hi = span
    left, right = left_edge + 56, left_edge + PANEL_WIDTH - 18
    top, bottom = top_edge + 34, top_edge + PANEL_HEIGHT - 46
    width = (hi - lo) / BINS
    inside, outside = [0] * BINS, [0] * BINS
    for value in values:
        bins = outside if band and not band.holds(value) else inside
        bins[min(int((value - lo) / width), BINS - 1)] += 1
    counts = [low + high for low, high in zip(inside, outside)]
    count_step = max(1, tick_step(max(counts)))
    ceiling = math.ceil(max(counts) / count_step) * count_step

    def x(value):
        return left + (value - lo) / (hi - lo) * (right - left)

    def y(count):
        return bottom - count / ceiling * (bottom - top)

    parts = [f'<text x="{left_edge + 12}" y="{top_edge + 20}" font-size="13" font-weight="bold">{escape(title)}'
             '</text>']

    # band
    if band:
        parts.append(f'<rect x="{x(band.least):.1f}" y="{top}" width="{x(band.greatest) - x(band.least):.1f}" '
                     f'height="{bottom - top}" fill="#e4f1e4"/>')
        for edge in (band.least, band.greatest):
            parts.append(f'<line x1="{x(edge):.1f}" y1="{top}" x2="{x(edge):.1f}" y2="{bottom}" stroke="#3a8a3a" '
                         'stroke-dasharray="5,3"/>')

    # count grid and axis
    for count in tick_values(0, ceiling, count_step):
        parts.append(f'<line x1="{left}" y1="{y(count):.1f}" x2="{right}" y2="{y(count):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y(count) + 4:.1f}" text-anchor="end">{count:g}</text>')

    # bars, with the values outside the band stacked in red
    for index in range(BINS):
        for base, count, colour in ((0, inside[index], "#4a6fa5"), (inside[index], outside[index], "#c0392b")):
            if count:
                parts.append(f'<rect x="{x(lo + index * width):.1f}" y="{y(base + count):.1f}" '
                             f'width="{x(lo + width) - x(lo):.1f}" height="{y(base) - y(base + count):.1f}" '
                             f'fill="{colour}" stroke="#ffffff" stroke-width="0.5"/>')

    # value axis
    step = tick_step(hi - lo)
    decimals = max(0, -math.floor(math.log10(step)))
    parts.append(f'<line x1="{left}" y1="{bottom}" x2="{right}" y2="{bottom}" stroke="#333333"/>')
    parts.append(f'<line x1="{left}" y1="{top}" x2="{left}" y2="{bottom}" stroke="#333333"/>')
    for value in tick_values(lo, hi, step):
        parts.append(f'<line x1="{x(value):.1f}" y1="{bottom}" x2="{x(value):.1f}" y2="{bottom + 4}" '
                     'stroke="#333333"/>')
        parts.append(f'<text x="{x(value):.1f}" y="{bottom + 17}" text-anchor="middle">{value:.{decimals}f}</text>')
    parts.append(f'<text x="{(left + right) / 2:.1f}" y="{bottom + 36}" text-anchor="middle">{escape(unit)}</text>')
    parts.append(f'<text x="{left_edge + 14}" y="{(top + bottom) / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 {left_edge + 14} {(top + bottom) / 2:.1f})">samples</text>')
    return parts


def picture(design, samples, band):
    taps = tap_values(design, samples)
    tap_axis = axis([value for values, _ in taps.values() for value in values], band)
    panels = []
    for name, (values, _) in taps.items():
        panels.append((f"{name}, band {band.text()}",
                       f"{TAP_FIGURE} ({band.unit})", values, tap_axis, band))
    for figure, (first, others) in ratio_figures(design).items():
        values, numbers = figure_values(samples, figure)
        ratio = spread(values, numbers)
        panels.append((f"{figure}, {first} over {names(others)}, sigma/mean {ratio.sigma_over_mean:.4g}",
                       figure, values, axis(values), None))

    rows = math.ceil(len(panels) / COLUMNS)
    width, height = COLUMNS * PANEL_WIDTH, HEADER + rows * PANEL_HEIGHT
    conditions = "; ".join(dict.fromkeys(sample.condition for sample in samples))
    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
        f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11" fill="#222222">',
        f'<rect width="{width}" height="{height}" fill="#ffffff"/>',
        f'<text x="12" y="26" font-size="15" font-weight="bold">{escape(design.top)} under mismatch, '
        f'{len(samples)} samples at {escape(conditions)}</text>',
    ]
    for index, (title, unit, values, span, shaded) in enumerate(panels):
        column, row = index % COLUMNS, index // COLUMNS
        parts += panel(column * PANEL_WIDTH, HEADER + row * PANEL_HEIGHT, title, unit, values, span, shaded)
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m kongmbias.mc",
                                     description="Report the mc bench's samples under mismatch.")
    parser.add_argument("folder", help="the folder that signoff sim wrote with --out, or its spec/mc folder")
    parser.add_argument("--spec", required=True, help="the spec file that the design was sized from")
    parser.add_argument("--design", required=True, help="design.json written by kon-gmbias size")
    parser.add_argument("--limits", required=True, help="the specification's limits file")
    parser.add_argument("--runs", required=True, type=int, help="number of samples that signoff ran")
    parser.add_argument("-o", "--output", required=True, help="stem of the report; .md and .svg are added")
    options = parser.parse_args(argv)
    command = f"{Path(sys.executable).name} -m kongmbias.mc {shlex.join(argv)}"
    stem = Path(options.output)

    try:
        if options.runs < 2:
            raise McError(f"--runs {options.runs}: a sigma needs at least 2 samples")
        try:
            design = design_file.load(options.design)
        except KitError as error:
            raise McError(f"{options.design}: {error}") from None
        rows = bench_rows(options.limits)
        band = load_band(options.limits)
        folder, table = run_folders(options.folder)
        samples = read_samples(folder, options.runs, expected_counts(design))
        verdicts = read_verdicts(table, rows)
        name = record.commit(options.spec, design)
        text = report(design, samples, verdicts, command, folder, name, f"{stem.name}.svg")
        drawing = picture(design, samples, band)
        stem.parent.mkdir(parents=True, exist_ok=True)
        Path(f"{stem}.md").write_text(text)
        Path(f"{stem}.svg").write_text(drawing)
    except (McError, InputError, record.RecordError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"mc: {error.filename}: cannot write the report ({error.strerror})", file=sys.stderr)
        return 1
    print(f"wrote {stem}.md and {stem}.svg from {len(samples)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())

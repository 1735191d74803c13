"""The side-by-side sizing report: square law, gm/ID tables and ngspice for g_mn1, I1 and g_mn1*R.

At every corner and at -40, 27 and 125 C we put the square-law result of "The Beta Multiplier" (first section),
the loop solved from the tables for the design's present sizes, and a run of the schematic netlist side by side.
The simulated column settles the running state as the dc bench does, one ngspice process per corner with the
temperatures looped inside. A table prediction more than 10 % from ngspice is a miss, and every corner with a
miss must stand in signoff/pending under kongmbias:report:NAME:CORNER, as no corner without one may.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from kongmbias import benches, circuit, design_file, gmid, loop, ngspice, theory
from kongmbias.kits import KitError
from kongmbias.netlist import MODELS

# the simulated column runs at the tables' temperatures, where the loop can be solved
TEMPERATURES = gmid.TEMPERATURES
MISS_PCT = 10.0
FIGURES = ("gm_us", "i1_ua", "vr_v")
# the square law's Kn is read off the table at this overdrive, VDS and VSB
OVERDRIVE_V = 0.3
KP_VDS_V = 0.9
NAMES = {"gm": "g_mn1", "i1": "I1", "gmr": "g_mn1*R"}
FIELDS = {"gm": "gm_s", "i1": "i1_a", "gmr": "gmr"}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    gm_s: float
    i1_a: float
    gmr: float


@dataclass(frozen=True)
class Row:
    corner: str
    temp: float
    square: Figures
    table: Figures
    simulated: Figures
    kn1: float
    r_ohm: float
    slope: float

    def error_pct(self, figure):
        """The table's miss against ngspice, in % of the simulated value."""
        table, simulated = getattr(self.table, FIELDS[figure]), getattr(self.simulated, FIELDS[figure])
        return 100.0 * (table - simulated) / simulated


# simulated column

def finger_sum(design, device, quantity):
    model = design.kit.DEVICES[MODELS["nmos"]]
    count = design.block.device(device).fingers
    return " + ".join(f"@m.xdut.xcore.x{device}_{index}.m{model}[{quantity}]".lower() for index in range(count))


def deck(design):
    figures = [
        f"let report_gm = {finger_sum(design, 'n1', 'gm')}",
        f"let report_id = {finger_sum(design, 'n1', 'id')}",
        f"let report_vr = {benches.at_end('v(xdut.vr)')}",
        "let report_gm_us = report_gm * 1e6",
        "let report_i1_ua = report_id * 1e6",
        'echo "gm_us = $&report_gm_us"',
        'echo "i1_ua = $&report_i1_ua"',
        'echo "vr_v = $&report_vr"',
    ]
    return benches.fill(benches.template("report"), top=design.top, ports=benches.dut_ports(design),
                        loads=benches.loads(design), seeds=benches.seed_parameters(design),
                        running_state=benches.seeds(design), reltol=benches.RELTOL,
                        corner=benches.corner_check(design), select=benches.select("temperature"),
                        step=str(benches.STEP_NS),
                        settle=str(benches.SETTLE_US), temperatures=" ".join(f"{temp:g}" for temp in TEMPERATURES),
                        running=benches.running_state(design), figures="\n".join(figures))


def simulate(design, cell, corner, folder):
    """{temperature: Figures} of one corner's run of the schematic."""
    found = ngspice.bench(deck(design), [cell], Path(folder) / corner, corner, f"{design.vdd_v:g}", None,
                          expected=FIGURES, kit=design.kit)
    return figures_of(found, corner)


def figures_of(found, corner):
    """Figures of each temperature from a run's printed values, which come once per temperature in order."""
    for name in FIGURES:
        values = found.get(name, [])
        if len(values) != len(TEMPERATURES):
            raise ReportError(f"{corner}: {name} printed {len(values)} times, expected {len(TEMPERATURES)}")
        if not all(value > 0 for value in values):
            raise ReportError(f"{corner}: {name} = {values} holds a value that is not above zero")
    return {temp: Figures(found["gm_us"][index] * 1e-6, found["i1_ua"][index] * 1e-6,
                          found["gm_us"][index] * found["vr_v"][index] / found["i1_ua"][index])
            for index, temp in enumerate(TEMPERATURES)}


# square-law column

def kn1(tables, design, corner, temp):
    """Kn of the whole n1, mu*Cox*W/L, read off n1's finger in the table as 2*ID/overdrive^2 at VSB = 0."""
    n1 = design.block.device("n1")
    table = tables.get("nfet", corner)
    threshold = table.point(n1.w_um, n1.l_um, temp, KP_VDS_V, KP_VDS_V, 0.0).vth
    on = table.point(n1.w_um, n1.l_um, temp, threshold + OVERDRIVE_V, KP_VDS_V, 0.0)
    return 2 * on.id * n1.fingers / OVERDRIVE_V ** 2


# rows

def row(tables, design, corner, temp, simulated):
    solution = loop.solve(tables, design.data, corner, temp)
    m, k = loop.ratios(design.data)
    kn = kn1(tables, design, corner, temp)
    try:
        i1, gm, gmr = theory.square_law(m, k, solution.r_ohm, kn)
    except ValueError as error:
        raise ReportError(f"{corner}, {temp:g} C: square law, {error}") from None
    square = Figures(gm, i1, gmr)
    table = Figures(solution.gm_s, solution.i1_a, solution.gmr)
    return Row(corner, temp, square, table, simulated, kn, solution.r_ohm, solution.slope)


def misses(rows):
    """{corner: [(temperature, figure, error in %)]} of every table prediction more than MISS_PCT from ngspice."""
    found = {}
    for entry in rows:
        for figure in NAMES:
            error = entry.error_pct(figure)
            if not math.isfinite(error):
                raise ReportError(f"{entry.corner}, {entry.temp:g} C: the {NAMES[figure]} error is not a number")
            if abs(error) > MISS_PCT:
                found.setdefault(entry.corner, []).append((entry.temp, figure, error))
    return found


def pending_keys(path, name):
    """Corners that signoff/pending lists for this configuration's report."""
    prefix = f"kongmbias:report:{name}:"
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the pending list ({error.strerror})") from None
    return {line.split()[0][len(prefix):] for line in lines if line.strip() and line.split()[0].startswith(prefix)}


def listing_faults(found, listed, name):
    """Lines for each corner with a miss that the pending list lacks, and each listed corner without one."""
    faults = []
    for corner in sorted(set(found) - listed):
        faults.append(f"kongmbias:report:{name}:{corner} is not in signoff/pending, but the table misses there")
    for corner in sorted(listed - set(found)):
        faults.append(f"kongmbias:report:{name}:{corner} stands in signoff/pending, but the table misses nothing there")
    return faults


# writing

def _cell(value, scale, digits):
    return f"{value * scale:.{digits}f}"


def markdown(design, rows, found, commands):
    m, k = loop.ratios(design.data)
    lines = [
        f"# Sizing report of {design.top}",
        "",
        f"Written by kon-gmbias report from design.json. The core has m = {m:g} and K = {k:g}. Each row gives "
        "g_mn1, I1 and g_mn1*R from the square law of \"The Beta Multiplier\" (first section), from the loop solved "
        "on the gm/ID tables with n1's body effect, and from ngspice on the schematic netlist. The error is the "
        f"table's against ngspice, and a miss over {MISS_PCT:g} % is marked MISS. The square law takes R and Kn1 "
        f"from the tables, Kn1 as 2*ID/Vov^2 of n1 at an overdrive of {OVERDRIVE_V:g} V.",
        "",
        f"Run: {commands}",
        "",
        "| Corner | T (C) | g_mn1 square (uS) | g_mn1 table (uS) | g_mn1 ngspice (uS) | error (%) "
        "| I1 square (uA) | I1 table (uA) | I1 ngspice (uA) | error (%) "
        "| gm*R square | gm*R table | gm*R ngspice | error (%) | n of n1 |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in rows:
        cells = [entry.corner, f"{entry.temp:g}"]
        for figure, scale, digits in (("gm", 1e6, 2), ("i1", 1e6, 3), ("gmr", 1, 4)):
            field = FIELDS[figure]
            cells += [_cell(getattr(source, field), scale, digits)
                      for source in (entry.square, entry.table, entry.simulated)]
            error = entry.error_pct(figure)
            cells.append(f"{error:+.2f}" + (" MISS" if abs(error) > MISS_PCT else ""))
        cells.append(f"{entry.slope:.3f}")
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    for corner in design.kit.CORNERS:
        listed = found.get(corner, [])
        text = ", ".join(f"{NAMES[figure]} {error:+.2f} % at {temp:g} C" for temp, figure, error in listed)
        lines.append(f"- {corner}: {text if listed else 'none'}")
    return "\n".join(lines) + "\n"


def summary(design, rows):
    """gm*R of each column against its own value at tt and 27 C, the spread that the gmr_spread row judges."""
    reference = next(entry for entry in rows if entry.corner == "tt" and entry.temp == 27)
    lines = []
    for column in ("square", "table", "simulated"):
        base = getattr(reference, column).gmr
        spread = [100 * (getattr(entry, column).gmr / base - 1) for entry in rows]
        lines.append(f"gm*R spread, {column}: {min(spread):+.2f} % to {max(spread):+.2f} % against tt, 27 C")
    return lines


# command line

def parser():
    command = argparse.ArgumentParser(prog="kon-gmbias report", description="The side-by-side sizing report.")
    command.add_argument("design", help="design.json written by the size command")
    command.add_argument("spice", help="folder of the schematic netlist cells, such as build/general/views/spice")
    command.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables (default build/gmid)")
    command.add_argument("--pending", default="signoff/pending", help="pending list (default signoff/pending)")
    command.add_argument("-o", "--output", required=True, help="folder for the report and its runs")
    command.add_argument("--jobs", type=int, help="ngspice processes at once (default: one per corner)")
    return command


def run(design, cell, tables, folder, jobs):
    corners = design.kit.CORNERS

    # every table the loop reads, before any ngspice run
    for corner in corners:
        for device in loop.DEVICES:
            tables.get(device, corner)

    def one(corner):
        return corner, simulate(design, cell, corner, Path(folder) / "runs")

    with ThreadPoolExecutor(jobs or len(corners)) as pool:
        simulated = dict(pool.map(one, corners))
    return [row(tables, design, corner, temp, simulated[corner][temp]) for corner in corners for temp in TEMPERATURES]


def main(arguments):
    try:
        design, cell = design_file.load_with_netlist(arguments.design, arguments.spice)
    except (circuit.InputError, KitError) as error:
        print(error, file=sys.stderr)
        return 1

    folder = Path(arguments.output)
    tables = gmid.Tables(arguments.tables, design.kit)
    try:
        listed = pending_keys(arguments.pending, design.name)
        rows = run(design, cell, tables, folder, arguments.jobs)
        found = misses(rows)
    except (ReportError, gmid.TableError, loop.LoopError, ngspice.SimulationError) as error:
        print(f"report FAIL: {error}", file=sys.stderr)
        return 1

    commands = f"kon-gmbias report {arguments.design} {arguments.spice} --tables {arguments.tables}"
    text = markdown(design, rows, found, commands)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(text)
    (folder / "report.json").write_text(json.dumps([asdict(entry) for entry in rows], indent=1) + "\n")
    print(text, end="")
    for line in summary(design, rows):
        print(line)

    faults = listing_faults(found, listed, design.name)
    for line in faults:
        print(f"report: {line}", file=sys.stderr)
    count = sum(len(entries) for entries in found.values())
    if faults:
        print(f"report FAIL: {count} misses, pending list out of step")
        return 1
    print(f"report PASS: {count} misses over {MISS_PCT:g} %, each corner with one listed in {arguments.pending}")
    return 0

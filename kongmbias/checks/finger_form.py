"""Holds the extracted block to its schematic netlist in the reference current at the skewed corners.

Both netlists run through the dc bench at sf and at fs, -40 C and 1.8 V, two runs at a time, each in its own
folder. Every tap's reference current of the extracted block must lie within 0.5 % of the schematic's. A check that
cannot run, for a missing file or tool, a failed or void run or figures that do not pair up, fails with its reason.
"""

import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kongmbias import ngspice
from kongmbias.kits import KitError

CORNERS = ("sf", "fs")
TEMP = -40
VDD = 1.8
LIMIT_PCT = 0.5
NETLISTS = ("schematic", "extracted")
RUNS_AT_ONCE = 2
FIGURE = "iref_ua"
PRINTED = re.compile(rf'^echo "{FIGURE} = \$&iref_(\w+)"\s*$', re.M)


class CheckError(Exception):
    """The check cannot run; the message gives the reason in one line."""


@dataclass(frozen=True)
class Row:
    corner: str
    tap: str
    schematic: float
    extracted: float

    @property
    def difference_pct(self):
        return 100 * (self.extracted - self.schematic) / self.schematic

    def line(self):
        return (f"{self.corner}  {self.tap:<8} schematic {self.schematic:9.4f} uA  extracted {self.extracted:9.4f} uA"
                f"  {self.difference_pct:+7.3f} %")


def taps(deck):
    """Tap names in the order in which the dc deck prints their reference currents."""
    names = [name.upper() for name in PRINTED.findall(deck)]
    if not names:
        raise CheckError(f"the deck prints no {FIGURE} figure")
    return names


def compare(names, schematic, extracted, limit_pct=LIMIT_PCT):
    """Rows of every corner and tap, the row that differs most and whether every row is within the limit.

    `schematic` and `extracted` map each corner to its reference currents in tap order.
    """
    if list(schematic) != list(extracted):
        raise CheckError(f"the schematic ran at {', '.join(schematic)} and the extracted block at "
                         f"{', '.join(extracted)}")
    rows = []
    for corner, ours in schematic.items():
        theirs = extracted[corner]
        if len(ours) != len(theirs):
            raise CheckError(f"at {corner} the schematic netlist printed {len(ours)} {FIGURE} figures and the "
                             f"extracted one {len(theirs)}")
        if len(ours) != len(names):
            raise CheckError(f"at {corner} both netlists printed {len(ours)} {FIGURE} figures for {len(names)} taps")
        for name, reference, value in zip(names, ours, theirs):
            if not (math.isfinite(reference) and math.isfinite(value)) or reference <= 0:
                raise CheckError(f"at {corner} {name} the currents {reference} and {value} cannot be compared")
            rows.append(Row(corner, name, reference, value))
    if not rows:
        raise CheckError("no corner was compared")
    worst = max(rows, key=lambda row: abs(row.difference_pct))
    return rows, worst, abs(worst.difference_pct) <= limit_pct


def simulate(deck, netlist, folder, corner):
    return ngspice.bench(deck, [netlist], folder, corner, VDD, TEMP, expected=[FIGURE])[FIGURE]


def run_all(deck, netlists, folder):
    """{netlist kind: {corner: currents}}. Once a run fails, the runs not yet started are left out."""
    failed = threading.Event()

    def one(kind, corner):
        if failed.is_set():
            return None
        try:
            return simulate(deck, netlists[kind], Path(folder) / f"{kind}_{corner}", corner)
        except BaseException:
            failed.set()
            raise

    runs = [(kind, corner) for corner in CORNERS for kind in NETLISTS]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = [pool.submit(one, kind, corner) for kind, corner in runs]
    for (kind, corner), future in zip(runs, futures):
        error = future.exception()
        if isinstance(error, (ngspice.SimulationError, KitError, OSError)):
            raise CheckError(f"the {kind} netlist at {corner}: {error}")
        if error:
            raise error

    found = {kind: {} for kind in NETLISTS}
    for (kind, corner), future in zip(runs, futures):
        found[kind][corner] = future.result()
    return found


def check(deck_path, schematic_path, extracted_path, folder):
    paths = {"deck": deck_path, "schematic netlist": schematic_path, "extracted netlist": extracted_path}
    for what, path in paths.items():
        if not Path(path).is_file():
            raise CheckError(f"the {what} {path} does not exist")
    try:
        deck = Path(deck_path).read_text()
    except OSError as error:
        raise CheckError(f"the deck cannot be read: {error}") from None
    names = taps(deck)
    found = run_all(deck, {"schematic": schematic_path, "extracted": extracted_path}, folder)
    return compare(names, found["schematic"], found["extracted"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kongmbias.checks.finger_form",
                                     description="Hold the extracted block's reference currents to the schematic's.")
    parser.add_argument("--deck", required=True, help="dc bench deck")
    parser.add_argument("--schematic", required=True, help="schematic netlist of the top cell")
    parser.add_argument("--extracted", required=True, help="extracted netlist of the top cell")
    parser.add_argument("--folder", required=True, help="folder for the four runs")
    options = parser.parse_args(argv)

    try:
        rows, worst, passed = check(options.deck, options.schematic, options.extracted, options.folder)
    except CheckError as error:
        print(f"finger form: fail, {error}")
        return 1

    for row in rows:
        print(row.line())
    verdict = "pass" if passed else "fail"
    print(f"finger form: {verdict}, largest difference {worst.difference_pct:+.3f} % at {worst.corner} {worst.tap}, "
          f"limit {LIMIT_PCT} % at -40 C and {VDD} V")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

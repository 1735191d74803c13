"""Writes n1's gm and drain current at tt and 27 C, summed over its fingers, from a run of a schematic netlist."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kongmbias import design_file, report  # noqa: E402


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("design", help="design.json of the netlist")
    command.add_argument("spice", help="folder of the schematic netlist cells")
    command.add_argument("--source", required=True, help="words naming the netlist, for the file's header")
    command.add_argument("-o", "--output", required=True, help="TOML file to write")
    arguments = command.parse_args()

    design, cell = design_file.load_with_netlist(arguments.design, arguments.spice)
    with tempfile.TemporaryDirectory() as folder:
        figures = report.simulate(design, cell, "tt", folder)[27]
    Path(arguments.output).write_text(
        f"# n1 of {design['top']} at tt and 27 C, summed over its fingers through @m in the report's deck.\n"
        f"# Written by tests/cases/n1_gm.py from {arguments.source}.\n"
        f"gm_us = {figures.gm_s * 1e6:.6g}\n"
        f"id_ua = {figures.i1_a * 1e6:.6g}\n")


if __name__ == "__main__":
    main()

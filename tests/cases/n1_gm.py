"""Writes n1's gm and drain current at tt and 27 C, summed over its fingers, from a run of a schematic netlist."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kongmbias import circuit, design_file, netlist, report  # noqa: E402


def describe(design, folder):
    """A netlist of every cell written from the circuit description, one kit instance a line, and the path of its
    top cell; the cells and their instances carry the names of xschem's netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    block = design.block
    for cell in block.cells:
        lines = [f".subckt {cell.subckt} {' '.join(cell.ports)}"]
        lines += [netlist.line(design.kit, instance) for device in cell.devices
                  for instance in circuit.instances(device)]
        (folder / f"{cell.subckt}.spice").write_text("\n".join(lines + [".ends", ""]))
    lines = [f".include {cell.subckt}.spice" for cell in block.cells]
    lines.append(f".subckt {block.top} {' '.join(block.ports)}")
    lines += [f"x{cell.name} {' '.join(cell.ports)} {cell.subckt}" for cell in block.cells]
    top = folder / f"{block.top}.spice"
    top.write_text("\n".join(lines + [".ends", ""]))
    return top


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("design", help="design.json of the netlist")
    command.add_argument("spice", help="folder of the schematic netlist cells, or of the cells that --describe writes")
    command.add_argument("--describe", action="store_true",
                         help="write the cells from the circuit description into the folder first")
    command.add_argument("--source", required=True, help="words naming the netlist, for the file's header")
    command.add_argument("-o", "--output", required=True, help="TOML file to write")
    arguments = command.parse_args()

    if arguments.describe:
        describe(design_file.load(arguments.design), arguments.spice)
    design, cell = design_file.load_with_netlist(arguments.design, arguments.spice)
    with tempfile.TemporaryDirectory() as folder:
        figures = report.simulate(design, cell, "tt", folder)[27]
    Path(arguments.output).write_text(
        f"# n1 of {design.top} at tt and 27 C, summed over its fingers through @m in the report's deck.\n"
        f"# Written by tests/cases/n1_gm.py from {arguments.source}.\n"
        f"gm_us = {figures.gm_s * 1e6:.6g}\n"
        f"id_ua = {figures.i1_a * 1e6:.6g}\n")


if __name__ == "__main__":
    main()

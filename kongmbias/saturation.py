"""Saturation margin of every device of the block that must stay saturated in the running state.

The deck is the dc bench with lines added at its end. Once the gear transient has settled the running state from
the seeds, with the tap receivers as loads, it prints |VDS| - |VDSAT| of each device's first finger as
sat_<device> in mV. main() runs it at every corner, temperature and supply, three runs at a time, and reports each
device's least margin with the run that gave it. A margin below zero, or a run that fails, fails the check.
"""

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kongmbias import benches, circuit, design_file, ngspice
from kongmbias.kits import KitError
from kongmbias.netlist import MODELS

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)
PARALLEL = 3
PREFIX = "sat_"


class SaturationError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_temp_{self.temp}_vdd_{self.vdd:g}"


def conditions():
    return [Condition(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]


def devices(design):
    """(cell, device) of the core, its cascode bias, the tree's references and bias, and every tap's mirror and
    cascode, in netlist order."""
    wanted = {*circuit.CORE, *circuit.CASCODE_BIAS, *circuit.TREE, *circuit.TREE_BIAS}
    for tap in design.block.taps:
        wanted.update(circuit.tap_devices(tap.name))
    return [(cell.name, device) for cell in design.block.cells for device in cell.devices if device.name in wanted]


def figure(device):
    return f"{PREFIX}{device.name.lower()}"


def figures(design):
    return [figure(device) for _, device in devices(design)]


def deck(design):
    """The dc bench of the design with the saturation margins printed after its own figures."""
    kit = design.kit
    lines = []
    for cell, device in devices(design):
        # sky130 wraps each transistor in a subcircuit whose BSIM4 instance is M<model>
        model = kit.DEVICES[MODELS[device.kind]]
        instance = f"@m.xdut.x{cell}.x{device.name}_0.m{model}".lower()
        name = figure(device)
        lines.append(f"let {name} = 1e3 * (abs({instance}[vds]) - abs({instance}[vdsat]))")
        lines.append(f'echo "{name} = $&{name}"')
    text = benches.dc(design)
    if text.count(".endc") != 1:
        raise SaturationError("the dc bench has no single .endc to append to")
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def run(design, cell, condition, folder):
    """One condition in its own folder, fed as the sign-off tool feeds a bench; returns its figures."""
    return ngspice.bench(deck(design), [cell], Path(folder) / condition.name, condition.corner, f"{condition.vdd:g}",
                         condition.temp, expected=figures(design), kit=design.kit)


def least_margins(runs, names):
    """{name: (least margin in mV, run)} over runs given in order as (run, figures); the first run wins a tie.

    Every run must hold each name once, as a finite number, or the figures cannot be judged.
    """
    if not runs:
        raise SaturationError("no runs to judge")
    least = {}
    for run_name, found in runs:
        for name in names:
            values = found.get(name) if isinstance(found, dict) else None
            if not values or len(values) != 1:
                count = len(values) if values else 0
                raise SaturationError(f"run {run_name}: {name} printed {count} times, expected once")
            value = values[0]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SaturationError(f"run {run_name}: {name} = {value!r} is not a finite number")
            if name not in least or value < least[name][0]:
                least[name] = (float(value), run_name)
    return least


def below_zero(least):
    return [name for name, (margin, _) in least.items() if margin < 0]


def table(least):
    width = max(len(name) for name in least) - len(PREFIX)
    lines = [f"{'device':{width}}  {'least margin (mV)':>17}  run"]
    for name, (margin, run_name) in least.items():
        lines.append(f"{name[len(PREFIX):]:{width}}  {margin:17.1f}  {run_name}")
    return "\n".join(lines)


def check(design, cell, folder):
    """Runs every condition and returns (least margins of the runs that ran, [(run, reason) of failed runs])."""
    every = conditions()

    def one(condition):
        try:
            return condition.name, run(design, cell, condition, folder), None
        except (ngspice.SimulationError, SaturationError, KitError, OSError) as error:
            return condition.name, None, str(error)

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(one, every))
    failed = [(name, reason) for name, _, reason in results if reason]
    ran = [(name, found) for name, found, reason in results if not reason]
    least = least_margins(ran, figures(design)) if ran else {}
    return least, failed


def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m kongmbias.saturation",
        description="Saturation margins of the block over corners, temperatures and supplies.")
    command.add_argument("design", help="design.json written by the size command")
    command.add_argument("spice", help="folder of the block's schematic netlist cells, such as "
                                       "build/general/views/spice")
    command.add_argument("-o", "--output", help="folder for the runs, one subfolder each; "
                                                "a new temporary folder by default")
    return command


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        design, cell = design_file.load_with_netlist(arguments.design, arguments.spice)
    except (circuit.InputError, KitError) as error:
        print(error, file=sys.stderr)
        return 1
    folder = Path(arguments.output) if arguments.output else Path(tempfile.mkdtemp(prefix="saturation-"))
    print(f"runs in {folder}")

    try:
        least, failed = check(design, cell, folder)
    except SaturationError as error:
        print(f"saturation FAIL: {error}", file=sys.stderr)
        return 1

    if least:
        print(table(least))
    for name, reason in failed:
        print(f"run {name} failed: {reason}", file=sys.stderr)
    low = below_zero(least)
    if failed or low:
        reasons = [f"{len(failed)} of {len(conditions())} runs failed"] if failed else []
        reasons += [f"{name[len(PREFIX):]} at {least[name][0]:.1f} mV in {least[name][1]}" for name in low]
        print(f"saturation FAIL: {', '.join(reasons)}")
        return 1
    name, (margin, run_name) = min(least.items(), key=lambda item: item[1][0])
    print(f"saturation PASS: least margin {margin:.1f} mV, {name[len(PREFIX):]} in {run_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The predict bench: the engine's table prediction of n1's gm against a run of the extracted netlist.

The sign-off tool runs this command once for each corner and temperature, with the condition, its own header and
the extracted netlist in SIGNOFF_* variables. We look up the engine's operating point of that condition in
design.json, settle the running state of the block as the dc bench does, and read n1's gm from a replica held at
the voltages of vbn, vd1 and vr, because the extracted netlist renumbers n1's fingers. The command prints
gm_error_pct, the prediction's error in % of the measured gm, and exits non-zero when it cannot measure.
"""

import math
import os
import sys
from pathlib import Path

from kongmbias import benches, circuit, design_file, ngspice
from kongmbias.benches import REFERENCE
from kongmbias.kits import KitError

FIGURE = "gm_error_pct"
MEASURED = "replica_gm_us"
# a condition matches an operating point within this many degrees or volts
SAME = 1e-6
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")


class PredictError(Exception):
    pass


# condition and prediction

def condition(environment):
    """(process, temperature, supply) of the run, from the sign-off tool's variables."""
    for name in ENVIRONMENT:
        if not environment.get(name, "").strip():
            raise PredictError(f"{name} is not set; the sign-off tool runs this command with it")
    numbers = []
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            value = float(environment[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PredictError(f"{name} is '{environment[name]}', not a number")
        numbers.append(value)
    return environment["SIGNOFF_PROCESS"].strip(), *numbers


def operating_point(design, process, temp, vdd):
    """The engine's operating point at this corner, temperature and supply, from a design that design_file has
    checked, so that each condition stands once."""
    for entry in design.data["operating_points"]:
        if (entry["corner"] == process and abs(entry["temp_c"] - temp) < SAME
                and abs(entry["vdd_v"] - vdd) < SAME):
            return entry
    raise PredictError(f"design.json holds no operating point at {process}, {temp:g} C, {vdd:g} V")


def error_pct(predicted, measured):
    """The prediction's error in % of the measured value."""
    if not measured > 0:
        raise PredictError(f"the measured gm of {REFERENCE} is {measured:g} uS, not above zero")
    return 100.0 * (predicted - measured) / measured


# deck

def deck(design, header, netlist, also=None):
    """The bench deck. also adds figures of the same form, {name: gm vectors to sum}, for checks of the method."""
    kit = design.kit
    _, names = benches.replica(kit, design.block)
    figures = {MEASURED: benches.device_vectors(kit, names, "gm"), **(also or {})}
    lines = []
    for name, vectors in figures.items():
        lines += benches.total(name, vectors)
        lines += [f"let {name} = {name} * 1e6", f'echo "{name} = $&{name}"']
    saved = [vector for wanted in figures.values() for vector in wanted]
    includes = f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"'
    return benches.replica_deck(design, "predict", "gm of n1 read from a replica on the labelled nets once the "
                                                   "running state has settled", lines, saved,
                                "solver and tolerance as in the dc bench", includes=includes)


def measure(design, header, netlist, folder, also=None):
    """{figure: value in uS} of one run in folder, the replica's gm under MEASURED."""
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise PredictError(f"the {name} {path} does not exist")
    figures = {MEASURED: None, **(also or {})}
    found = ngspice.run(deck(design, header, netlist, also), folder, "predict", expected=tuple(figures))
    for name in figures:
        if len(found[name]) != 1:
            raise PredictError(f"the run printed {name} {len(found[name])} times, expected once")
    return {name: found[name][0] for name in figures}


# command line

def run(path, environment):
    process, temp, vdd = condition(environment)
    design = design_file.load(path)
    point = operating_point(design, process, temp, vdd)
    folder = Path(environment["SIGNOFF_DIR"])
    measured = measure(design, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder)[MEASURED]
    predicted = point["gm_us"]
    error = error_pct(predicted, measured)
    (folder / "predict.log").write_text(
        f"condition: {process}, {temp:g} C, {vdd:g} V\n"
        f"predicted gm of {REFERENCE}: {predicted:.6g} uS (design.json operating point)\n"
        f"measured gm of {REFERENCE}: {measured:.6g} uS (replica on vbn, vd1 and vr, predict.sp)\n"
        f"error: {error:+.4f} % of the measured gm\n")
    return error


def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m kongmbias.predict DESIGN.json", file=sys.stderr)
        return 2
    try:
        error = run(arguments[0], os.environ if environment is None else environment)
    except (PredictError, ngspice.SimulationError, circuit.InputError, KitError) as failure:
        print(f"predict FAIL: {failure}", file=sys.stderr)
        return 1
    print(f"{FIGURE} = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

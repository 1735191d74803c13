"""gm/ID tables of the kit's transistors and its xhigh_po resistor, swept in ngspice one finger per instance.

One ngspice process per device and corner holds an nf=1 instance of every finger width and length in parallel on
the same terminals, loops temperature, source-body and drain-source voltage in its control section, and sweeps the
gate. Each table is stored under build/gmid/ with a header naming the kit, the device, the corner, the grid and a
hash of every model file that the corner reads. A table is rebuilt when its header no longer matches or it does not
load cleanly, and a lookup refuses a table whose hash no longer matches the kit, so stale data never reaches the
sizing.
"""

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from kongmbias import ngspice
from kongmbias.kits import KitError, library_section, load_kit, model_library

FORMAT = 1
TEMPERATURES = (-40.0, 27.0, 125.0)
VGS_STEP = 0.025
# The gate and drain ranges reach past the highest supply, since the start-up pull-up sits at VSG = VDD, and the
# drain list starts at 10 mV for the kill devices, which sit in deep triode.
VGS_MAX = 2.0
VDS = (0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.6, 2.0)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8)
RESISTOR_STEP = 0.005
RESISTOR_MAX = 0.6
MOS_QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat")
RESISTOR_QUANTITIES = ("i",)
DEVICES = ("nfet", "pfet", "xhigh_po")
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
# ln of a current or conductance below this floor is taken at the floor
FLOOR = 1e-30
INCLUDE = re.compile(r"""^\s*\.(?:include|inc|lib)\s+["']?([^"'\s]+)["']?""", re.I)


class TableError(Exception):
    pass


class GateRangeError(TableError):
    """A current that no gate voltage of the table gives; high is true when it is above the largest."""

    def __init__(self, text, high):
        super().__init__(text)
        self.high = high


def steps(step, end):
    return tuple(round(step * index, 6) for index in range(round(end / step) + 1))


@dataclass(frozen=True)
class Grid:
    """What a table is swept over: temperatures in C, terminal voltages in V and finger sizes in um per device.
    The gate and resistor sweeps run from zero in equal steps."""

    temperatures: tuple = TEMPERATURES
    vgs_step: float = VGS_STEP
    vgs_max: float = VGS_MAX
    vds: tuple = VDS
    vsb: tuple = VSB
    resistor_step: float = RESISTOR_STEP
    resistor_max: float = RESISTOR_MAX
    sizes: dict = None

    @property
    def vgs(self):
        return steps(self.vgs_step, self.vgs_max)

    @property
    def voltages(self):
        return steps(self.resistor_step, self.resistor_max)


def default_grid(kit):
    return Grid(sizes=kit.TABLE_SIZES)


# model files

def model_files(library, corner):
    """Every file that the corner's section of the combined library reads, in the order first read."""
    library = Path(library)
    try:
        section = library_section(library, corner)
    except KitError as error:
        raise TableError(str(error)) from None

    found, pending = [library], [(library.parent, section)]
    seen = {library.resolve()}
    while pending:
        folder, text = pending.pop(0)
        for line in text:
            include = INCLUDE.match(line)
            if not include:
                continue
            path = (folder / include[1]).resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise TableError(f"model file {path} named in the {corner} corner does not exist")
            seen.add(path)
            found.append(path)
            pending.append((path.parent, path.read_text(errors="replace").splitlines()))
    return found


def models_hash(library, corner):
    # Names are taken relative to the library, so that a kit installed under another root hashes the same.
    library = Path(library).resolve()
    digest = hashlib.sha256()
    for path in model_files(library, corner):
        digest.update(os.path.relpath(path, library.parent).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


# sweep plan

def sizes(grid, device):
    found = grid.sizes[device]
    return [(width, length) for length in found["lengths"] for width in found["widths"]]


def instance_name(device, width, length):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"x{device}_w{text(width)}_l{text(length)}"


def header(kit, device, corner, digest, grid):
    found = grid.sizes[device]
    common = {
        "format": FORMAT,
        "kit": kit.NAME,
        "device": device,
        "model": kit.DEVICES[device],
        "corner": corner,
        "models_sha256": digest,
        "form": "one finger per instance, nf=1",
        "temperatures": list(grid.temperatures),
        "widths": list(found["widths"]),
        "lengths": list(found["lengths"]),
    }
    if device == "xhigh_po":
        return dict(common, voltages=list(grid.voltages), quantities=list(RESISTOR_QUANTITIES))
    return dict(common, vsb=list(grid.vsb), vds=list(grid.vds), vgs=list(grid.vgs), quantities=list(MOS_QUANTITIES))


def _control(vectors, grid, sweep):
    """The control section: the sweep lines at every temperature, each sweep appending its vectors to table.txt."""
    return [
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "save " + " ".join(vectors),
        f"foreach temperature {' '.join(f'{value:g}' for value in grid.temperatures)}",
        "  option temp=$temperature",
        *(f"  {line}" for line in sweep),
        "end",
        'echo "sweeps done"',
        ".endc",
        ".end",
    ]


def mos_deck(kit, device, corner, grid):
    model = kit.DEVICES[device]
    # A pfet's source sits at 0 V with its gate and drain below and its body above.
    sign = -1 if device == "pfet" else 1
    lines = [f"* gm/ID table of {model} at {corner}, written by kon-gmbias gmid",
             f".lib {model_library(kit)} {corner}",
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    vectors = []
    for width, length in sizes(grid, device):
        name = instance_name(device, width, length)
        lines.append(f"{name} d g 0 b {model} w={width:g} l={length:g} nf=1")
        vectors += [f"@m.{name}.m{model}[{quantity}]" for quantity in MOS_QUANTITIES]
    sweep = [
        f"foreach vsb {' '.join(f'{value:g}' for value in grid.vsb)}",
        f"  alter vb dc={'' if sign < 0 else '-'}$vsb",
        f"  foreach vds {' '.join(f'{value:g}' for value in grid.vds)}",
        f"    alter vd dc={'-' if sign < 0 else ''}$vds",
        f"    dc vg 0 {sign * grid.vgs_max:g} {sign * grid.vgs_step:g}",
        "    wrdata table.txt " + " ".join(vectors),
        "    destroy all",
        "  end",
        "end",
    ]
    return "\n".join(lines + _control(vectors, grid, sweep)) + "\n"


def resistor_deck(kit, corner, grid):
    model = kit.DEVICES["xhigh_po"]
    lines = [f"* resistance table of {model} at {corner}, written by kon-gmbias gmid",
             f".lib {model_library(kit)} {corner}",
             "Vr top 0 0"]
    vectors = []
    for index, (width, length) in enumerate(sizes(grid, "xhigh_po")):
        name = instance_name("xhigh_po", width, length)
        lines.append(f"Vsense{index} top n{index} 0")
        lines.append(f"{name} n{index} 0 0 {model} w={width:g} l={length:g}")
        vectors.append(f"i(vsense{index})")
    sweep = [
        f"dc vr 0 {grid.resistor_max:g} {grid.resistor_step:g}",
        "wrdata table.txt " + " ".join(vectors),
        "destroy all",
    ]
    return "\n".join(lines + _control(vectors, grid, sweep)) + "\n"


def table_path(folder, kit, device, corner):
    return Path(folder) / kit.NAME / f"{device}_{corner}.npz"


# building

def _read_sweeps(path, head):
    """The rows that ngspice wrote, checked against the grid, as {quantity: array}."""
    mos = head["device"] != "xhigh_po"
    count = len(head["widths"]) * len(head["lengths"])
    quantities = head["quantities"]
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: cannot read the sweep ({error})") from None
    if mos:
        shape = (len(head["temperatures"]), len(head["vsb"]), len(head["vds"]), len(head["vgs"]))
        sweep = numpy.array(head["vgs"]) * (-1 if head["device"] == "pfet" else 1)
    else:
        shape = (len(head["temperatures"]), len(head["voltages"]))
        sweep = numpy.array(head["voltages"])
    rows = math.prod(shape)
    if data.shape != (rows, 1 + count * len(quantities)):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {rows} of {1 + count * len(quantities)}")
    swept = data[:, 0].reshape(-1, shape[-1])
    if not numpy.allclose(swept, sweep, rtol=0, atol=1e-9):
        raise TableError(f"{path}: the swept voltage does not follow the grid")
    values = data[:, 1:].reshape(*shape, count, len(quantities))
    if not numpy.all(numpy.isfinite(values)):
        raise TableError(f"{path}: a value is not a finite number")
    # every figure as a magnitude, so that a pfet's reads like an nfet's
    values = numpy.abs(values)
    # sizes ahead of the swept voltage
    order = (*range(len(shape) - 1), len(shape), len(shape) - 1, len(shape) + 1)
    values = values.transpose(order)
    return {quantity: values[..., index].astype(numpy.float64) for index, quantity in enumerate(quantities)}


def build(kit, device, corner, folder, digest, grid):
    """Runs one device and corner and writes its table; returns the table's path."""
    head = header(kit, device, corner, digest, grid)
    run_folder = Path(folder) / "runs" / kit.NAME / f"{device}_{corner}"
    data = run_folder / "table.txt"
    run_folder.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    deck = resistor_deck(kit, corner, grid) if device == "xhigh_po" else mos_deck(kit, device, corner, grid)
    try:
        ngspice.run(deck, run_folder, "sweep", expected=())
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    output = (run_folder / "sweep.out").read_text()
    if "sweeps done" not in output:
        raise TableError(f"{run_folder / 'sweep.out'}: ngspice stopped before the end of the sweeps")
    arrays = _read_sweeps(data, head)
    data.unlink()

    path = table_path(folder, kit, device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    numpy.savez_compressed(partial, header=numpy.array(json.dumps(head)),
                           **{name: values.astype(numpy.float32) for name, values in arrays.items()})
    partial.replace(path)
    return path


def _reusable(path, kit, device, corner, digest, grid):
    kind = ResistorTable if device == "xhigh_po" else MosTable
    try:
        kind.load(path, kit, device, corner, digest, grid)
    except TableError:
        return False
    return True


def build_all(kit, folder, devices=DEVICES, corners=None, jobs=None, log=print, grid=None):
    """Builds the table of every device and corner, or reuses one that loads cleanly on the same grid and model
    files; returns their paths."""
    corners = corners or kit.CORNERS
    grid = grid or default_grid(kit)
    library = model_library(kit)
    digests = {corner: models_hash(library, corner) for corner in corners}
    wanted = [(device, corner) for device in devices for corner in corners]
    to_build = []
    for device, corner in wanted:
        path = table_path(folder, kit, device, corner)
        if _reusable(path, kit, device, corner, digests[corner], grid):
            log(f"gmid: {device} {corner} reused, {path}")
        else:
            to_build.append((device, corner))

    def one(item):
        device, corner = item
        start = time.monotonic()
        path = build(kit, device, corner, folder, digests[corner], grid)
        log(f"gmid: {device} {corner} built in {time.monotonic() - start:.1f} s, {path}")
        return path

    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, to_build))
    return [table_path(folder, kit, device, corner) for device, corner in wanted]


# lookup

def _nodes(grid, value, name, unit):
    """Up to four grid indices around value, for a cubic through them."""
    if not grid[0] - 1e-12 <= value <= grid[-1] + 1e-12:
        raise TableError(f"{name} {value:.4g} {unit} is outside the table's {grid[0]:g} to {grid[-1]:g} {unit}")
    upper = int(numpy.searchsorted(grid, value, side="right"))
    upper = min(max(upper, 1), len(grid) - 1)
    first = min(max(upper - 2, 0), max(len(grid) - 4, 0))
    return list(range(first, min(first + 4, len(grid))))


def _weights(grid, indices, value):
    """Lagrange weights of value on the grid points at indices."""
    weights = []
    for index in indices:
        weight = 1.0
        for other in indices:
            if other != index:
                weight *= (value - grid[other]) / (grid[index] - grid[other])
        weights.append(weight)
    return weights


def _exact_index(grid, value, name, unit):
    for index, point in enumerate(grid):
        if abs(point - value) <= 1e-9 * max(1.0, abs(value)):
            return index
    listed = ", ".join(f"{point:g}" for point in grid)
    raise TableError(f"{name} {value:g} {unit} is not in the table ({listed})")


@dataclass(frozen=True)
class Point:
    """One finger's figures at a bias point; currents in A, conductances in S, voltages in V."""

    id: float
    gm: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float

    @property
    def slope(self):
        """The slope factor n, 1 + gmbs/gm."""
        return 1.0 + self.gmbs / self.gm


class Table:
    """A stored table of one device at one corner, checked against the kit's present model files."""

    def __init__(self, path, head, arrays):
        self.path = path
        self.header = head
        self.arrays = arrays
        self.temperatures = numpy.array(head["temperatures"])
        self.widths = numpy.array(head["widths"])
        self.lengths = numpy.array(head["lengths"])

    @classmethod
    def load(cls, path, kit, device, corner, digest, grid=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no table; run kon-gmbias gmid")
        try:
            stored = numpy.load(path)
            if not isinstance(stored, numpy.lib.npyio.NpzFile):
                raise ValueError("not an archive of arrays")
            with stored:
                head = json.loads(str(stored["header"]))
                arrays = {name: stored[name].astype(numpy.float64) for name in stored.files if name != "header"}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"{path}: not a readable table ({type(error).__name__})") from None
        if not isinstance(head, dict):
            raise TableError(f"{path}: the header is not a table")
        for key, value in (("format", FORMAT), ("kit", kit.NAME), ("device", device), ("corner", corner)):
            if head.get(key) != value:
                raise TableError(f"{path}: header {key} is {head.get(key)!r}, expected {value!r}")
        if head.get("models_sha256") != digest:
            raise TableError(f"{path}: stale, the kit's model files for {corner} changed since it was built; "
                             "run kon-gmbias gmid")
        expected = header(kit, device, corner, digest, grid or default_grid(kit))
        if head != expected:
            changed = sorted(key for key in expected if head.get(key) != expected[key])
            raise TableError(f"{path}: built on another grid ({', '.join(changed)}); run kon-gmbias gmid")
        shape = (len(head["temperatures"]), len(head["widths"]) * len(head["lengths"]))
        if device == "xhigh_po":
            shape += (len(head["voltages"]),)
        else:
            shape = (shape[0], len(head["vsb"]), len(head["vds"]), shape[1], len(head["vgs"]))
        for quantity in head["quantities"]:
            values = arrays.get(quantity)
            if values is None or values.shape != shape or not numpy.all(numpy.isfinite(values)):
                raise TableError(f"{path}: {quantity} is missing or garbled")
        return cls(path, head, arrays)

    def size_index(self, width, length):
        row = _exact_index(self.lengths, length, "length", "um")
        column = _exact_index(self.widths, width, "finger width", "um")
        return row * len(self.widths) + column

    def temperature_index(self, temp):
        return _exact_index(self.temperatures, temp, "temperature", "C")


class MosTable(Table):
    def __init__(self, path, head, arrays):
        super().__init__(path, head, arrays)
        # currents and conductances are interpolated as logarithms, voltages as they are
        self.interpolated = {quantity: numpy.log(numpy.maximum(values, FLOOR)) if quantity in LOGARITHMIC else values
                             for quantity, values in arrays.items()}
        self.vds_grid = numpy.array(head["vds"])
        self.vsb_grid = numpy.array(head["vsb"])
        self.vgs_grid = numpy.array(head["vgs"])

    def _slices(self, width, length, temp, vds, vsb, quantities=MOS_QUANTITIES):
        """The VGS sweeps of every quantity at (vds, vsb), by cubics across the nearest grid points."""
        size = self.size_index(width, length)
        temperature = self.temperature_index(temp)
        drains = _nodes(self.vds_grid, vds, "VDS", "V")
        bodies = _nodes(self.vsb_grid, vsb, "VSB", "V")
        weights = numpy.outer(_weights(self.vsb_grid, bodies, vsb), _weights(self.vds_grid, drains, vds))
        found = {}
        for quantity in quantities:
            block = self.interpolated[quantity][temperature, bodies[0]:bodies[-1] + 1, drains[0]:drains[-1] + 1, size]
            found[quantity] = numpy.tensordot(weights, block, axes=2)
        return found

    def point(self, width, length, temp, vgs, vds, vsb):
        """One finger's figures. ID across VGS is a Hermite cubic of ln ID with gm/ID as its slope, and every
        other figure a cubic through the four nearest gate voltages."""
        grid = self.vgs_grid
        gates = _nodes(grid, vgs, "VGS", "V")
        weights = _weights(grid, gates, vgs)
        sweeps = self._slices(width, length, temp, vds, vsb)
        figures = {"id": math.exp(_hermite(grid, sweeps["id"], numpy.exp(sweeps["gm"] - sweeps["id"]), vgs))}
        for quantity in MOS_QUANTITIES[1:]:
            value = sum(weight * sweeps[quantity][index] for weight, index in zip(weights, gates))
            figures[quantity] = math.exp(value) if quantity in LOGARITHMIC else float(value)
        return Point(**figures)

    def vgs_for(self, current, width, length, temp, vds, vsb):
        """The VGS at which one finger carries current, in V."""
        if not current > 0:
            raise TableError(f"a finger current of {current!r} A cannot be looked up")
        grid = self.vgs_grid
        sweeps = self._slices(width, length, temp, vds, vsb, ("id", "gm"))
        log_id, slope = sweeps["id"], numpy.exp(sweeps["gm"] - sweeps["id"])
        target = math.log(current)
        above = numpy.nonzero(log_id >= target)[0]
        if not len(above) or above[0] == 0:
            raise GateRangeError(f"{self.path}: a finger current of {current:.3g} A at VDS {vds:.3g} V and VSB "
                                 f"{vsb:.3g} V lies outside the table's VGS range", not len(above))
        low, high = grid[above[0] - 1], grid[above[0]]
        return root(lambda vgs: _hermite(grid, log_id, slope, vgs) - target, low, high, 1e-9)


class ResistorTable(Table):
    def voltage_for(self, current, width, length, temp):
        """The voltage across one segment that carries current, in V. The length is interpolated linearly, since
        a segment's resistance is its body's, which grows with length, plus its two heads. Below the first
        voltage step the resistance of that step holds, as the body's voltage term is flat near zero."""
        temperature = self.temperature_index(temp)
        column = _exact_index(self.widths, width, "resistor width", "um")
        if len(self.lengths) == 1:
            _exact_index(self.lengths, length, "resistor length", "um")
            lower = upper = 0
            share = 0.0
        elif not self.lengths[0] <= length <= self.lengths[-1]:
            raise TableError(f"resistor length {length:g} um is outside the table's {self.lengths[0]:g} to "
                             f"{self.lengths[-1]:g} um")
        else:
            upper = min(max(int(numpy.searchsorted(self.lengths, length)), 1), len(self.lengths) - 1)
            lower = upper - 1
            share = (length - self.lengths[lower]) / (self.lengths[upper] - self.lengths[lower])
        voltages = numpy.array(self.header["voltages"])
        currents = self.arrays["i"][temperature]

        def resistance(row):
            # chord resistance against voltage, from the first step up
            return voltages[1:] / currents[row * len(self.widths) + column, 1:]

        ohms = (1 - share) * resistance(lower) + share * resistance(upper)
        flowing = voltages[1:] / ohms
        if not 0 < current <= flowing[-1]:
            raise TableError(f"{self.path}: a segment current of {current:.3g} A lies outside the table's "
                             f"0 to {flowing[-1]:.3g} A")
        if current < flowing[0]:
            return float(current * ohms[0])
        return float(numpy.interp(current, flowing, voltages[1:]))


def root(function, low, high, tolerance, limit=200):
    """The root of function between low and high, whose values there differ in sign, by the Illinois method."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise TableError(f"no root between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(limit):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or abs(high - low) < tolerance:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
    raise TableError(f"no root found between {low:.6g} and {high:.6g} in {limit} steps")


def _hermite(grid, values, slopes, x):
    upper = min(max(int(numpy.searchsorted(grid, x, side="right")), 1), len(grid) - 1)
    lower = upper - 1
    step = grid[upper] - grid[lower]
    t = (x - grid[lower]) / step
    h00 = 2 * t ** 3 - 3 * t ** 2 + 1
    h10 = t ** 3 - 2 * t ** 2 + t
    h01 = -2 * t ** 3 + 3 * t ** 2
    h11 = t ** 3 - t ** 2
    return (h00 * values[lower] + h10 * step * slopes[lower] + h01 * values[upper] + h11 * step * slopes[upper])


class Tables:
    """The tables of one kit, loaded on demand and checked once per corner against the model files."""

    def __init__(self, folder, kit, grid=None):
        self.folder = Path(folder)
        self.kit = kit
        self.grid = grid or default_grid(kit)
        self.digests = {}
        self.loaded = {}

    def get(self, device, corner):
        key = (device, corner)
        if key not in self.loaded:
            if corner not in self.digests:
                self.digests[corner] = models_hash(model_library(self.kit), corner)
            kind = ResistorTable if device == "xhigh_po" else MosTable
            self.loaded[key] = kind.load(table_path(self.folder, self.kit, device, corner), self.kit, device, corner,
                                         self.digests[corner], self.grid)
        return self.loaded[key]


# command line

def parser():
    command = argparse.ArgumentParser(prog="kon-gmbias gmid", description="Build the gm/ID tables.")
    command.add_argument("-o", "--output", default="build/gmid", help="folder of the tables (default build/gmid)")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores this process may use)")
    return command


def command_kit(arguments):
    """The kit of a table command, or None once the reason is printed; --jobs must be one or more where given."""
    try:
        kit = load_kit(arguments.kit)
    except KitError as error:
        print(error, file=sys.stderr)
        return None
    if arguments.jobs is not None and arguments.jobs < 1:
        print(f"--jobs {arguments.jobs}: needs at least one process", file=sys.stderr)
        return None
    return kit


def main(arguments):
    kit = command_kit(arguments)
    if kit is None:
        return 1
    try:
        build_all(kit, arguments.output, jobs=arguments.jobs, log=lambda line: print(line, flush=True))
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0

"""design.json, the sized design that every step after sizing reads.

Writing checks the dictionary that the sizing engine made. Reading checks every key, so that a bad file stops with
one line naming the file, the key and the reason, and returns a Design. A Design carries the checked dictionary
with its kit, its circuit description and its operating points, each made once, and the writers, benches, checks
and report read those instead of making them again.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from kongmbias.circuit import (CASCODE_BIAS, CORE, MOS_KINDS, NAME_PATTERN, PROBES, STARTUP, TAP_KINDS, TREE,
                               TREE_BIAS, Block, InputError, clashes, describe, tap_devices)
from kongmbias.kits import KitError, Rules, load_kit
from kongmbias.sigma import figure_names


class DesignError(InputError):
    pass


# the bench conditions at which design.json holds an operating point, at every corner of the kit
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
POINT_FIGURES = ("i1_ua", "gm_us", "gmr", "supply_ua")


TYPES = {float: "a number", int: "an integer", str: "a string", bool: "a boolean", dict: "a table", list: "an array"}


class _Reader:
    def __init__(self, source):
        self.source = source

    def error(self, key, reason):
        return DesignError(self.source, key, reason)

    def value(self, table, key, name, kind):
        if not isinstance(table, dict):
            raise self.error(key, "must be a table")
        if name not in table:
            raise self.error(f"{key}.{name}" if key else name, "missing key")
        value = table[name]
        where = f"{key}.{name}" if key else name
        wanted = (int, float) if kind is float else (kind,)
        if isinstance(value, bool) and kind is not bool or not isinstance(value, wanted):
            raise self.error(where, f"must be {TYPES[kind]}")
        if kind is float and not math.isfinite(value):
            raise self.error(where, "must be a finite number")
        return value

    def positive(self, table, key, name, kind=float):
        value = self.value(table, key, name, kind)
        if value <= 0:
            raise self.error(f"{key}.{name}" if key else name, "must be greater than zero")
        return value

    def device(self, table, key, kinds):
        self.value(table, key, "name", str)
        kind = self.value(table, key, "kind", str)
        if kind not in kinds:
            raise self.error(f"{key}.kind", f"'{kind}' is not one of {', '.join(kinds)}")
        self.positive(table, key, "w_um")
        self.positive(table, key, "l_um")
        self.positive(table, key, "fingers", int)
        self.value(table, key, "dummies", bool)


@dataclass(frozen=True)
class Design:
    """A checked design with its kit's rules, its block and its operating points {(corner, temperature, supply):
    nodes}. data is the dictionary as design.json holds it; the writers only read it."""

    data: dict
    kit: Rules
    block: Block
    points: dict
    source: str

    @property
    def name(self):
        return self.data["name"]

    @property
    def top(self):
        return self.data["top"]

    @property
    def vdd_v(self):
        return self.data["vdd_v"]

    @property
    def current_ua(self):
        return self.data["current_ua"]

    @property
    def taps(self):
        """The tap entries of design.json, in order."""
        return self.data["taps"]

    def sigma_pct(self, condition):
        """{figure: sigma/mean in %} that the engine predicted at a stored condition; the design must hold it."""
        point = next(entry for entry in self.data["operating_points"]
                     if (entry["corner"], entry["temp_c"], entry["vdd_v"]) == condition)
        if "sigma_pct" not in point:
            raise DesignError(self.source, "operating_points", f"no mismatch prediction at {condition[0]}, "
                                                               f"{condition[1]:g} C, {condition[2]:g} V")
        return point["sigma_pct"]

    def __repr__(self):
        return f"Design({self.name!r} from {self.source})"


def check(design, source="design"):
    """Every key that the writers read, with its type, and the devices that the circuit needs; returns the design
    dictionary as it was given."""
    loaded(design, source)
    return design


def loaded(data, source="design"):
    """The Design of a design dictionary, checked as check() does; the kit is loaded and the block described here
    and nowhere after."""
    reader = _Reader(source)
    _check_keys(reader, data)
    kit = _kit(reader, data)
    block = describe(data)
    for index, reason in clashes(data, block):
        raise reader.error(f"taps[{index}].name", reason)
    points = operating_points(data, source, kit)
    return Design(data, kit, block, points, str(source))


def _check_keys(reader, design):
    """The keys and devices of a design, short of its operating points."""
    if not isinstance(design, dict):
        raise reader.error(None, "must hold a table")
    for name in ("name", "top", "kit"):
        value = reader.value(design, "", name, str)
        if not NAME_PATTERN.fullmatch(value):
            raise reader.error(name, f"'{value}' is not a name")
    for name in ("vdd_v", "current_ua", "gm_us", "m", "k"):
        reader.positive(design, "", name)

    # devices
    devices = reader.value(design, "", "devices", list)
    sizes = {}
    for index, entry in enumerate(devices):
        key = f"devices[{index}]"
        reader.device(entry, key, MOS_KINDS)
        if entry["name"] in sizes:
            raise reader.error(f"{key}.name", f"duplicate device '{entry['name']}'")
        sizes[entry["name"]] = (key, entry)

    # resistor
    resistor = reader.value(design, "", "resistor", dict)
    reader.value(resistor, "resistor", "name", str)
    reader.positive(resistor, "resistor", "w_um")
    reader.positive(resistor, "resistor", "l_um")
    if reader.positive(resistor, "resistor", "segments", int) % 2:
        raise reader.error("resistor.segments", "a string needs an even number of segments, at least 2, so that both of its ends face the routing channel")

    # taps
    taps = reader.value(design, "", "taps", list)
    if not taps:
        raise reader.error("taps", "needs at least one tap")
    expected = {name: kind for table in (CORE, CASCODE_BIAS, STARTUP, TREE, TREE_BIAS)
                for name, (kind, *_) in table.items()}
    seen = {}
    for index, entry in enumerate(taps):
        key = f"taps[{index}]"
        name = reader.value(entry, key, "name", str)
        if not NAME_PATTERN.fullmatch(name):
            raise reader.error(f"{key}.name", f"'{name}' is not a name")
        if name.lower() in seen:
            raise reader.error(f"{key}.name", f"duplicate tap name '{name}', also taps[{seen[name.lower()]}]")
        seen[name.lower()] = index
        kind = reader.value(entry, key, "kind", str)
        if kind not in TAP_KINDS:
            raise reader.error(f"{key}.kind", f"unknown tap kind '{kind}'")
        reader.positive(entry, key, "ratio")
        reader.positive(entry, key, "fingers", int)
        for part, device in zip(("mirror", "cascode"), tap_devices(name)):
            if reader.value(entry, key, part, str) != device:
                raise reader.error(f"{key}.{part}", f"must be '{device}'")
            expected[device] = "pmos" if kind == "nbias" else "nmos"
        reader.device(reader.value(entry, key, "receiver", dict), f"{key}.receiver", MOS_KINDS)
        receiver = "nmos" if kind == "nbias" else "pmos"
        if entry["receiver"]["kind"] != receiver:
            raise reader.error(f"{key}.receiver.kind", f"an {kind} tap loads a diode-connected {receiver}")

    # the circuit's devices, each of its kind
    for name, kind in expected.items():
        if name not in sizes:
            raise reader.error("devices", f"device {name} is missing")
        key, entry = sizes[name]
        if entry["kind"] != kind:
            raise reader.error(f"{key}.kind", f"device {name} is {entry['kind']}, the circuit needs {kind}")
    for name, (key, _) in sizes.items():
        if name not in expected:
            raise reader.error(f"{key}.name", f"device {name} has no place in the circuit")


def _kit(reader, design):
    try:
        return load_kit(design["kit"])
    except KitError as error:
        raise reader.error("kit", str(error)) from None


def _on_grid(reader, value, grid, key, unit):
    for point in grid:
        if math.isclose(value, point, abs_tol=1e-9):
            return point
    raise reader.error(key, f"{value:g} {unit} is off the grid of {', '.join(f'{point:g}' for point in grid)} {unit}")


def operating_points(design, source="design", kit=None):
    """{(corner, temperature, supply): nodes} of the design's operating points, which must hold every corner of the
    kit at every temperature and supply of the grid once, each with the labelled nets and the tap outputs. kit is
    the design's kit when the caller has loaded it already."""
    reader = _Reader(source)
    points = reader.value(design, "", "operating_points", list)
    corners = (_kit(reader, design) if kit is None else kit).CORNERS
    nets = (*PROBES, *(tap["name"] for tap in design["taps"]))
    found, places = {}, {}
    for index, entry in enumerate(points):
        key = f"operating_points[{index}]"
        corner = reader.value(entry, key, "corner", str)
        if corner not in corners:
            raise reader.error(f"{key}.corner", f"'{corner}' is not a corner of kit {design['kit']}")
        temp = _on_grid(reader, reader.value(entry, key, "temp_c", float), TEMPERATURES, f"{key}.temp_c", "C")
        vdd = _on_grid(reader, reader.value(entry, key, "vdd_v", float), SUPPLIES, f"{key}.vdd_v", "V")
        for name in POINT_FIGURES:
            reader.positive(entry, key, name)
        nodes = reader.value(entry, key, "nodes", dict)
        for net in nets:
            reader.value(nodes, f"{key}.nodes", net, float)

        # the mismatch prediction, where the engine wrote one
        if "sigma_pct" in entry:
            figures = reader.value(entry, key, "sigma_pct", dict)
            names = figure_names(design)
            if sorted(figures) != sorted(names):
                raise reader.error(f"{key}.sigma_pct", f"must hold {', '.join(names)}")
            for name in names:
                reader.positive(figures, f"{key}.sigma_pct", name)
        condition = (corner, temp, vdd)
        if condition in found:
            raise reader.error(key, f"a second point at {corner}, {temp:g} C, {vdd:g} V, also "
                                    f"operating_points[{places[condition]}]")
        found[condition], places[condition] = nodes, index
    for corner in corners:
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                if (corner, temp, vdd) not in found:
                    raise reader.error("operating_points", f"no point at {corner}, {temp:g} C, {vdd:g} V")
    return found


def load(path):
    """The Design of a design.json."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(path, None, f"cannot read the design ({error.strerror})") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(path, None, f"not valid JSON, {error}") from None
    return loaded(design, path)


def write(design, path):
    """Checks the design and writes it as JSON; returns the path."""
    check(design, path)
    path = Path(path)
    text = json.dumps(design, indent=2) + "\n"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise DesignError(path, None, f"cannot write the design ({error.strerror})") from None
    return path


def load_with_netlist(path, spice):
    """The Design of a design.json and the path of its top cell's netlist in the folder spice."""
    design = load(path)
    cell = Path(spice) / f"{design.top}.spice"
    if not cell.is_file():
        raise DesignError(cell, None, "the top cell's netlist does not exist")
    return design, cell

"""The block's circuit, cell by cell, as every writer reads it.

From a design dictionary (design.json) we give each cell its ports and devices, each device with its terminals,
finger width and length and finger count, the taps and their bench loads included. The SPICE writer, the layout
and the bench writer all read this description, so a connection is written here and nowhere else. Reading
design.json checks every key first, so a bad file stops with one line naming the file, the key and the reason.
"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

MOS_KINDS = ("nmos", "pmos")
TAP_KINDS = ("nbias", "pbias")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
RUNNING_NETS = ("vbn", "vbp", "vcn", "vcp", "vst")

# nets labelled in the top cell, so that benches reach them on the extracted netlist and under a layout fault
PROBES = ("vbn", "vbp", "vcn", "vcp", "vr", "vd1", "vst")
BIAS_NETS = ("vbn", "vbp", "vcn", "vcp")
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# kind, drain, gate and source of each device; bodies sit on the rail of their kind
CORE = {
    # pmos mirror and its cascodes
    "p1": ("pmos", "sp1", "vbp", "VDD"),
    "pc1": ("pmos", "vbp", "vcp", "sp1"),
    "p2": ("pmos", "sp2", "vbp", "VDD"),
    "pc2": ("pmos", "vbn", "vcp", "sp2"),

    # nmos pair and its cascodes
    "nc1": ("nmos", "vbp", "vcn", "vd1"),
    "n1": ("nmos", "vd1", "vbn", "vr"),
    "nc2": ("nmos", "vbn", "vcn", "vd2"),
    "n2": ("nmos", "vd2", "vbn", "VSS"),
}
CASCODE_BIAS = {
    "vcn_source": ("pmos", "vcn_mid", "vbp", "VDD"),
    "vcn_source_cascode": ("pmos", "vcn", "vcp", "vcn_mid"),
    "vcn_diode": ("nmos", "vcn", "vcn", "VSS"),
    "vcp_sink": ("nmos", "vcp_mid", "vbn", "VSS"),
    "vcp_sink_cascode": ("nmos", "vcp", "vcn", "vcp_mid"),
    "vcp_diode": ("pmos", "vcp", "vcp", "VDD"),
}
STARTUP = {
    "startup_pullup": ("pmos", "vst", "VSS", "VDD"),
    "startup_kill_vcn": ("nmos", "vst", "vcn", "vst_kill"),
    "startup_kill": ("nmos", "vst_kill", "vbn", "VSS"),
    "startup_injector_vbp": ("nmos", "vbp", "vst", "VSS"),
    "startup_injector_vcp": ("nmos", "vcp", "vst", "VSS"),
}

# the resistor string runs from n1's source to ground
RESISTOR_ENDS = ("vr", "VSS")


class InputError(Exception):
    """A bad input file: one line with the file, the key and the reason."""

    def __init__(self, source, key, reason):
        self.source = str(source)
        self.key = key
        self.reason = reason
        where = f"{self.source}: key '{key}'" if key else self.source
        super().__init__(f"{where}: {reason}")


class DesignError(InputError):
    pass


@dataclass(frozen=True)
class Device:
    """A kit device. nets are drain, gate, source and body of a MOS, or top, bottom and body of a resistor
    string, whose fingers are its segments."""

    name: str
    kind: str
    nets: tuple
    w_um: float
    l_um: float
    fingers: int
    dummies: bool
    part: str

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]


@dataclass(frozen=True)
class Instance:
    """One kit instance: a finger, a segment or an end dummy."""

    name: str
    kind: str
    nets: tuple
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Tap:
    name: str
    kind: str
    ratio: float
    mirror: Device
    cascode: Device
    receiver: Device
    sense: tuple  # the bench's 0 V source that reads the tap current, from and to


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str
    ports: tuple
    devices: tuple


@dataclass(frozen=True)
class Block:
    top: str
    ports: tuple
    cells: tuple
    taps: tuple

    @property
    def devices(self):
        return tuple(device for cell in self.cells for device in cell.devices)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    @property
    def instances(self):
        return tuple(instance for device in self.devices for instance in instances(device))

    @property
    def nets(self):
        """Every net of the block, flat, and of the bench around it, in lower case as SPICE reads them."""
        found = {"0", "vdd", "vss"}
        for instance in self.instances:
            found.update(net.lower() for net in instance.nets)
        for tap in self.taps:
            found.update(net.lower() for net in tap.sense + tap.receiver.nets)
        return found


# instances

def instances(device):
    """Each finger as its own kit instance, X<device>_<finger>, then the end dummies of a matched array.

    A dummy shares the outer source of its array and sits on the rail otherwise. A resistor string's segments are
    joined by inner nets <device>_<segment>, and its dummy segments are shorted to the body.
    """
    if device.kind == "resistor":
        top, bottom, body = device.nets
        count = device.fingers
        nodes = [top] + [f"{device.name}_{index}" for index in range(1, count)] + [bottom]
        found = [Instance(f"{device.name}_{index}", device.kind, (nodes[index], nodes[index + 1], body),
                          device.w_um, device.l_um) for index in range(count)]
        dummy_nets = (body, body, body)
    else:
        found = [Instance(f"{device.name}_{index}", device.kind, device.nets, device.w_um, device.l_um)
                 for index in range(device.fingers)]
        rail = RAILS[device.kind]
        dummy_nets = (rail, rail, device.source, rail)
    if device.dummies:
        found += [Instance(f"{device.name}_dummy_{side}", device.kind, dummy_nets, device.w_um, device.l_um)
                  for side in ("left", "right")]
    return found


# description

def _mos(sizes, name, nets, part):
    size = sizes[name]
    kind = size["kind"]
    return Device(name, kind, (*nets, RAILS[kind]), size["w_um"], size["l_um"], size["fingers"],
                  size["dummies"], part)


def _fixed(sizes, table, part):
    return [_mos(sizes, name, nets, part) for name, (_, *nets) in table.items()]


def mid_net(tap_name):
    return f"{tap_name.lower()}_mid"


def _tap(sizes, entry):
    name, kind = entry["name"], entry["kind"]
    middle = mid_net(name)
    if kind == "nbias":
        mirror = _mos(sizes, entry["mirror"], (middle, "vbp", "VDD"), "tap")
        cascode = _mos(sizes, entry["cascode"], (name, "vcp", middle), "tap")
        load = f"load_{name}"
        receiver_nets = (load, load, "0", "0")
        sense = (name, load)
    else:
        mirror = _mos(sizes, entry["mirror"], (middle, "vbn", "VSS"), "tap")
        cascode = _mos(sizes, entry["cascode"], (name, "vcn", middle), "tap")
        load = f"load_{name}"
        receiver_nets = (load, load, "VDD", "VDD")
        sense = (load, name)
    size = entry["receiver"]
    receiver = Device(load, size["kind"], receiver_nets, size["w_um"], size["l_um"], size["fingers"],
                      False, "load")
    return Tap(name, kind, entry["ratio"], mirror, cascode, receiver, sense)


def describe(design):
    """The block of a design dictionary that has passed check()."""
    sizes = {device["name"]: device for device in design["devices"]}
    top = design["top"]
    taps = tuple(_tap(sizes, entry) for entry in design["taps"])
    tap_names = tuple(tap.name for tap in taps)
    resistor = design["resistor"]

    core = _fixed(sizes, CORE, "core")
    core.append(Device(resistor["name"], "resistor", (*RESISTOR_ENDS, "VSS"), resistor["w_um"], resistor["l_um"],
                       resistor["segments"], True, "core"))
    core += _fixed(sizes, CASCODE_BIAS, "bias")
    startup = _fixed(sizes, STARTUP, "startup")
    tree = [device for tap in taps for device in (tap.mirror, tap.cascode)]

    cells = (
        Cell("core", f"{top}_core", ("VDD", "VSS", *BIAS_NETS, "vr", "vd1"), tuple(core)),
        Cell("startup", f"{top}_startup", ("VDD", "VSS", *BIAS_NETS, "vst"), tuple(startup)),
        Cell("tree", f"{top}_tree", ("VDD", "VSS", *BIAS_NETS, *tap_names), tuple(tree)),
    )
    return Block(top=top, ports=("VDD", "VSS", *tap_names), cells=cells, taps=taps)


def tap_devices(name):
    return f"{name}_mirror", f"{name}_cascode"


def clashes(design):
    """(tap index, reason) for each tap whose name folds onto a net or a device of the block or its bench.

    SPICE ignores case, and the layout joins every net of one name, so a tap called vst or Vbn, or one named like
    another tap's inner net, would short two nets.
    """
    found = []
    for index, entry in enumerate(design["taps"]):
        name = entry["name"]
        others = describe(dict(design, taps=[tap for tap in design["taps"] if tap is not entry]))
        devices = {device.name.lower() for device in others.devices}
        if name.lower() in others.nets:
            found.append((index, f"'{name}' is a net of the block"))
        elif any(device.lower() in devices for device in tap_devices(name)):
            found.append((index, f"'{name}' gives device names that the block already has"))
    return found


# reading design.json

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


def check(design, source="design"):
    """Every key that the writers read, with its type, and the devices that the circuit needs."""
    reader = _Reader(source)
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
    expected = {name: kind for table in (CORE, CASCODE_BIAS, STARTUP) for name, (kind, *_) in table.items()}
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

    # running state
    state = reader.value(design, "", "running_state", dict)
    for net in RUNNING_NETS:
        reader.value(state, "running_state", net, float)

    for index, reason in clashes(design):
        raise reader.error(f"taps[{index}].name", reason)
    return design


def load(path):
    """design.json, checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(path, None, f"cannot read the design ({error.strerror})") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(path, None, f"not valid JSON, {error}") from None
    return check(design, path)

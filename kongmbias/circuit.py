"""The block's circuit, cell by cell, as every writer reads it.

From a design dictionary (design.json) we give each cell its ports and devices, each device with its terminals,
finger width and length and finger count, the taps and their bench loads included. The schematic writer, the
layout and the bench writer all read this description, so a connection is written here and nowhere else.
"""

import re
from dataclasses import dataclass, replace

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
# The taps mirror references of the tree's own. A copy of p1 feeds the pbias taps' NMOS reference, and an NMOS copy
# of that reference feeds the nbias taps' PMOS reference. Each reference is a low-voltage cascode diode, so that its
# mirror device sits at the drain voltage of the tap mirrors.
TREE = {
    "pbias_copy": ("pmos", "pbias_copy_mid", "vbp", "VDD"),
    "pbias_copy_cascode": ("pmos", "vbn_tree", "vcp", "pbias_copy_mid"),
    "pbias_reference": ("nmos", "pbias_reference_mid", "vbn_tree", "VSS"),
    "pbias_reference_cascode": ("nmos", "vbn_tree", "vcn_tree", "pbias_reference_mid"),
    "nbias_copy": ("nmos", "nbias_copy_mid", "vbn_tree", "VSS"),
    "nbias_copy_cascode": ("nmos", "vbp_tree", "vcn_tree", "nbias_copy_mid"),
    "nbias_reference": ("pmos", "nbias_reference_mid", "vbp_tree", "VDD"),
    "nbias_reference_cascode": ("pmos", "vbp_tree", "vcp_tree", "nbias_reference_mid"),
}
# The tree's cascode bias, since the core's vcn and vcp are set for n1, n2 and p1 in weak inversion. A cascode on
# the source or sink would stack too high at 1.62 V over the diode's large gate voltage, and the bias need not be
# exact.
TREE_BIAS = {
    "vcn_tree_source": ("pmos", "vcn_tree", "vbp", "VDD"),
    "vcn_tree_diode": ("nmos", "vcn_tree", "vcn_tree", "VSS"),
    "vcp_tree_sink": ("nmos", "vcp_tree", "vbn", "VSS"),
    "vcp_tree_diode": ("pmos", "vcp_tree", "vcp_tree", "VDD"),
}
# the gate and cascode gate that the taps of each kind mirror
TAP_GATES = {"nbias": ("vbp_tree", "vcp_tree"), "pbias": ("vbn_tree", "vcn_tree")}
TREE_NETS = ("vbn_tree", "vbp_tree", "vcn_tree", "vcp_tree")
# the core's nets that the tree reads
TREE_PORTS = ("vbn", "vbp", "vcp")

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
    gate, cascode_gate = TAP_GATES[kind]
    load = f"load_{name}"
    if kind == "nbias":
        mirror = _mos(sizes, entry["mirror"], (middle, gate, "VDD"), "tap")
        cascode = _mos(sizes, entry["cascode"], (name, cascode_gate, middle), "tap")
        receiver_nets = (load, load, "0", "0")
        sense = (name, load)
    else:
        mirror = _mos(sizes, entry["mirror"], (middle, gate, "VSS"), "tap")
        cascode = _mos(sizes, entry["cascode"], (name, cascode_gate, middle), "tap")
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
    tree = _fixed(sizes, TREE, "tree") + _fixed(sizes, TREE_BIAS, "tree")
    tree += [device for tap in taps for device in (tap.mirror, tap.cascode)]

    cells = (
        Cell("core", f"{top}_core", ("VDD", "VSS", *BIAS_NETS, "vr", "vd1"), tuple(core)),
        Cell("startup", f"{top}_startup", ("VDD", "VSS", *BIAS_NETS, "vst"), tuple(startup)),
        Cell("tree", f"{top}_tree", ("VDD", "VSS", *TREE_PORTS, *tap_names), tuple(tree)),
    )
    return Block(top=top, ports=("VDD", "VSS", *tap_names), cells=cells, taps=taps)


def tap_devices(name):
    return f"{name}_mirror", f"{name}_cascode"


def _without_tap(block, tap):
    """The block with one tap's mirror, cascode and bench load taken out, for the nets and devices that the rest of
    the block holds; the ports stay as they are."""
    own = (tap.mirror, tap.cascode)
    cells = tuple(replace(cell, devices=tuple(device for device in cell.devices
                                              if not any(device is mine for mine in own)))
                  for cell in block.cells)
    return replace(block, cells=cells, taps=tuple(other for other in block.taps if other is not tap))


def clashes(design, block=None):
    """(tap index, reason) for each tap whose name folds onto a net or a device of the block or its bench. block is
    the design's description, when the caller has made it already.

    SPICE ignores case, and the layout joins every net of one name, so a tap called vst or Vbn, or one named like
    another tap's inner net, would short two nets.
    """
    block = describe(design) if block is None else block
    found = []
    for index, tap in enumerate(block.taps):
        name = tap.name
        others = _without_tap(block, tap)
        devices = {device.name.lower() for device in others.devices}
        if name.lower() in others.nets:
            found.append((index, f"'{name}' is a net of the block"))
        elif any(device.lower() in devices for device in tap_devices(name)):
            found.append((index, f"'{name}' gives device names that the block already has"))
    return found

"""Reading and checking of a configuration's spec file.

A spec file gives the supply, the reference current and gm target, the taps with their
receivers, and the first-cut sizes of the core. We check every key and derive the finger
count of every device, so a bad file stops here with one line naming the file, the key
and the reason, before any step writes anything.
"""

import math
import tomllib
from dataclasses import dataclass
from fractions import Fraction

from kongmbias import circuit
from kongmbias.kits import KitError, load_kit

VDD_MIN_V = 1.62
VDD_MAX_V = 1.98
RUNNING_NETS = circuit.RUNNING_NETS
TAP_KINDS = circuit.TAP_KINDS
EVEN_KEYS = {"n1": "k", "nc1": "k", "n2": "n2_fingers", "nc2": "n2_fingers",
             "p1": "p1_fingers", "pc1": "p1_fingers", "p2": "m", "pc2": "m"}

NAME_PATTERN = circuit.NAME_PATTERN

TOML_TYPES = {
    bool: "a boolean",
    int: "an integer",
    float: "a number",
    str: "a string",
    dict: "a table",
    list: "an array",
}


class SpecError(circuit.InputError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    fingers: int
    dummies: bool = False


@dataclass(frozen=True)
class Resistor:
    name: str
    w_um: float
    l_um: float
    segments: int


@dataclass(frozen=True)
class Tap:
    name: str
    kind: str
    ratio: float
    fingers: int
    receiver: Device


@dataclass(frozen=True)
class Spec:
    source: str
    name: str
    top: str
    kit: str
    vdd_v: float
    current_ua: float
    gm_us: float
    m: float
    k: float
    taps: tuple[Tap, ...]
    devices: tuple[Device, ...]
    resistor: Resistor
    running_state: dict

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def _number_text(value):
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def _type_text(value):
    if isinstance(value, float):
        return "a float"
    for kind, text in TOML_TYPES.items():
        if isinstance(value, kind):
            return text
    return "a date or time"


def _exact(value):
    # The decimal text as written, so that 0.3 * 10 is exactly 3.
    return Fraction(repr(value)) if isinstance(value, float) else Fraction(value)


class _Table:
    def __init__(self, source, where, data, allowed):
        self.source = source
        self.where = where
        self.data = data
        for key in data:
            if key not in allowed:
                raise self.error(key, "unknown key")

    def key(self, name):
        return f"{self.where}.{name}" if self.where else name

    def error(self, name, reason):
        return SpecError(self.source, self.key(name), reason)

    def value(self, name, kinds, missing):
        if name not in self.data:
            raise self.error(name, missing)
        value = self.data[name]
        if isinstance(value, bool) and bool not in kinds or not isinstance(value, kinds):
            wanted = TOML_TYPES[kinds[0]]
            raise self.error(name, f"must be {wanted}, not {_type_text(value)}")
        return value

    def number(self, name, missing="missing key"):
        value = self.value(name, (float, int), missing)
        if not math.isfinite(value):
            raise self.error(name, "must be a finite number")
        if value <= 0:
            raise self.error(name, "must be greater than zero")
        return float(value)

    def count(self, name, missing="missing key"):
        value = self.value(name, (int,), missing)
        if value <= 0:
            raise self.error(name, "must be greater than zero")
        return value

    def identifier(self, name):
        value = self.value(name, (str,), "missing key")
        if not NAME_PATTERN.fullmatch(value):
            raise self.error(name, f"'{value}' must be a letter followed by letters, digits or underscores")
        return value

    def table(self, name, allowed, missing="missing key"):
        return _Table(self.source, self.key(name), self.value(name, (dict,), missing), allowed)


def _size(parent, name, missing="missing key"):
    table = parent.table(name, ("w_um", "l_um"), missing)
    return table.number("w_um", missing), table.number("l_um", missing)


def _sized(parent, name, missing="missing key"):
    table = parent.table(name, ("w_um", "l_um", "fingers"), missing)
    return table.number("w_um", missing), table.number("l_um", missing), table.count("fingers", missing)


def _whole(table, name, value, base, text):
    units = _exact(value) * base
    if units.denominator != 1:
        raise table.error(name, f"no whole number of units makes {text}")
    return int(units)


def _read_taps(root, p1_fingers, n2_fingers, m):
    array = root.value("tap", (list,), "missing key")
    if not array:
        raise root.error("tap", "needs at least one tap")

    taps = []
    seen = {}
    for index, entry in enumerate(array):
        where = f"tap[{index}]"
        if not isinstance(entry, dict):
            raise SpecError(root.source, where, f"must be a table, not {_type_text(entry)}")
        table = _Table(root.source, where, entry, ("name", "kind", "ratio", "receiver"))

        name = table.identifier("name")
        folded = name.lower()
        if folded in seen:
            other = seen[folded]
            also = f"tap[{other}]" if array[other]["name"] == name else f"tap[{other}] '{array[other]['name']}' since netlists ignore case"
            raise table.error("name", f"duplicate tap name '{name}', also {also}")
        seen[folded] = index

        kind = table.value("kind", (str,), "missing key")
        if kind not in TAP_KINDS:
            raise table.error("kind", f"unknown tap kind '{kind}', expected nbias or pbias")
        ratio = table.number("ratio")

        # An nbias tap mirrors p1, which carries I1; a pbias tap mirrors n2, which carries m*I1.
        if kind == "nbias":
            base = Fraction(p1_fingers)
        else:
            base = Fraction(n2_fingers) / _exact(m)
        base_text = _number_text(float(base))
        fingers = _whole(table, "ratio", ratio, base, f"ratio {_number_text(ratio)} of {base_text} fingers")
        if fingers % 2:
            raise table.error("ratio", f"{fingers} fingers; a matched array needs an even count")

        w_um, l_um, receiver_fingers = _sized(table, "receiver", "missing receiver size")
        receiver_kind = "nmos" if kind == "nbias" else "pmos"
        receiver = Device(f"{name}_receiver", receiver_kind, w_um, l_um, receiver_fingers)
        taps.append(Tap(name, kind, ratio, fingers, receiver))
    return taps


def _kit_check(root, kit):
    try:
        load_kit(kit)
    except KitError as error:
        raise root.error("kit", str(error))


def load(path):
    source = str(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SpecError(source, None, f"cannot read the file ({error.strerror})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        reason = " ".join(str(error).split())
        raise SpecError(source, None, f"not valid TOML, {reason}")

    # Top level
    root = _Table(source, "", data, ("name", "top", "kit", "supply", "reference", "tap", "first_cut"))
    name = root.identifier("name")
    top = root.identifier("top")
    kit = root.identifier("kit")

    supply = root.table("supply", ("vdd_v",))
    vdd_v = supply.number("vdd_v")
    if not VDD_MIN_V <= vdd_v <= VDD_MAX_V:
        raise supply.error("vdd_v", f"{_number_text(vdd_v)} V is outside {VDD_MIN_V} to {VDD_MAX_V} V")

    reference = root.table("reference", ("current_ua", "gm_us"))
    current_ua = reference.number("current_ua")
    gm_us = reference.number("gm_us")

    # Core sizes
    first_cut = root.table("first_cut", (
        "m", "k", "n_unit", "n2_fingers", "p_unit", "p1_fingers", "n_cascode", "p_cascode",
        "vcn_diode", "vcp_diode", "startup_pullup", "startup_kill", "startup_injector", "resistor",
        "running_state",
    ))
    m = first_cut.number("m")
    k = first_cut.number("k")
    n_w, n_l = _size(first_cut, "n_unit")
    n2_fingers = first_cut.count("n2_fingers")
    p_w, p_l = _size(first_cut, "p_unit")
    p1_fingers = first_cut.count("p1_fingers")
    nc_w, nc_l = _size(first_cut, "n_cascode")
    pc_w, pc_l = _size(first_cut, "p_cascode")
    vcn_diode = _sized(first_cut, "vcn_diode")
    vcp_diode = _sized(first_cut, "vcp_diode")
    pullup = _sized(first_cut, "startup_pullup")
    kill = _sized(first_cut, "startup_kill")
    injector = _sized(first_cut, "startup_injector")
    resistor_table = first_cut.table("resistor", ("w_um", "l_um", "segments"))
    resistor = Resistor(
        "r",
        resistor_table.number("w_um"),
        resistor_table.number("l_um"),
        resistor_table.count("segments"),
    )
    if resistor.segments % 2:
        raise resistor_table.error("segments", "a string needs an even number of segments, at least 2, so that both of its ends face the routing channel")

    states = first_cut.table("running_state", RUNNING_NETS)
    running_state = {net: states.number(net) for net in RUNNING_NETS}

    n1_fingers = _whole(first_cut, "k", k, n2_fingers, f"k {_number_text(k)} times {n2_fingers} fingers")
    p2_fingers = _whole(first_cut, "m", m, p1_fingers, f"m {_number_text(m)} times {p1_fingers} fingers")

    # The loop has a running state only when m*K exceeds one.
    if _exact(m) * _exact(k) <= 1:
        raise first_cut.error("k", f"m times k is {_number_text(m * k)}, the loop needs more than 1")

    taps = _read_taps(root, p1_fingers, n2_fingers, m)

    # Device list
    # Each cascode has the finger count of the device below it, as the tap cascodes do.
    # Matched arrays carry an end dummy on each side.
    devices = [
        Device("n1", "nmos", n_w, n_l, n1_fingers, True),
        Device("n2", "nmos", n_w, n_l, n2_fingers, True),
        Device("nc1", "nmos", nc_w, nc_l, n1_fingers, True),
        Device("nc2", "nmos", nc_w, nc_l, n2_fingers, True),
        Device("p1", "pmos", p_w, p_l, p1_fingers, True),
        Device("p2", "pmos", p_w, p_l, p2_fingers, True),
        Device("pc1", "pmos", pc_w, pc_l, p1_fingers, True),
        Device("pc2", "pmos", pc_w, pc_l, p2_fingers, True),
        Device("vcn_source", "pmos", p_w, p_l, 1),
        Device("vcn_source_cascode", "pmos", pc_w, pc_l, 1),
        Device("vcn_diode", "nmos", *vcn_diode),
        Device("vcp_sink", "nmos", n_w, n_l, 1),
        Device("vcp_sink_cascode", "nmos", nc_w, nc_l, 1),
        Device("vcp_diode", "pmos", *vcp_diode),
        Device("startup_pullup", "pmos", *pullup),
        Device("startup_kill", "nmos", *kill),
        Device("startup_kill_vcn", "nmos", *kill),
        Device("startup_injector_vbp", "nmos", *injector),
        Device("startup_injector_vcp", "nmos", *injector),
    ]
    for tap in taps:
        if tap.kind == "nbias":
            devices.append(Device(f"{tap.name}_mirror", "pmos", p_w, p_l, tap.fingers, True))
            devices.append(Device(f"{tap.name}_cascode", "pmos", pc_w, pc_l, tap.fingers, True))
        else:
            devices.append(Device(f"{tap.name}_mirror", "nmos", n_w, n_l, tap.fingers, True))
            devices.append(Device(f"{tap.name}_cascode", "nmos", nc_w, nc_l, tap.fingers, True))

    # A dummy shares the outer diffusion, which must be a source, so matched arrays need even finger counts.
    for device in devices:
        if device.dummies and device.fingers % 2 and device.name in EVEN_KEYS:
            raise first_cut.error(EVEN_KEYS[device.name], f"{device.name} has {device.fingers} fingers; a matched array needs an even count")

    _kit_check(root, kit)

    spec = Spec(
        source=source,
        name=name,
        top=top,
        kit=kit,
        vdd_v=vdd_v,
        current_ua=current_ua,
        gm_us=gm_us,
        m=m,
        k=k,
        taps=tuple(taps),
        devices=tuple(devices),
        resistor=resistor,
        running_state=running_state,
    )
    for index, reason in circuit.clashes(design(spec)):
        raise SpecError(source, f"tap[{index}].name", reason)
    return spec


def _device_entry(device):
    return {
        "name": device.name,
        "kind": device.kind,
        "w_um": device.w_um,
        "l_um": device.l_um,
        "fingers": device.fingers,
        "dummies": device.dummies,
    }


def design(spec):
    return {
        "name": spec.name,
        "top": spec.top,
        "kit": spec.kit,
        "vdd_v": spec.vdd_v,
        "current_ua": spec.current_ua,
        "gm_us": spec.gm_us,
        "m": spec.m,
        "k": spec.k,
        "devices": [_device_entry(device) for device in spec.devices],
        "resistor": {
            "name": spec.resistor.name,
            "w_um": spec.resistor.w_um,
            "l_um": spec.resistor.l_um,
            "segments": spec.resistor.segments,
        },
        "taps": [
            {
                "name": tap.name,
                "kind": tap.kind,
                "ratio": tap.ratio,
                "fingers": tap.fingers,
                "mirror": f"{tap.name}_mirror",
                "cascode": f"{tap.name}_cascode",
                "receiver": _device_entry(tap.receiver),
            }
            for tap in spec.taps
        ],
        "running_state": dict(spec.running_state),
    }

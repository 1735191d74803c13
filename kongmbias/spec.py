"""Reading and checking of a configuration's spec file.

A spec file gives the supply, the reference current and gm target, and the taps, each pbias
tap with its receiver. We check every key's presence, type and range, so a bad file stops
here with one line naming the file, the key and the reason, before any step writes
anything. Choosing sizes is the sizing engine's work, not the reader's.
"""

import math
import tomllib
from dataclasses import dataclass

from kongmbias import circuit
from kongmbias.kits import KitError, load_kit

VDD_MIN_V = 1.62
VDD_MAX_V = 1.98
TAP_KINDS = circuit.TAP_KINDS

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
class Size:
    w_um: float
    l_um: float
    fingers: int = 1


@dataclass(frozen=True)
class Tap:
    index: int
    name: str
    kind: str
    ratio: float
    receiver: Size | None


@dataclass(frozen=True)
class Spec:
    source: str
    name: str
    top: str
    kit: str
    vdd_v: float
    current_ua: float
    gm_us: float
    taps: tuple[Tap, ...]

    def error(self, key, reason):
        return SpecError(self.source, key, reason)


def number_text(value):
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def _type_text(value):
    if isinstance(value, float):
        return "a float"
    for kind, text in TOML_TYPES.items():
        if isinstance(value, kind):
            return text
    return "a date or time"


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


def _sized(parent, name, missing="missing key"):
    table = parent.table(name, ("w_um", "l_um", "fingers"), missing)
    return Size(table.number("w_um", missing), table.number("l_um", missing), table.count("fingers", missing))


def _read_taps(root):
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
        # An nbias receiver is sized from n1, so that it keeps n1's gm*R; a pbias receiver is the user's.
        if kind == "nbias":
            if "receiver" in entry:
                raise table.error("receiver", "an nbias tap's receiver is derived from n1 and is not given")
            receiver = None
        else:
            receiver = _sized(table, "receiver", "missing receiver size")
        taps.append(Tap(index, name, kind, ratio, receiver))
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
    root = _Table(source, "", data, ("name", "top", "kit", "supply", "reference", "tap"))
    name = root.identifier("name")
    top = root.identifier("top")
    kit = root.identifier("kit")

    supply = root.table("supply", ("vdd_v",))
    vdd_v = supply.number("vdd_v")
    if not VDD_MIN_V <= vdd_v <= VDD_MAX_V:
        raise supply.error("vdd_v", f"{number_text(vdd_v)} V is outside {VDD_MIN_V} to {VDD_MAX_V} V")

    reference = root.table("reference", ("current_ua", "gm_us"))
    current_ua = reference.number("current_ua")
    gm_us = reference.number("gm_us")

    taps = _read_taps(root)

    _kit_check(root, kit)
    return Spec(
        source=source,
        name=name,
        top=top,
        kit=kit,
        vdd_v=vdd_v,
        current_ua=current_ua,
        gm_us=gm_us,
        taps=tuple(taps),
    )

"""xschem schematics and symbols of a configuration, and xschem's SPICE netlist of them.

Each cell is drawn from the circuit description. Every finger is a kit symbol of its own with a scalar name, so that
ngspice's @m reaches it. The fingers of a device sit in rows whose drain, source and gate are joined by wires, and
the devices of a cell meet through labels of the plan's net names. xschem then netlists the top schematic in batch
mode with the kit's xschemrc, one file per cell, and that netlist is the committed netlist and the LVS reference.
"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from kongmbias import circuit
from kongmbias.netlist import MODELS, size_text

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
HEADER = f"{VERSION}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n"

# drawing grid, in xschem units
PITCH = 60
ROW_FINGERS = 16
ROW_PITCH = 140
LEAD = 60
LABEL_MARGIN = 140
DEVICE_GAP = 80
COLUMN_GAP = 120
PIN_Y = 30
SIDE_X = -20
SIDE_BUS_Y = 60
# x of the upper and lower pins from a symbol's origin
PIN_X = {"nmos": 20, "pmos": 20, "resistor": 0}

# xschem's text runs about 25 units a character at size 1
TEXT_WIDTH = 25
FRAME_MARGIN = 60
CAPTION_SIZE = 0.35
PIN_TEXT_SIZE = 0.33
TITLE_SIZE = 0.45

# symbols of our own cells
SYMBOL_HALF_WIDTH = 120
SUPPLY_X = -60
PIN_LENGTH = 20
PIN_STEP = 20

# xschem prints these for a schematic or symbol that it cannot read or place. Its lines that name a file are
# passed over first, since a path may hold any word.
TROUBLE = re.compile(r"^.*(?:not found|missing|error|warning|cannot|can't|unable).*$", re.I | re.M)
NAMING_A_FILE = ("Using run time directory", "Sourcing ", "open_pdks installation:", "SKYWATER_MODELS:",
                 "SKYWATER_STDCELLS:", "-----------/")
# The top cell labels the probe nets of its subcells, and netlisting the top warns that each has one connection.
OPEN_PROBES = ("vr", "vd1", "vst")
PATH_COMMENT = re.compile(r"^(\*\* (?:sch|sym)_path: ).*/([^/\n]+)$", re.M)
# xschem's transforms: the resistor is turned over so that its first pin is the string's upper end, as in the layout
RESISTOR_TURN = (2, 1)


class SchematicError(Exception):
    pass


# sheets

class Sheet:
    """The lines of one .sch file, with unique names for the labels and pins placed on it."""

    def __init__(self):
        self.lines = []
        self.count = 0
        self.xs = []
        self.ys = []

    def reach(self, *points):
        for x, y in points:
            self.xs.append(x)
            self.ys.append(y)

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, symbol, x, y, attributes, turn=(0, 0)):
        text = " ".join(f"{key}={value}" for key, value in attributes.items())
        self.reach((x, y))
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} {turn[0]} {turn[1]} {{{text}}}")

    def wire(self, x1, y1, x2, y2):
        self.reach((x1, y1), (x2, y2))
        self.lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{}}")

    def label(self, x, y, net, right=False):
        """A net label whose text stands left of its point, or right of it."""
        self.reach((x + (1 if right else -1) * (text_width(net, PIN_TEXT_SIZE) + 10), y))
        self.place("lab_pin.sym", x, y, {"name": self.name("l"), "lab": net}, (0, 1 if right else 0))

    def pin(self, x, y, net, left=False):
        """A port pin whose text stands right of its point, or left of it."""
        self.reach((x + (-1 if left else 1) * (text_width(net, PIN_TEXT_SIZE) + 20), y))
        self.place("iopin.sym", x, y, {"name": self.name("p"), "lab": net}, (0, 1 if left else 0))

    def text(self, x, y, words, size=0.3):
        self.reach((x, y), (x + text_width(words, size), y))
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size} {size} {{}}")

    def code(self, x, y, name, value):
        lines = value.splitlines()
        self.reach((x + text_width(max(lines, key=len), 0.3) + 20, y + 20 * (len(lines) + 1)))
        self.place("code_shown.sym", x, y, {"name": name, "only_toplevel": "true", "place": "header",
                                            "value": f'"{value}"'})

    def frame(self):
        """A box around everything placed. xschem fits its pictures to the symbols, wires and lines alone, so the
        box keeps the texts inside."""
        left, right = min(self.xs) - FRAME_MARGIN, max(self.xs) + FRAME_MARGIN
        top, bottom = min(self.ys) - FRAME_MARGIN, max(self.ys) + FRAME_MARGIN
        for x1, y1, x2, y2 in ((left, top, right, top), (right, top, right, bottom), (right, bottom, left, bottom),
                               (left, bottom, left, top)):
            self.lines.append(f"L 4 {x1:g} {y1:g} {x2:g} {y2:g} {{}}")

    def write(self, path):
        self.frame()
        Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")


def text_width(words, size):
    return TEXT_WIDTH * size * len(words)


# devices

def attributes(kit, instance):
    symbol, model = kit.XSCHEM_SYMBOLS[instance.kind]
    found = {"name": instance.name, "model": model, "W": size_text(instance.w_um), "L": size_text(instance.l_um)}
    if instance.kind != "resistor":
        found |= {"nf": "1", "body": instance.nets[3]}
    return symbol, found | {"mult": "1", "spiceprefix": "X", "hide_texts": "true"}


def drawn_nets(instance):
    """Nets at a symbol's upper, lower and side pin. The nfet's drain is up and the pfet's source, and the side pin
    is a MOS gate or a resistor's body."""
    if instance.kind == "nmos":
        drain, gate, source, _ = instance.nets
        return drain, source, gate
    if instance.kind == "pmos":
        drain, gate, source, _ = instance.nets
        return source, drain, gate
    top, bottom, body = instance.nets
    return top, bottom, body


def groups(device):
    """The device's instances in runs that share their nets; a resistor string's segments form one run."""
    found = []
    for instance in circuit.instances(device):
        kind = "series" if device.kind == "resistor" and "_dummy_" not in instance.name else "parallel"
        if found and found[-1][0] == kind and (kind == "series" or found[-1][1][-1].nets == instance.nets):
            found[-1][1].append(instance)
        else:
            found.append((kind, [instance]))
    return found


def rows(instances):
    return [instances[start:start + ROW_FINGERS] for start in range(0, len(instances), ROW_FINGERS)]


def parallel_row(sheet, kit, x, y, instances):
    """Fingers side by side, their upper and lower pins on a bus each, their side pins on a bus below."""
    upper, lower, side = drawn_nets(instances[0])
    offset = PIN_X[instances[0].kind]
    centres = [x + LEAD + index * PITCH for index in range(len(instances))]
    for centre, instance in zip(centres, instances):
        symbol, found = attributes(kit, instance)
        sheet.place(symbol, centre, y, found, RESISTOR_TURN if instance.kind == "resistor" else (0, 0))

    # buses
    for level in (-PIN_Y, PIN_Y):
        sheet.wire(x, y + level, centres[0] + offset, y + level)
        for first, second in zip(centres, centres[1:]):
            sheet.wire(first + offset, y + level, second + offset, y + level)
    for centre in centres:
        sheet.wire(centre + SIDE_X, y, centre + SIDE_X, y + SIDE_BUS_Y)
    sheet.wire(x, y + SIDE_BUS_Y, centres[-1] + SIDE_X, y + SIDE_BUS_Y)

    sheet.label(x, y - PIN_Y, upper)
    sheet.label(x, y + PIN_Y, lower)
    sheet.label(x, y + SIDE_BUS_Y, side)


def series_row(sheet, kit, x, y, instances):
    """Resistor segments in a chain, each lower end turned up to the next upper end; the bodies on a bus below."""
    centres = [x + LEAD + index * PITCH for index in range(len(instances))]
    for centre, instance in zip(centres, instances):
        symbol, found = attributes(kit, instance)
        sheet.place(symbol, centre, y, found, RESISTOR_TURN)

    sheet.wire(x, y - PIN_Y, centres[0], y - PIN_Y)
    sheet.label(x, y - PIN_Y, instances[0].nets[0])
    for first, second, instance in zip(centres, centres[1:], instances):
        turn = first + PITCH / 2
        sheet.wire(first, y + PIN_Y, turn, y + PIN_Y)
        sheet.wire(turn, y + PIN_Y, turn, y - PIN_Y)
        sheet.wire(turn, y - PIN_Y, second, y - PIN_Y)
        sheet.label(turn, y - PIN_Y, instance.nets[1], right=True)
    end = centres[-1] + PITCH / 2
    sheet.wire(centres[-1], y + PIN_Y, end, y + PIN_Y)
    sheet.label(end, y + PIN_Y, instances[-1].nets[1], right=True)

    for centre in centres:
        sheet.wire(centre + SIDE_X, y, centre + SIDE_X, y + SIDE_BUS_Y)
    sheet.wire(x, y + SIDE_BUS_Y, centres[-1] + SIDE_X, y + SIDE_BUS_Y)
    sheet.label(x, y + SIDE_BUS_Y, instances[0].nets[2])


# what each core device does, for the captions
ROLES = {"p1": "PMOS mirror, diode", "p2": "PMOS mirror, output", "pc1": "PMOS cascode", "pc2": "PMOS cascode",
         "nc1": "NMOS cascode", "nc2": "NMOS cascode", "n1": "reference NMOS", "n2": "NMOS diode"}


def caption(device, run):
    size = f"{size_text(device.w_um)} / {size_text(device.l_um)} um"
    if "_dummy_" in run[0].name:
        return f"{device.name} end dummies, {len(run)} x {size}"
    role = "resistor R" if device.kind == "resistor" else ROLES.get(device.name)
    unit = "segment" if device.kind == "resistor" else "finger"
    name = f"{device.name}, {role}" if role else device.name
    return f"{name}: {len(run)} {unit}{'s' if len(run) > 1 else ''} of {size}"


def draw_device(sheet, kit, device, x, y):
    """Every run of the device downward from y; returns the y below it."""
    for kind, run in groups(device):
        sheet.text(x - LABEL_MARGIN + 20, y, caption(device, run), CAPTION_SIZE)
        for row in rows(run):
            y += ROW_PITCH
            (series_row if kind == "series" else parallel_row)(sheet, kit, x, y - ROW_PITCH / 2, row)
        y += DEVICE_GAP / 2
    return y + DEVICE_GAP / 2


def width(device):
    drawn = LABEL_MARGIN + LEAD + (min(device.fingers, ROW_FINGERS) + 1) * PITCH
    return max(drawn, *(text_width(caption(device, run), CAPTION_SIZE) + 40 for _, run in groups(device)))


# cells

@dataclass(frozen=True)
class Column:
    title: str
    devices: tuple


def columns(block, cell):
    """Device columns of a cell, left to right, each from the VDD side down."""
    if cell.name == "core":
        resistor = next(device.name for device in cell.devices if device.kind == "resistor")
        found = [
            Column("branch of n1: mirror diode, cascodes, n1 and R", ("p1", "pc1", "nc1", "n1", resistor)),
            Column("branch of n2: mirror output, cascodes and the diode n2", ("p2", "pc2", "nc2", "n2")),
            Column("NMOS cascode bias vcn", ("vcn_source", "vcn_source_cascode", "vcn_diode")),
            Column("PMOS cascode bias vcp", ("vcp_diode", "vcp_sink_cascode", "vcp_sink")),
        ]
    elif cell.name == "startup":
        found = [
            Column("pull-up of vst", ("startup_pullup",)),
            Column("kill pair, on once the core runs", ("startup_kill_vcn", "startup_kill")),
            Column("injectors into vbp and vcp", ("startup_injector_vbp", "startup_injector_vcp")),
        ]
    else:
        found = [
            Column("copy of p1 into the pbias reference", ("pbias_copy", "pbias_copy_cascode", "pbias_reference_cascode",
                                                            "pbias_reference")),
            Column("copy of it into the nbias reference", ("nbias_reference", "nbias_reference_cascode",
                                                           "nbias_copy_cascode", "nbias_copy")),
            Column("NMOS cascode bias vcn_tree", ("vcn_tree_source", "vcn_tree_diode")),
            Column("PMOS cascode bias vcp_tree", ("vcp_tree_diode", "vcp_tree_sink")),
        ]
        for tap in block.taps:
            stack = (tap.mirror.name, tap.cascode.name) if tap.kind == "nbias" else (tap.cascode.name, tap.mirror.name)
            found.append(Column(f"{tap.name}: {tap.kind} tap at {tap.ratio:g} x I1", stack))

    placed = [name for column in found for name in column.devices]
    expected = [device.name for device in cell.devices]
    wrong = sorted({name for name in set(placed) | set(expected) if placed.count(name) != expected.count(name)})
    if wrong:
        raise SchematicError(f"cell {cell.subckt}: devices placed other than once: {', '.join(wrong)}")
    return found


def cell_sheet(kit, block, cell):
    sheet = Sheet()
    sheet.text(120, -220, f"{cell.subckt}, written by kon-gmbias schematic from design.json", 0.6)
    for index, port in enumerate(cell.ports):
        sheet.pin(0, -220 + index * 40, port)

    devices = {device.name: device for device in cell.devices}
    x = 200 + LABEL_MARGIN
    for column in columns(block, cell):
        sheet.text(x - LABEL_MARGIN + 20, -80, column.title, TITLE_SIZE)
        y = 0
        for name in column.devices:
            y = draw_device(sheet, kit, devices[name], x, y)
        x += max(text_width(column.title, TITLE_SIZE), *(width(devices[name]) for name in column.devices))
        x += COLUMN_GAP
    return sheet


# symbols

def sides(block, cell):
    """Ports on the symbol's left and right side; VDD sits on top and VSS below."""
    inner = [port for port in cell.ports if port not in ("VDD", "VSS")]
    if cell.name == "tree":
        taps = [tap.name for tap in block.taps]
        return [port for port in inner if port not in taps], taps
    return [], inner


@dataclass(frozen=True)
class Symbol:
    text: str
    places: dict
    height: int


def symbol(left, right, ports, caption):
    """A box with the supply pins left of its middle, so that the names above and below it run clear of them."""
    height = PIN_STEP * (max(len(left), len(right), 1) + 1)
    edge = SYMBOL_HALF_WIDTH + PIN_LENGTH
    places = {"VDD": (SUPPLY_X, -PIN_LENGTH), "VSS": (SUPPLY_X, height + PIN_LENGTH)}
    places |= {port: (-edge, PIN_STEP * (index + 1)) for index, port in enumerate(left)}
    places |= {port: (edge, PIN_STEP * (index + 1)) for index, port in enumerate(right)}

    half = SYMBOL_HALF_WIDTH
    lines = [
        VERSION,
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half} 0 {half} 0 {{}}",
        f"L 4 {-half} {height} {half} {height} {{}}",
        f"L 4 {-half} 0 {-half} {height} {{}}",
        f"L 4 {half} 0 {half} {height} {{}}",
    ]
    for port in ports:
        x, y = places[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir=inout}}")
        if port == "VDD":
            lines += [f"L 4 {x} {y} {x} 0 {{}}", f"T {{{port}}} {x - 10} 4 0 0 0.2 0.2 {{}}"]
        elif port == "VSS":
            lines += [f"L 4 {x} {height} {x} {y} {{}}", f"T {{{port}}} {x - 10} {height - 16} 0 0 0.2 0.2 {{}}"]
        else:
            inner = half if x > 0 else -half
            lines += [f"L 4 {x} {y} {inner} {y} {{}}",
                      f"T {{{port}}} {inner - 5 if x > 0 else inner + 5} {y - 7} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} {SUPPLY_X + 10} -22 0 0 0.25 0.25 {{}}",
              f"T {{@name}} {SUPPLY_X + 10} {height + 5} 0 0 0.25 0.25 {{}}",
              f"T {{{caption}}} 0 {height / 2 - 8:g} 0 0 0.25 0.25 {{hcenter=true}}"]
    return Symbol("\n".join(lines) + "\n", places, height)


CAPTIONS = {"core": "core", "startup": "start-up", "tree": "tree and taps"}


# the top cell

def top_sheet(block):
    """The start-up, the core and the taps from left to right between a VDD rail above and a VSS rail below, the
    core joined to the taps by the bias wires."""
    sheet = Sheet()
    cells = {cell.name: cell for cell in block.cells}
    symbols = {name: symbol(*sides(block, cell), cell.ports, CAPTIONS[name]) for name, cell in cells.items()}
    spots = {"startup": 0, "core": 500, "tree": 1100}
    vdd_y = -80
    vss_y = max(entry.height for entry in symbols.values()) + 80
    left = -200

    sheet.text(left, vdd_y - 140, f"{block.top}, written by kon-gmbias schematic from design.json", 0.6)
    sheet.code(left, vss_y + 80, "includes", "\n".join(f".include {cell.subckt}.spice" for cell in block.cells))

    # supply rails, with the port pins first since xschem orders the cell's ports as it meets its pins
    for net, y in (("VDD", vdd_y), ("VSS", vss_y)):
        sheet.pin(left, y, net, left=True)
        sheet.wire(left, y, spots["tree"] + SUPPLY_X, y)

    for name, cell in cells.items():
        x = spots[name]
        sheet.place(f"{cell.subckt}.sym", x, 0, {"name": f"x{name}"})
        for port, rail in (("VDD", vdd_y), ("VSS", vss_y)):
            px, py = symbols[name].places[port]
            sheet.wire(x + px, py, x + px, rail)

    # bias nets, labelled at the core, the start-up and the tree, with the core's probes
    tree = symbols["tree"].places
    for name, nets in (("core", (*circuit.BIAS_NETS, "vr", "vd1")), ("startup", (*circuit.BIAS_NETS, "vst"))):
        for net in nets:
            px, py = symbols[name].places[net]
            sheet.wire(spots[name] + px, py, spots[name] + px + 60, py)
            sheet.label(spots[name] + px + 60, py, net, right=True)
    for net in circuit.TREE_PORTS:
        px, py = tree[net]
        sheet.wire(spots["tree"] + px - 60, py, spots["tree"] + px, py)
        sheet.label(spots["tree"] + px - 60, py, net)

    # tap outputs to the ports
    for tap in block.taps:
        px, py = tree[tap.name]
        sheet.wire(spots["tree"] + px, py, spots["tree"] + px + 120, py)
        sheet.pin(spots["tree"] + px + 120, py, tap.name)
    return sheet, symbols


# writing and netlisting

def draw(design, folder):
    """Writes every cell's .sch and .sym into folder; returns the paths, the top schematic last."""
    kit, block = design.kit, design.block
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    sheet, symbols = top_sheet(block)
    for cell in block.cells:
        cell_sheet(kit, block, cell).write(folder / f"{cell.subckt}.sch")
        (folder / f"{cell.subckt}.sym").write_text(symbols[cell.name].text)
        written += [folder / f"{cell.subckt}.sch", folder / f"{cell.subckt}.sym"]

    (folder / "xschemrc").write_text(
        "# xschem set-up of this folder, written by kon-gmbias schematic: the kit's rc file, then our own symbols\n"
        f"source $env(PDK_ROOT)/{kit.XSCHEM_RC}\n"
        "append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]\n")
    written.append(folder / "xschemrc")

    top = symbol([], [tap.name for tap in block.taps], block.ports, "constant-gm bias")
    (folder / f"{block.top}.sym").write_text(top.text)
    sheet.write(folder / f"{block.top}.sch")
    return written + [folder / f"{block.top}.sym", folder / f"{block.top}.sch"]


def xschem(kit, folder, arguments, tcl="", allowed=()):
    """Runs xschem in batch mode on a schematic folder with the folder's xschemrc, which sources the kit's; returns
    its output.

    xschem wants a .xschem folder under HOME, so each run gets a HOME of its own. Undo goes to memory, since runs
    that start together clash over the disk undo files, and the kit's rc file would open a TCP port for a waveform
    viewer, which we leave shut.
    """
    if not shutil.which("xschem"):
        raise SchematicError("xschem is not on PATH")
    kit_rc = Path(os.environ["PDK_ROOT"]) / kit.XSCHEM_RC
    if not kit_rc.is_file():
        raise SchematicError(f"the kit's xschemrc {kit_rc} does not exist")
    folder = Path(folder).resolve()
    rc = folder / "xschemrc"
    if not rc.is_file():
        raise SchematicError(f"{rc} does not exist")
    setup = f"set undo_type memory; set bespice_listen_port {{}}; {tcl}"
    with tempfile.TemporaryDirectory() as home:
        (Path(home) / ".xschem").mkdir()
        done = subprocess.run(["xschem", "-r", "-q", "-x", "--rcfile", str(rc), "--tcl", setup, *arguments],
                              cwd=folder, env=dict(os.environ, HOME=home), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    output = done.stdout + done.stderr
    told = "\n".join(line for line in output.splitlines() if not line.startswith(NAMING_A_FILE))
    trouble = [line for line in TROUBLE.findall(told) if line.strip() not in allowed]
    if trouble:
        raise SchematicError(f"xschem on {arguments[-1]} in {folder}: {trouble[0].strip()[:200]}")
    if done.returncode:
        raise SchematicError(f"xschem exited {done.returncode} on {arguments[-1]} in {folder}: {output[-300:]}")
    return output


def load(design, folder, name):
    """Loads one schematic or symbol in xschem; fails on a symbol that it cannot find or any other complaint."""
    if not (Path(folder) / name).is_file():
        raise SchematicError(f"{Path(folder) / name} does not exist")
    return xschem(design.kit, folder, [name])


def netlist(design, folder, output):
    """xschem's netlist of every cell, one file each, written from the top schematic in folder into output."""
    kit, block = design.kit, design.block
    output = Path(output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    names = [cell.subckt for cell in block.cells] + [block.top]
    for name in names:
        (output / f"{name}.spice").unlink(missing_ok=True)

    xschem(kit, folder, ["-n", "-s", "-o", str(output), f"{block.top}.sch"],
           "set top_is_subckt 1; set lvs_netlist 1; set split_files 1",
           allowed=[f"Warning: open net: {net}" for net in OPEN_PROBES])

    texts = {}
    for name in names:
        path = output / f"{name}.spice"
        if not path.is_file():
            raise SchematicError(f"xschem wrote no netlist of {name} into {output}")
        texts[name] = path.read_text()
        if "IS MISSING" in texts[name]:
            raise SchematicError(f"{path}: xschem found no symbol for an instance")
    faults = differences(kit, block, texts)
    if faults:
        more = f", and {len(faults) - 1} more" if len(faults) > 1 else ""
        raise SchematicError(f"xschem's netlist differs from the circuit description: {faults[0]}{more}")

    written = []
    for name in names:
        # xschem names the schematic by its absolute path, which would tie the committed netlist to one checkout
        text = PATH_COMMENT.sub(r"\1\2", texts[name])
        path = output / f"{name}.spice"
        path.write_text(f"* {name} of {block.top}: xschem's netlist of {name}.sch, written by kon-gmbias schematic "
                        f"from design.json; do not edit\n" + text.lstrip("\n"))
        written.append(path)
    return written


def read_cell(text):
    """The ports of a netlist's one subcircuit, and {instance: (nets, model, {parameter: value})}."""
    headers = re.findall(r"^\.subckt (\S+)(.*)$", text, re.M)
    if len(headers) != 1:
        return None, {}
    found = {}
    for line in text.splitlines():
        if line[:1] in ("X", "x"):
            words = line.split()
            nodes = [word for word in words if "=" not in word]
            found[words[0]] = (tuple(nodes[1:-1]), nodes[-1],
                               dict(word.split("=", 1) for word in words if "=" in word))
    return headers[0], found


def differences(kit, block, texts):
    """Each place where xschem's netlist departs from the circuit description: an instance missing, extra or on
    other nets, a kit device of another model, size or finger count, a cell with other ports."""
    faults = []
    expected = {cell.subckt: (cell.ports, {f"X{instance.name}": instance for device in cell.devices
                                           for instance in circuit.instances(device)}) for cell in block.cells}
    for name, (ports, wanted) in expected.items():
        header, found = read_cell(texts[name])
        if header is None or header[0] != name or tuple(header[1].split()) != ports:
            faults.append(f"{name}: the subcircuit line is not .subckt {name} {' '.join(ports)}")
        for key in sorted(set(wanted) ^ set(found)):
            faults.append(f"{name}: {key[1:]} is {'missing' if key in wanted else 'not in the description'}")
        for key in sorted(set(wanted) & set(found)):
            instance, (nets, model, values) = wanted[key], found[key]
            sizes = (values.get("W"), values.get("L"), values.get("nf", "1"), values.get("m"))
            if nets != instance.nets or model != kit.DEVICES[MODELS[instance.kind]]:
                faults.append(f"{name}: {key[1:]} sits on {' '.join(nets)} as {model}")
            elif sizes != (size_text(instance.w_um), size_text(instance.l_um), "1", "1"):
                faults.append(f"{name}: {key[1:]} has W, L, nf and m of {sizes}")

    header, found = read_cell(texts[block.top])
    if header is None or header[0] != block.top or tuple(header[1].split()) != block.ports:
        faults.append(f"{block.top}: the subcircuit line is not .subckt {block.top} {' '.join(block.ports)}")
    wanted = {f"x{cell.name}": (cell.ports, cell.subckt, {}) for cell in block.cells}
    if found != wanted:
        faults.append(f"{block.top}: the subcells are {sorted(found.items())}")
    return faults


def svg(design, folder, output):
    """An SVG picture of every schematic, written by xschem."""
    kit, block = design.kit, design.block
    output = Path(output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for name in [block.top] + [cell.subckt for cell in block.cells]:
        path = output / f"{name}.svg"
        path.unlink(missing_ok=True)
        xschem(kit, folder, ["--svg", "--plotfile", str(path), f"{name}.sch"], "set dark_colorscheme 0")
        if not path.is_file():
            raise SchematicError(f"xschem wrote no picture of {name}")
        written.append(path)
    return written


def write(design, folder, spice):
    """Draws every cell into folder and netlists them into spice; returns the paths written."""
    return draw(design, folder) + netlist(design, folder, spice)

"""SPICE netlist of a configuration, one cell per file, typed out from the circuit description.

Every finger is its own kit instance with nf=1, because that is the form the layout extracts to and the kit's
corner models read an nf > 1 instance differently. The inner nets that the benches probe are ports of the
subcells, so they keep their names in the top cell and in the extracted netlist.
"""

from pathlib import Path

from kongmbias import circuit, design_file
from kongmbias.kits import load_kit

MODELS = {"nmos": "nfet", "pmos": "pfet", "resistor": "xhigh_po"}


def _size(value):
    return f"{value:.6g}"


def line(kit, instance):
    model = kit.DEVICES[MODELS[instance.kind]]
    size = f"w={_size(instance.w_um)} l={_size(instance.l_um)}"
    if instance.kind != "resistor":
        size += " nf=1"
    return f"X{instance.name} {' '.join(instance.nets)} {model} {size}"


def device_lines(kit, device):
    return [line(kit, instance) for instance in circuit.instances(device)]


def cells(design):
    """{file name: text} for every cell of the configuration."""
    kit = load_kit(design["kit"])
    block = circuit.describe(design_file.check(design))
    top = block.top
    header = f"* {{cell}} of {top}, written by kon-gmbias netlist from design.json; do not edit\n"

    texts = {}
    for cell in block.cells:
        body = [text for device in cell.devices for text in device_lines(kit, device)]
        texts[cell.subckt] = (header.format(cell=cell.subckt) + f".subckt {cell.subckt} {' '.join(cell.ports)}\n"
                              + "\n".join(body) + f"\n.ends {cell.subckt}\n")

    body = [f"X{cell.name} {' '.join(cell.ports)} {cell.subckt}" for cell in block.cells]
    includes = "".join(f".include {name}.spice\n" for name in texts)
    texts[top] = (header.format(cell=top) + includes + f".subckt {top} {' '.join(block.ports)}\n"
                  + "\n".join(body) + f"\n.ends {top}\n")
    return texts


def write(design, folder):
    texts = cells(design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written

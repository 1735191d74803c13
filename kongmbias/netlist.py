"""SPICE lines of single kit instances, for the devices that a bench or a replica adds around the block.

The block's own netlist is xschem's, written from the schematics (kongmbias/schematic.py).
"""

MODELS = {"nmos": "nfet", "pmos": "pfet", "resistor": "xhigh_po"}


def size_text(value):
    return f"{value:.6g}"


def line(kit, instance):
    model = kit.DEVICES[MODELS[instance.kind]]
    size = f"w={size_text(instance.w_um)} l={size_text(instance.l_um)}"
    if instance.kind != "resistor":
        size += " nf=1"
    return f"X{instance.name} {' '.join(instance.nets)} {model} {size}"

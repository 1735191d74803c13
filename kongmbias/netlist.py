"""SPICE netlist of a configuration, one cell per file, from its design dictionary.

The top cell joins the core (beta multiplier, cascodes, cascode bias and resistor string), the start-up circuit and
the distribution tree. Inner nets that the benches probe (vbn, vbp, vcn, vcp, vr, vd1, vst) are ports of the
subcells, so they keep their names in the top cell and in the extracted netlist.
"""

from pathlib import Path

from kongmbias.kits import load_kit

RAILS = {"nmos": "VSS", "pmos": "VDD"}
MODELS = {"nmos": "nfet", "pmos": "pfet"}


def _size(value):
    return f"{value:.6g}"


def mos(kit, name, kind, drain, gate, source, device):
    """One kit transistor with its fingers; the end dummies follow as their own instances."""
    rail = RAILS[kind]
    model = kit.DEVICES[MODELS[kind]]
    width, length, fingers = device["w_um"], device["l_um"], device["fingers"]
    lines = [f"X{name} {drain} {gate} {source} {rail} {model} w={_size(width * fingers)} l={_size(length)} nf={fingers}"]
    if device.get("dummies"):
        for side in ("left", "right"):
            lines.append(f"X{name}_dummy_{side} {rail} {rail} {source} {rail} {model} w={_size(width)} l={_size(length)} nf=1")
    return lines


def resistor_string(kit, name, top, bottom, body, resistor):
    """Equal segments in series from top to bottom, with a shorted dummy segment at each end."""
    model = kit.DEVICES["xhigh_po"]
    count = resistor["segments"]
    nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    size = f"w={_size(resistor['w_um'])} l={_size(resistor['l_um'])}"
    lines = [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} {body} {model} {size}" for index in range(count)]
    lines += [f"X{name}_dummy_{side} {body} {body} {body} {model} {size}" for side in ("left", "right")]
    return lines


def by_name(design):
    return {device["name"]: device for device in design["devices"]}


def core_lines(kit, design):
    devices = by_name(design)

    def device(name, drain, gate, source):
        return mos(kit, name, devices[name]["kind"], drain, gate, source, devices[name])

    lines = []

    # pmos mirror and its cascodes
    lines += device("p1", "sp1", "vbp", "VDD")
    lines += device("pc1", "vbp", "vcp", "sp1")
    lines += device("p2", "sp2", "vbp", "VDD")
    lines += device("pc2", "vbn", "vcp", "sp2")

    # nmos pair, cascodes and resistor
    lines += device("nc1", "vbp", "vcn", "vd1")
    lines += device("n1", "vd1", "vbn", "vr")
    lines += device("nc2", "vbn", "vcn", "vd2")
    lines += device("n2", "vd2", "vbn", "VSS")
    lines += resistor_string(kit, "r", "vr", "VSS", "VSS", design["resistor"])

    # cascode bias
    lines += device("vcn_source", "vcn_mid", "vbp", "VDD")
    lines += device("vcn_source_cascode", "vcn", "vcp", "vcn_mid")
    lines += device("vcn_diode", "vcn", "vcn", "VSS")
    lines += device("vcp_sink", "vcp_mid", "vbn", "VSS")
    lines += device("vcp_sink_cascode", "vcp", "vcn", "vcp_mid")
    lines += device("vcp_diode", "vcp", "vcp", "VDD")
    return lines


def startup_lines(kit, design):
    devices = by_name(design)

    def device(name, drain, gate, source):
        return mos(kit, name, devices[name]["kind"], drain, gate, source, devices[name])

    lines = []
    lines += device("startup_pullup", "vst", "VSS", "VDD")
    lines += device("startup_kill_vcn", "vst", "vcn", "vst_kill")
    lines += device("startup_kill", "vst_kill", "vbn", "VSS")
    lines += device("startup_injector_vbp", "vbp", "vst", "VSS")
    lines += device("startup_injector_vcp", "vcp", "vst", "VSS")
    return lines


def tree_lines(kit, design):
    devices = by_name(design)
    lines = []
    for tap in design["taps"]:
        name = tap["name"]
        mirror, cascode = devices[tap["mirror"]], devices[tap["cascode"]]
        middle = f"{name.lower()}_mid"
        if tap["kind"] == "nbias":
            lines += mos(kit, tap["mirror"], "pmos", middle, "vbp", "VDD", mirror)
            lines += mos(kit, tap["cascode"], "pmos", name, "vcp", middle, cascode)
        else:
            lines += mos(kit, tap["mirror"], "nmos", middle, "vbn", "VSS", mirror)
            lines += mos(kit, tap["cascode"], "nmos", name, "vcn", middle, cascode)
    return lines


def cell_ports(design):
    taps = [tap["name"] for tap in design["taps"]]
    return {
        "core": ["VDD", "VSS", "vbn", "vbp", "vcn", "vcp", "vr", "vd1"],
        "startup": ["VDD", "VSS", "vbn", "vbp", "vcn", "vcp", "vst"],
        "tree": ["VDD", "VSS", "vbn", "vbp", "vcn", "vcp", *taps],
        "top": ["VDD", "VSS", *taps],
    }


def cells(design):
    """{file name: text} for every cell of the configuration."""
    kit = load_kit(design["kit"])
    top = design["top"]
    ports = cell_ports(design)
    header = f"* {{cell}} of {top}, written by kon-gmbias netlist from design.json; do not edit\n"

    def cell(name, body, port_list):
        return header.format(cell=name) + f".subckt {name} {' '.join(port_list)}\n" + "\n".join(body) + f"\n.ends {name}\n"

    texts = {
        f"{top}_core": cell(f"{top}_core", core_lines(kit, design), ports["core"]),
        f"{top}_startup": cell(f"{top}_startup", startup_lines(kit, design), ports["startup"]),
        f"{top}_tree": cell(f"{top}_tree", tree_lines(kit, design), ports["tree"]),
    }
    body = [
        f"Xcore {' '.join(ports['core'])} {top}_core",
        f"Xstartup {' '.join(ports['startup'])} {top}_startup",
        f"Xtree {' '.join(ports['tree'])} {top}_tree",
    ]
    includes = "".join(f".include {name}.spice\n" for name in texts)
    texts[top] = header.format(cell=top) + includes + f".subckt {top} {' '.join(ports['top'])}\n" + "\n".join(body) + f"\n.ends {top}\n"
    return texts


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in cells(design).items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written

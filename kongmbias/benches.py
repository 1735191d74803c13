"""Bench decks of a configuration, each typed out from its template in kongmbias/templates.

Every deck instantiates the top cell as Xdut, feeds it from {vdd} and loads each tap with a diode-connected kit
device sized like the spec file's receiver, through a 0 V source that reads the tap's current. Figures are printed
as 'name = number' in the units of the specification.
"""

import re
from importlib import resources
from pathlib import Path

from kongmbias import circuit, design_file, netlist
from kongmbias.kits import load_kit

BENCHES = ("dc", "startup")
RUN_LENGTH_US = 40
SETTLE_US = 20
STEP_NS = 50
SETTLED = 0.75
SETTLE_TOLERANCE = 1e-3
MARGIN_V = 0.1
PROBES = circuit.PROBES
PLACEHOLDER = re.compile(r"@[a-z_]+@")
ZERO_STATE = {"vbn": 0.0, "vcn": 0.0, "vst": 0.0, "vbp": "vdd", "vcp": "vdd"}


def template(name):
    return resources.files("kongmbias.templates").joinpath(f"{name}.sp").read_text()


def fill(text, **parts):
    for key, value in parts.items():
        text = text.replace(f"@{key}@", value)
    left = PLACEHOLDER.search(text)
    if left:
        raise ValueError(f"template part {left[0]} left unfilled")
    return text


def loads(kit, design):
    """A 0 V sense source and a diode-connected receiver, finger by finger, on every tap."""
    lines = []
    for tap in circuit.describe(design).taps:
        lines.append(f"Vsense_{tap.name} {' '.join(tap.sense)} 0")
        lines += [netlist.line(kit, instance) for instance in circuit.instances(tap.receiver)]
    return "\n".join(lines)


def dut_ports(design):
    return " ".join("0" if port == "VSS" else port for port in circuit.describe(design).ports)


def at_end(vector):
    return f"{vector}[length({vector}) - 1]"


def floor(design, tap):
    """Least running current that a live core gives, in A: a quarter of the tap's nominal current."""
    return 0.25 * tap["ratio"] * design["current_ua"] * 1e-6


def plausible(run):
    """Voids the run when a probed net ends outside the supply; ngspice can settle in such states when a
    resistor body's fitted voltage coefficient turns its resistance negative."""
    lines = []
    for net in PROBES:
        voltage = at_end(f"v(xdut.{net})")
        lines += [f"if {voltage} < {-MARGIN_V} | {voltage} > {at_end('v(vdd)')} + {MARGIN_V}",
                  f'  echo "void: {net} outside the supply at the end of the {run} run"',
                  "  quit 1",
                  "end"]
    return "\n".join(lines)


def running_state(design):
    """Each tap's current at the end of the settling run, held to be alive and settled, or the run is void."""
    lines = [plausible("running")]
    for tap in design["taps"]:
        name = tap["name"].lower()
        current = f"i(vsense_{name})"
        lines += [
            f"let run_{name} = {at_end(current)}",
            f"meas tran early_{name} find {current} at={SETTLED * SETTLE_US:g}u",
            f"if run_{name} < {floor(design, tap):.6g}",
            f'  echo "void: running state dead at {tap["name"]}"',
            "  quit 1",
            "end",
            f"if abs(run_{name} - early_{name}) > {SETTLE_TOLERANCE} * run_{name}",
            f'  echo "void: running state not settled at {tap["name"]}"',
            "  quit 1",
            "end",
            f'set run_{name} = "$&run_{name}"',
        ]
    return "\n".join(lines)


def seeds(design):
    """The running state of design.json as initial conditions of the top cell's nets."""
    return " ".join(f"v(xdut.{net})={value:.6g}" for net, value in design["running_state"].items())


def dc(design):
    kit = load_kit(design["kit"])
    figures = []
    for tap in design["taps"]:
        name = tap["name"].lower()
        figures.append(f"let iref_{name} = run_{name} / {tap['ratio']:.6g} * 1e6")
        figures.append(f'echo "iref_ua = $&iref_{name}"')
    return fill(template("dc"), top=design["top"], ports=dut_ports(design), loads=loads(kit, design),
                running_state=seeds(design), step=str(STEP_NS), settle=str(SETTLE_US), running=running_state(design), figures="\n".join(figures))


def states(design):
    """Initial conditions of the three runs: start 0 the running seeds, 1 the zero-current state, 2 all at zero."""
    parts = []
    for net, value in design["running_state"].items():
        zero = ZERO_STATE[net]
        zero = "vdd" if zero == "vdd" else f"{zero:g}"
        parts.append(f"v(xdut.{net})={{start == 0 ? {value:.6g} : start == 1 ? {zero} : 0}}")
    return " ".join(parts)


def startup(design):
    """Zero state and start-up time; a tap that never reaches 90 % reads as the run's length."""
    kit = load_kit(design["kit"])
    zero, ramp = [plausible("zero-state")], []
    for tap in design["taps"]:
        name = tap["name"].lower()
        zero += [f"let zero_{name} = 100 * {at_end(f'i(vsense_{name})')} / $run_{name}",
                 f'echo "zero_state_pct = $&zero_{name}"']
        ramp += [f"let t90_{name} = {RUN_LENGTH_US}e-6",
                 f"meas tran t90_{name} when i(vsense_{name})={{0.9 * $run_{name}}} rise=1"]
    ramp.append(plausible("ramp"))
    ramp.append("let t90 = 0")
    for tap in design["taps"]:
        name = tap["name"].lower()
        ramp.append(f"if t90_{name} > t90\n  let t90 = t90_{name}\nend")
    ramp += ["let t90_us = t90 * 1e6", 'echo "t90_us = $&t90_us"']
    return fill(template("startup"), top=design["top"], ports=dut_ports(design), loads=loads(kit, design),
                states=states(design), step=str(STEP_NS), settle=str(SETTLE_US), length=str(RUN_LENGTH_US),
                running=running_state(design), zero="\n".join(zero), ramp="\n".join(ramp))


def may_fail(design):
    """The crossing measures of the startup bench, which fail by design when a tap never starts."""
    return [f"t90_{tap['name'].lower()}" for tap in design["taps"]]


def write(design, folder):
    design_file.check(design)
    texts = {name: maker(design) for name, maker in (("dc", dc), ("startup", startup))}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        written.append(path)
    return written

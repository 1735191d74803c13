"""Bench decks of a configuration, each typed out from its template in kongmbias/templates.

Every deck instantiates the top cell as Xdut, feeds it from {vdd} and loads each tap with a diode-connected kit
device sized like the spec file's receiver, through a 0 V source that reads the tap's current. The running state is
seeded from the engine's operating point of the run's own condition: the sign-off tool tells a deck only the corner's
models, `.temp` and `vdd`, so the seeds are parameter expressions of a corner marker of the models, the temperature
and the supply. Figures are printed as 'name = number' in the units of the specification.
"""

import re
from importlib import resources
from pathlib import Path

from kongmbias import circuit, design_file, netlist
from kongmbias.design_file import SUPPLIES, TEMPERATURES
from kongmbias.kits import load_kit

BENCHES = ("dc", "startup")
RUN_LENGTH_US = 40
# From seeds as far as 0.3 V off, the tap currents come within 1e-6 of their end values by 0.75 us, so the
# guard's early point at 1.5 us has a wide margin. Up to 2.5 us the run costs the same 50 steps.
SETTLE_US = 2
STEP_NS = 50
SETTLED = 0.75
SETTLE_TOLERANCE = 1e-3
MARGIN_V = 0.1
PROBES = circuit.PROBES
PLACEHOLDER = re.compile(r"@[a-z_]+@")

# the kit's corner values lie 12 mV apart or more
MARKER_TOLERANCE = 1e-6
# deck parameter of the run's temperature, which ngspice does not give a .param expression
TEMPERATURE = "bench_temp"
# The loop's own nets are seeded, and the rest follow them in the held operating point. Holding vr, vd1 and the
# tap outputs at zero current as well let ngspice settle a sized block's zero state at ss, -40 C, 1.98 V with vbp
# at -2.85 V.
SEEDED = circuit.RUNNING_NETS
# zero-current state: the nmos side and the start-up node at ground, the pmos side at the supply
ZERO_STATE = {"vbn": "0", "vcn": "0", "vst": "0", "vbp": "vdd", "vcp": "vdd"}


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


# seeds

def seeded_nets(design):
    """(net name in the operating points, node in the deck, zero-current value) of every net that a bench seeds."""
    return [(net, f"v(xdut.{net})", ZERO_STATE[net]) for net in SEEDED]


def weights(name, variable, grid):
    """.param lines of the quadratic Lagrange weights of `variable` over `grid`. ngspice works each weight's
    numerator and denominator with the same operations, so at a stored point a seed is that point's value to a few
    parts in 1e16."""
    lines = []
    for index, point in enumerate(grid):
        others = [other for other in grid if other != point]
        numerator = " * ".join(f"({variable} - ({other:g}))" for other in others)
        denominator = " * ".join(f"(({point:g}) - ({other:g}))" for other in others)
        lines.append(f".param {name}{index} = {{{numerator} / ({denominator})}}")
    return lines


def _term(weight, value):
    return f"{weight} * {value:.6g}" if value >= 0 else f"{weight} * ({value:.6g})"


def seed_parameters(design):
    """The deck lines that make seed_NET of each seeded net the operating point of the run's own corner, temperature
    and supply, and the source Vseed_corner whose value is the corner's place in the kit's list, or 0 when the
    models set the marker to no corner's value."""
    kit = load_kit(design["kit"])
    points = design_file.operating_points(design)
    lines = [f".param {TEMPERATURE} = 27"]
    lines += weights("weight_temp", TEMPERATURE, TEMPERATURES)
    lines += weights("weight_vdd", "vdd", SUPPLIES)

    # corner flags
    for corner in kit.CORNERS:
        value = kit.CORNER_VALUES[corner]
        lines.append(f".param corner_{corner} = "
                     f"{{abs({kit.CORNER_PARAMETER} - ({value:g})) < {MARKER_TOLERANCE:g} ? 1 : 0}}")
    places = " + ".join(f"{place} * corner_{corner}" for place, corner in enumerate(kit.CORNERS, 1))
    lines.append(f"Vseed_corner seed_corner 0 {{{places}}}")

    # one seed a net
    for net, _, _ in seeded_nets(design):
        per_corner = []
        for corner in kit.CORNERS:
            per_temp = []
            for index, temp in enumerate(TEMPERATURES):
                supplies = " + ".join(_term(f"weight_vdd{place}", points[(corner, temp, vdd)][net])
                                      for place, vdd in enumerate(SUPPLIES))
                per_temp.append(f"weight_temp{index} * ({supplies})")
            per_corner.append(f"corner_{corner} * ({' + '.join(per_temp)})")
        lines.append(f".param seed_{net.lower()} = {{{' + '.join(per_corner)}}}")
    return "\n".join(lines)


def seeds(design):
    """The seeded nets' initial conditions, each its seed parameter."""
    return " ".join(f"{node}={{seed_{net.lower()}}}" for net, node, _ in seeded_nets(design))


def corner_check(design):
    """Control lines that void the run at once when the models' marker names no corner of the kit."""
    kit = load_kit(design["kit"])
    return "\n".join([
        "let corner_place = @vseed_corner[dc]",
        "if corner_place < 0.5",
        f'  echo "void: {kit.CORNER_PARAMETER} of the models matches no corner of {kit.NAME} '
        f'({", ".join(kit.CORNERS)}), so the run has no seeds"',
        "  quit 1",
        "end",
    ])


def select(variable="temp"):
    """Control lines that bring the seeds to the temperature in the control variable `variable`; the reset evaluates
    the deck's parameters anew. Without a .temp line ngspice runs at 27 C, the parameter's own value."""
    return f"if $?{variable}\n  alterparam {TEMPERATURE} = ${variable}\nend\nreset"


def dc(design):
    kit = load_kit(design["kit"])
    figures = []
    for tap in design["taps"]:
        name = tap["name"].lower()
        figures.append(f"let iref_{name} = run_{name} / {tap['ratio']:.6g} * 1e6")
        figures.append(f'echo "iref_ua = $&iref_{name}"')
    return fill(template("dc"), top=design["top"], ports=dut_ports(design), loads=loads(kit, design),
                seeds=seed_parameters(design), running_state=seeds(design), corner=corner_check(design),
                select=select(), step=str(STEP_NS), settle=str(SETTLE_US), running=running_state(design),
                figures="\n".join(figures))


def states(design):
    """Initial conditions of the three runs: start 0 the running seeds, 1 the zero-current state, 2 all at zero."""
    return " ".join(f"{node}={{start == 0 ? seed_{net.lower()} : start == 1 ? {zero} : 0}}"
                    for net, node, zero in seeded_nets(design))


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
                seeds=seed_parameters(design), states=states(design), corner=corner_check(design), select=select(),
                step=str(STEP_NS), settle=str(SETTLE_US), length=str(RUN_LENGTH_US),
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

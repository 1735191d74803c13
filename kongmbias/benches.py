"""Bench decks of a configuration, each typed out from its template in kongmbias/templates.

Every deck instantiates the top cell as Xdut, feeds it from {vdd} and loads each tap with a diode-connected kit
device sized like the spec file's receiver, through a 0 V source that reads the tap's current. The running state is
seeded from the engine's operating point of the run's own condition: the sign-off tool tells a deck only the corner's
models, `.temp` and `vdd`, so the seeds are parameter expressions of a corner marker of the models, the temperature
and the supply. Figures are printed as 'name = number' in the units of the specification. A deck is written from a
loaded Design, whose kit, block and operating points it reads as they are.
"""

import re
from importlib import resources
from pathlib import Path

from kongmbias import circuit, netlist
from kongmbias.design_file import SUPPLIES, TEMPERATURES

BENCHES = ("dc", "gmr", "line", "mc", "startup")
RUN_LENGTH_US = 40
# From seeds as far as 0.3 V off, the tap currents come within 1e-6 of their end values by 0.75 us, so the
# guard's early point at 1.5 us has a wide margin. Up to 2.5 us the run costs the same 50 steps.
SETTLE_US = 2
STEP_NS = 50
SETTLED = 0.75
SETTLE_TOLERANCE = 1e-3
RELTOL = "1e-4"
GMR_RELTOL = "1e-6"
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
# the replica of n1, and the labelled net of n1 that each of its terminals follows
REFERENCE = "n1"
REPLICA = "replica"
FOLLOWS = {"drain": "vd1", "gate": "vbn", "source": "vr"}
# figure of the taps of one kind against the first tap of that kind
TAP_RATIOS = {"nbias": "ntap_ratio", "pbias": "ptap_ratio"}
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


def loads(design):
    """A 0 V sense source and a diode-connected receiver, finger by finger, on every tap."""
    lines = []
    for tap in design.block.taps:
        lines.append(f"Vsense_{tap.name} {' '.join(tap.sense)} 0")
        lines += [netlist.line(design.kit, instance) for instance in circuit.instances(tap.receiver)]
    return "\n".join(lines)


def dut_ports(design):
    return " ".join("0" if port == "VSS" else port for port in design.block.ports)


def at_end(vector):
    return f"{vector}[length({vector}) - 1]"


def floor(design, tap):
    """Least running current that a live core gives, in A: a quarter of the tap's nominal current."""
    return 0.25 * tap["ratio"] * design.current_ua * 1e-6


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


def running_state(design, suffix="", settle=SETTLE_US):
    """Each tap's current at the end of the settling run, held to be alive and settled, or the run is void. The
    currents stay as run_<tap><suffix>, a vector in the run's plot and a variable for later runs."""
    lines = [plausible("running")]
    for tap in design.taps:
        name = tap["name"].lower()
        current = f"i(vsense_{name})"
        held = f"run_{name}{suffix}"
        lines += [
            f"let {held} = {at_end(current)}",
            f"meas tran early_{name}{suffix} find {current} at={SETTLED * settle:g}u",
            f"if {held} < {floor(design, tap):.6g}",
            f'  echo "void: running state dead at {tap["name"]}"',
            "  quit 1",
            "end",
            f"if abs({held} - early_{name}{suffix}) > {SETTLE_TOLERANCE} * {held}",
            f'  echo "void: running state not settled at {tap["name"]}"',
            "  quit 1",
            "end",
            f'set {held} = "$&{held}"',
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
    kit, points = design.kit, design.points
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
    kit = design.kit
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


def settled(design, bench, title, figures, settle=SETTLE_US):
    """A deck that settles the running state of the run's condition and prints figures from it."""
    return fill(template("settle"), bench=bench, title=title, top=design.top, ports=dut_ports(design),
                loads=loads(design), seeds=seed_parameters(design), running_state=seeds(design),
                reltol=RELTOL, corner=corner_check(design), select=select(), step=str(STEP_NS),
                settle=f"{settle:g}", running=running_state(design, settle=settle), figures="\n".join(figures))


def dc(design, settle=SETTLE_US):
    figures = []
    for tap in design.taps:
        name = tap["name"].lower()
        figures.append(f"let iref_{name} = run_{name} / {tap['ratio']:.6g} * 1e6")
        figures.append(f'echo "iref_ua = $&iref_{name}"')
    return settled(design, "dc", "reference current delivered at each tap, divided by its ratio", figures, settle)


def mc(design, settle=SETTLE_US):
    """Each tap's current over its ratio, each tap against the first tap of its kind, and I1 from a replica of n1,
    under the kit's mismatch as the sign-off tool draws it for the run's seed. The replica's fingers draw their own
    mismatch, so its I1 carries their offset besides n1's loop."""
    _, names = replica(design.kit, design.block)
    current = device_vectors(design.kit, names, "id")
    figures, first = [], {}
    for tap in design.taps:
        name = tap["name"].lower()
        figures.append(f"let itap_{name} = run_{name} / {tap['ratio']:.6g} * 1e6")
        figures.append(f'echo "itap_norm_ua = $&itap_{name}"')
    for tap in design.taps:
        name = tap["name"].lower()
        if tap["kind"] not in first:
            first[tap["kind"]] = name
            continue
        figure = TAP_RATIOS[tap["kind"]]
        figures.append(f"let {figure}_{name} = itap_{first[tap['kind']]} / itap_{name}")
        figures.append(f'echo "{figure} = $&{figure}_{name}"')
    figures += [*total("replica_id", current), alive("replica_id", 0.25 * design.current_ua * 1e-6),
                "let i1_ua = replica_id * 1e6", 'echo "i1_ua = $&i1_ua"']
    return replica_deck(design, "mc", "reference current at each tap under mismatch, the taps of one kind against "
                                      "each other, and I1 from a replica of n1", figures, current,
                        "solver and tolerance as in the dc bench", settle=settle)


# replica of n1

def replica(kit, block):
    """Sources that follow n1's terminals, and one kit finger of n1's size for each of its fingers; returns the
    lines and the fingers' instance names."""
    reference = block.device(REFERENCE)
    nets = {terminal: f"{REPLICA}_{terminal}" for terminal in FOLLOWS}
    lines = [f"E{REPLICA}_{terminal} {nets[terminal]} 0 xdut.{net} 0 1" for terminal, net in FOLLOWS.items()]
    fingers = [circuit.Instance(f"{REPLICA}_{index}", reference.kind,
                                (nets["drain"], nets["gate"], nets["source"], "0"), reference.w_um, reference.l_um)
               for index in range(reference.fingers)]
    lines += [netlist.line(kit, finger) for finger in fingers]
    return "\n".join(lines), [finger.name for finger in fingers]


def device_vectors(kit, names, quantity, kind="nmos"):
    """The @m vectors of one quantity of kit instances, such as gm or id."""
    model = kit.DEVICES[netlist.MODELS[kind]]
    return [f"@m.x{name}.m{model}[{quantity}]".lower() for name in names]


def total(name, vectors):
    """Control lines that sum vectors and keep the sum's value at the end of the run under name."""
    return [f"let {name}_all = {' + '.join(vectors)}", f"let {name} = {at_end(f'{name}_all')}"]


def replica_deck(design, bench, title, figures, saved, reason, includes="", reltol=RELTOL, settle=SETTLE_US):
    replica_lines, _ = replica(design.kit, design.block)
    return fill(template("replica"), bench=bench, title=title, includes=includes, top=design.top,
                ports=dut_ports(design), loads=loads(design), replica=replica_lines, seeds=seed_parameters(design),
                running_state=seeds(design), reason=reason, reltol=reltol, corner=corner_check(design),
                select=select(), saved=" ".join(saved), step=str(STEP_NS), settle=f"{settle:g}",
                running=running_state(design, settle=settle), figures="\n".join(figures))


def gmr(design, recorded, also=None, settle=SETTLE_US, bottom=None):
    """g_mn1*R from the replica, (gm/ID) * V(vr), with I1 the replica's current, and each nbias receiver's gm times R
    over its tap ratio, R being V(vr) over I1. recorded None leaves out gmr_dev_pct, for the run that makes the
    record. also adds figures {name: vectors}, summed and printed as they are, for checks of the method. bottom
    names the labelled net at the string's lower end where a device sits between it and VSS, so that R is the
    string's own and not the composite that the loop holds."""
    kit, block = design.kit, design.block
    _, names = replica(kit, block)
    gm, current = device_vectors(kit, names, "gm"), device_vectors(kit, names, "id")
    saved = gm + current
    figures = [*total("replica_gm", gm), *total("replica_id", current),
               alive("replica_id", 0.25 * design.current_ua * 1e-6),
               f"let vr_end = {at_end('v(xdut.vr)')}" + (f" - {at_end(f'v(xdut.{bottom})')}" if bottom else ""),
               "let gmr = replica_gm / replica_id * vr_end",
               "let i1_ua = replica_id * 1e6",
               'echo "gmr = $&gmr"',
               'echo "i1_ua = $&i1_ua"']
    if recorded is not None:
        figures += [f"let gmr_dev_pct = 100 * (gmr / {recorded!r} - 1)", 'echo "gmr_dev_pct = $&gmr_dev_pct"']
    for tap in block.taps:
        if tap.kind != "nbias":
            continue
        name = tap.name.lower()
        vectors = device_vectors(kit, [instance.name for instance in circuit.instances(tap.receiver)], "gm")
        saved += vectors
        figures += [*total(f"receiver_gm_{name}", vectors),
                    f"let receiver_gmr_{name} = receiver_gm_{name} * vr_end / replica_id / {tap.ratio:.6g}",
                    f'echo "receiver_gmr = $&receiver_gmr_{name}"']
    for name, vectors in (also or {}).items():
        saved += vectors
        figures += [*total(name, vectors), f'echo "{name} = $&{name}"']
    return replica_deck(design, "gmr", "g_mn1*R from a replica of n1 on the labelled nets, and g*R of each nbias "
                                       "receiver", figures, saved,
                        "solver as in the dc bench, with a reltol that keeps the solver's error far inside the "
                        "0.1 % band of the record", reltol=GMR_RELTOL, settle=settle)


def alive(name, least):
    """Voids the run when a current is below the least that a live core gives."""
    return "\n".join([f"if {name} < {least:.6g}",
                      f'  echo "void: {name} below {least:.6g} A, so the core is dead or the replica off its nets"',
                      "  quit 1",
                      "end"])


def line(design, settle=SETTLE_US):
    """Each tap's current and the supply current settled at every supply of the grid, and each tap's sensitivity,
    the change over the whole span in % of its current at the middle supply, per volt."""
    lines = []
    for index, supply in enumerate(SUPPLIES):
        lines += [f"* supply {supply:g} V", f"alterparam vdd = {supply:g}", select(),
                  f"tran {STEP_NS}n {settle:g}u", running_state(design, f"_{index}", settle),
                  f"let idd_{index} = -{at_end('i(vdd)')} * 1e6", f'echo "idd_ua = $&idd_{index}"', ""]
    low, middle, high = 0, len(SUPPLIES) // 2, len(SUPPLIES) - 1
    span = SUPPLIES[high] - SUPPLIES[low]
    lines.append("* sensitivities")
    for tap in design.taps:
        name = tap["name"].lower()
        lines += [f"let sens_{name} = 100 * abs($run_{name}_{high} - $run_{name}_{low}) / "
                  f"($run_{name}_{middle} * {span:.6g})",
                  f'echo "tap_sens_pct_per_v = $&sens_{name}"']
    return fill(template("line"), top=design.top, ports=dut_ports(design), loads=loads(design),
                seeds=seed_parameters(design), running_state=seeds(design), reltol=RELTOL,
                corner=corner_check(design), supplies=", ".join(f"{supply:g}" for supply in SUPPLIES), points="\n".join(lines))


def states(design):
    """Initial conditions of the three runs: start 0 the running seeds, 1 the zero-current state, 2 all at zero."""
    return " ".join(f"{node}={{start == 0 ? seed_{net.lower()} : start == 1 ? {zero} : 0}}"
                    for net, node, zero in seeded_nets(design))


def startup(design, settle=SETTLE_US):
    """Zero state and start-up time; a tap that never reaches 90 % reads as the run's length."""
    zero, ramp = [plausible("zero-state")], []
    for tap in design.taps:
        name = tap["name"].lower()
        zero += [f"let zero_{name} = 100 * {at_end(f'i(vsense_{name})')} / $run_{name}",
                 f'echo "zero_state_pct = $&zero_{name}"']
        ramp += [f"let t90_{name} = {RUN_LENGTH_US}e-6",
                 f"meas tran t90_{name} when i(vsense_{name})={{0.9 * $run_{name}}} rise=1"]
    ramp.append(plausible("ramp"))
    ramp.append("let t90 = 0")
    for tap in design.taps:
        name = tap["name"].lower()
        ramp.append(f"if t90_{name} > t90\n  let t90 = t90_{name}\nend")
    ramp += ["let t90_us = t90 * 1e6", 'echo "t90_us = $&t90_us"']
    return fill(template("startup"), top=design.top, ports=dut_ports(design), loads=loads(design),
                seeds=seed_parameters(design), states=states(design), reltol=RELTOL, corner=corner_check(design),
                select=select(), step=str(STEP_NS), settle=f"{settle:g}", length=str(RUN_LENGTH_US),
                running=running_state(design, settle=settle), zero="\n".join(zero), ramp="\n".join(ramp))


def may_fail(design):
    """The crossing measures of the startup bench, which fail by design when a tap never starts."""
    return [f"t90_{tap['name'].lower()}" for tap in design.taps]


def write(design, folder, recorded, settle=SETTLE_US, bottom=None):
    """Every bench deck; the gmr deck measures against the recorded g_mn1*R. A longer settle in us serves runs away
    from the seeded conditions, such as the resistor's corners, and bottom is the string's lower end where a
    device sits below it."""
    texts = {"dc": dc(design, settle), "gmr": gmr(design, recorded, settle=settle, bottom=bottom),
             "line": line(design, settle),
             "mc": mc(design, settle), "startup": startup(design, settle)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        written.append(path)
    return written

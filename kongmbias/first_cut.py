"""First-cut sizing: the design of a spec file from the sizes written in its first_cut table.

We derive every finger count from the ratios m and K and the tap ratios, check that each is a whole and, for a
matched array, an even number, and list the block's devices. A count that cannot be made stops with one line
naming the spec file and the key. The loop solution of the sizing engine will take this module's place.
"""

from fractions import Fraction

from kongmbias import circuit
from kongmbias.spec import number_text

# the spec key that sets each matched array's finger count
COUNT_KEYS = {"n1": "k", "nc1": "k", "n2": "n2_fingers", "nc2": "n2_fingers",
              "p1": "p1_fingers", "pc1": "p1_fingers", "p2": "m", "pc2": "m"}


def _exact(value):
    # The decimal text as written, so that 0.3 * 10 is exactly 3.
    return Fraction(repr(value)) if isinstance(value, float) else Fraction(value)


def _whole(spec, key, value, base, text):
    units = _exact(value) * base
    if units.denominator != 1:
        raise spec.error(key, f"no whole number of units makes {text}")
    return int(units)


def _device(name, kind, size, fingers=None, dummies=False):
    return {
        "name": name,
        "kind": kind,
        "w_um": size.w_um,
        "l_um": size.l_um,
        "fingers": size.fingers if fingers is None else fingers,
        "dummies": dummies,
    }


def _tap_fingers(spec, tap, p1_fingers, n2_fingers):
    # An nbias tap mirrors p1, which carries I1; a pbias tap mirrors n2, which carries m*I1.
    key = f"tap[{tap.index}].ratio"
    if tap.kind == "nbias":
        base = Fraction(p1_fingers)
    else:
        base = Fraction(n2_fingers) / _exact(spec.first_cut.m)
    text = f"ratio {number_text(tap.ratio)} of {number_text(float(base))} fingers"
    fingers = _whole(spec, key, tap.ratio, base, text)
    if fingers % 2:
        raise spec.error(key, f"{fingers} fingers; a matched array needs an even count")
    return fingers


def design(spec):
    """The design dictionary that design.json holds, from a spec read by spec.load()."""
    cut = spec.first_cut
    n1_fingers = _whole(spec, "first_cut.k", cut.k, cut.n2_fingers,
                        f"k {number_text(cut.k)} times {cut.n2_fingers} fingers")
    p2_fingers = _whole(spec, "first_cut.m", cut.m, cut.p1_fingers,
                        f"m {number_text(cut.m)} times {cut.p1_fingers} fingers")

    # The loop has a running state only when m*K exceeds one.
    if _exact(cut.m) * _exact(cut.k) <= 1:
        raise spec.error("first_cut.k", f"m times k is {number_text(cut.m * cut.k)}, the loop needs more than 1")

    if cut.resistor.segments % 2:
        raise spec.error("first_cut.resistor.segments", "a string needs an even number of segments, at least 2, "
                                                        "so that both of its ends face the routing channel")

    # core, cascode bias and start-up
    # Each cascode has the finger count of the device below it, as the tap cascodes do.
    # Matched arrays carry an end dummy on each side.
    devices = [
        _device("n1", "nmos", cut.n_unit, n1_fingers, True),
        _device("n2", "nmos", cut.n_unit, cut.n2_fingers, True),
        _device("nc1", "nmos", cut.n_cascode, n1_fingers, True),
        _device("nc2", "nmos", cut.n_cascode, cut.n2_fingers, True),
        _device("p1", "pmos", cut.p_unit, cut.p1_fingers, True),
        _device("p2", "pmos", cut.p_unit, p2_fingers, True),
        _device("pc1", "pmos", cut.p_cascode, cut.p1_fingers, True),
        _device("pc2", "pmos", cut.p_cascode, p2_fingers, True),
        _device("vcn_source", "pmos", cut.p_unit, 1),
        _device("vcn_source_cascode", "pmos", cut.p_cascode, 1),
        _device("vcn_diode", "nmos", cut.vcn_diode),
        _device("vcp_sink", "nmos", cut.n_unit, 1),
        _device("vcp_sink_cascode", "nmos", cut.n_cascode, 1),
        _device("vcp_diode", "pmos", cut.vcp_diode),
        _device("startup_pullup", "pmos", cut.startup_pullup),
        _device("startup_kill", "nmos", cut.startup_kill),
        _device("startup_kill_vcn", "nmos", cut.startup_kill),
        _device("startup_injector_vbp", "nmos", cut.startup_injector),
        _device("startup_injector_vcp", "nmos", cut.startup_injector),
    ]

    # A dummy shares the outer diffusion, which must be a source, so matched arrays need even finger counts.
    for device in devices:
        if device["dummies"] and device["fingers"] % 2:
            raise spec.error(f"first_cut.{COUNT_KEYS[device['name']]}",
                             f"{device['name']} has {device['fingers']} fingers; a matched array needs an even count")

    # taps
    taps = []
    for tap in spec.taps:
        fingers = _tap_fingers(spec, tap, cut.p1_fingers, cut.n2_fingers)
        mirror, cascode = circuit.tap_devices(tap.name)
        if tap.kind == "nbias":
            kind, unit, cascode_size, receiver_kind = "pmos", cut.p_unit, cut.p_cascode, "nmos"
        else:
            kind, unit, cascode_size, receiver_kind = "nmos", cut.n_unit, cut.n_cascode, "pmos"
        devices.append(_device(mirror, kind, unit, fingers, True))
        devices.append(_device(cascode, kind, cascode_size, fingers, True))
        taps.append({
            "name": tap.name,
            "kind": tap.kind,
            "ratio": tap.ratio,
            "fingers": fingers,
            "mirror": mirror,
            "cascode": cascode,
            "receiver": _device(f"{tap.name}_receiver", receiver_kind, tap.receiver),
        })

    sized = {
        "name": spec.name,
        "top": spec.top,
        "kit": spec.kit,
        "vdd_v": spec.vdd_v,
        "current_ua": spec.current_ua,
        "gm_us": spec.gm_us,
        "m": cut.m,
        "k": cut.k,
        "devices": devices,
        "resistor": {
            "name": "r",
            "w_um": cut.resistor.w_um,
            "l_um": cut.resistor.l_um,
            "segments": cut.resistor.segments,
        },
        "taps": taps,
        "running_state": dict(cut.running_state),
    }
    for index, reason in circuit.clashes(sized):
        raise spec.error(f"tap[{index}].name", reason)
    return sized

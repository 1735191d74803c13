"""Sizing of a configuration from its spec file, by the gm/ID tables.

For each finger size of the tables we count the n1 fingers that give the target gm at the target I1, then try n2's
finger counts, which set m*K and so the drop on R, and draw the resistor that carries I1 at tt and 27 C. We take the
largest m*K whose g_mn1*R, solved with the cascodes at every corner and temperature, spreads within 3 %, since a
larger drop on R makes I1 less sensitive to the offset of n1 and n2. The cascodes, cascode bias, start-up and the
tree follow from rules on those fingers. The finger forms step through tiers of growing area until the predicted
sigmas meet their targets, and the finished block is solved at every bench condition for design.json.
"""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from types import SimpleNamespace

from kongmbias import circuit, design_file, gmid, loop, mismatch, resistor, sigma, tree
from kongmbias.gmid import TableError, root
from kongmbias.kits import load_kit
from kongmbias.layout import block
from kongmbias.spec import number_text

# search
MIRROR_RATIOS = (Fraction(1, 2), Fraction(1, 4))
LEAST_P1_FINGERS = 8
MOST_FINGERS = 64
UNIT_LENGTHS = (0.5, 1.0, 2.0, 4.0)
# n2 runs at m*K times n1's current density, and past four it nears strong inversion, where g_mn1*R spreads fast
LEAST_MK = 1.5
LARGEST_MK = 4.0
GM_TOLERANCE = 0.02
CURRENT_TOLERANCE = 0.005
SPREAD_LIMIT_PCT = 3.0
# the reference current's band in the specification, every corner and temperature
CURRENT_BAND = 0.3
CENTRING_PASSES = 3
# The band leaves I1 several per cent to either limit, so the centre need not be finer than this.
CENTRING_TOLERANCE = 0.02
# the resistor of the found block is drawn to this share of the centred I1
CENTRED_TOLERANCE = 0.001
# Full solutions at every corner and temperature cost seconds each, so the candidates tried are counted.
MOST_TRIED = 8
# n1 and n2 are first sized at these drain and source-body voltages, which the cascodes and R give roughly
GUESS_VDS_V = 0.15
GUESS_VR_V = 0.05
RESISTOR_PASSES = 6

# rules for the devices around the core
CASCODE_LENGTH = 0.5
# cascode gates held while R is first drawn, as shares of VDD
HELD_GATES = (0.5, 0.3)
HEADROOM_TARGET_V = 0.1
# least VDS - VDSAT of every device that must stay saturated, at every stored condition
HEADROOM_FLOOR_V = 0.05
# diode sizes of the cascode bias tried for each, nearest their target VGS first
DIODE_OPTIONS = 3
PULLUP = (0.5, 20.0)
# the kills must sink the pull-up's current with vst near ground at -40 C, where vbn gives them least drive
KILL = (4.0, 0.5)
# A wide n2 in weak inversion puts vbn low, so the kills get more fingers where two cannot hold vst down.
KILL_FINGERS = (2, 4, 8, 16, 32)
INJECTOR = (1.0, 0.5)
# the running core must hold its injectors off to this share of I1
INJECTED_SHARE = 1e-3
RESISTOR_WIDTH = 5.0
LONGEST_SEGMENT = 8.0
SHORTEST_SEGMENT = 1.0

# finger forms for sigma, the cheapest first: the least gate area of n2 in um2, the length of the PMOS mirror's
# fingers in um, and the most sigma of a tree reference's own, in %. n2 leads, since it sits in weak inversion at
# m*K times n1's density and carries most of I1's variance.
SIGMA_TIERS = ((0.0, 1.0, 1.0), (16.0, 2.0, 0.7), (16.0, 4.0, 0.6), (16.0, 4.0, 0.45))
# each tap current over its ratio stays inside the band by this many of its sigmas, at every signed-off corner and
# temperature and at tt and 27 C
CORNER_SIGMAS = 3.0
TYPICAL_SIGMAS = 4.0
TAP_PAIR_LIMIT_PCT = tree.TAP_TARGET_PCT
# The screen judges each corner condition with the prediction of one of three conditions nearest in temperature, so
# it passes a candidate this close to its targets and leaves the last word to the whole block.
SCREEN_SLACK = 0.9

# supply budget, headroom and area. The plain placement of the rows runs to several times the finished floorplan,
# which aims at this many times the gate area, so the area limit is held on that aim and the placement's own area
# is printed beside it.
AREA_LIMIT_UM2 = 15000.0
FLOORPLAN_SHARE = 3.0
BUDGET_LIMIT_UA = 60.0
BUDGET_CONDITION = (125.0, 1.98)
HEADROOM_CONDITIONS = (("ss", -40.0, 1.62), ("fs", -40.0, 1.62), ("ff", -40.0, 1.62), ("ss", 125.0, 1.62),
                       ("sf", 125.0, 1.62), ("ff", 125.0, 1.62))
# the start-up kills have least drive and the pull-up most at this temperature and supply
KILL_CONDITION = (-40.0, 1.98)

TEMPERATURES = design_file.TEMPERATURES
SUPPLIES = design_file.SUPPLIES
TYPICAL = ("tt", 27.0)


class Screened(Exception):
    """A candidate whose screened sigmas already miss a target; its tier gives way to the next."""

    def __init__(self, misses):
        self.misses = misses
        super().__init__("; ".join(miss.text() for miss in misses))


class SizingError(Exception):
    """A spec that the tables show cannot be sized; it names the spec key at fault."""

    def __init__(self, key, reason):
        self.key = key
        self.reason = reason
        super().__init__(reason)


def clean(kit, device, width, length):
    """Whether a finger size reads a model bin that passes ngspice's parameter check at every corner."""
    return (width, length) not in kit.DIRTY_BINS.get(device, ())


# finger counts

def even_whole(value):
    return value.denominator == 1 and value.numerator % 2 == 0 and value > 0


def exact(value):
    return Fraction(repr(value)) if isinstance(value, float) else Fraction(value)


def p1_fingers(m, share, length=1.0):
    """The fewest p1 fingers, at least LEAST_P1_FINGERS times the finger's length in um so that p1 keeps its W/L,
    that give p2 an even count and the tree's copy, share of p1, a whole one."""
    least = int(round(LEAST_P1_FINGERS * length))
    for count in range(least, MOST_FINGERS + 1, 2):
        if even_whole(m * count) and tree.copy_fingers(count, share):
            return count
    raise SizingError("tap", f"no count of {least} to {MOST_FINGERS} p1 fingers gives p2 an even count with m = {m} "
                             f"and the tree's copy {share} of them")


def n2_counts(m, n1):
    """n2 finger counts that keep m*K between LEAST_MK and LARGEST_MK."""
    found = []
    for count in range(2, n1 + 1, 2):
        if m * n1 / count < LEAST_MK:
            break
        if m * n1 / count > LARGEST_MK:
            continue
        found.append(count)
    return found


def receiver_fingers(tap, n1):
    share = exact(tap.ratio) * n1
    return int(share) if share.denominator == 1 else None


def check_taps(spec, m, share):
    """Refuses a tap whose ratio no whole finger count can make, before any table is read."""
    p1_fingers(m, share)
    for tap in spec.taps:
        if not any(tree.tap_fingers(tap.ratio, count, share)
                   for count in range(2, tree.MOST_REFERENCE_FINGERS + 1, 2)):
            raise SizingError(f"tap[{tap.index}].ratio",
                              f"ratio {number_text(tap.ratio)} of I1 needs an even finger count of a tap mirror "
                              f"whose reference carries {share} of I1, and no reference of 2 to "
                              f"{tree.MOST_REFERENCE_FINGERS} fingers gives one")
        if tap.kind == "nbias" and not any(receiver_fingers(tap, count) for count in range(2, MOST_FINGERS + 1, 2)):
            raise SizingError(f"tap[{tap.index}].ratio",
                              f"ratio {number_text(tap.ratio)} of n1 gives its receiver no whole finger count for "
                              f"any count of 2 to {MOST_FINGERS} n1 fingers")


def mirror_ratios(spec, share):
    """The mirror ratios whose finger counts every tap can use; refuses a tap that none of them serves."""
    usable, refusals = [], []
    for m in MIRROR_RATIOS:
        try:
            check_taps(spec, m, share)
        except SizingError as error:
            refusals.append(error)
        else:
            usable.append(m)
    if not usable:
        raise refusals[0]
    return usable


def check_names(spec):
    """Refuses a tap whose name folds onto a net or a device of the block, before any table is read."""
    m = MIRROR_RATIOS[0]
    count = 2 * math.lcm(m.denominator, *(exact(tap.ratio).denominator for tap in spec.taps))
    reference = 2 * math.lcm(*(exact(tap.ratio).denominator for tap in spec.taps))
    forms = tuple(tree.Form(device, 1.0, 1.0, reference, (), 1.0, 0.0) for device in ("nfet", "pfet"))
    candidate = Candidate(spec, (1.0, 1.0), count, count, m, (1.0, 1.0), 32 * count, forms=forms)
    candidate.resistor = (2, 1.0)
    for index, reason in circuit.clashes(candidate.design()):
        raise SizingError(f"tap[{index}].name", reason)


# n1 and n2 at tt and 27 C

class Typical:
    """The nfet and resistor tables at tt and 27 C, where the targets are set."""

    def __init__(self, tables):
        self.nfet = tables.get("nfet", TYPICAL[0])
        self.pfet = tables.get("pfet", TYPICAL[0])
        self.resistor = tables.get("xhigh_po", TYPICAL[0])

    def n1_gm(self, width, length, fingers, current, vr=GUESS_VR_V):
        vgs = self.nfet.vgs_for(current / fingers, width, length, TYPICAL[1], GUESS_VDS_V, vr)
        return fingers * self.nfet.point(width, length, TYPICAL[1], vgs, GUESS_VDS_V, vr).gm

    def n1_fingers(self, width, length, current, gm, receivers):
        """The even count of fingers whose gm comes nearest to gm at current, within GM_TOLERANCE, or None."""
        best = None
        for count in range(2, MOST_FINGERS + 1, 2):
            if not all(receiver_fingers(tap, count) for tap in receivers):
                continue
            try:
                error = self.n1_gm(width, length, count, current) / gm - 1
            except TableError:
                continue
            if best is None or abs(error) < abs(best[1]):
                best = (count, error)
        return best[0] if best and abs(best[1]) <= GM_TOLERANCE else None

    def drop(self, width, length, n1, n2, m, current):
        """The drop on R that closes the loop at current, with n1 and n2 at the guessed drain voltage."""
        vbn = self.nfet.vgs_for(float(m) * current / n2, width, length, TYPICAL[1], GUESS_VDS_V, 0.0)

        def update(vr):
            return vbn - self.nfet.vgs_for(current / n1, width, length, TYPICAL[1], GUESS_VDS_V, vr)

        return loop.fixed_point(update, GUESS_VR_V, 1e-7)

    def resistor_length(self, drop, current):
        """Segments and segment length of a string that drops `drop` at current, with the fewest even count of
        segments no longer than LONGEST_SEGMENT."""
        lengths = self.resistor.lengths
        shortest, longest = max(SHORTEST_SEGMENT, lengths[0]), min(LONGEST_SEGMENT, lengths[-1])
        for segments in range(2, 41, 2):
            def error(length):
                return segments * self.resistor.voltage_for(current, RESISTOR_WIDTH, length, TYPICAL[1]) - drop
            if error(longest) < 0:
                continue
            if error(shortest) > 0:
                break
            return segments, round(root(error, shortest, longest, 1e-6) / 0.005) * 0.005
        raise SizingError("reference.current_ua",
                          f"no string of {RESISTOR_WIDTH:g} um xhigh_po segments {shortest:g} to {longest:g} um long "
                          f"drops {drop * 1e3:.1f} mV at {current * 1e6:.3g} uA")


# the design dictionary

def device(name, kind, width, length, fingers, dummies=False):
    return {"name": name, "kind": kind, "w_um": float(width), "l_um": float(length), "fingers": int(fingers),
            "dummies": dummies}


class Candidate:
    """A choice of core: n and p finger sizes, counts, m and the resistor; writes the design dictionary."""

    def __init__(self, spec, unit, n1, n2, m, p_unit, p1, cascodes=(CASCODE_LENGTH, CASCODE_LENGTH), forms=None,
                 tree_cascodes=(CASCODE_LENGTH, CASCODE_LENGTH)):
        self.spec = spec
        # the tree's copies' share of I1
        self.share = tree.copy_share(spec.current_ua * 1e-6)
        self.unit = unit
        # the nmos and pmos cascodes' lengths
        self.cascodes = cascodes
        self.n1, self.n2, self.m = n1, n2, m
        self.p_unit, self.p1 = p_unit, p1
        self.resistor = None
        self.drop = None
        self.corners = {}
        # the factor on I1 that centres the taps with their sigmas, once the whole block is judged
        self.scale = 1.0
        self.diodes = {"vcn_diode": unit, "vcp_diode": p_unit, "vcn_tree_diode": unit, "vcp_tree_diode": p_unit}
        self.kill_fingers = KILL_FINGERS[0]
        # the tree's forms, NMOS and PMOS, and its cascodes' lengths
        self.forms = forms
        self.tree_cascodes = tree_cascodes
        # the vcn branch keeps an eighth of I1 whatever p1's finger length
        self.vcn_fingers = max(1, p1 // LEAST_P1_FINGERS)

    @property
    def mk(self):
        return float(self.m) * self.n1 / self.n2

    def text(self):
        width, length = self.unit
        p_width, p_length = self.p_unit
        return (f"n {width:g} x {length:g} um, n1 {self.n1} and n2 {self.n2} fingers, p {p_width:g} x {p_length:g} um, "
                f"p1 {self.p1} fingers, m {self.m}, mK {self.mk:.3g}")

    def design(self):
        spec, (n_width, n_length), (p_width, p_length) = self.spec, self.unit, self.p_unit
        n_cascode, p_cascode = self.cascodes
        p2 = int(self.m * self.p1)
        devices = [
            device("n1", "nmos", n_width, n_length, self.n1, True),
            device("n2", "nmos", n_width, n_length, self.n2, True),
            device("nc1", "nmos", n_width, n_cascode, self.n1, True),
            device("nc2", "nmos", n_width, n_cascode, self.n2, True),
            device("p1", "pmos", p_width, p_length, self.p1, True),
            device("p2", "pmos", p_width, p_length, p2, True),
            device("pc1", "pmos", p_width, p_cascode, self.p1, True),
            device("pc2", "pmos", p_width, p_cascode, p2, True),
            device("vcn_source", "pmos", p_width, p_length, self.vcn_fingers),
            device("vcn_source_cascode", "pmos", p_width, p_cascode, self.vcn_fingers),
            device("vcn_diode", "nmos", *self.diodes["vcn_diode"], 1),
            device("vcp_sink", "nmos", n_width, n_length, 1),
            device("vcp_sink_cascode", "nmos", n_width, n_cascode, 1),
            device("vcp_diode", "pmos", *self.diodes["vcp_diode"], 1),
            device("startup_pullup", "pmos", *PULLUP, 1),
            device("startup_kill", "nmos", *KILL, self.kill_fingers),
            device("startup_kill_vcn", "nmos", *KILL, self.kill_fingers),
            device("startup_injector_vbp", "nmos", *INJECTOR, 1),
            device("startup_injector_vcp", "nmos", *INJECTOR, 1),
        ]

        # tree: copies of p1's form, the references and their cascode bias
        copy = tree.copy_fingers(self.p1, self.share)
        n_form, p_form = self.forms
        n_tree, p_tree = self.tree_cascodes
        devices += [
            device("pbias_copy", "pmos", p_width, p_length, copy, copy % 2 == 0),
            device("pbias_copy_cascode", "pmos", p_width, p_cascode, copy, copy % 2 == 0),
            device("pbias_reference", "nmos", n_form.width, n_form.length, n_form.reference, True),
            device("pbias_reference_cascode", "nmos", n_form.width, n_tree, n_form.reference, True),
            device("nbias_copy", "nmos", n_form.width, n_form.length, n_form.reference, True),
            device("nbias_copy_cascode", "nmos", n_form.width, n_tree, n_form.reference, True),
            device("nbias_reference", "pmos", p_form.width, p_form.length, p_form.reference, True),
            device("nbias_reference_cascode", "pmos", p_form.width, p_tree, p_form.reference, True),
            device("vcn_tree_source", "pmos", p_width, p_length, self.vcn_fingers),
            device("vcn_tree_diode", "nmos", *self.diodes["vcn_tree_diode"], 1),
            device("vcp_tree_sink", "nmos", n_width, n_length, 1),
            device("vcp_tree_diode", "pmos", *self.diodes["vcp_tree_diode"], 1),
        ]

        taps = []
        for tap in spec.taps:
            mirror, cascode = circuit.tap_devices(tap.name)
            if tap.kind == "nbias":
                fingers = tree.tap_fingers(tap.ratio, p_form.reference, self.share)
                devices.append(device(mirror, "pmos", p_form.width, p_form.length, fingers, True))
                devices.append(device(cascode, "pmos", p_form.width, p_tree, fingers, True))
                # the receiver keeps n1's finger and density, so that it keeps n1's gm*R
                receiver = device(f"{tap.name}_receiver", "nmos", n_width, n_length, receiver_fingers(tap, self.n1))
            else:
                fingers = tree.tap_fingers(tap.ratio, n_form.reference, self.share)
                devices.append(device(mirror, "nmos", n_form.width, n_form.length, fingers, True))
                devices.append(device(cascode, "nmos", n_form.width, n_tree, fingers, True))
                given = tap.receiver
                receiver = device(f"{tap.name}_receiver", "pmos", given.w_um, given.l_um, given.fingers)
            taps.append({"name": tap.name, "kind": tap.kind, "ratio": tap.ratio, "fingers": fingers,
                         "mirror": mirror, "cascode": cascode, "receiver": receiver})
        segments, length = self.resistor
        return {
            "name": spec.name, "top": spec.top, "kit": spec.kit, "vdd_v": spec.vdd_v,
            "current_ua": spec.current_ua, "gm_us": spec.gm_us,
            "m": float(self.m), "k": self.n1 / self.n2,
            "devices": devices,
            "resistor": {"name": "r", "w_um": RESISTOR_WIDTH, "l_um": length, "segments": segments},
            "taps": taps,
        }


# solutions at many conditions, one process per worker

_TABLES = {}


def _solve_one(job):
    folder, kit_name, design, corner, temp, vdd, whole = job
    if folder not in _TABLES:
        _TABLES[folder] = gmid.Tables(folder, load_kit(kit_name))
    try:
        return loop.solve(_TABLES[folder], design, corner, temp, vdd, whole)
    except loop.LoopError as error:
        return error


def solve_all(tables, design, conditions, whole, jobs):
    """{(corner, temp, vdd): Solution} at each condition, or a LoopError where the loop has no running state."""
    work = [(str(tables.folder), tables.kit.NAME, design, corner, temp, vdd, whole) for corner, temp, vdd in conditions]
    if jobs <= 1:
        found = [_solve_one(job) for job in work]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            found = list(pool.map(_solve_one, work, chunksize=max(1, len(work) // (4 * jobs))))
    return dict(zip(conditions, found))


def signed_off(kit):
    """The signed-off conditions: every corner of the kit at every temperature, each corner at its own supply."""
    return [(corner, temp, kit.CORNER_SUPPLIES[corner]) for corner in kit.CORNERS for temp in TEMPERATURES]


def where(condition):
    corner, temp, vdd = condition
    return f"{corner}, {temp:g} C, {vdd:g} V"


def spread_pct(solutions, typical):
    """((least, condition), (greatest, condition)) of g_mn1*R's deviation from its typical value, in %, over every
    {condition: Solution} given."""
    if not solutions:
        raise SizingError("reference.gm_us", "no operating point to spread g_mn1*R over")
    deviations = [(100.0 * (solution.gmr / typical.gmr - 1), where(condition))
                  for condition, solution in solutions.items()]
    return min(deviations), max(deviations)


def spread_width(spread):
    (least, _), (greatest, _) = spread
    return max(-least, greatest)


def spread_text(spread):
    (least, low), (greatest, high) = spread
    return f"{least:+.2f} % at {low} to {greatest:+.2f} % at {high}"


def check_spread(solutions, vdd):
    typical = solutions.get((*TYPICAL, vdd))
    if typical is None:
        raise SizingError("reference.gm_us", f"no operating point at {where((*TYPICAL, vdd))} to spread from")
    spread = spread_pct(solutions, typical)
    if spread_width(spread) > SPREAD_LIMIT_PCT:
        raise SizingError("reference.gm_us", f"g_mn1*R spreads {spread_text(spread)}, past {SPREAD_LIMIT_PCT:g} %")


# the engine

class Engine:
    def __init__(self, spec, tables, jobs=None, log=print):
        self.spec = spec
        self.tables = tables
        self.kit = tables.kit
        self.jobs = jobs or max(1, len(os.sched_getaffinity(0)))
        self.log = log
        self.typical = Typical(tables)
        self.current = spec.current_ua * 1e-6
        self.gm = spec.gm_us * 1e-6
        self.tried = []
        self.refusals = []
        self.over_budget = []
        self.failures = []
        self.ratios = list(MIRROR_RATIOS)
        self.share = tree.copy_share(spec.current_ua * 1e-6)
        self.coefficients = mismatch.load(tables.folder, self.kit)
        self.forms = {}
        # the tier that the last search ended in, where the next one starts, and the sigma targets' misses of the
        # best design when no tier meets them
        self.first_tier = 0
        self.best = None
        self.shortfall = []
        self.span_lines = []
        # the last design whose sigma targets were judged, with its predictions
        self.judged = None

    def corner_vdd(self, corner):
        return self.kit.CORNER_SUPPLIES[corner]

    def candidates(self, m, gm=None, tier=SIGMA_TIERS[0]):
        """Every core whose n1 meets the target gm, or gm where given, with the finger forms of a sigma tier."""
        gm = gm or self.gm
        least_area, p_length, _ = tier
        p1 = p1_fingers(m, self.share, p_length)
        receivers = [tap for tap in self.spec.taps if tap.kind == "nbias"]
        sizes = gmid.sizes(self.tables.grid, "nfet")
        forms, tree_cascodes = self.tree_forms(tier)
        found = []
        for width, length in sizes:
            if length not in UNIT_LENGTHS or not clean(self.kit, "nfet", width, length):
                continue
            n1 = self.typical.n1_fingers(width, length, self.current, gm, receivers)
            if n1 is None:
                continue
            p_unit = (max(self.tables.grid.sizes["pfet"]["widths"]), p_length)
            cascodes = (self.cascode_length("nfet", width), self.cascode_length("pfet", p_unit[0]))
            if None in cascodes or not clean(self.kit, "pfet", *p_unit):
                continue
            found += [Candidate(self.spec, (width, length), n1, n2, m, p_unit, p1, cascodes, forms, tree_cascodes)
                      for n2 in n2_counts(m, n1) if n2 * width * length >= least_area]
        # the largest m*K first, and of equal m*K the least gate area of n1, since the layout grows with it
        found.sort(key=lambda candidate: (-candidate.mk, candidate.n1 * candidate.unit[0] * candidate.unit[1]))
        return found

    def tree_forms(self, tier):
        """The tree's NMOS and PMOS forms for the spec's current and a tier's limit on a reference's own sigma, and
        the lengths of their cascodes."""
        limit = tier[2]
        key = (limit, self.current)
        if key not in self.forms:
            current = float(self.share) * self.current
            try:
                forms = tuple(tree.choose(self.tables, self.coefficients, self.kit, device, current,
                                          [tap.ratio for tap in self.spec.taps if tap.kind == kind], limit,
                                          self.share,
                                          lambda device, width, length: clean(self.kit, device, width, length))
                              for device, kind in (("nfet", "pbias"), ("pfet", "nbias")))
            except tree.TreeError as error:
                raise SizingError("tap", str(error)) from None
            cascodes = tuple(self.cascode_length(form.device, form.width) for form in forms)
            if None in cascodes:
                raise SizingError("tap", "no cascode length of the tables reads a clean bin for the tree's forms")
            self.forms[key] = (forms, cascodes)
        return self.forms[key]

    def cascode_length(self, device, width):
        """The shortest table length, from CASCODE_LENGTH up, whose finger of this width reads a clean bin."""
        for length in self.tables.grid.sizes[device]["lengths"]:
            if length >= CASCODE_LENGTH and clean(self.kit, device, width, length):
                return length
        return None

    def n1_options(self):
        """(width, length, count) of every n1 that the tables can size."""
        return [(width, length, count) for width, length in gmid.sizes(self.tables.grid, "nfet")
                if length in UNIT_LENGTHS and clean(self.kit, "nfet", width, length)
                for count in range(2, MOST_FINGERS + 1, 2)]

    def nearest(self, current):
        """(gm, width, length, count) of the n1 whose gm at current comes nearest the target."""
        best = None
        for width, length, count in self.n1_options():
            try:
                gm = self.typical.n1_gm(width, length, count, current)
            except TableError:
                continue
            if best is None or abs(gm / self.gm - 1) < abs(best[0] / self.gm - 1):
                best = (gm, width, length, count)
        if best is None:
            raise SizingError("reference.current_ua", f"{current * 1e6:.4g} uA lies outside the gate range of "
                                                      "every nfet_01v8 finger in the tables")
        return best

    def reachable(self, current=None, note=""):
        """Refuses a gm that no finger size and count of the tables reaches at current, by default the spec's."""
        current = current or self.current
        gm, width, length, count = self.nearest(current)
        if abs(gm / self.gm - 1) > GM_TOLERANCE:
            raise SizingError("reference.gm_us",
                              f"no length and finger count of nfet_01v8 gives {self.spec.gm_us:g} uS at "
                              f"{current * 1e6:.4g} uA{note}; the nearest there is {gm * 1e6:.1f} uS from {count} "
                              f"fingers of {width:g} x {length:g} um")

    def reachable_in_band(self):
        """Refuses a gm that no n1 reaches at any current of the band around the spec's current, where centring
        may move I1 at tt and 27 C. The gm of one n1 grows with its current, so the band's ends bound it."""
        low, high = (self.current * (1 - CURRENT_BAND), self.current * (1 + CURRENT_BAND))
        for width, length, count in self.n1_options():
            try:
                least = self.typical.n1_gm(width, length, count, low)
                greatest = self.typical.n1_gm(width, length, count, high)
            except TableError:
                continue
            if least * (1 - GM_TOLERANCE) <= self.gm <= greatest * (1 + GM_TOLERANCE):
                return
        nearest = min((self.nearest(current) for current in (low, high)), key=lambda best: abs(best[0] / self.gm - 1))
        gm, width, length, count = nearest
        raise SizingError("reference.gm_us",
                          f"no length and finger count of nfet_01v8 gives {self.spec.gm_us:g} uS anywhere in I1's "
                          f"band of {low * 1e6:.4g} to {high * 1e6:.4g} uA; the nearest is {gm * 1e6:.1f} uS from "
                          f"{count} fingers of {width:g} x {length:g} um")

    # cascode bias

    def bias_diodes(self, candidate, solution):
        """Diode sizes that put vcn where n1 and n2 keep HEADROOM_TARGET_V over VDSAT at tt, 27 C, and vcp where
        p1 and the vcp sink cascode keep equal headroom at the lowest supply."""
        nodes, temp = solution.nodes, TYPICAL[1]
        vdd = self.spec.vdd_v
        nfet, pfet = self.typical.nfet, self.typical.pfet
        (n_width, n_length), (p_width, p_length) = candidate.unit, candidate.p_unit
        n_cascode, p_cascode = candidate.cascodes
        current = solution.i1_a
        vr, vbn, vbp = nodes["vr"], nodes["vbn"], nodes["vbp"]

        # vcn: the drains of n1 and n2 HEADROOM_TARGET_V above their VDSAT, then their cascodes' VGS on top
        n1 = nfet.point(n_width, n_length, temp, vbn - vr, nodes["vd1"] - vr, vr)
        vd1 = vr + n1.vdsat + HEADROOM_TARGET_V
        vcn = vd1 + nfet.vgs_for(current / candidate.n1, n_width, n_cascode, temp, vbp - vd1, vd1)
        n2 = nfet.point(n_width, n_length, temp, vbn, nodes["vd2"], 0.0)
        vd2 = n2.vdsat + HEADROOM_TARGET_V
        current2 = solution.currents["p2"]
        vcn = max(vcn, vd2 + nfet.vgs_for(current2 / candidate.n2, n_width, n_cascode, temp, vbn - vd2, vd2))

        # vcp: p1's VSD and the vcp sink cascode's VDS share what the lowest supply leaves them. vcp follows VDD
        # while p1's VSD does not, so a vcp set for p1 alone would squeeze that cascode at 1.62 V.
        p1 = pfet.point(p_width, p_length, temp, vdd - vbp, vdd - nodes["sp1"], 0.0)
        sp1_down = p1.vdsat + HEADROOM_TARGET_V
        vsg_pc1 = pfet.vgs_for(current / candidate.p1, p_width, p_cascode, temp, vdd - sp1_down - vbp, sp1_down)
        sink_cascode = nfet.point(n_width, n_cascode, temp,
                                  nfet.vgs_for(current2 / candidate.n2, n_width, n_cascode, temp, 0.3, vd2),
                                  0.3, vd2)
        lowest = min(SUPPLIES)
        vcp_down = (lowest - vd2 - sink_cascode.vdsat + vsg_pc1 + p1.vdsat) / 2
        # branch currents: the vcn source's fingers of p1 and one n2 finger
        vcn_current = candidate.vcn_fingers * pfet.point(p_width, p_length, temp, vdd - vbp, sp1_down, 0.0).id
        vcp_current = nfet.point(n_width, n_length, temp, vbn, nodes["vd2"], 0.0).id

        def nearest(table, device_name, current, target):
            found = []
            for width, length in gmid.sizes(self.tables.grid, device_name):
                if not clean(self.kit, device_name, width, length):
                    continue
                try:
                    vgs = loop.fixed_point(lambda value: table.vgs_for(current, width, length, temp, value, 0.0),
                                           target, 1e-6)
                except (TableError, loop.LoopError):
                    continue
                found.append((abs(vgs - target), (width, length)))
            return [size for _, size in sorted(found)[:DIODE_OPTIONS]]

        # the tree's cascode gates: each reference's drain HEADROOM_TARGET_V above its VDSAT, then its cascode's
        # VGS on top; the bias branches carry what the core's do
        copy_current = float(candidate.share) * current

        def tree_gate(table, form, cascode_length):
            per_finger = copy_current / form.reference
            vgs = table.vgs_for(per_finger, form.width, form.length, temp, tree.DRAIN_V, 0.0)
            drain = table.point(form.width, form.length, temp, vgs, tree.DRAIN_V, 0.0).vdsat + HEADROOM_TARGET_V
            return drain + table.vgs_for(per_finger, form.width, cascode_length, temp, tree.DRAIN_V, drain)

        (n_form, p_form), (n_tree, p_tree) = candidate.forms, candidate.tree_cascodes
        options = {"vcn_diode": nearest(nfet, "nfet", vcn_current, vcn),
                   "vcp_diode": nearest(pfet, "pfet", vcp_current, vcp_down),
                   "vcn_tree_diode": nearest(nfet, "nfet", vcn_current, tree_gate(nfet, n_form, n_tree)),
                   "vcp_tree_diode": nearest(pfet, "pfet", vcp_current, tree_gate(pfet, p_form, p_tree))}
        candidate.diodes = {name: sizes[0] for name, sizes in options.items()}
        return options

    def best_diodes(self, candidate, options):
        """Of the diode sizes nearest their targets, the ones that leave the most headroom at the headroom
        conditions, taking vcn's diode, vcp's and then the tree's. The table's sizes come in steps, so the nearest
        VGS need not track the cascodes over temperature best. Each diode is judged on the devices that it biases,
        the core's or the tree's, the least headroom first and then the next least. Returns the solutions of the
        chosen diodes."""
        tree_devices = {*circuit.TREE, *circuit.TREE_BIAS}
        for tap in self.spec.taps:
            tree_devices.update(circuit.tap_devices(tap.name))
        for name in ("vcn_diode", "vcp_diode", "vcn_tree_diode", "vcp_tree_diode"):
            best = None
            own = name.endswith("_tree_diode")
            for size in options[name]:
                trial = dict(candidate.diodes, **{name: size})
                candidate.diodes = trial
                heads = solve_all(self.tables, candidate.design(), HEADROOM_CONDITIONS, True, self.jobs)
                if any(isinstance(solution, Exception) for solution in heads.values()):
                    continue
                least = sorted(value for solution in heads.values() for device, value in solution.headroom.items()
                               if (device in tree_devices) == own)
                if best is None or least > best[0]:
                    best = (least, trial, heads)
            if best is None:
                raise SizingError("supply.vdd_v", f"no cascode bias of the tables' sizes gives {candidate.text()} "
                                                  "a running state at the headroom conditions")
            candidate.diodes = best[1]
        return best[2]

    # one candidate

    def size_kills(self, candidate):
        """Gives the kills the fewest fingers that hold vst down at the kill condition and at the budget's
        temperature and supply, at every corner, and returns the solutions at the budget's. None where no count
        does, or where the block fails there for another reason."""
        stress = [(corner, *KILL_CONDITION) for corner in self.kit.CORNERS]
        budget = [(corner, *BUDGET_CONDITION) for corner in self.kit.CORNERS]
        for count in KILL_FINGERS:
            candidate.kill_fingers = count
            solutions = solve_all(self.tables, candidate.design(), stress + budget, True, self.jobs)
            failed = [error for error in solutions.values() if isinstance(error, Exception)]
            if not failed:
                return {condition: solutions[condition] for condition in budget}
            if not all(isinstance(error, loop.KillError) for error in failed):
                break
        return self.fail(candidate, failed[0])

    def within_budget(self, candidate, solutions):
        """Whether the greatest supply current of the solutions stays within the limit; keeps it where it does not.
        Each candidate is first checked at 125 C and 1.98 V, where the supply current peaks, so that a current over
        the budget is refused before the costly solutions."""
        budget = supply_budget(solutions)
        try:
            check_budget(budget)
        except SizingError as error:
            self.log(f"size: {candidate.text()}: {error.reason}")
            self.over_budget.append((budget[0], candidate.text(), budget[1]))
            return False
        return True

    def typical_solution(self, candidate, gates):
        return loop.solve(self.tables, candidate.design(), *TYPICAL, self.spec.vdd_v, False, gates)

    def fit_resistor(self, candidate, gates=None, tolerance=CURRENT_TOLERANCE):
        """Draws R so that I1 at tt and 27 C meets the target within tolerance, correcting the guess with the
        solved loop."""
        width, length = candidate.unit
        drop = candidate.drop or self.typical.drop(width, length, candidate.n1, candidate.n2, candidate.m,
                                                   self.current)
        for _ in range(RESISTOR_PASSES):
            candidate.resistor = self.typical.resistor_length(drop, self.current)
            candidate.drop = drop
            solution = self.typical_solution(candidate, gates)
            if abs(solution.i1_a / self.current - 1) <= tolerance:
                return solution
            # I1 goes nearly as 1/R
            drop *= solution.i1_a / self.current
        return solution

    def fail(self, candidate, reason):
        """Logs why a candidate fails and keeps the reason for a refusal; returns None."""
        self.log(f"size: {candidate.text()}: {reason}")
        self.failures.append(f"{candidate.text()}, fails: {reason}")
        return None

    def try_candidate(self, candidate, screen=True):
        """(spread in %, typical solution) of a candidate, with its R and cascode bias drawn, or None. With screen, a
        candidate whose sigma already misses a target raises Screened before the costlier steps."""
        try:
            vdd = self.spec.vdd_v
            solution = self.fit_resistor(candidate, tuple(share * vdd for share in HELD_GATES))
            options = self.bias_diodes(candidate, solution)
            solution = self.fit_resistor(candidate)
            corners = solve_all(self.tables, candidate.design(), self.corner_conditions(), False, self.jobs)
            failed = [error for error in corners.values() if isinstance(error, Exception)]
            if failed:
                return self.fail(candidate, failed[0])
            screened = self.screen(candidate, solution, corners) if screen else []
            if screened:
                raise Screened(screened)
            budget = self.size_kills(candidate)
            if budget is None or not self.within_budget(candidate, budget):
                return None
            heads = self.best_diodes(candidate, options)
            solution = self.fit_resistor(candidate)
        except (loop.LoopError, TableError, SizingError) as error:
            return self.fail(candidate, error)
        if abs(solution.i1_a / self.current - 1) > CURRENT_TOLERANCE or abs(solution.gm_s / self.gm - 1) > GM_TOLERANCE:
            return self.fail(candidate, f"I1 {solution.i1_a * 1e6:.3g} uA, gm {solution.gm_s * 1e6:.4g} uS at tt, "
                                        "27 C miss the targets")

        # headroom and the start-up kills first, since they are the cheapest to miss
        stress = [(corner, KILL_CONDITION[0], KILL_CONDITION[1]) for corner in self.kit.CORNERS]
        killed = solve_all(self.tables, candidate.design(), stress, True, self.jobs)
        failed = [error for error in killed.values() if isinstance(error, Exception)]
        if failed:
            return self.fail(candidate, failed[0])
        try:
            check_headroom(heads)
        except SizingError as error:
            self.log(f"size: {candidate.text()}: {error.reason}")
            self.refusals.append(error)
            return None

        solutions = solve_all(self.tables, candidate.design(), self.corner_conditions(), False, self.jobs)
        failed = [error for error in solutions.values() if isinstance(error, Exception)]
        if failed:
            return self.fail(candidate, failed[0])
        spread = spread_pct(solutions, solutions[(*TYPICAL, self.corner_vdd(TYPICAL[0]))])
        self.log(f"size: {candidate.text()}: g_mn1*R {solution.gmr:.4f}, spread {spread_text(spread)} over the "
                 f"{len(solutions)} corner conditions, each corner at its own supply")
        self.tried.append((candidate.text(), spread))
        candidate.corners = solutions
        return spread, solution

    # the finished block

    def operating_points(self, design):
        conditions = [(corner, temp, vdd) for corner in self.kit.CORNERS for temp in TEMPERATURES
                      for vdd in SUPPLIES]
        solutions = solve_all(self.tables, design, conditions, True, self.jobs)
        for condition, solution in solutions.items():
            if isinstance(solution, Exception):
                raise SizingError("reference.current_ua", f"the sized block has no running state: {solution}")
        return solutions

    def search(self):
        """(candidate, design, {condition: Solution}) of the first candidate, sigma tier by tier and largest m*K
        first, that meets the spread, the budget, the headroom floor, the injector check and the sigma targets, with
        I1 at tt and 27 C on self.current. A tier whose first whole candidate misses a sigma target gives way to the
        next, since its other candidates share its finger forms and have less drop on R. Where no tier meets the
        sigma targets, the best design is returned and self.shortfall holds a line for each target missed."""
        count = 0
        self.best, self.shortfall, self.screened = None, [], False
        for index in range(self.first_tier, len(SIGMA_TIERS)):
            tier = SIGMA_TIERS[index]
            found = self.search_tier(tier, count)
            count = found[0]
            if found[1] is None:
                continue
            candidate, design, solutions, misses = found[1]
            # a larger tier helps the sigma targets alone, so the others are reported where they are met
            if not [miss for miss in misses if miss.target in SIGMA_TARGETS]:
                self.log(f"size: tier {index + 1} of {len(SIGMA_TIERS)}, {candidate.text()}: meets the sigma targets")
                self.first_tier = index
                self.shortfall = [miss.line() for miss in misses]
                return candidate, design, solutions
            self.log(f"size: tier {index + 1} of {len(SIGMA_TIERS)}, {candidate.text()}: " + "; ".join(
                miss.text() for miss in misses))
            if self.best is None or shortfall(misses) < shortfall(self.best[3]):
                self.best = (candidate, design, solutions, misses, index)
        # where the screen refused every tier, the last is judged whole all the same, so that the best block is written
        if self.best is None and self.screened:
            index = len(SIGMA_TIERS) - 1
            count, found = self.search_tier(SIGMA_TIERS[index], count, screen=False)
            if found is not None:
                self.best = (*found, index)
        if self.best is not None:
            candidate, design, solutions, misses, index = self.best
            self.first_tier = index
            self.shortfall = [miss.line() for miss in misses]
            return candidate, design, solutions
        # a current over the budget fails whatever else is changed, so it is named first
        if self.over_budget:
            value, text, condition = min(self.over_budget)
            raise SizingError("reference.current_ua",
                              f"the supply budget is over {BUDGET_LIMIT_UA:g} uA in {len(self.over_budget)} of the "
                              f"{count} candidates tried; the least is {value * 1e6:.1f} uA at {condition}, with {text}")
        if self.refusals:
            raise self.refusals[0]
        if not self.tried and self.failures:
            raise SizingError("reference.gm_us", f"no core for {self.spec.gm_us:g} uS at {self.current * 1e6:.4g} uA "
                                                 f"solves; the first, {self.failures[0]}")
        best = min(self.tried, key=lambda item: spread_width(item[1]), default=None)
        figure = (f"; the best tried, {best[0]}, spreads {spread_text(best[1])} over the "
                  f"{len(self.corner_conditions())} corner conditions, each corner at its own supply" if best else "")
        raise SizingError("reference.gm_us", f"no core meets the gm and current targets with a g_mn1*R spread within "
                                             f"{SPREAD_LIMIT_PCT:g} %{figure}")

    def search_tier(self, tier, count, screen=True):
        """(count, (candidate, design, solutions, misses)) of the first whole candidate of one tier, or (count, None)
        where none is whole or the screen refuses the tier."""
        try:
            self.tree_forms(tier)
        except SizingError as error:
            self.log(f"size: tier {SIGMA_TIERS.index(tier) + 1} of {len(SIGMA_TIERS)}: {error.reason}")
            self.refusals.append(error)
            return count, None
        for m in self.ratios:
            for candidate in self.candidates(m, tier=tier)[:MOST_TRIED]:
                count += 1
                try:
                    tried = self.try_candidate(candidate, screen)
                except Screened as screened:
                    self.log(f"size: {candidate.text()}: screened out, " + "; ".join(
                        miss.text() for miss in screened.misses))
                    self.screened = True
                    return count, None
                if not tried:
                    continue
                spread, _ = tried
                if spread_width(spread) > SPREAD_LIMIT_PCT:
                    continue
                design = candidate.design()
                try:
                    solutions = self.operating_points(design)
                    if not self.within_budget(candidate, solutions):
                        continue
                    check_headroom(solutions)
                    check_injectors(solutions)
                    check_spread(solutions, design["vdd_v"])
                except SizingError as error:
                    self.log(f"size: {candidate.text()}: {error.reason}")
                    self.refusals.append(error)
                    continue
                misses, candidate.scale = self.misses(design, solutions)
                return count, (candidate, design, solutions, misses)
        return count, None

    # sigma

    def misses(self, design, solutions, centred=True):
        """(misses, scale) of a whole design: the sigma targets, the headroom floor and the area that it misses, and
        the factor on I1 that centres its taps with their sigmas. The sigma targets are judged at the currents that
        the factor gives, or at the design's own with centred False."""
        conditions = self.corner_conditions()
        predictions = sigma.predict_all(self.tables, design, conditions, self.jobs)
        self.judged = (design, predictions)
        currents = {condition: tap_currents(solutions[condition], design) for condition in conditions}
        nominal = self.spec.current_ua * 1e-6
        scale = sigma_scale(currents, predictions, design, nominal)
        found = sigma_misses(scaled(currents, scale if centred else 1.0), predictions, design, nominal)
        value, name, condition = worst_headroom(solutions)
        if value < HEADROOM_FLOOR_V:
            found.append(Miss("headroom floor", value * 1e3, HEADROOM_FLOOR_V * 1e3, None, name,
                              f"the cascode bias at {condition}"))
        area = FLOORPLAN_SHARE * gate_area(design)
        if area > AREA_LIMIT_UM2:
            found.append(Miss("area", area, AREA_LIMIT_UM2, None, design["top"],
                              f"{FLOORPLAN_SHARE:g} times the gate area, the finished floorplan's aim"))
        return found, scale

    def screen(self, candidate, solution, corners):
        """The sigma targets that a candidate misses by more than the screen's slack, judged from its predictions at
        tt and 27 C and at the conditions of least and greatest I1, and from its I1 at each corner condition, each
        tap taken at its ratio of I1. Each condition takes the prediction nearest to it in temperature."""
        design = candidate.design()
        typical = (*TYPICAL, self.spec.vdd_v)
        least = min(corners, key=lambda condition: corners[condition].i1_a)
        greatest = max(corners, key=lambda condition: corners[condition].i1_a)
        try:
            found = sigma.predict_all(self.tables, design, [typical, least, greatest], self.jobs)
        except (loop.LoopError, TableError, sigma.PredictionError) as error:
            return [Miss("prediction", 0.0, 0.0, typical, "I1", str(error))]
        currents, predictions = {}, {}
        for condition, corner in corners.items():
            nearest = min(found, key=lambda known: abs(known[1] - condition[1]))
            currents[condition] = {tap["name"]: corner.i1_a for tap in design["taps"]}
            predictions[condition] = found[nearest]
        currents[typical] = {tap["name"]: solution.i1_a for tap in design["taps"]}
        predictions[typical] = found[typical]
        nominal = self.spec.current_ua * 1e-6
        scale = sigma_scale(currents, predictions, design, nominal)
        return sigma_misses(scaled(currents, scale), predictions, design, nominal, SCREEN_SLACK)

    def size(self):
        """(design, {condition: Solution}). The first candidate that solves at every corner, with R drawn for the
        spec's current, shows how I1 moves over the corners and temperatures; the search then sizes for I1 at tt and
        27 C in the middle of the specification's band, and again if its own block would centre elsewhere. Within
        that tolerance, the found block's resistor is drawn once more for the centre that its sigmas ask."""
        self.ratios = mirror_ratios(self.spec, self.share)
        check_names(self.spec)
        nominal = self.current
        nearest = self.nearest(nominal)[0]
        self.reachable_in_band()

        # The first candidate only shows how I1 moves, so where the target gm lies out of reach at the spec's
        # current, it takes the nearest gm there.
        first_gm = self.gm if abs(nearest / self.gm - 1) <= GM_TOLERANCE else nearest
        self.current = self.centre(nominal, self.first_corners(first_gm))
        for _ in range(CENTRING_PASSES):
            self.reachable(self.current, ", the tt, 27 C current that centres I1 in its band")
            candidate, design, solutions = self.search()
            centre = self.current * candidate.scale
            if abs(centre / self.current - 1) <= CENTRING_TOLERANCE:
                if abs(centre / self.current - 1) > CENTRED_TOLERANCE:
                    self.current = centre
                    design, solutions = self.redrawn(candidate)
                break
            self.current = centre
            self.tried, self.refusals, self.over_budget, self.failures = [], [], [], []
        else:
            raise SizingError("reference.current_ua", f"the centre of I1 did not settle in {CENTRING_PASSES} searches")
        design, solutions = self.centre_on_span(candidate, design, solutions)
        design["current_ua"] = round(self.current * 1e6, 4)
        design["operating_points"] = [operating_point(solution) for solution in solutions.values()]
        return design, solutions

    def redrawn(self, candidate):
        """(design, solutions) of a found candidate with its resistor drawn again for self.current, judged again at
        its own currents. A few tenths of a per cent of I1 move a tap's margin by a tenth of a sigma, so the string
        is drawn closer than in the search."""
        try:
            self.fit_resistor(candidate, tolerance=CENTRED_TOLERANCE)
        except (loop.LoopError, TableError) as error:
            raise SizingError("reference.current_ua", f"{candidate.text()} does not solve at the centred current "
                                                      f"{self.current * 1e6:.4g} uA: {error}") from None
        design = candidate.design()
        solutions = self.operating_points(design)
        check_budget(supply_budget(solutions))
        check_headroom(solutions)
        check_injectors(solutions)
        check_spread(solutions, design["vdd_v"])
        misses, candidate.scale = self.misses(design, solutions, centred=False)
        self.shortfall = [miss.line() for miss in misses]
        return design, solutions

    def centre_on_span(self, candidate, design, solutions):
        """(design, solutions) with I1 moved towards the centre of its whole span over the corners, the res corners
        and temperature on both resistor models, as far as the guard's window lets it, and the span's lines. The
        window keeps the signed-off rows and n1's gm target."""
        spans = solve_span(self.tables, design, solutions, self.jobs)
        conditions = self.corner_conditions()
        if self.judged and self.judged[0] == design:
            predictions = self.judged[1]
        else:
            predictions = sigma.predict_all(self.tables, design, conditions, self.jobs)
        currents = {condition: tap_currents(solutions[condition], design) for condition in conditions}
        nominal = self.spec.current_ua * 1e-6
        typical = solutions[(*TYPICAL, self.corner_vdd(TYPICAL[0]))].i1_a
        wanted = span_centre(spans, typical, nominal)
        window = centring_window(currents, predictions, design, nominal, supply_budget(solutions)[0])
        window = narrowed(window, gm_window(solutions[(*TYPICAL, self.corner_vdd(TYPICAL[0]))].gm_s, self.gm))
        scale = span_scale(wanted, window)
        self.span_lines = span_lines(spans, typical, wanted, window, scale)
        low, high = span_ratios(spans, typical)
        if high / low > BAND_SPAN:
            self.shortfall.append(f"size: target not met: I1 spans x{low:.3f} to x{high:.3f} of its tt, 27 C value "
                                  f"over the corners, the res corners and temperature on both resistor models, "
                                  f"x{high / low:.3f} against the band's x{BAND_SPAN:.3f}, "
                                  f"{100 * (high / low / BAND_SPAN - 1):.1f} % too wide")
        if abs(scale - 1) <= CENTRED_TOLERANCE:
            return design, solutions
        shortfall = self.shortfall[-1:] if high / low > BAND_SPAN else []
        self.current *= scale
        design, solutions = self.redrawn(candidate)
        self.shortfall += shortfall
        return design, solutions

    def first_corners(self, gm):
        """The corner solutions of the first candidate for gm that solves everywhere, with its nearest cascode
        bias."""
        for candidate in self.candidates(self.ratios[0], gm)[:MOST_TRIED]:
            try:
                solution = self.fit_resistor(candidate, tuple(share * self.spec.vdd_v for share in HELD_GATES))
                self.bias_diodes(candidate, solution)
                self.fit_resistor(candidate)
            except (loop.LoopError, TableError, SizingError):
                continue
            solutions = solve_all(self.tables, candidate.design(), self.corner_conditions(), False, self.jobs)
            if not any(isinstance(solution, Exception) for solution in solutions.values()):
                return solutions
        raise SizingError("reference.current_ua", f"none of the first {MOST_TRIED} candidates solves at every "
                                                  "corner and temperature")

    def corner_conditions(self):
        return signed_off(self.kit)

    def centre(self, nominal, corners):
        typical = corners[(*TYPICAL, self.corner_vdd(TYPICAL[0]))]
        centre = centred_current(nominal, corners.values(), typical)
        self.log(f"size: I1 spans x{min_ratio(corners.values(), typical):.3f} to "
                 f"x{max_ratio(corners.values(), typical):.3f} of its tt, 27 C value; centred, {centre * 1e6:.3f} uA "
                 "there")
        return centre


def min_ratio(solutions, typical):
    return min(solution.i1_a for solution in solutions) / typical.i1_a


def max_ratio(solutions, typical):
    return max(solution.i1_a for solution in solutions) / typical.i1_a


def centred_current(nominal, solutions, typical):
    """The I1 at tt and 27 C that puts the block's I1 over every corner and temperature in the middle of the band,
    on a logarithmic scale, so that it has equal room to either limit."""
    solutions = list(solutions)
    low, high = min_ratio(solutions, typical), max_ratio(solutions, typical)
    if high / low > (1 + CURRENT_BAND) / (1 - CURRENT_BAND):
        raise SizingError("reference.current_ua",
                          f"I1 spans x{low:.3f} to x{high:.3f} of its tt, 27 C value over the corners and "
                          f"temperatures, wider than the band of +/-{100 * CURRENT_BAND:g} % holds")
    return nominal * math.sqrt((1 - CURRENT_BAND) * (1 + CURRENT_BAND) / (low * high))


# the resistor's spread

BAND_SPAN = (1 + CURRENT_BAND) / (1 - CURRENT_BAND)


# I1 falls with the string's resistance and rises with temperature on both resistor models, so each corner's
# least and greatest I1 lie at res high in the cold and at res low in the heat.
SPAN_ENDS = (("high", TEMPERATURES[0]), ("low", TEMPERATURES[-1]))


def span_conditions(kit):
    """(corner, temp, vdd, res corner) of each corner's two ends of the span."""
    return [(corner, temp, kit.CORNER_SUPPLIES[corner], res) for corner in kit.CORNERS for res, temp in SPAN_ENDS]


def _solve_span_one(job):
    folder, kit_name, design, corner, temp, vdd, factor = job
    if folder not in _TABLES:
        _TABLES[folder] = gmid.Tables(folder, load_kit(kit_name))
    try:
        return loop.solve(_TABLES[folder], design, corner, temp, vdd, whole=False, resistor_factor=factor).i1_a
    except loop.LoopError as error:
        return error


def solve_span(tables, design, solutions, jobs):
    """{model: {(corner, temp, vdd, res corner): I1 in A}} at the span's ends on the kit's model and with the
    card's coefficients, and on the kit's model at every signed-off condition with the typical resistor, the
    design's own solutions."""
    kit, string = tables.kit, design["resistor"]
    work, keys = [], []
    for model in resistor.MODELS:
        for condition in span_conditions(kit):
            corner, temp, vdd, res = condition
            factor = resistor.factor(kit, string["w_um"], string["l_um"], res, temp, model)
            work.append((str(tables.folder), kit.NAME, design, corner, temp, vdd, factor))
            keys.append((model, condition))
    if jobs <= 1:
        found = [_solve_span_one(job) for job in work]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            found = list(pool.map(_solve_span_one, work, chunksize=max(1, len(work) // (4 * jobs))))
    spans = {model: {} for model in resistor.MODELS}
    for condition in signed_off(kit):
        spans["kit"][(*condition, "typical")] = solutions[condition].i1_a
    for (model, condition), value in zip(keys, found):
        if isinstance(value, Exception):
            raise SizingError("reference.current_ua", f"I1 has no running state at {span_where(condition)} "
                                                      f"on the {model} model: {value}")
        spans[model][condition] = value
    return spans


def span_where(condition):
    corner, temp, vdd, res = condition
    return f"{corner}, res {res}, {temp:g} C, {vdd:g} V"


def span_ratios(spans, typical):
    """(least, greatest) I1 over every model's span, as a share of typical."""
    values = [value for span in spans.values() for value in span.values()]
    if not values:
        raise SizingError("reference.current_ua", "no I1 to span")
    return min(values) / typical, max(values) / typical


def span_centre(spans, typical, nominal):
    """The factor on I1 that puts the whole span in the middle of the band about nominal, on a logarithmic
    scale."""
    low, high = span_ratios(spans, typical)
    return nominal * math.sqrt((1 - CURRENT_BAND) * (1 + CURRENT_BAND) / (low * high)) / typical


def centring_window(currents, predictions, design, nominal, supply):
    """(least, greatest) factor on I1 that keeps the rows that the signed-off conditions meet: every tap current
    over its ratio inside the band by the sigmas of its target, or by those it has where it falls short now, and
    the supply current within its limit. currents is {condition: {tap: current}} at the design's own I1."""
    low, high = (1 - CURRENT_BAND) * nominal, (1 + CURRENT_BAND) * nominal
    least, greatest = 0.0, BUDGET_LIMIT_UA * 1e-6 / supply
    for condition, prediction in predictions.items():
        target = TYPICAL_SIGMAS if condition[:2] == TYPICAL else CORNER_SIGMAS
        for tap in design["taps"]:
            value, figure = currents[condition][tap["name"]], prediction.figures[tap["name"]]
            needed = min(target, margin(value, figure, nominal))
            deviation = max(needed, 0.0) * figure.sigma_pct / 100
            least = max(least, low / (value * max(1 - deviation, 1e-3)))
            greatest = min(greatest, high / (value * (1 + deviation)))
    return least, greatest


def gm_window(gm, target):
    """(least, greatest) factor on I1 that keeps n1's gm at tt and 27 C within the tolerance of its target. The
    string is drawn again but n1 stays, and its gm grows at most in proportion to its current."""
    return target * (1 - GM_TOLERANCE) / gm, target * (1 + GM_TOLERANCE) / gm


def narrowed(window, other):
    return max(window[0], other[0]), min(window[1], other[1])


def span_scale(wanted, window):
    """The factor nearest to wanted inside the window; an empty window keeps I1 where it is."""
    least, greatest = window
    if least > greatest:
        return 1.0
    return min(max(wanted, least), greatest)


def span_lines(spans, typical, wanted, window, scale):
    lines = []
    names = {"kit": "on the kit's model", "card": "with the card's temperature coefficients"}
    for model, span in spans.items():
        low = min(span, key=span.get)
        high = max(span, key=span.get)
        lines.append(f"I1 over the corners, the res corners and temperature {names[model]}: x{span[low] / typical:.3f} "
                     f"at {span_where(low)} to x{span[high] / typical:.3f} at {span_where(high)}")
    lines.append(f"centring on the whole span asks x{wanted:.4f} on I1; the signed-off rows and n1's gm allow "
                 f"x{window[0]:.4f} to x{window[1]:.4f}, so I1 moves x{scale:.4f}")
    return lines


# supply budget and headroom

def supply_budget(solutions):
    """(greatest supply current in A, its condition) over every {condition: Solution} given."""
    if not solutions:
        raise SizingError("supply.vdd_v", "no operating point to budget")
    return max((solution.supply_a, where(condition)) for condition, solution in solutions.items())


def check_budget(budget):
    if budget[0] > BUDGET_LIMIT_UA * 1e-6:
        raise SizingError("reference.current_ua",
                          f"the supply budget is {budget[0] * 1e6:.1f} uA at {budget[1]}, over {BUDGET_LIMIT_UA:g} uA")


def worst_headroom(solutions):
    """(least VDS - VDSAT in V, device, condition) over every {condition: Solution} given."""
    if not solutions:
        raise SizingError("supply.vdd_v", "no operating point for headroom")
    found = []
    for condition, solution in solutions.items():
        if not solution.headroom:
            raise SizingError("supply.vdd_v", f"the operating point at {where(condition)} holds no headroom")
        found += [(value, name, where(condition)) for name, value in solution.headroom.items()]
    return min(found)


def check_headroom(solutions, floor=0.0):
    value, name, condition = worst_headroom(solutions)
    if value < floor:
        raise SizingError("supply.vdd_v", f"{name} has {value * 1e3:.1f} mV of headroom (VDS - VDSAT) at {condition}, "
                                          f"under the floor of {floor * 1e3:.1f} mV")


# sigma targets

@dataclass(frozen=True)
class Miss:
    """A target that a design misses: its name, the design's figure, the target's limit, the condition and the
    figure's name, and what limited it."""

    target: str
    figure: float
    limit: float
    condition: tuple
    name: str
    limiter: str

    @property
    def share(self):
        """How far the figure falls short, as the limit over the figure for a least margin and the figure over the
        limit otherwise; above 1 for a miss."""
        if self.target in MARGIN_TARGETS:
            return self.limit / self.figure if self.figure > 0 else math.inf
        return self.figure / self.limit if self.limit > 0 else math.inf

    def text(self):
        place = f" at {where(self.condition)}" if self.condition else ""
        unit = {"tap against tap": " %", "area": " um2", "headroom floor": " mV"}.get(self.target, " sigmas")
        return f"{self.target} {self.name} {self.figure:.3g}{unit} against {self.limit:.3g}{unit}{place}"

    def line(self):
        return f"size: target not met: {self.text()}, limited by {self.limiter}"


MARGIN_TARGETS = ("three sigmas in the band", "four sigmas in the band", "headroom floor")
SIGMA_TARGETS = ("tap against tap", "three sigmas in the band", "four sigmas in the band")


def shortfall(misses):
    """The worst share of a list of misses, the figure that picks the best design when none meets its targets."""
    return max((miss.share for miss in misses), default=0.0)


def tap_currents(solution, design):
    """{tap: current over its ratio} of a Solution."""
    return {tap["name"]: solution.currents[tap["name"]] / tap["ratio"] for tap in design["taps"]}


def limiter(figure):
    """The sources of the two largest shares of a figure's variance."""
    return " and ".join(f"{name} ({100 * share:.0f} %)" for name, share in figure.shares()[:2])


def sigma_misses(currents, predictions, design, nominal, slack=1.0):
    """The worst miss of each sigma target: tap against tap at tt and 27 C, and each tap current over its ratio
    inside the band by CORNER_SIGMAS of its sigma at every condition given and by TYPICAL_SIGMAS at tt and 27 C.
    currents is {condition: {tap: current over ratio}}, predictions {condition: Prediction}; slack scales every
    target, for the screen."""
    if set(currents) != set(predictions):
        raise SizingError("reference.current_ua", "the tap currents and the predictions cover different conditions")
    worst = {}

    def keep(miss):
        if miss.share > 1 and (miss.target not in worst or miss.share > worst[miss.target].share):
            worst[miss.target] = miss

    for condition in currents:
        prediction = predictions[condition]
        typical = condition[:2] == TYPICAL
        needed = (TYPICAL_SIGMAS if typical else CORNER_SIGMAS) * slack
        target = MARGIN_TARGETS[1] if typical else MARGIN_TARGETS[0]
        for tap in design["taps"]:
            name = tap["name"]
            figure = prediction.figures[name]
            keep(Miss(target, margin(currents[condition][name], figure, nominal), needed, condition, name,
                      limiter(figure)))
        if typical:
            for name in sigma.ratio_names(design):
                figure = prediction.figures[name]
                keep(Miss("tap against tap", figure.sigma_pct, TAP_PAIR_LIMIT_PCT / slack, condition, name,
                          limiter(figure)))
    return [worst[target] for target in ("tap against tap", *MARGIN_TARGETS) if target in worst]


def sigma_scale(currents, predictions, design, nominal):
    """The factor on every tap current that centres them in the band with their sigmas: the geometric mean of the
    least factor that keeps every tap its sigmas above the lower limit and the greatest that keeps it below the upper
    one. Sigma grows in the cold, where I1 is least, so this centre sits above the span's own."""
    low, high = (1 - CURRENT_BAND) * nominal, (1 + CURRENT_BAND) * nominal
    least, greatest = 0.0, math.inf
    for condition, prediction in predictions.items():
        needed = TYPICAL_SIGMAS if condition[:2] == TYPICAL else CORNER_SIGMAS
        for tap in design["taps"]:
            value = currents[condition][tap["name"]]
            deviation = needed * prediction.figures[tap["name"]].sigma_pct / 100
            least = max(least, low / (value * max(1 - deviation, 1e-3)))
            greatest = min(greatest, high / (value * (1 + deviation)))
    if not (0 < least and greatest < math.inf):
        raise SizingError("reference.current_ua", "no tap current to centre")
    return math.sqrt(least * greatest)


def scaled(currents, scale):
    return {condition: {name: value * scale for name, value in taps.items()} for condition, taps in currents.items()}


def gate_area(design):
    """The gate area of every device of the block in um2, the tap receivers left out, since they belong to the
    bench."""
    return sum(device["w_um"] * device["l_um"] * device["fingers"] for device in design["devices"])


def margin(value, figure, nominal):
    """The distance of a tap's current over its ratio to the nearer limit of the band, in the tap's own sigmas."""
    low, high = (1 - CURRENT_BAND) * nominal, (1 + CURRENT_BAND) * nominal
    return min(1 - low / value, high / value - 1) / (figure.sigma_pct / 100)


def margins(currents, predictions, design, nominal):
    """{tap: (least margin in sigmas, condition)} over the conditions given."""
    found = {}
    for condition, prediction in predictions.items():
        for tap in design["taps"]:
            name = tap["name"]
            value = margin(currents[condition][name], prediction.figures[name], nominal)
            if name not in found or value < found[name][0]:
                found[name] = (value, condition)
    return found


def margin_lines(design, solutions, predictions, nominal, kit):
    """The least margin of every tap over the signed-off corners and temperatures, and at tt and 27 C, in sigmas."""
    judged = signed_off(kit)
    currents = {condition: tap_currents(solutions[condition], design) for condition in judged}
    typical = (*TYPICAL, kit.CORNER_SUPPLIES[TYPICAL[0]])
    corners = margins(currents, {condition: predictions[condition] for condition in judged}, design, nominal)
    at_typical = margins(currents, {typical: predictions[typical]}, design, nominal)
    lines = [f"margin of each tap current over its ratio to the band of +/-{100 * CURRENT_BAND:g} %, in its sigmas "
             f"(targets {CORNER_SIGMAS:g} at the {len(judged)} signed-off conditions, {TYPICAL_SIGMAS:g} at "
             f"{where(typical)}):"]
    for tap in design["taps"]:
        margin, condition = corners[tap["name"]]
        lines.append(f"  {tap['name']:8} {margin:5.2f} at {where(condition)}, {at_typical[tap['name']][0]:5.2f} at "
                     f"{where(typical)}")
    return lines


def block_area(design):
    """The area of the block's layout as it is drawn, in um2."""
    drawn = SimpleNamespace(kit=load_kit(design["kit"]), block=circuit.describe(design), data=design)
    return block.build(drawn)[2]["area_um2"]


def check_injectors(solutions):
    for (corner, temp, vdd), solution in solutions.items():
        share = solution.leaks["injectors"] / solution.i1_a
        if share > INJECTED_SHARE:
            raise SizingError("reference.current_ua",
                              f"the start-up injectors still draw {100 * share:.2g} % of I1 in the running state at "
                              f"{corner}, {temp:g} C, {vdd:g} V")


# design.json

def operating_point(solution):
    nodes = {net: round(float(value), 5) for net, value in solution.nodes.items()}
    return {"corner": solution.corner, "temp_c": solution.temp, "vdd_v": solution.vdd,
            "i1_ua": round(solution.i1_a * 1e6, 5), "gm_us": round(solution.gm_s * 1e6, 4),
            "gmr": round(solution.gmr, 5), "supply_ua": round(solution.supply_a * 1e6, 4), "nodes": nodes}


# the devices that the printed table lists, besides the resistor and the tap mirrors
LISTED_DEVICES = ("n1", "n2", "p1", "p2", "nc1", "pc1", "vcn_diode", "vcp_diode", "startup_kill", "pbias_copy",
                  "pbias_reference", "nbias_copy", "nbias_reference", "vcn_tree_diode", "vcp_tree_diode")


def report(design, solutions):
    """The lines that `kon-gmbias size` prints: the devices, the core, the budget and the headroom."""
    devices = {entry["name"]: entry for entry in design["devices"]}

    # devices, resistor and taps, each column as wide as its longest entry
    rows = [("device", "count", "W / L (um)", "kind")]
    for name in LISTED_DEVICES:
        entry = devices[name]
        rows.append((name, str(entry["fingers"]), f"{entry['w_um']:g} / {entry['l_um']:g}", entry["kind"]))
    resistor = design["resistor"]
    rows.append(("r", str(resistor["segments"]), f"{resistor['w_um']:g} / {resistor['l_um']:g}",
                 "xhigh_po segments in series"))
    for tap in design["taps"]:
        mirror, receiver = devices[tap["mirror"]], tap["receiver"]
        rows.append((tap["name"], str(tap["fingers"]), f"{mirror['w_um']:g} / {mirror['l_um']:g}",
                     f"{tap['kind']} tap, receiver {receiver['fingers']} x {receiver['w_um']:g} / "
                     f"{receiver['l_um']:g} um"))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, (*widths, 0))).rstrip() for row in rows]

    lines.append(f"gate area {gate_area(design):.0f} um2; plain placement {block_area(design):.0f} um2, limit "
                 f"{AREA_LIMIT_UM2:g} um2")
    typical = solutions[(*TYPICAL, design["vdd_v"])] if (*TYPICAL, design["vdd_v"]) in solutions else None
    if typical:
        lines.append(f"tt, 27 C: I1 {typical.i1_a * 1e6:.3f} uA, g_mn1 {typical.gm_s * 1e6:.2f} uS, "
                     f"g_mn1*R {typical.gmr:.4f}")

    # supply budget
    temp, vdd = BUDGET_CONDITION
    lines.append(f"supply budget at {temp:g} C, {vdd:g} V (uA):")
    lines.append(f"  {'corner':6} {'I1':>7} {'core':>7} {'bias':>7} {'start':>7} {'tree':>7} {'taps':>7} {'total':>7}")
    for (corner, at_temp, at_vdd), solution in solutions.items():
        if (at_temp, at_vdd) != (temp, vdd):
            continue
        currents = {name: value * 1e6 for name, value in solution.currents.items()}
        core = currents["p1"] + currents["p2"]
        bias = currents["vcn_branch"] + currents["vcp_branch"]
        taps = sum(currents[tap["name"]] for tap in design["taps"])
        tree_branches = sum(currents[name] for name in TREE_BRANCHES)
        lines.append(f"  {corner:6} {solution.i1_a * 1e6:7.2f} {core:7.2f} {bias:7.2f} {currents['startup']:7.2f} "
                     f"{tree_branches:7.2f} {taps:7.2f} {solution.supply_a * 1e6:7.2f}")

    # headroom, each device at its own worst condition
    lines.append(f"least headroom VDS - VDSAT of each device over the {len(solutions)} operating points:")
    for name in next(iter(solutions.values())).headroom:
        value, place = min((solution.headroom[name], where(condition)) for condition, solution in solutions.items())
        lines.append(f"  {name:20} {value * 1e3:5.0f} mV at {place}")

    return lines + worst_lines(solutions, design["vdd_v"])


# the tree's branches in a Solution's currents
TREE_BRANCHES = ("pbias_copy", "nbias_copy", "vcn_tree_branch", "vcp_tree_branch")


def worst_lines(solutions, vdd):
    """The least headroom, the g_mn1*R spread and the greatest supply current over every {condition: Solution}
    given, each with the condition where it lies."""
    count = len(solutions)
    value, name, condition = worst_headroom(solutions)
    lines = [f"least headroom {value * 1e3:.0f} mV, {name} at {condition}, over the {count} operating points"]
    typical = solutions.get((*TYPICAL, vdd))
    if typical is None:
        raise SizingError("reference.gm_us", f"no operating point at {where((*TYPICAL, vdd))} to spread from")
    lines.append(f"g_mn1*R spreads {spread_text(spread_pct(solutions, typical))} of its value at "
                 f"{where((*TYPICAL, vdd))}, over the {count} operating points")
    budget = supply_budget(solutions)
    lines.append(f"greatest supply current {budget[0] * 1e6:.1f} uA at {budget[1]}, over the {count} operating "
                 f"points, limit {BUDGET_LIMIT_UA:g} uA")
    return lines

"""Sigma of the block's currents under the kit's mismatch, predicted from the loop on the gm/ID tables.

Every device's threshold, and the resistor string's resistance, is shifted by a tenth of its own sigma, and the loop
solved at the shifted state gives the change of I1 and of every tap current. The kit draws each finger and segment
on its own, so a device of N fingers carries the finger's sigma over sqrt(N), and the devices' contributions add as
variances. A tap's mirror, cascode and receiver reach that tap alone, so those are solved for the tap only, and the
tree's devices reach the taps but not the core, so the tree is solved again for them from the core's nodes. The
start-up devices are left out: the running loop does not feed back what the injectors still draw, which the engine
holds below a thousandth of I1.
"""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from kongmbias import circuit, gmid, loop, mismatch
from kongmbias.kits import load_kit

# Each shift is this share of the device's sigma, one sense only. On the general block a forward step of a tenth of a
# sigma reads each slope within 0.5 % of a central difference at a quarter, and keeps I1 inside the loop's bracket
# around its last answer, so every pass starts warm.
STEP = 0.1
# step of each cascode gate for the gates' own effect
GATE_STEP_V = 1e-3
RESISTOR = "r"
REPLICA = "replica"
I1 = "I1"
I1_REPLICA = "I1 replica"
# contributions smaller than this share of a figure's variance are left out of the printed lines
PRINTED_SHARE = 0.01
PRINTED_SOURCES = 4


class PredictionError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    """A device whose mismatch the prediction shifts. sigma is its threshold's in V, or the string's relative
    resistance for the resistor; tap names the tap that a tap's device reaches alone, and tree marks a device of the
    tree's references and their bias."""

    name: str
    sigma: float
    tap: str = None
    tree: bool = False


@dataclass(frozen=True)
class Figure:
    """sigma/mean of one current or ratio in %, and each source's signed contribution in %."""

    name: str
    contributions: dict

    @property
    def sigma_pct(self):
        return math.sqrt(sum(value ** 2 for value in self.contributions.values()))

    def shares(self):
        """Each source's share of the variance, the largest first; ties keep the sources' order."""
        total = self.sigma_pct ** 2
        if not total > 0:
            raise PredictionError(f"{self.name} has no variance to share")
        found = [(name, value ** 2 / total) for name, value in self.contributions.items()]
        return sorted(found, key=lambda item: -item[1])


@dataclass(frozen=True)
class Prediction:
    condition: tuple
    figures: dict

    def sigmas(self):
        return {name: round(figure.sigma_pct, 4) for name, figure in self.figures.items()}


# what varies

def ratio_names(design):
    """Names of the tap ratios, the first tap of each kind over each other tap of that kind, as the mc bench has
    them."""
    first, found = {}, []
    for tap in design["taps"]:
        if tap["kind"] in first:
            found.append(f"{first[tap['kind']]}/{tap['name']}")
        else:
            first[tap["kind"]] = tap["name"]
    return found


def figure_names(design):
    return [I1, I1_REPLICA, *(tap["name"] for tap in design["taps"]), *ratio_names(design)]


def sources(design, coefficients):
    """Every device that the prediction shifts, with its sigma."""
    kinds = loop.TABLES
    found = []
    startup = set(circuit.STARTUP)
    tree = {*circuit.TREE, *circuit.TREE_BIAS}
    taps = {}
    for tap in design["taps"]:
        taps[tap["mirror"]] = taps[tap["cascode"]] = tap["name"]
    for device in design["devices"]:
        if device["name"] in startup:
            continue
        finger = coefficients.instance(kinds[device["kind"]], device["w_um"], device["l_um"])
        found.append(Source(device["name"], finger / math.sqrt(device["fingers"]), taps.get(device["name"]),
                            device["name"] in tree))
    for tap in design["taps"]:
        receiver = tap["receiver"]
        finger = coefficients.instance(kinds[receiver["kind"]], receiver["w_um"], receiver["l_um"])
        found.append(Source(f"{tap['name']}_receiver", finger / math.sqrt(receiver["fingers"]), tap["name"]))
    resistor = design["resistor"]
    segment = coefficients.instance("xhigh_po", resistor["w_um"], resistor["l_um"])
    found.append(Source(RESISTOR, segment / math.sqrt(resistor["segments"])))
    return found


# one condition

def logs(current, taps):
    return {I1: math.log(current), **{name: math.log(value) for name, value in taps.items()}}


def shift(block, source, amount):
    if source.name == RESISTOR:
        block.resistor_shift = amount
    else:
        block.offsets = {source.name: amount}


def seed(block, design, condition):
    """Starts the loop from the stored operating point of its condition, where design.json holds one."""
    for point in design.get("operating_points", []):
        if (point["corner"], point["temp_c"], point["vdd_v"]) == condition:
            block.vcn, block.vcp = point["nodes"]["vcn"], point["nodes"]["vcp"]
            block.warm["i1"] = point["i1_ua"] * 1e-6


def predict_at(tables, coefficients, design, corner, temp, vdd):
    """The Prediction at one condition.

    A shifted device moves I1 and the taps directly and through the cascode gates, which the bias branches make
    from the core's nodes. We take both from single passes at held gates: the change of the outputs and of the
    gates that the branches give, for the shift and for each gate, and solve the gates' fixed point to first order.
    That equals a whole solution of the shifted block to first order, at under half the cost.
    """
    block = loop.Loop(tables, design, corner, temp, vdd)
    seed(block, design, (corner, temp, vdd))
    base = block.solve()
    gates = (base.nodes["vcn"], base.nodes["vcp"])
    current, taps, given, nodes = block.pass_at(gates)
    start = logs(current, taps)

    # the gates' own effect
    jacobian, by_gate = [[0.0, 0.0], [0.0, 0.0]], {name: [0.0, 0.0] for name in start}
    for index in range(2):
        moved = list(gates)
        moved[index] += GATE_STEP_V
        current, taps, following, _ = block.pass_at(tuple(moved))
        for row in range(2):
            jacobian[row][index] = (following[row] - given[row]) / GATE_STEP_V
        for name, value in logs(current, taps).items():
            by_gate[name][index] = (value - start[name]) / GATE_STEP_V
    (a, b), (c, d) = [[float(row == column) - jacobian[row][column] for column in range(2)] for row in range(2)]
    determinant = a * d - b * c
    if not abs(determinant) > 1e-6:
        raise PredictionError(f"{corner}, {temp:g} C, {vdd:g} V: the cascode gates' fixed point is singular")

    found = sources(design, coefficients)
    slopes = {}
    for source in found:
        step = STEP * source.sigma
        shift(block, source, step)
        if source.tree:
            taps = block.taps(nodes)
            slope = {name: 0.0 for name in start}
            for name, value in taps.items():
                slope[name] = (math.log(value) - start[name]) / step
        elif source.tap is None:
            current, taps, following, _ = block.pass_at(gates)
            shifted = logs(current, taps)
            pushed = [(following[row] - given[row]) / step for row in range(2)]
            moved = ((d * pushed[0] - b * pushed[1]) / determinant, (a * pushed[1] - c * pushed[0]) / determinant)
            slope = {name: (shifted[name] - start[name]) / step + by_gate[name][0] * moved[0]
                     + by_gate[name][1] * moved[1] for name in start}
        else:
            tap = next(tap for tap in design["taps"] if tap["name"] == source.tap)
            value = math.log(block.tap(tap, nodes)[0])
            slope = {name: 0.0 for name in start}
            slope[source.tap] = (value - start[source.tap]) / step
        block.offsets, block.resistor_shift = {}, 0.0
        # per cent of each figure for one sigma of the source
        slopes[source.name] = {name: 100 * value * source.sigma for name, value in slope.items()}

    figures = {}
    for name in start:
        figures[name] = Figure(name, {source: slope[name] for source, slope in slopes.items()})
    for name in ratio_names(design):
        first, other = name.split("/")
        figures[name] = Figure(name, {source: slope[first] - slope[other] for source, slope in slopes.items()})

    # The replica of n1 in the mc bench is drawn on its own, with n1's fingers, and reads I1 through its own offset.
    n1 = next(source for source in found if source.name == "n1")
    replica = 100 * base.gm_s / base.i1_a * n1.sigma
    figures[I1_REPLICA] = Figure(I1_REPLICA, dict(figures[I1].contributions, **{REPLICA: replica}))
    return Prediction((corner, temp, vdd), {name: figures[name] for name in figure_names(design)})


# every condition, one process per worker

_LOADED = {}


def _predict_one(job):
    folder, kit_name, design, corner, temp, vdd = job
    if folder not in _LOADED:
        kit = load_kit(kit_name)
        _LOADED[folder] = (gmid.Tables(folder, kit), mismatch.load(folder, kit))
    tables, coefficients = _LOADED[folder]
    try:
        return predict_at(tables, coefficients, design, corner, temp, vdd)
    except (loop.LoopError, gmid.TableError, mismatch.MismatchError) as error:
        return PredictionError(f"{corner}, {temp:g} C, {vdd:g} V: {error}")


def predict_all(tables, design, conditions, jobs=None):
    """{condition: Prediction} at every (corner, temperature, supply) given, with the coefficients that lie beside the
    tables; the first condition that fails stops it."""
    mismatch.load(tables.folder, tables.kit)
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    work = [(str(tables.folder), tables.kit.NAME, design, *condition) for condition in conditions]
    if jobs <= 1:
        found = [_predict_one(job) for job in work]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            found = list(pool.map(_predict_one, work, chunksize=max(1, len(work) // (4 * jobs))))
    for result in found:
        if isinstance(result, Exception):
            raise result
    return dict(zip(conditions, found))


# printed lines

def worst(predictions, design):
    """(condition, sigma in %, tap) of the greatest sigma of a tap current over all predictions given."""
    if not predictions:
        raise PredictionError("no prediction to take the worst of")
    taps = [tap["name"] for tap in design["taps"]]
    return max(((prediction.figures[tap].sigma_pct, condition, tap)
                for condition, prediction in predictions.items() for tap in taps), key=lambda item: item[0])


def where(condition):
    corner, temp, vdd = condition
    return f"{corner}, {temp:g} C, {vdd:g} V"


def figure_line(figure, width):
    shares = [(name, share) for name, share in figure.shares()[:PRINTED_SOURCES] if share >= PRINTED_SHARE]
    listed = ", ".join(f"{name} {100 * share:.0f} %" for name, share in shares)
    return f"    {figure.name:{width}} {figure.sigma_pct:6.2f} %   {listed}"


def lines(predictions, design, typical):
    """The prediction at the typical condition and at the worst, each figure with its largest shares."""
    value, condition, tap = worst(predictions, design)
    width = max(len(name) for name in figure_names(design))
    found = ["mismatch: sigma/mean predicted from the kit's coefficients, with the largest shares of its variance"]
    found.append(f"  at {where(typical)}:")
    found += [figure_line(figure, width) for figure in predictions[typical].figures.values()]
    found.append(f"  at {where(condition)}, the greatest sigma of a tap current ({tap}, {value:.2f} %) over the "
                 f"{len(predictions)} operating points:")
    found += [figure_line(figure, width) for figure in predictions[condition].figures.values()]
    return found

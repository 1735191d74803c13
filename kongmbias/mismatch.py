"""The kit's mismatch coefficients for every finger form of the gm/ID tables.

The kit's model files give each transistor instance a threshold shift, and each xhigh_po segment a body and a head
factor, drawn by AGAUSS and divided by sqrt(l*w*mult) with factors of their own. We read those expressions from the
model files of the mismatch section and evaluate them for each form with one draw at one sigma and the others at
zero, which gives one instance's sigma; a pair's difference carries sqrt(2) times that. An ngspice Monte Carlo of a
few forms, many pairs of one form in one deck, checks the evaluation, and the table is kept with the hash of the
model files, so a changed kit builds it again.
"""

import argparse
import ast
import json
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from kongmbias import gmid, ngspice
from kongmbias.kits import KitError, library_section, model_library

FORMAT = 1
FILE_NAME = "mismatch.json"
# a Monte Carlo sigma within this share of the expression's
CHECK_TOLERANCE = 0.10
TRANSISTORS = ("nfet", "pfet")
DEVICES = (*TRANSISTORS, "xhigh_po")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs, "min": min,
             "max": max, "tanh": math.tanh, "pow": math.pow}
RANDOM = ("agauss", "gauss")


class MismatchError(Exception):
    pass


# model files

def statements(lines):
    """The cards of a model file, continuation lines joined and comments dropped, in lower case."""
    found = []
    for line in lines:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if found:
                found[-1] += " " + stripped[1:]
            continue
        found.append(stripped)
    return [card.lower() for card in found]


def assignments(text):
    """{name: expression} of every name = value of a card, with the braces and quotes taken off."""
    return {name: value.strip("{}'") for name, value in ASSIGNMENT.findall(text)}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    parameters: dict
    elements: list


class Models:
    """The global parameters of a library section and the subcircuits of its model files."""

    def __init__(self, kit, section):
        library = model_library(kit)
        self.section = section
        try:
            cards = statements(library_section(library, section))
            files = gmid.model_files(library, section)[1:]
        except (KitError, gmid.TableError) as error:
            raise MismatchError(str(error)) from None
        self.parameters = {}
        self.subcircuits = {}
        self.read(cards)
        for path in files:
            self.read(statements(path.read_text(errors="replace").splitlines()))

    def read(self, cards):
        inside = None
        for card in cards:
            words = card.split()
            if words[0] == ".subckt":
                header = card.split(None, 2)[2] if len(words) > 2 else ""
                inside = Subcircuit(words[1], assignments(header), [])
            elif words[0] == ".ends":
                if inside is not None:
                    self.subcircuits[inside.name] = inside
                inside = None
            elif words[0] == ".param":
                (inside.parameters if inside else self.parameters).update(assignments(card[len(".param"):]))
            elif inside is not None and not words[0].startswith("."):
                inside.elements.append(card)

    def subcircuit(self, name):
        found = self.subcircuits.get(name.lower())
        if found is None:
            raise MismatchError(f"the {self.section} models hold no subcircuit {name}")
        return found


# expressions

class Scope:
    """Parameters of a subcircuit instance over the global ones. One parameter at a time can be drawn: its random
    function reads one sigma, every other reads its mean."""

    def __init__(self, models, local, drawn=None):
        self.models = models
        self.local = local
        self.drawn = drawn
        self.values = {}

    def value(self, name, stack=()):
        if name in self.values:
            return self.values[name]
        if name in stack:
            raise MismatchError(f"parameter {name} refers to itself")
        text = self.local.get(name, self.models.parameters.get(name))
        if text is None:
            raise MismatchError(f"parameter {name} is not set in the {self.models.section} models")
        value = self.evaluate(text, name, (*stack, name))
        self.values[name] = value
        return value

    def evaluate(self, text, name="", stack=()):
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise MismatchError(f"cannot read the expression of {name or 'a parameter'}: {text[:80]}") from None
        return self._node(tree.body, name, stack, text)

    def _node(self, node, name, stack, text):
        def down(child):
            return self._node(child, name, stack, text)

        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -down(node.operand) if isinstance(node.op, ast.USub) else down(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = down(node.left), down(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = node.func.id
            # A branch voltage is zero where we evaluate, at no bias.
            if function == "v":
                return 0.0
            arguments = [down(argument) for argument in node.args]
            if function in RANDOM and len(arguments) == 3:
                mean, spread, sigmas = arguments
                return mean + (spread / sigmas if name == self.drawn else 0.0)
            if function in FUNCTIONS:
                return float(FUNCTIONS[function](*arguments))
        raise MismatchError(f"cannot evaluate {ast.unparse(node)[:60]} in the expression of {name or 'a parameter'}: "
                            f"{text[:80]}")


def random_parameters(expressions):
    """The names of the expressions that draw a random number of their own."""
    return [name for name, text in expressions.items() if re.search(rf"\b(?:{'|'.join(RANDOM)})\s*\(", text)]


# one instance

def transistor_sigma(models, model, width, length):
    """Sigma of one instance's threshold shift, in V, from the threshold shift of the model card's instance."""
    circuit = models.subcircuit(model)
    cards = [assignments(card) for card in circuit.elements if card.startswith("m")]
    if len(cards) != 1 or "delvto" not in cards[0]:
        raise MismatchError(f"subcircuit {model} has no single device with a threshold shift (delvto)")
    local = dict(circuit.parameters, w=str(width), l=str(length), mult="1", nf="1", delvto=cards[0]["delvto"])
    drawn = random_parameters(local)
    if not drawn:
        raise MismatchError(f"subcircuit {model} draws no mismatch in its threshold shift")
    nominal = Scope(models, local).value("delvto")
    return math.sqrt(sum((Scope(models, local, name).value("delvto") - nominal) ** 2 for name in drawn))


def segment_sigma(models, model, width, length):
    """Sigma of one segment's resistance at no bias, relative to that resistance, from the resistors of the model
    card, which sit in series from one end to the other."""
    circuit = models.subcircuit(model)
    resistors = [assignments(card)["r"] for card in circuit.elements if card.startswith("r") and "r" in assignments(card)]
    if not resistors:
        raise MismatchError(f"subcircuit {model} holds no resistor")
    local = dict(circuit.parameters, w=str(width), l=str(length), mult="1")
    drawn = random_parameters(local)
    if not drawn:
        raise MismatchError(f"subcircuit {model} draws no mismatch in its resistors")

    def total(scope):
        return sum(scope.evaluate(text, "r") for text in resistors)

    nominal = total(Scope(models, local))
    return math.sqrt(sum((total(Scope(models, local, name)) - nominal) ** 2 for name in drawn)) / nominal


def instance_sigma(models, kit, device, width, length):
    """One instance's sigma: a threshold shift in V for a transistor, a relative resistance for a segment."""
    model = kit.DEVICES[device]
    if device in TRANSISTORS:
        return transistor_sigma(models, model, width, length)
    return segment_sigma(models, model, width, length)


# Monte Carlo check

def check_deck(kit, device, width, length, pairs):
    model = kit.DEVICES[device]
    count = 2 * pairs
    section = ngspice.corner_section(model_library(kit), kit.MISMATCH_SECTION)
    lines = [f"* mismatch of {count} instances of {model}, {width:g} x {length:g} um, written by kon-gmbias mismatch",
             *section, f".option seed={kit.MISMATCH_SEED}", ".temp 27"]
    if device in TRANSISTORS:
        bias = kit.MISMATCH_BIAS_V * (-1 if device == "pfet" else 1)
        lines += [f"Vg g 0 {bias:g}", f"Vd d 0 {bias:g}"]
        lines += [f"Xd{index} d g 0 0 {model} w={width:g} l={length:g} nf=1" for index in range(count)]
        vectors = [f"@m.xd{index}.m{model}[vth]" for index in range(count)]
    else:
        for index in range(count):
            lines += [f"I{index} 0 n{index} {kit.MISMATCH_CURRENT_A:g}",
                      f"Xd{index} n{index} 0 0 {model} w={width:g} l={length:g}"]
        vectors = [f"v(n{index})" for index in range(count)]
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors), "op", "wrdata values.txt " +
              " ".join(vectors), 'echo "check done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo(kit, device, width, length, pairs, folder):
    """Sigma of a pair's difference over `pairs` pairs of one form in one ngspice run: of the threshold in V for a
    transistor, of the resistance relative to its mean for a segment."""
    folder = Path(folder)
    try:
        ngspice.run(check_deck(kit, device, width, length, pairs), folder, "check")
    except ngspice.SimulationError as error:
        raise MismatchError(str(error)) from None
    path = folder / "values.txt"
    try:
        values = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MismatchError(f"{path}: cannot read the Monte Carlo values ({error})") from None
    if values.shape != (1, 2 * pairs + 1):
        raise MismatchError(f"{path}: holds {values.size} values, expected {2 * pairs} and the scale")
    if not numpy.all(numpy.isfinite(values)):
        raise MismatchError(f"{path}: a value is not a finite number")
    if "check done" not in (folder / "check.out").read_text():
        raise MismatchError(f"{folder / 'check.out'}: ngspice stopped before the end of the check")
    values = values[0, 1:]
    differences = values[0::2] - values[1::2]
    if device not in TRANSISTORS:
        differences = differences / numpy.mean(values)
    return statistics.stdev(differences)


# the table

def table_path(folder, kit):
    return Path(folder) / kit.NAME / FILE_NAME


def header(kit, digest, grid):
    return {"format": FORMAT, "kit": kit.NAME, "section": kit.MISMATCH_SECTION, "models_sha256": digest,
            "sizes": {device: grid.sizes[device] for device in DEVICES}}


def build(kit, folder, grid=None, log=print, jobs=1):
    """Evaluates every form, checks the chosen forms by Monte Carlo and writes the table; returns its path."""
    grid = grid or gmid.default_grid(kit)
    library = model_library(kit)
    try:
        digest = gmid.models_hash(library, kit.MISMATCH_SECTION)
    except gmid.TableError as error:
        raise MismatchError(str(error)) from None
    models = Models(kit, kit.MISMATCH_SECTION)
    pairs = {device: [[width, length, math.sqrt(2) * instance_sigma(models, kit, device, width, length)]
                      for width, length in gmid.sizes(grid, device)] for device in DEVICES}

    def one(form):
        device, width, length = form
        start = time.monotonic()
        folder_of_run = Path(folder) / "runs" / kit.NAME / f"mismatch_{device}_{width:g}x{length:g}"
        found = monte_carlo(kit, device, width, length, kit.MISMATCH_PAIRS, folder_of_run)
        expected = math.sqrt(2) * instance_sigma(models, kit, device, width, length)
        entry = {"device": device, "w_um": width, "l_um": length, "pairs": kit.MISMATCH_PAIRS,
                 "seed": kit.MISMATCH_SEED, "expression": expected, "monte_carlo": found,
                 "error_pct": 100 * (found / expected - 1)}
        log(f"mismatch: {device} {width:g} x {length:g} um, pair sigma {text(device, expected)} from the models, "
            f"{text(device, found)} from {kit.MISMATCH_PAIRS} pairs ({entry['error_pct']:+.1f} %), "
            f"{time.monotonic() - start:.1f} s")
        return entry

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        checks = list(pool.map(one, kit.MISMATCH_CHECKS))
    table = dict(header(kit, digest, grid), pair_sigma=pairs, checks=checks)
    path = table_path(folder, kit)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(table, indent=1) + "\n")
    partial.replace(path)
    Coefficients.load(path, kit, grid)
    return path


def text(device, sigma):
    return f"{sigma * 1e3:.3f} mV" if device in TRANSISTORS else f"{sigma * 100:.3f} %"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Coefficients:
    """A checked table: one instance's sigma of every form, a threshold in V or a relative resistance."""

    def __init__(self, path, table):
        self.path = path
        self.pairs = {device: {(width, length): sigma for width, length, sigma in table["pair_sigma"][device]}
                      for device in DEVICES}

    @classmethod
    def load(cls, path, kit, grid=None, digest=None):
        path = Path(path)
        if not path.is_file():
            raise MismatchError(f"{path}: no mismatch table; run kon-gmbias mismatch")
        try:
            table = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MismatchError(f"{path}: not a readable mismatch table ({type(error).__name__})") from None
        if not isinstance(table, dict):
            raise MismatchError(f"{path}: not a table")
        grid = grid or gmid.default_grid(kit)
        if digest is None:
            try:
                digest = gmid.models_hash(model_library(kit), kit.MISMATCH_SECTION)
            except gmid.TableError as error:
                raise MismatchError(str(error)) from None
        expected = header(kit, digest, grid)
        for key, value in expected.items():
            if table.get(key) != (json.loads(json.dumps(value))):
                if key == "models_sha256":
                    raise MismatchError(f"{path}: stale, the kit's {kit.MISMATCH_SECTION} models changed since it was "
                                        "built; run kon-gmbias mismatch")
                raise MismatchError(f"{path}: header {key} is {table.get(key)!r}, expected {value!r}")

        # every form once, with a positive sigma
        pairs = table.get("pair_sigma")
        if not isinstance(pairs, dict):
            raise MismatchError(f"{path}: pair_sigma is missing or garbled")
        for device in DEVICES:
            rows = pairs.get(device)
            wanted = sorted(gmid.sizes(grid, device))
            if not isinstance(rows, list) or not all(isinstance(row, list) and len(row) == 3 and all(map(_number, row))
                                                      for row in rows):
                raise MismatchError(f"{path}: pair_sigma of {device} is missing or garbled")
            if sorted((width, length) for width, length, _ in rows) != wanted:
                raise MismatchError(f"{path}: pair_sigma of {device} does not hold every form of the tables once")
            if not all(sigma > 0 for _, _, sigma in rows):
                raise MismatchError(f"{path}: pair_sigma of {device} holds a sigma of zero or less")

        # the Monte Carlo check of each chosen form
        checks = table.get("checks")
        forms = [list(form) for form in kit.MISMATCH_CHECKS]
        if not isinstance(checks, list) or [[check.get("device"), check.get("w_um"), check.get("l_um")]
                                             for check in checks if isinstance(check, dict)] != forms:
            raise MismatchError(f"{path}: checks does not hold the Monte Carlo of every chosen form")
        for check in checks:
            where = f"{check['device']} {check['w_um']:g} x {check['l_um']:g} um"
            if not all(_number(check.get(key)) and check[key] > 0 for key in ("expression", "monte_carlo")):
                raise MismatchError(f"{path}: the check of {where} is garbled")
            stored = {(width, length): sigma for width, length, sigma in pairs[check["device"]]}
            if not math.isclose(stored.get((check["w_um"], check["l_um"]), -1), check["expression"], rel_tol=1e-9):
                raise MismatchError(f"{path}: the check of {where} was made against another sigma than the table's")
            agreement(check["monte_carlo"], check["expression"], where)
        return cls(path, table)

    def pair(self, device, width, length):
        """A pair's sigma of a form of the tables."""
        try:
            return self.pairs[device][(float(width), float(length))]
        except KeyError:
            raise MismatchError(f"{self.path}: {device} {width:g} x {length:g} um is not a form of the tables") from None

    def instance(self, device, width, length):
        """One instance's sigma. A segment's length between two of the table's is taken with the variance
        linear in 1/l, as the body's share is."""
        if device in TRANSISTORS:
            return self.pair(device, width, length) / math.sqrt(2)
        lengths = sorted(length_ for width_, length_ in self.pairs[device] if width_ == float(width))
        if not lengths:
            raise MismatchError(f"{self.path}: {device} has no form {width:g} um wide")
        if not lengths[0] <= length <= lengths[-1]:
            raise MismatchError(f"{self.path}: {device} {length:g} um lies outside the table's {lengths[0]:g} to "
                                f"{lengths[-1]:g} um")
        upper = next(value for value in lengths if value >= length)
        lower = max(value for value in lengths if value <= length)
        low, high = (self.pair(device, width, value) ** 2 / 2 for value in (lower, upper))
        if upper == lower:
            return math.sqrt(low)
        share = (1 / lower - 1 / length) / (1 / lower - 1 / upper)
        return math.sqrt(low + share * (high - low))


def agreement(found, expected, where):
    """Refuses a Monte Carlo sigma more than CHECK_TOLERANCE from the expression's."""
    error = found / expected - 1
    if abs(error) > CHECK_TOLERANCE:
        raise MismatchError(f"the Monte Carlo of {where} gives a pair sigma {100 * error:+.1f} % from the kit's "
                            f"expression, past {100 * CHECK_TOLERANCE:g} %")
    return error


def load(folder, kit, grid=None):
    return Coefficients.load(table_path(folder, kit), kit, grid)


def build_or_reuse(kit, folder, grid=None, log=print, jobs=1):
    path = table_path(folder, kit)
    try:
        Coefficients.load(path, kit, grid)
    except MismatchError:
        return build(kit, folder, grid, log, jobs)
    log(f"mismatch: reused {path}")
    return path


# command line

def parser():
    command = argparse.ArgumentParser(prog="kon-gmbias mismatch",
                                      description="Build the kit's mismatch coefficients, or reuse them.")
    command.add_argument("-o", "--output", default="build/gmid", help="folder of the tables (default build/gmid)")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    return command


def main(arguments):
    kit = gmid.command_kit(arguments)
    if kit is None:
        return 1
    try:
        path = build_or_reuse(kit, arguments.output, log=lambda line: print(line, flush=True), jobs=arguments.jobs)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"mismatch: {path}")
    return 0

"""The record of a configuration: g_mn1*R, I1 and the tap currents of its extracted block at tt, 27 C and the spec
file's supply. `make record-NAME` writes it with this module and nothing else does, because the gmr bench measures
every run against the recorded g_mn1*R, and a fault that moves gm*R is caught only against a value that the build
did not make.
"""

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kongmbias import benches, circuit, design_file, ngspice
from kongmbias import spec as specs
from kongmbias.kits import KitError

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
TEMP = 27


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    top: str
    commit: str
    vdd_v: float
    gmr: float
    i1_ua: float
    tap_ua: dict


# reading

def _positive(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RecordError(f"{path}: key '{key}' must be a number above zero")
    return float(value)


def read(path, design):
    """The record of a design; it must be of the design's top cell, condition and taps."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror}); make record-{design.name} "
                          "writes it") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not valid TOML, {error}") from None

    # condition
    for key, wanted in (("top", design.top), ("corner", CORNER)):
        if data.get(key) != wanted:
            raise RecordError(f"{path}: key '{key}' is {data.get(key)!r}, the design needs {wanted!r}")
    if _positive(data, "temp_c", path) != TEMP:
        raise RecordError(f"{path}: key 'temp_c' must be {TEMP}")
    vdd = _positive(data, "vdd_v", path)
    if not math.isclose(vdd, design.vdd_v, abs_tol=1e-9):
        raise RecordError(f"{path}: key 'vdd_v' is {vdd:g} V, the design's supply is {design.vdd_v:g} V")
    commit = data.get("commit")
    if not isinstance(commit, str) or not commit:
        raise RecordError(f"{path}: key 'commit' must name the commit of the inputs")

    # figures
    taps = data.get("tap_ua")
    if not isinstance(taps, dict):
        raise RecordError(f"{path}: key 'tap_ua' must be a table of the tap currents")
    names = [tap["name"] for tap in design.taps]
    if sorted(taps) != sorted(names):
        raise RecordError(f"{path}: key 'tap_ua' holds {', '.join(sorted(taps)) or 'no tap'}, the design has "
                          f"{', '.join(sorted(names))}")
    currents = {name: _positive(taps, name, f"{path}: tap_ua") for name in names}
    return Record(data["top"], commit, vdd, _positive(data, "gmr", path), _positive(data, "i1_ua", path), currents)


# writing

def text(design, record):
    name = design.name
    lines = [
        f"# Record of the {name} configuration, written by make record-{name} from its extracted block at {CORNER},",
        f"# {TEMP} C and the nominal supply. The build never writes it. The gmr bench measures every run against gmr,",
        "# and commit names the commit of the inputs, with -dirty when the working tree had changes or the spec file",
        "# was not the committed one.",
        f'top = "{record.top}"',
        f'commit = "{record.commit}"',
        f'corner = "{CORNER}"',
        f"temp_c = {TEMP}",
        f"vdd_v = {record.vdd_v:g}",
        f"gmr = {record.gmr!r}",
        f"i1_ua = {record.i1_ua!r}",
        "",
        "[tap_ua]",
        *(f"{tap} = {current!r}" for tap, current in record.tap_ua.items()),
    ]
    return "\n".join(lines) + "\n"


def git(root, refusal, *arguments, empty=False):
    """The output of a git command run in root. A command that fails, or prints nothing where empty is False,
    stops the run with the refusal and git's first line."""
    try:
        done = subprocess.run(["git", "--literal-pathspecs", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"{root}: cannot run git ({error.strerror})") from None
    output = done.stdout.strip()
    if done.returncode or not (output or empty):
        reason = (done.stderr.strip().splitlines() or ["no output"])[0]
        raise RecordError(f"{root}: git {arguments[0]} {refusal} ({reason})")
    return output


def committed(spec, root):
    """Whether the spec file lies in the repository, is tracked and equals its committed form."""
    top = Path(git(root, "finds no repository", "rev-parse", "--show-toplevel")).resolve()
    try:
        relative = spec.resolve().relative_to(top)
    except ValueError:
        return False
    return not git(top, "cannot tell the state of the spec file", "status", "--porcelain", "--ignored", "--",
                   relative.as_posix(), empty=True)


def commit(spec, design, root=ROOT):
    """The commit of a record's or a report's inputs, from git describe and the spec file that the design was
    sized from, which must be of the design. git describe --dirty looks at tracked files alone, so we add -dirty
    when the spec file lies outside the repository or is untracked. A run whose commit cannot be named stops."""
    spec = Path(spec)
    found = specs.load(spec)
    for key, have, wanted in (("name", found.name, design.name), ("top", found.top, design.top)):
        if have != wanted:
            raise RecordError(f"{spec}: key '{key}' is {have!r}, the design {design.source} is of {wanted!r}")
    name = git(root, "names no commit", "describe", "--always", "--dirty")
    if name.endswith("-dirty") or committed(spec, root):
        return name
    return f"{name}-dirty"


# measuring

def once(found, name, path):
    values = found.get(name, [])
    if len(values) != 1:
        raise RecordError(f"the run {path} printed {name} {len(values)} times, expected once")
    return values[0]


def measure(design, extracted, folder, spec):
    """g_mn1*R, I1 and the tap currents of the extracted netlist at the record's condition, with the commit of the
    design's spec file."""
    if not Path(extracted).is_file():
        raise RecordError(f"the extracted netlist {extracted} does not exist")
    name = commit(spec, design)
    folder = Path(folder)
    vdd = design.vdd_v
    gmr = ngspice.bench(benches.gmr(design, None), [extracted], folder / "gmr", CORNER, vdd, TEMP,
                        expected=("gmr", "i1_ua"), kit=design.kit)
    dc = ngspice.bench(benches.dc(design), [extracted], folder / "dc", CORNER, vdd, TEMP, expected=("iref_ua",),
                       kit=design.kit)
    taps = design.block.taps
    if len(dc["iref_ua"]) != len(taps):
        raise RecordError(f"the dc run printed {len(dc['iref_ua'])} reference currents for {len(taps)} taps")
    currents = {tap.name: value * tap.ratio for tap, value in zip(taps, dc["iref_ua"])}
    return Record(design.top, name, vdd, once(gmr, "gmr", folder / "gmr"),
                  once(gmr, "i1_ua", folder / "gmr"), currents)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kongmbias.record",
                                     description="Record g_mn1*R and the tap currents of an extracted block.")
    parser.add_argument("design", help="design.json written by kon-gmbias size")
    parser.add_argument("--spec", required=True, help="the spec file that the design was sized from")
    parser.add_argument("--extracted", required=True, help="extracted netlist of the top cell")
    parser.add_argument("--folder", required=True, help="folder for the two runs")
    parser.add_argument("-o", "--output", required=True, help="record file to write")
    options = parser.parse_args(argv)
    try:
        design = design_file.load(options.design)
        record = measure(design, options.extracted, options.folder, options.spec)

        # written beside the record and read back before it replaces the record
        output = Path(options.output)
        fresh = output.with_name(output.name + ".new")
        fresh.write_text(text(design, record))
        read(fresh, design)
        fresh.replace(output)
    except (RecordError, ngspice.SimulationError, circuit.InputError, KitError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.output}: gmr {record.gmr:g}, I1 {record.i1_ua:g} uA at {CORNER}, {TEMP} C, "
          f"{record.vdd_v:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs ngspice decks of our own and reads the figures that they print as 'name = number'.

Every run has its own folder and one thread. A run fails on any error line of ngspice, a non-zero exit, a figure
line whose value is not a finite number, or an expected figure that never shows. The one error let through is the
failure of a measure that the caller names as allowed to fail.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

from kongmbias.kits import KitError, library_section, load_kit, model_library

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"^(\w+)\s*=(.*)$")
# ngspice follows a measure's value with pairs such as from= 0 to= 1e-06 or targ= 9e-07 trig= 1e-07
VALUE = re.compile(rf"^\s*({NUMBER})((?:\s+[A-Za-z_]\w*=\s*{NUMBER})*)\s*$")
ANNOTATION = re.compile(rf"=\s*({NUMBER})")
TROUBLE = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*\bmeas(?:ure)?\b.*\bfailed\b.*"
                     r"|.*could not find a valid modelname.*|.*timestep too small.*|.*not a valid .* ignored.*"
                     r"|.*unknown (?:subckt|model|parameter).*)$", re.I | re.M)
MEASURE_FAILED = (re.compile(r"^Error: measure\s+(\w+)\s+\w+\(\w+\)\s*:\s*out of interval$"),
                  re.compile(r"^meas\s+\w+\s+(\w+)\s.*\bfailed!$"))
VOID = re.compile(r"^void: .*$", re.M)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+["']?([^"'\s]+)["']?""", re.I)


class SimulationError(Exception):
    pass


def allowed(line, tolerated):
    """Whether an error line is ngspice's failure message of a measure in `tolerated`."""
    names = {name.lower() for name in tolerated}
    for form in MEASURE_FAILED:
        found = form.match(line.strip())
        if found and found[1].lower() in names:
            return True
    return False


def figure(line):
    """The name and value of a 'name = number' line, None for any other line; a line of that form whose value is
    not a finite number raises ValueError."""
    assignment = ASSIGNMENT.match(line.strip())
    if not assignment:
        return None
    value = VALUE.match(assignment[2])
    if not value:
        raise ValueError(f"no number in {line.strip()[:160]!r}")
    numbers = [value[1], *ANNOTATION.findall(value[2])]
    if not all(math.isfinite(float(number)) for number in numbers):
        raise ValueError(f"not a finite number in {line.strip()[:160]!r}")
    return assignment[1], float(value[1])


def printed(text):
    """{name: [values]} of every 'name = number' line of a run's output, in the order printed; a garbled value
    raises ValueError."""
    figures = {}
    for line in text.splitlines():
        found = figure(line)
        if found:
            figures.setdefault(found[0], []).append(found[1])
    return figures


def read_output(output, where, tolerated=()):
    """{name: [values]} of a run's output. An error line that is not the failure of a tolerated measure, or a
    garbled figure, raises SimulationError naming where."""
    for line in TROUBLE.findall(output):
        if not allowed(line, tolerated):
            raise SimulationError(f"ngspice on {where}: {line.strip()[:160]}")
    try:
        return printed(output)
    except ValueError as error:
        raise SimulationError(f"ngspice on {where}: {error}") from None


def run(deck, folder, name="deck", expected=(), tolerated=()):
    """Run one deck in `folder` and return {name: [values]}, each figure's values in the order printed."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)

    # exit status and error lines
    if done.returncode:
        reason = VOID.search(output) or TROUBLE.search(output)
        reason = reason[0].strip()[:160] if reason else f"see {name}.out"
        raise SimulationError(f"ngspice exited {done.returncode} on {path}: {reason}")
    figures = read_output(output, path, tolerated)
    missing = [wanted for wanted in expected if wanted not in figures]
    if missing:
        raise SimulationError(f"ngspice on {path} printed no {', '.join(missing)}")
    return figures


def corner_section(library, corner):
    """The lines of the corner's section of the model library, with each include made absolute. ngspice reads
    these about 3 s faster than the same section through .lib, as the sign-off tool's header does."""
    library = Path(library)
    try:
        lines = library_section(library, corner)
    except KitError as error:
        raise SimulationError(str(error)) from None
    section = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".lib", ".endl"):
            raise SimulationError(f"{library}: the {corner} section nests {words[0]}, which we do not expand")
        include = INCLUDE.match(line)
        section.append(f".include {(library.parent / include[1]).resolve()}" if include else line)
    return section


def bench(deck, cells, folder, corner, vdd, temp, tolerated=(), expected=(), kit=None):
    """Run a bench deck the way the sign-off tool feeds it: the kit's models at `corner`, the supply, the
    temperature and the cells ahead of the deck's own lines. A deck that sets its own temperatures takes temp None.
    kit is the loaded kit of the design, sky130 when None. The run is written to `folder` as bench.sp and
    bench.out."""
    for cell in cells:
        if not Path(cell).is_file():
            raise SimulationError(f"cell netlist {cell} does not exist")
    kit = load_kit("sky130") if kit is None else kit
    lines = deck.splitlines()
    header = [
        lines[0],
        *corner_section(model_library(kit), corner),
        f".param vdd={vdd}",
        *([f".temp {temp}"] if temp is not None else []),
        *(f".include {Path(cell).resolve()}" for cell in cells),
    ]
    return run("\n".join(header + lines[1:]) + "\n", folder, "bench", expected, tolerated)

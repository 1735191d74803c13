"""Runs ngspice decks of our own and reads the figures that they print as 'name = number'."""

import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TROUBLE = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*could not find a valid modelname.*|.*timestep too small.*"
                     r"|.*not a valid .* ignored.*|.*unknown (?:subckt|model|parameter).*)$", re.I | re.M)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(Exception):
    pass


def run(deck, folder, name="deck", expected=(), tolerated=()):
    """Run one deck in its own folder with one thread. Returns {name: [values]}.

    Any error line of ngspice, a non-zero exit or a missing expected figure raises SimulationError. Lines naming a
    measure in `tolerated` are the only errors let through, for measures that may fail by design.
    """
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
    if done.returncode:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {name}.out")
    for line in TROUBLE.findall(output):
        if not any(re.search(rf"\b{re.escape(measure)}\b", line) for measure in tolerated):
            raise SimulationError(f"ngspice on {path}: {line.strip()[:160]}")
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures.setdefault(found[1], []).append(float(found[2]))
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise SimulationError(f"ngspice on {path} printed no {', '.join(missing)}")
    return figures

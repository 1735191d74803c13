"""Runs a bench deck of ours the way the sign-off tool feeds it: models, supply, temperature and cells."""

from pathlib import Path

from kongmbias import ngspice
from kongmbias.kits import load_kit, model_library


def run(deck, cells, folder, corner="tt", vdd=1.8, temp=27, tolerated=()):
    lines = deck.splitlines()
    header = [
        lines[0],
        f".lib {model_library(load_kit('sky130'))} {corner}",
        f".param vdd={vdd}",
        f".temp {temp}",
        *(f".include {Path(cell).resolve()}" for cell in cells),
    ]
    return ngspice.run("\n".join(header + lines[1:]) + "\n", folder, "bench", tolerated=tolerated)

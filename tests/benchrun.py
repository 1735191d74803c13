"""Bench runs of the tests, through the product's runner."""

from kongmbias import ngspice


def run(deck, cells, folder, corner="tt", vdd=1.8, temp=27, tolerated=()):
    return ngspice.bench(deck, cells, folder, corner, vdd, temp, tolerated=tolerated)

"""The beta-multiplier loop solved from the gm/ID tables for a design's present sizes.

For a trial I1 the resistor table gives the drop vr on the string, n2's table the gate voltage vbn that carries
m*I1, and the cascodes' tables the drains of n1 and n2 one cascode VGS below vcn. n1 then sits at VGS = vbn - vr
with its body on VSS, so its source-body voltage is vr, and the loop closes where n1's fingers carry the trial I1.
The cascode gates vcn and the drain of nc1, vbp, are taken from the design's running state at tt and 27 C.
"""

import math
from dataclasses import dataclass

from kongmbias.gmid import TableError, root

# Trial currents start at this share of the design's I1 and double until the loop changes sign. Far below it the
# tables' gate range ends.
FIRST_TRIAL = 0.05
TRIALS = 40
# iterations between n2's gate and its cascode's source, which agree to well under a microvolt after these
CASCODE_PASSES = 4
LEAST_VDS_V = 0.05
DEVICES = ("nfet", "xhigh_po")


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Solution:
    corner: str
    temp: float
    i1_a: float
    gm_s: float
    r_ohm: float
    vbn: float
    vr: float
    vd1: float
    vd2: float
    slope: float

    @property
    def gmr(self):
        return self.gm_s * self.r_ohm


def _devices(design):
    return {device["name"]: device for device in design["devices"]}


def ratios(design):
    """m and K from the finger counts and sizes of the core, as the layout draws them."""
    devices = _devices(design)

    def strength(name):
        device = devices[name]
        return device["fingers"] * device["w_um"] / device["l_um"]

    return strength("p2") / strength("p1"), strength("n1") / strength("n2")


class Loop:
    """The loop of one design at one corner and temperature, evaluated at trial currents."""

    def __init__(self, tables, design, corner, temp):
        self.design = design
        self.corner = corner
        self.temp = temp
        self.devices = _devices(design)
        self.nfet, self.resistor_table = (tables.get(device, corner) for device in DEVICES)
        self.m, self.k = ratios(design)
        self.vcn = design["running_state"]["vcn"]
        self.vbp = design["running_state"]["vbp"]

    def size(self, name):
        device = self.devices[name]
        return device["w_um"], device["l_um"]

    def vgs(self, name, current, vds, vsb):
        width, length = self.size(name)
        return self.nfet.vgs_for(current / self.devices[name]["fingers"], width, length, self.temp, vds, vsb)

    def cascode_source(self, name, current, drain):
        """The source voltage of a cascode whose gate sits on vcn and whose drain on drain."""
        def balance(source):
            return self.vcn - source - self.vgs(name, current, drain - source, source)

        # At trial currents far from the running state the cascode can sit in triode, and we then hold its
        # drain-source voltage at the least that the tables give.
        highest = min(self.vcn, drain) - LEAST_VDS_V
        if balance(highest) > 0:
            return highest
        return root(balance, 0.0, highest, 1e-7)

    def drop(self, current):
        resistor = self.design["resistor"]
        segment = self.resistor_table.voltage_for(current, resistor["w_um"], resistor["l_um"], self.temp)
        return resistor["segments"] * segment

    def state(self, current):
        """(n1's current at the trial, its figures and the node voltages) for a trial I1 in A."""
        vr = self.drop(current)
        current2 = self.m * current
        vd2 = self.vcn / 2
        for _ in range(CASCODE_PASSES):
            vbn = self.vgs("n2", current2, vd2, 0.0)
            vd2 = self.cascode_source("nc2", current2, vbn)
        vd1 = self.cascode_source("nc1", current, self.vbp)
        width, length = self.size("n1")
        point = self.nfet.point(width, length, self.temp, vbn - vr, vd1 - vr, vr)
        carried = point.id * self.devices["n1"]["fingers"]
        return carried, point, {"vbn": vbn, "vr": vr, "vd1": vd1, "vd2": vd2}

    def mismatch(self, log_current):
        carried, _, _ = self.state(math.exp(log_current))
        return math.log(carried) - log_current

    def solve(self):
        """The running state: the trial current where n1 carries as much as the loop asks."""
        first = FIRST_TRIAL * self.design["current_ua"] * 1e-6
        low = math.log(first)
        try:
            if self.mismatch(low) <= 0:
                raise LoopError(f"{self.corner}, {self.temp:g} C: n1 carries less than the loop asks even at "
                                f"{first:.3g} A, so the loop has no running state")
            for _ in range(TRIALS):
                high = low + math.log(2)
                if self.mismatch(high) <= 0:
                    break
                low = high
            else:
                raise LoopError(f"{self.corner}, {self.temp:g} C: no running state below "
                                f"{math.exp(low):.3g} A")
            log_current = root(self.mismatch, low, high, 1e-9)
        except TableError as error:
            raise LoopError(f"{self.corner}, {self.temp:g} C: {error}") from None

        current = math.exp(log_current)
        _, point, nodes = self.state(current)
        gm = point.gm * self.devices["n1"]["fingers"]
        return Solution(self.corner, self.temp, current, gm, nodes["vr"] / current, nodes["vbn"], nodes["vr"],
                        nodes["vd1"], nodes["vd2"], point.slope)


def solve(tables, design, corner, temp):
    return Loop(tables, design, corner, temp).solve()

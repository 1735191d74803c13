"""The block's operating point, solved from the gm/ID tables for a design's present sizes.

For a trial I1 the resistor table gives the drop vr, p1 and its cascode give vbp, p2 mirrors I1 into n2, n2's table
gives vbn, and n1 then sits at VGS = vbn - vr with its body on VSS; the loop closes where n1 carries the trial I1.
Around that core we solve the cascode-bias branches for vcn and vcp, the start-up branch for vst and each tap with
its receiver, and repeat the core with the new cascode gates until the nodes stop moving.
"""

import math
from dataclasses import dataclass, field

from kongmbias import circuit
from kongmbias.gmid import GateRangeError, TableError, root

# Trial currents start at this share of the design's I1 and double until the loop changes sign. Far below it the
# tables' gate range ends.
FIRST_TRIAL = 0.05
TRIALS = 40
# half-width of the bracket around the last I1, in ln(I1)
NEAR = 0.01
# the balance of a trial that a cascode cannot pass, in ln(I)
STARVED = -1.0
# the low end of a branch current's bracket, as a share of the most it could carry
TRACE = 1e-6
# passes over the fixed points between coupled nodes; each one shrinks the error by a factor of three or more
BLOCK_PASSES = 30
NODE_TOLERANCE_V = 1e-5
LEAST_VDS_V = 0.01
FIXED_POINT_STEPS = 8
CASCODE_TOLERANCE_V = 1e-7
CURRENT_TOLERANCE = 1e-9
# ln(I1) to this, a part in ten million
CURRENT_ROOT_TOLERANCE = 1e-7
DEVICES = ("nfet", "pfet", "xhigh_po")
TABLES = {"nmos": "nfet", "pmos": "pfet"}

# headroom is judged on the devices that must stay saturated
SATURATED = (*circuit.CORE, "vcn_source", "vcn_source_cascode", "vcp_sink", "vcp_sink_cascode", *circuit.TREE,
             "vcn_tree_source", "vcp_tree_sink")


class LoopError(Exception):
    pass


class KillError(LoopError):
    """Start-up kills too weak to hold vst below vcn in the running state."""


class Starved(LoopError):
    """A cascode whose gate cannot pass the current asked of it."""


@dataclass(frozen=True)
class Solution:
    corner: str
    temp: float
    vdd: float
    i1_a: float
    gm_s: float
    r_ohm: float
    slope: float
    nodes: dict
    currents: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    leaks: dict = field(default_factory=dict)

    @property
    def gmr(self):
        return self.gm_s * self.r_ohm

    @property
    def vr(self):
        return self.nodes["vr"]

    @property
    def supply_a(self):
        """Current drawn from VDD: both core branches, both cascode-bias branches, the start-up branch and the taps,
        whose receivers take their current from VDD too."""
        return sum(self.currents.values())


def _devices(design):
    return {device["name"]: device for device in design["devices"]}


def ratios(design):
    """m and K from the finger counts and sizes of the core, as the layout draws them."""
    devices = _devices(design)

    def strength(name):
        device = devices[name]
        return device["fingers"] * device["w_um"] / device["l_um"]

    return strength("p2") / strength("p1"), strength("n1") / strength("n2")


def starved_low(balance):
    """A balance of carried against asked current in ln, read as short when a cascode cannot pass the current
    asked, which happens only above the answer."""
    try:
        return balance()
    except Starved:
        return STARVED


def fixed_point(update, start, tolerance=NODE_TOLERANCE_V, passes=40, what="a node"):
    """Iterates value = update(value) until it moves less than tolerance."""
    value = start
    for _ in range(passes):
        following = update(value)
        step = following - value
        if abs(step) < tolerance:
            return following
        value = following
    raise LoopError(f"{what} found no fixed point after {passes} passes, last step {step:.3g} V")


class Loop:
    """The block of one design at one corner, temperature and supply."""

    def __init__(self, tables, design, corner, temp, vdd=None):
        self.design = design
        self.corner = corner
        self.temp = temp
        self.vdd = design["vdd_v"] if vdd is None else vdd
        self.devices = _devices(design)
        self.receivers = {tap["name"]: tap["receiver"] for tap in design["taps"]}
        self.tables = {device: tables.get(device, corner) for device in DEVICES}
        self.m, self.k = ratios(design)
        # threshold shifts of single devices in V, as magnitudes, and a relative change of the string's resistance;
        # the mismatch prediction sets them
        self.offsets = {}
        self.resistor_shift = 0.0
        # the string's resistance over the table's, for a res corner or the card's temperature coefficients
        self.resistor_factor = 1.0
        # last answers of the inner solutions, where the next one starts
        self.warm = {}
        # cascode gates, refined by solve()
        self.vcn = 0.5 * self.vdd
        self.vcp = 0.2 * self.vdd

    # one device, its fingers in parallel; voltages are magnitudes, source-referred

    def size(self, name):
        device = self.devices.get(name) or self.receivers[name.removesuffix("_receiver")]
        return device, self.tables[TABLES[device["kind"]]]

    def point(self, name, vgs, vds, vsb):
        """The figures of one finger of a device, with its current below the table's least VDS scaled as a
        deep-triode channel conducts, in proportion to VDS."""
        device, table = self.size(name)
        vgs -= self.offsets.get(name, 0.0)
        if vds >= LEAST_VDS_V:
            return table.point(device["w_um"], device["l_um"], self.temp, vgs, vds, vsb)
        if vds <= 0:
            raise TableError(f"{name}: VDS {vds:.3g} V, the device conducts backwards")
        edge = table.point(device["w_um"], device["l_um"], self.temp, vgs, LEAST_VDS_V, vsb)
        return type(edge)(edge.id * vds / LEAST_VDS_V, edge.gm * vds / LEAST_VDS_V, edge.gds, edge.gmbs, edge.vth,
                          edge.vdsat)

    def current(self, name, vgs, vds, vsb):
        return self.point(name, vgs, vds, vsb).id * self.size(name)[0]["fingers"]

    def vgs(self, name, current, vds, vsb):
        device, table = self.size(name)
        return self.offsets.get(name, 0.0) + table.vgs_for(current / device["fingers"], device["w_um"],
                                                           device["l_um"], self.temp, max(vds, LEAST_VDS_V), vsb)

    def body_range(self, name):
        return self.size(name)[1].header["vsb"][-1]

    def headroom_of(self, name, vgs, vds, vsb):
        point = self.point(name, vgs, vds, vsb)
        return vds - point.vdsat

    # cascodes

    def cascode_source(self, name, current, gate, drain, rail=0.0):
        """The source of a cascode whose gate and drain are given, as a magnitude from the rail of its kind. At
        trial currents far from the running state the cascode can sit in triode, and we then hold its drain-source
        voltage at the least that the tables give."""
        def balance(source):
            # A current beyond the table's gate range reads as a gate far too low, or far too high.
            try:
                return gate - source - self.vgs(name, current, drain - source, source - rail)
            except GateRangeError as error:
                return -1.0 if error.high else 1.0

        highest = min(min(gate, drain) - LEAST_VDS_V, rail + self.body_range(name))
        if highest <= rail:
            raise Starved(f"{self.corner}, {self.temp:g} C: {name} has no room between its gate or drain and its rail")

        # A source moves its own VGS by a fraction through the body effect, so the fixed point from the last
        # answer converges in a few steps; the bracketed root is the fallback.
        source = self.warm.get(name)
        if source is not None and rail <= source <= highest:
            for _ in range(FIXED_POINT_STEPS):
                following = source + balance(source)
                if not rail <= following <= highest:
                    break
                if abs(following - source) < CASCODE_TOLERANCE_V:
                    self.warm[name] = following
                    return following
                source = following
        if balance(highest) > 0:
            self.warm[name] = highest
            return highest
        if balance(rail) < 0:
            raise Starved(f"{self.corner}, {self.temp:g} C: {name} cannot carry {current:.3g} A with its gate "
                          f"{gate:.3g} V from its rail")
        source = root(balance, rail, highest, CASCODE_TOLERANCE_V)
        self.warm[name] = source
        return source

    # core

    def pmos_diode(self, current):
        """vbp and p1's drain sp1, both from VDD down, for I1 through p1 and its cascode."""
        vdd, vcp_down = self.vdd, self.vdd - self.vcp

        def update(sp1_down):
            vbp_down = self.vgs("p1", current, sp1_down, 0.0)
            return self.cascode_source("pc1", current, vcp_down, vbp_down)

        sp1_down = fixed_point(update, min(0.2, 0.5 * vcp_down), what="vbp")
        return vdd - self.vgs("p1", current, sp1_down, 0.0), vdd - sp1_down

    def branch_current(self, carried, start, most, what):
        """The current that a branch carries when asked for it, carried(current) giving what its bottom device
        passes at the nodes that current sets. The fixed point from start is tried first, then the current is
        bracketed between a trace and `most`, what the branch could carry at best."""
        current = start
        try:
            for _ in range(FIXED_POINT_STEPS):
                following = carried(current)
                if abs(following - current) < CURRENT_TOLERANCE * current:
                    return following
                current = following
        except (Starved, GateRangeError):
            pass

        # With a cascode in triode the bottom device's current swings with its drain, and the fixed point can ring.
        def balance(log_current):
            try:
                return math.log(carried(math.exp(log_current))) - log_current
            except Starved:
                return STARVED
            except GateRangeError as error:
                return STARVED if error.high else -STARVED

        low, high = math.log(most * TRACE), math.log(most)
        if not balance(low) > 0 > balance(high):
            raise LoopError(f"{self.corner}, {self.temp:g} C: {what} has no running current below {most:.3g} A")
        return math.exp(root(balance, low, high, 1e-12))

    def mirror_into(self, mirror, cascode, vgs, gate, output_down, start):
        """Current and middle node of a cascoded PMOS mirror branch whose output node sits output_down below VDD,
        with the middle as a magnitude from VDD."""
        def carried(current):
            middle = self.cascode_source(cascode, current, gate, output_down)
            return self.current(mirror, vgs, middle, 0.0)

        most = self.current(mirror, vgs, output_down, 0.0)
        current = self.branch_current(carried, start, most, mirror)
        return current, self.cascode_source(cascode, current, gate, output_down)

    def core(self, current):
        """(n1's current at a trial I1, n1's figures, p2's current and the node voltages)."""
        vdd = self.vdd
        vr = self.drop(current)
        vbp, sp1 = self.pmos_diode(current)
        vsg = vdd - vbp

        # p2 into n2 through both cascodes; vbn and vd2 follow p2's current
        def n2_gate(current2):
            def update(vbn):
                return self.vgs("n2", current2, self.cascode_source("nc2", current2, self.vcn, vbn), 0.0)

            return fixed_point(update, self.warm.get("vbn", 0.5 * vdd), CASCODE_TOLERANCE_V, what="vbn")

        def carried(current2):
            vbn = n2_gate(current2)
            return self.current("p2", vsg, self.cascode_source("pc2", current2, vdd - self.vcp, vdd - vbn), 0.0)

        most = self.current("p2", vsg, vsg, 0.0)
        current2 = self.branch_current(carried, self.warm.get("current2", self.m * current), most, "p2")
        vbn = n2_gate(current2)
        vd2 = self.cascode_source("nc2", current2, self.vcn, vbn)
        sp2_down = self.cascode_source("pc2", current2, vdd - self.vcp, vdd - vbn)
        self.warm.update(current2=current2, vbn=vbn)

        vd1 = self.cascode_source("nc1", current, self.vcn, vbp)
        if vd1 - vr <= 0:
            raise Starved(f"{self.corner}, {self.temp:g} C: nc1 leaves n1 no drain voltage at {current:.3g} A")
        point = self.point("n1", vbn - vr, vd1 - vr, vr)
        carried_n1 = point.id * self.devices["n1"]["fingers"]
        nodes = {"vbn": vbn, "vbp": vbp, "vr": vr, "vd1": vd1, "vd2": vd2, "sp1": sp1, "sp2": vdd - sp2_down}
        return carried_n1, point, current2, nodes

    def drop(self, current):
        resistor = self.design["resistor"]
        segment = self.tables["xhigh_po"].voltage_for(current, resistor["w_um"], resistor["l_um"], self.temp)
        return resistor["segments"] * segment * self.resistor_factor * (1 + self.resistor_shift)

    def mismatch(self, log_current):
        def balance():
            carried, _, _, _ = self.core(math.exp(log_current))
            return math.log(carried) - log_current

        return starved_low(balance)

    def running_current(self):
        """The trial I1 at which n1 carries as much as the loop asks. A later pass brackets it close to the last
        answer, and the first doubles up from a small share of the design's I1."""
        last = self.warm.get("i1")
        if last is not None:
            low, high = math.log(last) - NEAR, math.log(last) + NEAR
            if self.mismatch(low) > 0 > self.mismatch(high):
                return self.close(low, high)
        first = FIRST_TRIAL * self.design["current_ua"] * 1e-6
        low = math.log(first)
        if self.mismatch(low) <= 0:
            raise LoopError(f"{self.corner}, {self.temp:g} C: n1 carries less than the loop asks even at "
                            f"{first:.3g} A, so the loop has no running state")
        for _ in range(TRIALS):
            high = low + math.log(2)
            if self.mismatch(high) <= 0:
                break
            low = high
        else:
            raise LoopError(f"{self.corner}, {self.temp:g} C: no running state below {math.exp(low):.3g} A")
        return self.close(low, high)

    def close(self, low, high):
        current = math.exp(root(self.mismatch, low, high, CURRENT_ROOT_TOLERANCE))
        self.warm["i1"] = current
        return current

    # cascode bias, start-up and taps

    def diode(self, name, current, start):
        """The gate-source magnitude of a diode-connected device carrying current. Near the top of its range a
        diode's VGS swings with its own drain, and the fixed point can ring; the bracketed root is the fallback."""
        try:
            return fixed_point(lambda value: self.vgs(name, current, value, 0.0), start, CASCODE_TOLERANCE_V,
                               FIXED_POINT_STEPS, name)
        except LoopError:
            pass

        def balance(value):
            try:
                return self.vgs(name, current, value, 0.0) - value
            except GateRangeError as error:
                if error.high:
                    raise Starved(f"{self.corner}, {self.temp:g} C: {name} cannot carry {current:.3g} A") from None
                return -value

        highest = self.size(name)[1].vgs_grid[-1]
        if balance(highest) > 0:
            raise Starved(f"{self.corner}, {self.temp:g} C: {name} cannot carry {current:.3g} A")
        return root(balance, LEAST_VDS_V, highest, CASCODE_TOLERANCE_V)

    def into_diode(self, names, drive, cascode_gate, start):
        """A source device on a fixed gate, cascoded or not, into a diode of the other kind: the diode's voltage, the
        source's drain and the current. names are the source, its cascode where it has one, and the diode; drive,
        cascode_gate and the drain are magnitudes from the source's rail, the diode's voltage and start from its
        own."""
        source, *cascode, diode = names
        vdd = self.vdd

        def drain(current, value):
            if not cascode:
                return vdd - value
            return self.cascode_source(cascode[0], current, cascode_gate, vdd - value)

        def carried(current):
            return self.current(source, drive, drain(current, self.diode(diode, current, start)), 0.0)

        most = self.current(source, drive, vdd - LEAST_VDS_V, 0.0)
        first = self.warm.get(f"{source}_current", self.current(source, drive, 0.2, 0.0))
        current = self.branch_current(carried, first, most, source)
        self.warm[f"{source}_current"] = current
        value = self.diode(diode, current, start)
        return value, drain(current, value), current

    def vcn_branch(self, vbp):
        """vcn, the middle of its source and the branch current: a p1 finger mirrored on vbp, cascoded on vcp, into
        the vcn diode."""
        vdd = self.vdd
        vcn, middle_down, current = self.into_diode(("vcn_source", "vcn_source_cascode", "vcn_diode"), vdd - vbp,
                                                    vdd - self.vcp, self.vcn)
        return vcn, vdd - middle_down, current

    def vcp_branch(self, vbn, vcn):
        """vcp, the middle of its sink and the branch current: an n2 finger on vbn, cascoded on vcn, out of the vcp
        diode."""
        vdd = self.vdd
        vcp_down, middle, current = self.into_diode(("vcp_sink", "vcp_sink_cascode", "vcp_diode"), vbn, vcn,
                                                    vdd - self.vcp)
        return vdd - vcp_down, middle, current

    def reference(self, names, drive, copy_gate, reference_gate):
        """A cascoded copy into a low-voltage cascode diode of the other kind: the diode's gate, the middle under
        its cascode, the middle of the copy and the current. names are the copy, its cascode, the diode's device
        and its cascode; drive and copy_gate are magnitudes from the copy's rail, reference_gate and the diode's
        nodes from the diode's rail."""
        copy, copy_cascode, reference, reference_cascode = names
        vdd = self.vdd

        def gate_of(current):
            def update(value):
                middle = self.cascode_source(reference_cascode, current, reference_gate, value)
                return self.vgs(reference, current, middle, 0.0)

            return fixed_point(update, self.warm.get(f"{reference}_gate", 0.5 * vdd), CASCODE_TOLERANCE_V,
                               what=reference)

        def carried(current):
            gate = gate_of(current)
            return self.current(copy, drive, self.cascode_source(copy_cascode, current, copy_gate, vdd - gate), 0.0)

        most = self.current(copy, drive, vdd - LEAST_VDS_V, 0.0)
        first = self.warm.get(f"{copy}_current", self.current(copy, drive, 0.2, 0.0))
        current = self.branch_current(carried, first, most, copy)
        gate = gate_of(current)
        self.warm[f"{copy}_current"], self.warm[f"{reference}_gate"] = current, gate
        return (gate, self.cascode_source(reference_cascode, current, reference_gate, gate),
                self.cascode_source(copy_cascode, current, copy_gate, vdd - gate), current)

    def tree(self, nodes):
        """The tree's references and cascode bias, which follow the core's vbn, vbp and vcp: (nodes, branch
        currents)."""
        vdd = self.vdd
        vsg, vcp_down = vdd - nodes["vbp"], vdd - nodes["vcp"]
        vcn_tree, _, vcn_current = self.into_diode(("vcn_tree_source", "vcn_tree_diode"), vsg, None,
                                                   self.warm.get("vcn_tree", 0.5 * vdd))
        vbn_tree, pbias_mid, pbias_copy_mid, pbias_current = self.reference(
            ("pbias_copy", "pbias_copy_cascode", "pbias_reference", "pbias_reference_cascode"), vsg, vcp_down,
            vcn_tree)
        vcp_tree, _, vcp_current = self.into_diode(("vcp_tree_sink", "vcp_tree_diode"), nodes["vbn"], None,
                                                   self.warm.get("vcp_tree", 0.5 * vdd))
        vbp_tree, nbias_mid, nbias_copy_mid, nbias_current = self.reference(
            ("nbias_copy", "nbias_copy_cascode", "nbias_reference", "nbias_reference_cascode"), vbn_tree, vcn_tree,
            vcp_tree)
        self.warm.update(vcn_tree=vcn_tree, vcp_tree=vcp_tree)
        found = {"vcn_tree": vcn_tree, "vbn_tree": vbn_tree,
                 "pbias_reference_mid": pbias_mid, "pbias_copy_mid": vdd - pbias_copy_mid,
                 "vcp_tree": vdd - vcp_tree, "vbp_tree": vdd - vbp_tree,
                 "nbias_reference_mid": vdd - nbias_mid, "nbias_copy_mid": nbias_copy_mid}
        currents = {"vcn_tree_branch": vcn_current, "pbias_copy": pbias_current, "vcp_tree_branch": vcp_current,
                    "nbias_copy": nbias_current}
        return found, currents

    def taps(self, nodes):
        """{tap: current} of every tap, the tree solved again from the core's nodes."""
        found, _ = self.tree(nodes)
        nodes = dict(nodes, **found)
        return {tap["name"]: self.tap(tap, nodes)[0] for tap in self.design["taps"]}

    def startup(self, vbn, vcn):
        """vst, the node between the kills, and the pull-up current that the kills sink."""
        vdd = self.vdd

        def kill_node(vst):
            # the node between the kills, where both carry one current
            def balance(node):
                lower = self.current("startup_kill", vbn, node, 0.0)
                upper = self.current("startup_kill_vcn", vcn - node, vst - node, node)
                return math.log(lower / upper)

            return root(balance, vst * TRACE, vst * (1 - TRACE), CASCODE_TOLERANCE_V * 1e-3)

        def balance(vst):
            sunk = self.current("startup_kill", vbn, kill_node(vst), 0.0)
            return math.log(sunk / self.current("startup_pullup", vdd, vdd - vst, 0.0))

        highest = min(vdd - LEAST_VDS_V, vcn, self.body_range("startup_kill_vcn"))
        if not balance(highest) > 0:
            raise KillError(f"{self.corner}, {self.temp:g} C: the start-up kills cannot sink the pull-up's current "
                            f"with vst below vcn")
        vst = root(balance, LEAST_VDS_V * TRACE, highest, CASCODE_TOLERANCE_V)
        return vst, kill_node(vst), self.current("startup_pullup", vdd, vdd - vst, 0.0)

    def injected(self, nodes):
        """What the injectors still draw from vbp and vcp in the running state, in A."""
        return sum(self.current(name, nodes["vst"], nodes[drain], 0.0)
                   for name, drain in (("startup_injector_vbp", "vbp"), ("startup_injector_vcp", "vcp")))

    def tap(self, tap, nodes):
        """Current, output and middle of a tap with its receiver, mirroring the tree's reference of its kind."""
        vdd, name = self.vdd, tap["name"]
        mirror, cascode, receiver = tap["mirror"], tap["cascode"], f"{name}_receiver"
        gate, cascode_gate = (nodes[net] for net in circuit.TAP_GATES[tap["kind"]])
        start = tap["ratio"] * nodes["i1"]
        if tap["kind"] == "nbias":
            vsg, cascode_down = vdd - gate, vdd - cascode_gate

            def middle_of(current):
                output = self.diode(receiver, current, 0.5 * vdd)
                return output, self.cascode_source(cascode, current, cascode_down, vdd - output)

            most = self.current(mirror, vsg, vdd - LEAST_VDS_V, 0.0)
            current = self.branch_current(lambda value: self.current(mirror, vsg, middle_of(value)[1], 0.0), start,
                                          most, mirror)
            output, middle_down = middle_of(current)
            return current, output, vdd - middle_down

        def middle_of(current):
            output = vdd - self.diode(receiver, current, 0.5 * vdd)
            return output, self.cascode_source(cascode, current, cascode_gate, output)

        most = self.current(mirror, gate, vdd - LEAST_VDS_V, 0.0)
        current = self.branch_current(lambda value: self.current(mirror, gate, middle_of(value)[1], 0.0), start,
                                      most, mirror)
        output, middle = middle_of(current)
        return current, output, middle

    # the whole block

    def solve(self, whole=True, gates=None):
        """The operating point. With gates (vcn, vcp) given, the cascode gates are held there instead of solved
        from their branches; without whole, only the core and the cascode bias are solved."""
        try:
            return self._solve(whole, gates)
        except TableError as error:
            raise LoopError(f"{self.corner}, {self.temp:g} C, {self.vdd:g} V: {error}") from None

    def _solve(self, whole, gates):
        vdd = self.vdd
        branches = {}
        if gates:
            self.vcn, self.vcp = gates
        else:
            for _ in range(BLOCK_PASSES):
                last = (self.vcn, self.vcp)
                current = self.running_current()
                _, _, _, nodes = self.core(current)
                self.vcn, branches["vcn_mid"], branches["vcn_branch"] = self.vcn_branch(nodes["vbp"])
                self.vcp, branches["vcp_mid"], branches["vcp_branch"] = self.vcp_branch(nodes["vbn"], self.vcn)
                if max(abs(self.vcn - last[0]), abs(self.vcp - last[1])) < NODE_TOLERANCE_V:
                    break
            else:
                raise LoopError(f"{self.corner}, {self.temp:g} C, {vdd:g} V: the cascode gates did not settle")

        current = self.running_current()
        _, point, current2, nodes = self.core(current)
        nodes.update(vcn=self.vcn, vcp=self.vcp)
        currents = {"p1": current, "p2": current2}
        if not gates:
            nodes.update(vcn_mid=branches["vcn_mid"], vcp_mid=branches["vcp_mid"])
            currents.update(vcn_branch=branches["vcn_branch"], vcp_branch=branches["vcp_branch"])
        gm = point.gm * self.devices["n1"]["fingers"]
        solution = Solution(self.corner, self.temp, vdd, current, gm, nodes["vr"] / current, point.slope, nodes,
                            currents)
        if not whole or gates:
            return solution

        vst, vst_kill, currents["startup"] = self.startup(nodes["vbn"], self.vcn)
        nodes.update(vst=vst, vst_kill=vst_kill)
        solution.leaks["injectors"] = self.injected(nodes)
        tree_nodes, tree_currents = self.tree(nodes)
        nodes.update(tree_nodes)
        currents.update(tree_currents)
        for tap in self.design["taps"]:
            tap_current, output, middle = self.tap(tap, dict(nodes, i1=current))
            currents[tap["name"]] = tap_current
            nodes[circuit.mid_net(tap["name"])] = middle
            nodes[tap["name"]] = output
        solution.headroom.update(self.headrooms(nodes))
        return solution

    def pass_at(self, gates):
        """One pass of the block with the cascode gates held at (vcn, vcp): I1, every tap's current, the gates that
        the cascode-bias branches then give, as solve() repeats it until they stop moving, and the nodes."""
        self.vcn, self.vcp = gates
        current = self.running_current()
        _, _, _, nodes = self.core(current)
        nodes.update(vcn=gates[0], vcp=gates[1], i1=current)
        vcn = self.vcn_branch(nodes["vbp"])[0]
        vcp = self.vcp_branch(nodes["vbn"], vcn)[0]
        self.vcn, self.vcp = gates
        nodes.update(self.tree(nodes)[0])
        taps = {tap["name"]: self.tap(tap, nodes)[0] for tap in self.design["taps"]}
        return current, taps, (vcn, vcp), nodes

    def headrooms(self, nodes):
        """VDS - VDSAT of every device that must stay saturated, in V, with a PMOS's voltages taken from VDD."""
        vdd, found = self.vdd, {}

        def nmos(name, gate, drain, source):
            found[name] = self.headroom_of(name, gate - source, drain - source, source)

        def pmos(name, gate, drain, source):
            found[name] = self.headroom_of(name, source - gate, source - drain, vdd - source)

        n = {**nodes, "VDD": vdd, "VSS": 0.0}
        for name, (kind, drain, gate, source) in {**circuit.CORE, **circuit.CASCODE_BIAS, **circuit.TREE,
                                                  **circuit.TREE_BIAS}.items():
            if name in SATURATED:
                (pmos if kind == "pmos" else nmos)(name, n[gate], n[drain], n[source])
        for tap in self.design["taps"]:
            name, middle = tap["name"], n[circuit.mid_net(tap["name"])]
            gate, cascode_gate = (n[net] for net in circuit.TAP_GATES[tap["kind"]])
            if tap["kind"] == "nbias":
                pmos(tap["mirror"], gate, middle, vdd)
                pmos(tap["cascode"], cascode_gate, n[name], middle)
            else:
                nmos(tap["mirror"], gate, middle, 0.0)
                nmos(tap["cascode"], cascode_gate, n[name], middle)
        return found


def solve(tables, design, corner, temp, vdd=None, whole=True, gates=None, resistor_factor=1.0):
    block = Loop(tables, design, corner, temp, vdd)
    block.resistor_factor = resistor_factor
    return block.solve(whole, gates)

"""The mismatch prediction: its shares, its worst condition, a hand value and a Monte Carlo of one mirror pair."""

import math
import statistics

import numpy
import pytest

from kongmbias import circuit, loop, mismatch, ngspice, sigma
from kongmbias.kits import model_library

TYPICAL = ("tt", 27.0, 1.8)
PAIRS = 200
SEED = 7


@pytest.fixture(scope="module")
def coefficients(full_tables):
    mismatch.build_or_reuse(full_tables.kit, full_tables.folder, log=lambda line: None, jobs=2)
    return mismatch.load(full_tables.folder, full_tables.kit)


@pytest.fixture(scope="module")
def typical(full_tables, coefficients, general):
    return sigma.predict_at(full_tables, coefficients, general.data, *TYPICAL)


# shares and the worst condition, with stand-ins

@pytest.mark.parametrize("contributions", [{"n2": 3.0, "p1": -1.0}, {"p1": -1.0, "n2": 3.0}])
def test_largest_share_is_named_in_either_order(contributions):
    figure = sigma.Figure("I1", contributions)
    assert figure.sigma_pct == pytest.approx(math.sqrt(10))
    assert figure.shares() == [("n2", pytest.approx(0.9)), ("p1", pytest.approx(0.1))]


def test_figure_without_variance_fails():
    with pytest.raises(sigma.PredictionError, match="no variance"):
        sigma.Figure("I1", {"n2": 0.0}).shares()


def stand_in(values):
    return sigma.Prediction(None, {name: sigma.Figure(name, {"n2": value}) for name, value in values.items()})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_is_the_greatest_tap_sigma_in_either_order(order, general):
    cold, warm = ("ss", -40.0, 1.62), ("ff", 125.0, 1.98)
    predictions = dict([(cold, stand_in({"NBIAS0": 7.0, "NBIAS1": 6.0, "PBIAS0": 12.5, "PBIAS1": 12.0, "I1": 20.0})),
                        (warm, stand_in({"NBIAS0": 5.0, "NBIAS1": 5.0, "PBIAS0": 12.6, "PBIAS1": 9.0, "I1": 1.0}))]
                       [::order])
    assert sigma.worst(predictions, general.data) == (pytest.approx(12.6), warm, "PBIAS0")


def test_worst_of_no_prediction_fails(general):
    with pytest.raises(sigma.PredictionError, match="no prediction"):
        sigma.worst({}, general.data)


# the general design

def test_stored_prediction_is_the_engine_s(typical, general):
    assert typical.sigmas() == pytest.approx(general.sigma_pct(TYPICAL), rel=1e-3)


def test_every_condition_holds_a_prediction(general):
    for condition in general.points:
        assert set(general.sigma_pct(condition)) == set(sigma.figure_names(general.data))


def test_the_core_cancels_in_a_tap_ratio(typical):
    ratio = typical.figures["PBIAS0/PBIAS1"]
    moving = {name for name, value in ratio.contributions.items() if abs(value) > 1e-9}
    assert moving <= {f"PBIAS{index}_{part}" for index in (0, 1) for part in ("mirror", "cascode", "receiver")}


def test_replica_adds_its_own_offset(typical):
    replica = typical.figures["I1 replica"]
    assert replica.sigma_pct ** 2 == pytest.approx(typical.figures["I1"].sigma_pct ** 2 +
                                                   replica.contributions["replica"] ** 2)


def test_mirror_contribution_by_hand(typical, full_tables, coefficients, general):
    # A PBIAS mirror moves its tap by its gm/ID times its own threshold sigma, both at its operating point: VGS on
    # the tree's vbn_tree, VDS on its middle node. Its cascode's source drops as the current grows, which takes a few
    # per cent of that back near the mirror's saturation edge, so the loop reads a little less than this bound.
    nodes = general.points[TYPICAL]
    mirror = general.block.device("PBIAS0_mirror")
    table = full_tables.get("nfet", "tt")
    gate = nodes[circuit.TAP_GATES["pbias"][0]]
    point = table.point(mirror.w_um, mirror.l_um, 27.0, gate, nodes["pbias0_mid"], 0.0)
    device = coefficients.instance("nfet", mirror.w_um, mirror.l_um) / math.sqrt(mirror.fingers)
    hand = 100 * point.gm / point.id * device
    found = abs(typical.figures["PBIAS0"].contributions["PBIAS0_mirror"])
    assert 0.95 * hand < found < hand


# one mirror pair against a Monte Carlo of its own

def pair_deck(kit, mirror, gate, drain):
    model = kit.DEVICES["nfet"]
    lines = ["* mirror pairs under mismatch", *ngspice.corner_section(model_library(kit), kit.MISMATCH_SECTION),
             f".option seed={SEED}", ".temp 27", f"Vg g 0 {gate!r}", f"Vd d 0 {drain!r}"]
    lines += [f"Xm{index} d g 0 0 {model} w={mirror.w_um:g} l={mirror.l_um:g} nf=1" for index in range(2 * PAIRS)]
    vectors = [f"@m.xm{index}.m{model}[id]" for index in range(2 * PAIRS)]
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors), "op",
              "wrdata currents.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_mirror_pair_against_its_own_monte_carlo(typical, general, tmp_path):
    # 200 pairs of one PBIAS mirror finger at the tap's operating point, its gate on the tree's vbn_tree. The
    # prediction's ratio of the two PBIAS taps comes from their mirrors, each of N fingers, so one finger's pair
    # reads sqrt(N) times that.
    nodes = general.points[TYPICAL]
    mirror = general.block.device("PBIAS0_mirror")
    gate = nodes[circuit.TAP_GATES["pbias"][0]]
    ngspice.run(pair_deck(general.kit, mirror, gate, nodes["pbias0_mid"]), tmp_path, "pairs")
    currents = numpy.loadtxt(tmp_path / "currents.txt", ndmin=2)[0, 1:]
    assert currents.shape == (2 * PAIRS,) and numpy.all(currents > 0)
    measured = 100 * statistics.stdev(numpy.log(currents[0::2] / currents[1::2]))

    contributions = typical.figures["PBIAS0/PBIAS1"].contributions
    predicted = math.hypot(contributions["PBIAS0_mirror"], contributions["PBIAS1_mirror"]) * math.sqrt(mirror.fingers)
    assert measured == pytest.approx(predicted, rel=0.15)


# printed lines

def test_lines_give_the_typical_and_the_worst_condition(general):
    cold = ("sf", -40.0, 1.62)
    predictions = {condition: stand_in({name: 12.6 if (condition, name) == (cold, "PBIAS0") else 5.0
                                        for name in sigma.figure_names(general.data)})
                   for condition in general.points}
    printed = sigma.lines(predictions, general.data, TYPICAL)
    assert printed[1] == "  at tt, 27 C, 1.8 V:"
    assert printed[2] == "    I1              5.00 %   n2 100 %"
    heading = printed[2 + len(sigma.figure_names(general.data))]
    assert heading == "  at sf, -40 C, 1.62 V, the greatest sigma of a tap current (PBIAS0, 12.60 %) over the 45 " \
                      "operating points:"
    assert "    PBIAS0         12.60 %   n2 100 %" in printed


def test_small_shares_are_left_out_of_the_line():
    figure = sigma.Figure("NBIAS0", {"n2": 10.0, "p1": 0.5, "p2": 0.9})
    assert sigma.figure_line(figure, 8) == "    NBIAS0    10.05 %   n2 99 %"


# the loop's shifts

def test_a_threshold_shift_reads_the_table_at_the_shifted_gate(full_tables, general):
    block = loop.Loop(full_tables, general.data, *TYPICAL)
    device = general.block.device("n2")
    table = full_tables.get("nfet", "tt")
    block.offsets = {"n2": 0.01}
    assert block.point("n2", 0.7, 0.2, 0.0) == table.point(device.w_um, device.l_um, 27.0, 0.69, 0.2, 0.0)
    assert block.vgs("n2", 1e-6, 0.2, 0.0) == pytest.approx(
        0.01 + table.vgs_for(1e-6 / device.fingers, device.w_um, device.l_um, 27.0, 0.2, 0.0), abs=1e-12)


def test_a_pass_at_the_solved_gates_gives_them_back(full_tables, general):
    block = loop.Loop(full_tables, general.data, *TYPICAL)
    solution = block.solve()
    gates = (solution.nodes["vcn"], solution.nodes["vcp"])
    current, taps, following, _ = block.pass_at(gates)
    assert current == pytest.approx(solution.i1_a, rel=1e-5)
    assert taps == pytest.approx({name: solution.currents[name] for name in taps}, rel=1e-5)
    assert following == pytest.approx(gates, abs=2e-5)


def test_a_singular_gate_fixed_point_fails(full_tables, coefficients, general, monkeypatch):
    # Bias branches that hand back whatever gates they are given leave the fixed point undetermined.
    passes = loop.Loop.pass_at

    def echoing(block, gates):
        current, taps, _, nodes = passes(block, gates)
        return current, taps, tuple(gates), nodes

    monkeypatch.setattr(loop.Loop, "pass_at", echoing)
    with pytest.raises(sigma.PredictionError, match="fixed point is singular"):
        sigma.predict_at(full_tables, coefficients, general.data, *TYPICAL)

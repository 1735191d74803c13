"""The dc and startup decks against a stand-in block whose tap currents are known by construction."""

import copy
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from kongmbias import benches, design_file, ngspice, report
from kongmbias.ngspice import SimulationError
from tests.benchrun import run
from tests.test_seeds import bench_design, stored

NOMINAL = 5e-6
LENGTH = benches.RUN_LENGTH_US


@pytest.fixture(scope="module")
def general():
    return bench_design()


def stand_in(taps, vr=None):
    """A block with the top cell's ports whose taps carry given currents in each of the bench's three runs.

    Each tap gives (running, zero state, start of its ramp in us, level reached in the ramp), as fractions of the
    nominal current. In the ramp the current rises linearly over 2 us from its start, so it crosses 90 % of the
    running current 1.8 us after the start when the level is 1. KLU aborts the run when an .ic falls on a node that
    a source drives directly or that has no element of its own in the matrix, so a source that holds vr feeds it
    through 1 ohm, and each tap has a 1 Tohm resistor to ground.
    """
    lines = [".subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1"]
    for net in benches.PROBES:
        if net == "vr" and vr is not None:
            lines += [f"Vvr vr_drive VSS {vr}", "Rvr vr_drive vr 1"]
        else:
            lines.append(f"R{net} {net} VSS 1meg")
    for name, (running, zero, begin, level) in taps.items():
        ramp = f"{level} * min(1, max(0, (time - {begin}e-6) / 2e-6))"
        shape = f"(start == 0 ? {running} : start == 1 ? {zero} : {ramp})"
        if name.startswith("NBIAS"):
            lines.append(f"B{name} VDD {name} I = {NOMINAL} * {shape}")
        else:
            lines.append(f"B{name} {name} VSS I = {NOMINAL} * {shape}")
        lines.append(f"R{name} {name} VSS 1e12")
    lines.append(".ends gmbias_general")
    return "\n".join(lines) + "\n"


def startup(general, folder, taps):
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "stand_in.spice"
    cell.write_text(stand_in(taps))
    return run(benches.startup(general), [cell], folder, tolerated=benches.may_fail(general))


def taps(**changed):
    base = {name: (1, 1, 10, 1) for name in ("NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")}
    return base | changed


CASES = {
    "latest_last": (taps(NBIAS0=(1, 1, 12, 1), PBIAS1=(1, 1, 15, 1)), 16.8),
    "latest_first": (taps(NBIAS0=(1, 1, 15, 1), PBIAS1=(1, 1, 12, 1)), 16.8),
    "never": (taps(PBIAS0=(1, 1, 10, 0.5)), LENGTH),
    "zero_state_low": (taps(NBIAS1=(1, 0.85, 10, 1)), 11.8),
}


@pytest.fixture(scope="module")
def results(general, tmp_path_factory):
    root = tmp_path_factory.mktemp("startup")
    with ThreadPoolExecutor(3) as pool:
        found = pool.map(lambda item: (item[0], startup(general, root / item[0], item[1][0])), CASES.items())
        return dict(found)


@pytest.mark.parametrize("case", ["latest_last", "latest_first", "never", "zero_state_low"])
def test_start_up_time_is_the_latest_tap(results, case):
    assert results[case]["t90_us"] == [pytest.approx(CASES[case][1], abs=0.05)]


def test_zero_state_is_each_tap_against_its_running_state(results):
    assert results["zero_state_low"]["zero_state_pct"] == pytest.approx([100, 85, 100, 100], abs=0.01)
    assert results["latest_last"]["zero_state_pct"] == pytest.approx([100] * 4, abs=0.01)


def dc(general, cell, folder):
    """The dc deck on a stand-in cell; the run's figures, or the error that ended it, and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(cell)
    deck = benches.dc(general).replace("Xdut", ".param start = 0\nXdut", 1)
    try:
        found = run(deck, [folder / "stand_in.spice"], folder)
    except SimulationError as error:
        found = error
    return found, (folder / "bench.out").read_text()


def drifting(percent):
    """Each running current grows steadily by `percent` of its nominal over the last quarter of the settling run,
    against a tolerance of 0.1 % of its end value."""
    slope = percent / 100 / (1 - benches.SETTLED) / (benches.SETTLE_US * 1e-6)
    return stand_in(taps()).replace("(start == 0 ? 1 :", f"(start == 0 ? 1 + time * {slope:.6g} :", 1)


def above_supply(volts):
    """vst held `volts` above the supply. KLU aborts the run when an .ic falls on a node that a source drives
    directly, so the source feeds vst through 1 ohm."""
    return stand_in(taps()).replace("Rvst vst VSS 1meg", f"Bvst vst_drive VSS V = V(VDD) + {volts}\nRvst vst_drive vst 1")


# The running-state guards are the same code in both decks, so they run on the shorter dc deck.
GUARDS = {
    "dead": stand_in(taps(PBIAS1=(0.24, 0, 10, 0))),
    "above_floor": stand_in(taps(PBIAS1=(0.26, 0.26, 10, 0.26))),
    "drift_0.11": drifting(0.11),
    "drift_0.09": drifting(0.09),
    "vr_-0.11": stand_in(taps(), vr=-0.11),
    "vr_-0.09": stand_in(taps(), vr=-0.09),
    "above_supply_0.11": above_supply(0.11),
    "above_supply_0.09": above_supply(0.09),
    "ratio": stand_in({name: (level, level, 0, level)
                       for name, level in {"NBIAS0": 1.0, "NBIAS1": 1.1, "PBIAS0": 0.9, "PBIAS1": 1.2}.items()}),
}


@pytest.fixture(scope="module")
def guards(general, tmp_path_factory):
    root = tmp_path_factory.mktemp("dc")
    with ThreadPoolExecutor(3) as pool:
        return dict(zip(GUARDS, pool.map(lambda case: dc(general, GUARDS[case], root / case), GUARDS)))


def voided(outcome, reason):
    found, log = outcome
    return isinstance(found, SimulationError) and "exited 1" in str(found) and f"void: {reason}" in log


def iref(outcome):
    found, log = outcome
    assert not isinstance(found, SimulationError), found
    return found["iref_ua"]


def test_dc_divides_each_tap_by_its_ratio(guards):
    assert iref(guards["ratio"]) == pytest.approx([10.0, 11.0, 9.0, 12.0], abs=1e-3)


def test_dead_running_state_voids_the_run(guards):
    assert voided(guards["dead"], "running state dead at PBIAS1")


def test_running_state_just_above_the_floor_runs(guards):
    assert iref(guards["above_floor"]) == pytest.approx([10, 10, 10, 2.6], abs=1e-3)


@pytest.mark.parametrize("percent, void", [(0.11, True), (0.09, False)])
def test_unsettled_running_state_voids_the_run(guards, percent, void):
    outcome = guards[f"drift_{percent}"]
    assert voided(outcome, "running state not settled at NBIAS0") == void
    assert void or len(iref(outcome)) == 4


@pytest.mark.parametrize("vr, void", [(-0.11, True), (-0.09, False)])
def test_net_below_ground_voids_the_run(guards, vr, void):
    outcome = guards[f"vr_{vr}"]
    assert voided(outcome, "vr outside the supply at the end of the running run") == void
    assert void or iref(outcome) == pytest.approx([10] * 4, abs=1e-3)


@pytest.mark.parametrize("above, void", [(0.11, True), (0.09, False)])
def test_net_above_the_supply_voids_the_run(guards, above, void):
    outcome = guards[f"above_supply_{above}"]
    assert voided(outcome, "vst outside the supply at the end of the running run") == void
    assert void or iref(outcome) == pytest.approx([10] * 4, abs=1e-3)


# seeds of the run's own condition

# kit devices stood in by resistors, for runs without the kit's models
STUBS = """.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
Rchannel d s 100k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1
Rchannel d s 100k
.ends"""


def first_values(design):
    """Control lines that print each seeded net's value at the start of the settling run as first_NET."""
    lines = []
    for net, node, _ in benches.seeded_nets(design):
        lines += [f"let first_{net.lower()} = {node}[0]", f'echo "first_{net.lower()} = $&first_{net.lower()}"']
    return "\n".join(lines)


def without_kit(general, marker, folder):
    """The dc deck on the stand-in under a header that sets the corner marker in place of the kit's models."""
    kit = general.kit
    deck = benches.dc(general).replace("Xdut", ".param start = 0\nXdut", 1).splitlines()
    header = [f".param {kit.CORNER_PARAMETER} = {marker:g}", ".param vdd=1.8", ".temp 27", STUBS, stand_in(taps())]
    try:
        found = ngspice.run("\n".join([deck[0], *header, *deck[1:]]) + "\n", folder, "bench")
    except SimulationError as error:
        found = error
    return found, (folder / "bench.out").read_text()


@pytest.mark.parametrize("marker, void", [(0.5, True), (0.015 + 2e-6, True), (0.015 + 0.5e-6, False), (0.015, False)])
def test_unknown_corner_voids_the_run_before_it_settles(general, tmp_path, marker, void):
    outcome = without_kit(general, marker, tmp_path)
    assert voided(outcome, "sw_vth0_sky130_fd_pr__nfet_01v8 of the models matches no corner of sky130") == void
    assert ("Initial Transient Solution" in outcome[1]) != void
    assert void or iref(outcome) == pytest.approx([10] * 4, abs=1e-3)


def test_dc_deck_starts_from_the_point_of_its_condition(general, tmp_path):
    """At ss, -40 C and 1.62 V, none of them the parameters' own values, under the kit's models."""
    deck = benches.dc(general).replace("Xdut", ".param start = 0\nXdut", 1)
    deck = deck.replace(".endc", first_values(general) + "\n.endc")
    (tmp_path / "stand_in.spice").write_text(stand_in(taps()))
    found = run(deck, [tmp_path / "stand_in.spice"], tmp_path, corner="ss", vdd=1.62, temp=-40)
    point = stored(general, "ss", -40.0, 1.62)
    assert {net: found[f"first_{net.lower()}"] for net in point} == {
        net: [pytest.approx(value, abs=1e-6)] for net, value in point.items()}


def test_report_deck_seeds_and_runs_each_temperature(general, tmp_path):
    """The report deck sets the temperature after the reset that brings the seeds, since the reset drops it."""
    data = copy.deepcopy(general.data)
    next(device for device in data["devices"] if device["name"] == "n1")["fingers"] = 1
    design = design_file.loaded(data)
    deck = report.deck(design).replace("Xdut", ".param start = 0\nXdut", 1)
    deck = deck.replace('echo "vr_v = $&report_vr"', 'echo "vr_v = $&report_vr"\n' + first_values(design))
    core = [".subckt core_stand_in vd1 vbn vr", "Xn1_0 vd1 vbn vr 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1", ".ends"]
    cell = stand_in(taps()).replace(".ends gmbias_general", "Xcore vd1 vbn vr core_stand_in\n.ends gmbias_general")
    (tmp_path / "stand_in.spice").write_text("\n".join(core) + "\n" + cell)
    found = ngspice.bench(deck, [tmp_path / "stand_in.spice"], tmp_path, "ss", "1.8", None)

    log = (tmp_path / "bench.out").read_text()
    assert [float(temp) for temp in re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)] == list(
        report.TEMPERATURES)
    for index, temp in enumerate(report.TEMPERATURES):
        for net, value in stored(design, "ss", temp, 1.8).items():
            assert found[f"first_{net.lower()}"][index] == pytest.approx(value, abs=1e-6), (temp, net)

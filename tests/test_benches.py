"""The dc and startup decks against a stand-in block whose tap currents are known by construction."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches
from kongmbias.ngspice import SimulationError
from kongmbias.first_cut import design
from kongmbias.spec import load
from tests.benchrun import run

GENERAL = Path(__file__).parent.parent / "designs" / "general.toml"
NOMINAL = 5e-6
LENGTH = benches.RUN_LENGTH_US


@pytest.fixture(scope="module")
def general():
    return design(load(GENERAL))


def stand_in(taps, vr=None):
    """A block with the top cell's ports whose taps carry given currents in each of the bench's three runs.

    Each tap gives (running, zero state, start of its ramp in us, level reached in the ramp), as fractions of the
    nominal current. In the ramp the current rises linearly over 2 us from its start, so it crosses 90 % of the
    running current 1.8 us after the start when the level is 1.
    """
    lines = [".subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1"]
    for net in benches.PROBES:
        lines.append(f"V{net} {net} VSS {vr}" if net == "vr" and vr is not None else f"R{net} {net} VSS 1meg")
    for name, (running, zero, begin, level) in taps.items():
        ramp = f"{level} * min(1, max(0, (time - {begin}e-6) / 2e-6))"
        shape = f"(start == 0 ? {running} : start == 1 ? {zero} : {ramp})"
        if name.startswith("NBIAS"):
            lines.append(f"B{name} VDD {name} I = {NOMINAL} * {shape}")
        else:
            lines.append(f"B{name} {name} VSS I = {NOMINAL} * {shape}")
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


def drifting(slope):
    """Each running current grows by `slope` per second of its nominal, 0.11 % or 0.09 % over the last quarter of
    the settling run for 220 and 180, against a tolerance of 0.1 %."""
    return stand_in(taps()).replace("(start == 0 ? 1 :", f"(start == 0 ? 1 + time * {slope} :", 1)


def above_supply(volts):
    """vst held `volts` above the supply. KLU aborts the run when an .ic falls on a node that a source drives
    directly, so the source feeds vst through 1 ohm."""
    return stand_in(taps()).replace("Rvst vst VSS 1meg", f"Bvst vst_drive VSS V = V(VDD) + {volts}\nRvst vst_drive vst 1")


# The running-state guards are the same code in both decks, so they run on the shorter dc deck.
GUARDS = {
    "dead": stand_in(taps(PBIAS1=(0.24, 0, 10, 0))),
    "above_floor": stand_in(taps(PBIAS1=(0.26, 0.26, 10, 0.26))),
    "drift_220": drifting(220),
    "drift_180": drifting(180),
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


@pytest.mark.parametrize("slope, void", [(220, True), (180, False)])
def test_unsettled_running_state_voids_the_run(guards, slope, void):
    outcome = guards[f"drift_{slope}"]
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

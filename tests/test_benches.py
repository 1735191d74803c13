"""The dc and startup decks against a stand-in block whose tap currents are known by construction."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kongmbias import benches, netlist
from kongmbias.ngspice import SimulationError
from kongmbias.spec import design, load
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
    with ThreadPoolExecutor(4) as pool:
        found = pool.map(lambda item: (item[0], startup(general, root / item[0], item[1][0])), CASES.items())
        return dict(found)


@pytest.mark.parametrize("case", ["latest_last", "latest_first", "never", "zero_state_low"])
def test_start_up_time_is_the_latest_tap(results, case):
    assert results[case]["t90_us"] == [pytest.approx(CASES[case][1], abs=0.05)]


def test_zero_state_is_each_tap_against_its_running_state(results):
    assert results["zero_state_low"]["zero_state_pct"] == pytest.approx([100, 85, 100, 100], abs=0.01)
    assert results["latest_last"]["zero_state_pct"] == pytest.approx([100] * 4, abs=0.01)


def test_dead_running_state_voids_the_run(general, tmp_path):
    with pytest.raises(SimulationError, match="exited 1"):
        startup(general, tmp_path, taps(PBIAS1=(0.24, 0, 10, 0)))
    assert "void: running state dead at PBIAS1" in (tmp_path / "bench.out").read_text()


def test_running_state_just_above_the_floor_runs(general, tmp_path):
    found = startup(general, tmp_path, taps(PBIAS1=(0.26, 0.26, 10, 0.26)))
    assert found["zero_state_pct"][3] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("slope, void", [(220, True), (180, False)])
def test_unsettled_running_state_voids_the_run(general, tmp_path, slope, void):
    """A running current that grows by `slope` per second of its nominal moves 0.11 % or 0.09 % over the last
    quarter of the settling run, against a tolerance of 0.1 %."""
    drifting = stand_in(taps()).replace("(start == 0 ? 1 :", f"(start == 0 ? 1 + time * {slope} :", 1)
    (tmp_path / "stand_in.spice").write_text(drifting)
    deck = benches.startup(general)
    if void:
        with pytest.raises(SimulationError, match="exited 1"):
            run(deck, [tmp_path / "stand_in.spice"], tmp_path, tolerated=benches.may_fail(general))
        assert "void: running state not settled at NBIAS0" in (tmp_path / "bench.out").read_text()
    else:
        assert run(deck, [tmp_path / "stand_in.spice"], tmp_path, tolerated=benches.may_fail(general))["t90_us"]


def test_dc_divides_each_tap_by_its_ratio(general, tmp_path):
    currents = {"NBIAS0": 1.0, "NBIAS1": 1.1, "PBIAS0": 0.9, "PBIAS1": 1.2}
    (tmp_path / "stand_in.spice").write_text(stand_in({name: (level, level, 0, level) for name, level in currents.items()}))
    deck = benches.dc(general).replace("Xdut", ".param start = 0\nXdut", 1)
    found = run(deck, [tmp_path / "stand_in.spice"], tmp_path)
    assert found["iref_ua"] == pytest.approx([10.0, 11.0, 9.0, 12.0], abs=1e-3)


@pytest.mark.parametrize("vr, void", [(-0.11, True), (-0.09, False)])
def test_net_below_ground_voids_the_run(general, tmp_path, vr, void):
    (tmp_path / "stand_in.spice").write_text(stand_in(taps(), vr=vr))
    deck = benches.dc(general).replace("Xdut", ".param start = 0\nXdut", 1)
    if void:
        with pytest.raises(SimulationError, match="exited 1"):
            run(deck, [tmp_path / "stand_in.spice"], tmp_path)
        assert "void: vr outside the supply at the end of the running run" in (tmp_path / "bench.out").read_text()
    else:
        assert run(deck, [tmp_path / "stand_in.spice"], tmp_path)["iref_ua"] == pytest.approx([10] * 4, abs=1e-3)


@pytest.mark.parametrize("above, void", [(0.11, True), (0.09, False)])
def test_net_above_the_supply_voids_the_run(general, tmp_path, above, void):
    text = stand_in(taps()).replace("Rvst vst VSS 1meg", f"Bvst vst VSS V = V(VDD) + {above}")
    (tmp_path / "stand_in.spice").write_text(text)
    found = None
    try:
        found = run(benches.startup(general), [tmp_path / "stand_in.spice"], tmp_path, tolerated=benches.may_fail(general))
    except SimulationError:
        pass
    log = (tmp_path / "bench.out").read_text()
    assert ("void: vst outside the supply at the end of the running run" in log) == void
    assert (found is None) == void

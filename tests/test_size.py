"""Tests of the sizing engine: finger counts, refusals, the supply budget and the headroom."""

import json
from fractions import Fraction
from pathlib import Path

import pytest

from kongmbias import cli, design_file, loop, size
from kongmbias.spec import load
from spec_files import writer

ROOT = Path(__file__).resolve().parent.parent
HALF = Fraction(1, 2)


@pytest.fixture
def case(tmp_path):
    return writer(tmp_path)


# finger counts

def test_p1_fingers_of_the_general_taps():
    assert size.p1_fingers(load(ROOT / "designs" / "general.toml"), HALF) == 8


@pytest.mark.parametrize("ratio, m, fingers", [
    (0.5, HALF, 8),
    (0.25, HALF, 8),
    (0.3, HALF, 20),
    (0.125, HALF, 16),
    (0.5, Fraction(1, 4), 8),
])
def test_p1_fingers_serve_each_nbias_ratio(case, ratio, m, fingers):
    spec = load(case(("tap[0].ratio", ratio)))
    assert size.p1_fingers(spec, m) == fingers


def test_n2_counts_give_every_pbias_mirror_an_even_count(case):
    spec = load(case(("tap[2].ratio", 0.75)))
    # 0.75 * n2 / (1/2) must be even: n2 a multiple of 4
    assert size.n2_counts(spec, HALF, 32) == [4, 8]


def test_n2_counts_keep_mk_between_its_bounds():
    spec = load(ROOT / "designs" / "general.toml")
    counts = size.n2_counts(spec, HALF, 32)
    assert all(size.LEAST_MK <= 0.5 * 32 / count <= size.LARGEST_MK for count in counts)
    assert counts == [4, 6, 8, 10]


def test_receiver_fingers_follow_n1():
    spec = load(ROOT / "designs" / "general.toml")
    assert size.receiver_fingers(spec.taps[0], 14) == 7
    assert size.receiver_fingers(spec.taps[0], 13) is None


def test_designed_receivers_keep_n1s_finger(general):
    devices = {device["name"]: device for device in general["devices"]}
    n1 = devices["n1"]
    for tap in general["taps"]:
        receiver = tap["receiver"]
        if tap["kind"] == "nbias":
            assert (receiver["w_um"], receiver["l_um"]) == (n1["w_um"], n1["l_um"])
            assert receiver["fingers"] == tap["ratio"] * n1["fingers"]


def test_design_of_a_candidate_passes_the_design_check():
    spec = load(ROOT / "designs" / "general.toml")
    candidate = size.Candidate(spec, (1.0, 1.0), 32, 4, HALF, (4.0, 1.0), 8)
    candidate.resistor = (4, 4.19)
    design = candidate.design()
    design["operating_points"] = json.loads((ROOT / "views" / "general" / "design.json").read_text())[
        "operating_points"]
    design_file.check(design)
    fingers = {device["name"]: device["fingers"] for device in design["devices"]}
    assert (fingers["n1"], fingers["n2"], fingers["p1"], fingers["p2"]) == (32, 4, 8, 4)
    assert [tap["fingers"] for tap in design["taps"]] == [4, 4, 4, 4]
    assert design["k"] == 8 and design["m"] == 0.5


# refusals before the tables

def refused(path, key, words, tmp_path, capsys):
    """kon-gmbias size prints one line naming the file, the key and the reason, and writes nothing."""
    output = tmp_path / "build"
    output.mkdir()
    status = cli.main(["size", str(path), "--tables", str(ROOT / "build" / "gmid"), "--jobs", "1",
                       "-o", str(output / "design.json")])
    error = capsys.readouterr().err
    lines = [line for line in error.splitlines() if not line.startswith("size: ")]
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"{path}: key '{key}': ")
    assert words in lines[0]
    assert list(output.iterdir()) == []


def test_ratio_of_no_whole_count_is_refused(case, tmp_path, capsys):
    path = case(("tap[1].ratio", 0.333))
    refused(path, "tap[1].ratio", "needs a whole, even finger count", tmp_path, capsys)


def test_pbias_ratio_of_no_whole_count_is_refused(case, tmp_path, capsys):
    path = case(("tap[3].ratio", 0.3333))
    refused(path, "tap[3].ratio", "of n2's current needs a whole, even finger count", tmp_path, capsys)


def test_unreachable_gm_is_refused(case, full_tables, tmp_path, capsys):
    # 1000 uS at 10 uA is a gm/ID of 100, past the weak-inversion limit of about 1/(n*UT)
    path = case(("reference.gm_us", 1000.0))
    refused(path, "reference.gm_us", "no length and finger count of nfet_01v8 gives 1000 uS", tmp_path, capsys)


@pytest.mark.parametrize("past, refused", [(1.001, True), (0.999, False)])
def test_gm_just_past_the_tolerance_of_the_strongest_n1(full_tables, past, refused):
    spec = load(ROOT / "designs" / "general.toml")
    engine = size.Engine(spec, full_tables, jobs=1, log=lambda line: None)
    found = []
    for width, length in size.gmid.sizes(full_tables.grid, "nfet"):
        for count in range(2, size.MOST_FINGERS + 1, 2):
            if length in size.UNIT_LENGTHS:
                try:
                    found.append(engine.typical.n1_gm(width, length, count, engine.current))
                except size.TableError:
                    pass
    strongest = max(found)
    engine.gm = strongest * (1 + size.GM_TOLERANCE) * past
    if refused:
        with pytest.raises(size.SizingError) as caught:
            engine.reachable()
        assert caught.value.key == "reference.gm_us"
    else:
        engine.reachable()


def test_unreachable_current_is_refused(case, full_tables, tmp_path, capsys):
    path = case(("reference.current_ua", 1e6), ("reference.gm_us", 1e6))
    refused(path, "reference.current_ua", "outside the gate range", tmp_path, capsys)


def test_resistor_that_no_string_makes_is_refused(full_tables):
    typical = size.Typical(full_tables)
    with pytest.raises(size.SizingError) as caught:
        typical.resistor_length(50.0, 10e-6)
    assert caught.value.key == "reference.current_ua"


def test_resistor_string_drops_what_is_asked(full_tables):
    typical = size.Typical(full_tables)
    segments, length = typical.resistor_length(0.08, 10e-6)
    assert segments % 2 == 0 and length <= size.LONGEST_SEGMENT
    drop = segments * typical.resistor.voltage_for(10e-6, size.RESISTOR_WIDTH, length, 27.0)
    assert drop == pytest.approx(0.08, rel=2e-3)


# supply budget

def solution(corner, temp, vdd, supply_ua, headroom=None, injected=0.0):
    currents = {"p1": supply_ua * 1e-6}
    return loop.Solution(corner, temp, vdd, 10e-6, 184e-6, 7000.0, 1.2, {}, currents, headroom or {},
                         leaks={"injectors": injected})


def budget_points(values):
    return {(corner, 125.0, 1.98): solution(corner, 125.0, 1.98, value) for corner, value in values}


@pytest.mark.parametrize("values", [[("tt", 48.0), ("ss", 52.5)], [("ss", 52.5), ("tt", 48.0)]])
def test_budget_picks_the_greatest_corner_in_either_order(values):
    current, condition = size.supply_budget(budget_points(values))
    assert current == pytest.approx(52.5e-6)
    assert condition == "ss, 125 C, 1.98 V"


def test_budget_reads_only_125_c_and_1_98_v():
    points = budget_points([("tt", 40.0)])
    points[("ff", 27.0, 1.98)] = solution("ff", 27.0, 1.98, 80.0)
    assert size.supply_budget(points)[0] == pytest.approx(40e-6)


def test_budget_just_past_60_ua_is_refused():
    with pytest.raises(size.SizingError) as caught:
        size.check_budget(size.supply_budget(budget_points([("ss", 60.01)])))
    assert caught.value.key == "reference.current_ua"
    assert "60.0 uA at ss, 125 C, 1.98 V, over 60 uA" in caught.value.reason


def test_budget_at_60_ua_passes():
    size.check_budget(size.supply_budget(budget_points([("ss", 59.99)])))


def test_budget_without_its_condition_fails():
    with pytest.raises(size.SizingError):
        size.supply_budget({("tt", 27.0, 1.8): solution("tt", 27.0, 1.8, 30.0)})


# headroom

def headroom_points(first, second):
    points = {condition: solution(*condition, 30.0, {"n1": 0.2, "p1": 0.2}) for condition in size.HEADROOM_CONDITIONS}
    points[size.HEADROOM_CONDITIONS[0]].headroom.update(n2=first)
    points[size.HEADROOM_CONDITIONS[2]].headroom.update(n2=second)
    return points


@pytest.mark.parametrize("first, second, where", [(0.03, 0.05, "ss, -40 C, 1.62 V"), (0.05, 0.03, "sf, 125 C, 1.62 V")])
def test_headroom_picks_the_least_in_either_order(first, second, where):
    value, name, condition = size.worst_headroom(headroom_points(first, second))
    assert (value, name, condition) == (0.03, "n2", where)


def test_headroom_just_below_zero_is_refused():
    with pytest.raises(size.SizingError) as caught:
        size.check_headroom(headroom_points(-0.001, 0.05))
    assert caught.value.key == "supply.vdd_v"
    assert "n2 has -1 mV of headroom (VDS - VDSAT) at ss, -40 C, 1.62 V" in caught.value.reason


def test_headroom_just_above_zero_passes():
    size.check_headroom(headroom_points(0.001, 0.05))


def test_headroom_without_its_condition_fails():
    points = headroom_points(0.1, 0.1)
    del points[size.HEADROOM_CONDITIONS[1]]
    with pytest.raises(size.SizingError, match="no operating point at ss, 125 C, 1.62 V"):
        size.worst_headroom(points)


def test_headroom_of_a_point_without_figures_fails():
    points = headroom_points(0.1, 0.1)
    points[size.HEADROOM_CONDITIONS[1]].headroom.clear()
    with pytest.raises(size.SizingError, match="holds no headroom"):
        size.worst_headroom(points)


# injectors

def test_injectors_just_past_their_share_are_refused():
    points = {("tt", 27.0, 1.8): solution("tt", 27.0, 1.8, 30.0, injected=10e-6 * 1.01e-3)}
    with pytest.raises(size.SizingError, match="injectors still draw"):
        size.check_injectors(points)


def test_injectors_within_their_share_pass():
    size.check_injectors({("tt", 27.0, 1.8): solution("tt", 27.0, 1.8, 30.0, injected=10e-6 * 0.99e-3)})


# the sized block in design.json

def test_committed_design_holds_every_condition(general):
    conditions = {(point["corner"], point["temp_c"], point["vdd_v"]) for point in general["operating_points"]}
    assert len(conditions) == len(general["operating_points"]) == 45


def test_committed_design_meets_its_targets(general):
    typical = next(point for point in general["operating_points"]
                   if (point["corner"], point["temp_c"], point["vdd_v"]) == ("tt", 27.0, 1.8))
    assert typical["i1_ua"] == pytest.approx(general["current_ua"], rel=size.CURRENT_TOLERANCE)
    assert typical["gm_us"] == pytest.approx(general["gm_us"], rel=size.GM_TOLERANCE)
    spread = [100 * (point["gmr"] / typical["gmr"] - 1) for point in general["operating_points"]
              if point["vdd_v"] == {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}[point["corner"]]]
    assert max(abs(value) for value in spread) <= size.SPREAD_LIMIT_PCT
    budget = max(point["supply_ua"] for point in general["operating_points"]
                 if (point["temp_c"], point["vdd_v"]) == size.BUDGET_CONDITION)
    assert budget <= size.BUDGET_LIMIT_UA


# mirror ratios

def test_a_ratio_that_one_m_cannot_serve_leaves_the_other(monkeypatch):
    monkeypatch.setattr(size, "MIRROR_RATIOS", (HALF, Fraction(1, 8)))
    monkeypatch.setattr(size, "MOST_FINGERS", 8)
    # 8 p1 fingers give p2 one finger at m = 1/8, which is odd
    assert size.mirror_ratios(load(ROOT / "designs" / "general.toml")) == [HALF]


def test_a_ratio_that_no_m_serves_is_refused(case, monkeypatch):
    monkeypatch.setattr(size, "MIRROR_RATIOS", (HALF, Fraction(1, 8)))
    monkeypatch.setattr(size, "MOST_FINGERS", 8)
    with pytest.raises(size.SizingError) as caught:
        size.mirror_ratios(load(case(("tap[0].ratio", 0.375))))
    assert caught.value.key == "tap[0].ratio"


# missing and garbled tables

def test_missing_tables_stop_the_engine_in_one_line(tmp_path, capsys):
    output = tmp_path / "design.json"
    status = cli.main(["size", str(ROOT / "designs" / "general.toml"), "--tables", str(tmp_path / "none"),
                       "--jobs", "1", "-o", str(output)])
    lines = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(lines) == 1 and "no table; run kon-gmbias gmid" in lines[0]
    assert not output.exists()


def test_garbled_table_stops_the_engine_in_one_line(tmp_path, capsys):
    folder = tmp_path / "gmid" / "sky130"
    folder.mkdir(parents=True)
    (folder / "nfet_tt.npz").write_bytes(b"not a table")
    output = tmp_path / "design.json"
    status = cli.main(["size", str(ROOT / "designs" / "general.toml"), "--tables", str(tmp_path / "gmid"),
                       "--jobs", "1", "-o", str(output)])
    lines = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(lines) == 1 and "not a readable table" in lines[0]
    assert not output.exists()

"""Tests of the sizing engine: finger counts, refusals, the supply budget, the headroom and the spread."""

import copy
import math
import json
import os
import re
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from kongmbias import cli, design_file, loop, mismatch, sigma, size, tree
from kongmbias.spec import load
from spec_files import writer

ROOT = Path(__file__).resolve().parent.parent
HALF = Fraction(1, 2)


@pytest.fixture
def case(tmp_path):
    return writer(tmp_path)


# finger counts

QUARTER = Fraction(1, 4)


def test_p1_fingers_of_the_general_mirror():
    assert size.p1_fingers(HALF, QUARTER) == 8


@pytest.mark.parametrize("m, length, fingers", [
    (HALF, 1.0, 8),
    (Fraction(1, 4), 1.0, 8),
    (Fraction(1, 8), 1.0, 16),
    (HALF, 0.5, 4),
    (HALF, 2.0, 16),
    (HALF, 4.0, 32),
])
def test_p1_fingers_give_an_even_p2_and_a_whole_copy(m, length, fingers):
    count = size.p1_fingers(m, QUARTER, length)
    assert count == fingers
    assert count >= size.LEAST_P1_FINGERS * length
    assert size.even_whole(m * count) and tree.copy_fingers(count, QUARTER)

    # the fewest: no smaller even count of at least the least gives both
    least = int(round(size.LEAST_P1_FINGERS * length))
    assert not [smaller for smaller in range(least, count, 2)
                if size.even_whole(m * smaller) and tree.copy_fingers(smaller, QUARTER)]


def test_p1_fingers_grow_for_a_smaller_copy():
    # a sixteenth of 8 fingers is a half, and of 16 a whole one
    assert size.p1_fingers(HALF, Fraction(1, 16)) == 16


def test_p1_fingers_that_no_count_serves_are_refused(monkeypatch):
    monkeypatch.setattr(size, "MOST_FINGERS", 8)
    # 8 fingers at m = 1/8 leave p2 one finger, which is odd
    with pytest.raises(size.SizingError) as caught:
        size.p1_fingers(Fraction(1, 8), QUARTER)
    assert caught.value.key == "tap"


def test_n2_counts_keep_mk_between_its_bounds():
    counts = size.n2_counts(HALF, 32)
    assert all(size.LEAST_MK <= 0.5 * 32 / count <= size.LARGEST_MK for count in counts)
    assert counts == [4, 6, 8, 10]


def test_a_pbias_ratio_no_longer_limits_n2(case):
    # 0.75 once needed n2 a multiple of 4; its mirror now counts the tree's reference fingers
    spec = load(case(("tap[2].ratio", 0.75)))
    assert size.mirror_ratios(spec, QUARTER) == list(size.MIRROR_RATIOS)
    assert size.n2_counts(HALF, 32) == [4, 6, 8, 10]


def test_receiver_fingers_follow_n1():
    spec = load(ROOT / "designs" / "general.toml")
    assert size.receiver_fingers(spec.taps[0], 14) == 7
    assert size.receiver_fingers(spec.taps[0], 13) is None


def test_designed_receivers_keep_n1s_finger(general):
    devices = {device["name"]: device for device in general.data["devices"]}
    n1 = devices["n1"]
    for tap in general.data["taps"]:
        receiver = tap["receiver"]
        if tap["kind"] == "nbias":
            assert (receiver["w_um"], receiver["l_um"]) == (n1["w_um"], n1["l_um"])
            assert receiver["fingers"] == tap["ratio"] * n1["fingers"]


def test_design_of_a_candidate_passes_the_design_check():
    spec = load(ROOT / "designs" / "general.toml")
    forms = (tree.Form("nfet", 4.0, 8.0, 2, (4, 4), 12.8, 0.55), tree.Form("pfet", 4.0, 4.0, 6, (12, 12), 13.5, 0.8))
    candidate = size.Candidate(spec, (1.0, 1.0), 32, 4, HALF, (4.0, 1.0), 8, forms=forms)
    candidate.resistor = (4, 4.19)
    design = candidate.design()
    design["operating_points"] = json.loads((ROOT / "views" / "general" / "design.json").read_text())[
        "operating_points"]
    design_file.check(design)
    fingers = {device["name"]: device["fingers"] for device in design["devices"]}
    assert (fingers["n1"], fingers["n2"], fingers["p1"], fingers["p2"]) == (32, 4, 8, 4)
    assert design["k"] == 8 and design["m"] == 0.5

    # the tree: a quarter of p1 in the copy, the forms' references, and taps of half I1 on them
    assert (fingers["pbias_copy"], fingers["pbias_copy_cascode"]) == (2, 2)
    assert (fingers["pbias_reference"], fingers["nbias_copy"], fingers["nbias_reference"]) == (2, 2, 6)
    assert [tap["fingers"] for tap in design["taps"]] == [12, 12, 4, 4]
    kinds = {device["name"]: (device["kind"], device["w_um"], device["l_um"]) for device in design["devices"]}
    assert kinds["NBIAS0_mirror"] == kinds["nbias_reference"] == ("pmos", 4.0, 4.0)
    assert kinds["PBIAS0_mirror"] == kinds["pbias_reference"] == ("nmos", 4.0, 8.0)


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
    refused(path, "tap[1].ratio", "finger count of a tap mirror whose reference carries", tmp_path, capsys)


def test_pbias_ratio_of_no_whole_count_is_refused(case, tmp_path, capsys):
    path = case(("tap[3].ratio", 0.3333))
    refused(path, "tap[3].ratio", "finger count of a tap mirror whose reference carries", tmp_path, capsys)


@pytest.mark.parametrize("ratio, refused", [(0.03125, False), (0.015625, True)])
def test_ratio_just_past_the_largest_reference_is_refused(case, ratio, refused):
    # at a quarter of I1, 1/32 gets an even tap mirror on a reference of 16 fingers and 1/64 needs one of 32
    spec = load(case(("tap[2].ratio", ratio)))
    if refused:
        with pytest.raises(size.SizingError) as caught:
            size.check_taps(spec, HALF, QUARTER)
        assert caught.value.key == "tap[2].ratio"
        assert f"{tree.MOST_REFERENCE_FINGERS} fingers gives one" in caught.value.reason
    else:
        size.check_taps(spec, HALF, QUARTER)


def test_unreachable_gm_is_refused(case, full_tables, tmp_path, capsys):
    # 1000 uS at 10 uA is a gm/ID of 100, past the weak-inversion limit of about 1/(n*UT)
    path = case(("reference.gm_us", 1000.0))
    refused(path, "reference.gm_us", "no length and finger count of nfet_01v8 gives 1000 uS anywhere in I1's band "
                                     "of 7 to 13 uA", tmp_path, capsys)


def strongest_n1(engine, current):
    """The greatest gm of any n1 that the engine may size, at current, in S."""
    found = []
    for width, length, count in engine.n1_options():
        try:
            found.append(engine.typical.n1_gm(width, length, count, current))
        except size.TableError:
            pass
    return max(found)


@pytest.mark.parametrize("check, at", [("reachable", 1.0), ("reachable_in_band", 1 + size.CURRENT_BAND)])
@pytest.mark.parametrize("past, refused", [(1.001, True), (0.999, False)])
def test_gm_just_past_the_tolerance_of_the_strongest_n1(full_tables, check, at, past, refused):
    # at the spec's current, and at the top of the band for the check before centring
    engine = size.Engine(load(ROOT / "designs" / "general.toml"), full_tables, jobs=1, log=lambda line: None)
    engine.gm = strongest_n1(engine, engine.current * at) * (1 + size.GM_TOLERANCE) * past
    if refused:
        with pytest.raises(size.SizingError) as caught:
            getattr(engine, check)()
        assert caught.value.key == "reference.gm_us"
    else:
        getattr(engine, check)()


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

def solution(corner, temp, vdd, supply_ua, headroom=None, injected=0.0, gmr=1.3):
    currents = {"p1": supply_ua * 1e-6}
    return loop.Solution(corner, temp, vdd, 10e-6, 184e-6, gmr / 184e-6, 1.2, {}, currents, headroom or {},
                         leaks={"injectors": injected})


def points(*entries):
    """{condition: Solution} of (corner, temp, vdd, supply in uA, headroom, gmr) entries, in the order given."""
    return {(corner, temp, vdd): solution(corner, temp, vdd, supply, dict(headroom), gmr=gmr)
            for corner, temp, vdd, supply, headroom, gmr in entries}


def budget_points(values):
    return {(corner, 125.0, 1.98): solution(corner, 125.0, 1.98, value) for corner, value in values}


@pytest.mark.parametrize("values", [[("tt", 48.0), ("ss", 52.5)], [("ss", 52.5), ("tt", 48.0)]])
def test_budget_picks_the_greatest_corner_in_either_order(values):
    current, condition = size.supply_budget(budget_points(values))
    assert current == pytest.approx(52.5e-6)
    assert condition == "ss, 125 C, 1.98 V"


@pytest.mark.parametrize("order", [1, -1])
def test_budget_reads_every_condition_given(order):
    entries = [("ss", 125.0, 1.98, 44.0, {}, 1.2), ("ff", 27.0, 1.62, 45.0, {}, 1.2)][::order]
    assert size.supply_budget(points(*entries)) == (pytest.approx(45e-6), "ff, 27 C, 1.62 V")


def test_budget_just_past_60_ua_is_refused():
    with pytest.raises(size.SizingError) as caught:
        size.check_budget(size.supply_budget(budget_points([("ss", 60.01)])))
    assert caught.value.key == "reference.current_ua"
    assert "60.0 uA at ss, 125 C, 1.98 V, over 60 uA" in caught.value.reason


def test_budget_at_60_ua_passes():
    size.check_budget(size.supply_budget(budget_points([("ss", 59.99)])))


def test_budget_of_no_point_fails():
    with pytest.raises(size.SizingError, match="no operating point to budget"):
        size.supply_budget({})


# headroom

def headroom_points(first, second):
    """Every headroom condition, n2 given first at ss, -40 C and second at sf, 125 C."""
    points = {condition: solution(*condition, 30.0, {"n1": 0.2, "p1": 0.2}) for condition in size.HEADROOM_CONDITIONS}
    points[("ss", -40.0, 1.62)].headroom.update(n2=first)
    points[("sf", 125.0, 1.62)].headroom.update(n2=second)
    return points


@pytest.mark.parametrize("first, second, where", [(0.03, 0.05, "ss, -40 C, 1.62 V"), (0.05, 0.03, "sf, 125 C, 1.62 V")])
def test_headroom_picks_the_least_in_either_order(first, second, where):
    value, name, condition = size.worst_headroom(headroom_points(first, second))
    assert (value, name, condition) == (0.03, "n2", where)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_reads_every_condition_given(order):
    # the least need not lie at a condition that the candidates' screen solves
    entries = [("ss", -40.0, 1.62, 30.0, {"vcp_sink": 0.053}, 1.2),
               ("fs", -40.0, 1.62, 30.0, {"vcp_sink": 0.043}, 1.2)][::order]
    assert size.worst_headroom(points(*entries)) == (0.043, "vcp_sink", "fs, -40 C, 1.62 V")


def test_headroom_just_below_zero_is_refused():
    with pytest.raises(size.SizingError) as caught:
        size.check_headroom(headroom_points(-0.001, 0.05))
    assert caught.value.key == "supply.vdd_v"
    assert "n2 has -1.0 mV of headroom (VDS - VDSAT) at ss, -40 C, 1.62 V" in caught.value.reason


def test_headroom_just_above_zero_passes():
    size.check_headroom(headroom_points(0.001, 0.05))


def floor_points(value):
    """Stand-ins that hold headroom alone, vcp_sink's at fs, -40 C the least."""
    return {("ss", 125.0, 1.62): SimpleNamespace(headroom={"n2": 0.2, "p1": 0.15}),
            ("fs", -40.0, 1.62): SimpleNamespace(headroom={"n2": 0.2, "vcp_sink": value})}


def test_headroom_just_under_the_floor_is_refused():
    with pytest.raises(size.SizingError) as caught:
        size.check_headroom(floor_points(0.049), size.HEADROOM_FLOOR_V)
    assert caught.value.key == "supply.vdd_v"
    assert caught.value.reason == ("vcp_sink has 49.0 mV of headroom (VDS - VDSAT) at fs, -40 C, 1.62 V, under the "
                                   "floor of 50.0 mV")


@pytest.mark.parametrize("value, refused", [(size.HEADROOM_FLOOR_V - 1e-4, True),
                                            (size.HEADROOM_FLOOR_V + 1e-4, False)])
def test_headroom_floor_just_past_and_just_inside(value, refused):
    if refused:
        with pytest.raises(size.SizingError, match="vcp_sink has"):
            size.check_headroom(floor_points(value), size.HEADROOM_FLOOR_V)
    else:
        size.check_headroom(floor_points(value), size.HEADROOM_FLOOR_V)


def test_headroom_of_no_point_fails():
    with pytest.raises(size.SizingError, match="no operating point for headroom"):
        size.worst_headroom({})


def test_headroom_of_a_point_without_figures_fails():
    points = headroom_points(0.1, 0.1)
    points[size.HEADROOM_CONDITIONS[1]].headroom.clear()
    with pytest.raises(size.SizingError, match="holds no headroom"):
        size.worst_headroom(points)


# g_mn1*R spread

TYPICAL_POINT = ("tt", 27.0, 1.8, 30.0, {"vcp_sink": 0.2, "n2": 0.2}, 1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_names_the_least_and_the_greatest_in_either_order(order):
    entries = [("ff", -40.0, 1.62, 30.0, {}, 1.3 * 0.979), ("ss", 27.0, 1.98, 30.0, {}, 1.3 * 1.006)][::order]
    solutions = points(TYPICAL_POINT, *entries)
    (least, low), (greatest, high) = size.spread_pct(solutions, solutions[("tt", 27.0, 1.8)])
    assert (least, low) == (pytest.approx(-2.1), "ff, -40 C, 1.62 V")
    assert (greatest, high) == (pytest.approx(0.6), "ss, 27 C, 1.98 V")


@pytest.mark.parametrize("factor", [1.0301, 0.9699])
def test_spread_just_past_3_percent_is_refused(factor):
    with pytest.raises(size.SizingError) as caught:
        size.check_spread(points(TYPICAL_POINT, ("fs", 125.0, 1.62, 30.0, {}, 1.3 * factor)), 1.8)
    assert caught.value.key == "reference.gm_us"
    assert "at fs, 125 C, 1.62 V" in caught.value.reason


@pytest.mark.parametrize("factor", [1.0299, 0.9701])
def test_spread_just_inside_3_percent_passes(factor):
    size.check_spread(points(TYPICAL_POINT, ("fs", 125.0, 1.62, 30.0, {}, 1.3 * factor)), 1.8)


def test_spread_without_the_typical_point_fails():
    with pytest.raises(size.SizingError, match="no operating point at tt, 27 C, 1.8 V"):
        size.check_spread(points(("fs", 125.0, 1.62, 30.0, {}, 1.3)), 1.8)


# the printed worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_worst_lines_cover_every_condition_and_name_it(order):
    entries = [("ss", -40.0, 1.62, 44.0, {"vcp_sink": 0.053, "n2": 0.06}, 1.3 * 0.98),
               ("fs", -40.0, 1.62, 45.0, {"vcp_sink": 0.043, "n2": 0.07}, 1.3 * 1.004)][::order]
    lines = size.worst_lines(points(TYPICAL_POINT, *entries), 1.8)
    assert lines == [
        "least headroom 43 mV, vcp_sink at fs, -40 C, 1.62 V, over the 3 operating points",
        "g_mn1*R spreads -2.00 % at ss, -40 C, 1.62 V to +0.40 % at fs, -40 C, 1.62 V of its value at tt, 27 C, "
        "1.8 V, over the 3 operating points",
        "greatest supply current 45.0 uA at fs, -40 C, 1.62 V, over the 3 operating points, limit 60 uA",
    ]


class Screened:
    """A candidate whose every step before the corner solutions the test replaces."""
    corners = None

    def text(self):
        return "stand-in core"

    def design(self):
        return {}


@pytest.mark.parametrize("order", [1, -1])
def test_candidate_line_names_the_corner_conditions(full_tables, monkeypatch, order):
    lines = []
    engine = size.Engine(load(ROOT / "designs" / "general.toml"), full_tables, jobs=1, log=lines.append)
    gmr = {("ss", -40.0, 1.62): 1.3 * 0.98, ("ff", 125.0, 1.98): 1.3 * 1.004}
    assert set(gmr) <= set(engine.corner_conditions()) and len(engine.corner_conditions()) == 15

    def solve_all(tables, design, conditions, whole, jobs):
        return {condition: solution(*condition, 30.0, gmr=gmr.get(condition, 1.3)) for condition in conditions[::order]}

    monkeypatch.setattr(size, "solve_all", solve_all)
    monkeypatch.setattr(size, "check_headroom", lambda solutions, *floor: None)
    for name, value in (("fit_resistor", solution("tt", 27.0, 1.8, 30.0)), ("bias_diodes", None), ("size_kills", {}),
                        ("within_budget", True), ("best_diodes", {}), ("screen", [])):
        monkeypatch.setattr(engine, name, lambda *arguments, value=value, **keywords: value)
    assert engine.try_candidate(Screened()) is not None
    assert lines == ["size: stand-in core: g_mn1*R 1.3000, spread -2.00 % at ss, -40 C, 1.62 V to +0.40 % at ff, "
                     "125 C, 1.98 V over the 15 corner conditions, each corner at its own supply"]


# the printed device table

@pytest.mark.parametrize("tap", ["NBIAS0", "NBIAS0_to_the_far_receiver"])
def test_device_table_columns_start_at_the_same_offsets(general, tap):
    data = copy.deepcopy(general.data)
    data["taps"][0]["name"] = tap
    lines = size.report(data, points(TYPICAL_POINT))
    table = lines[:next(index for index, line in enumerate(lines) if line.startswith("gate area "))]
    starts = [table[0].index(title) for title in ("device", "count", "W / L (um)", "kind")]
    assert starts[0] == 0

    # every cell starts at its column's offset, two spaces after the one before
    rows = {}
    for line in table:
        cells = [line[start:end].rstrip() for start, end in zip(starts, [*starts[1:], None])]
        assert all(cell and cell == cell.lstrip() for cell in cells), line
        assert all(line[start - 2:start] == "  " for start in starts[1:]), line
        rows[cells[0]] = cells
    devices = {entry["name"]: entry for entry in data["devices"]}
    kill, mirror = devices["startup_kill"], devices[data["taps"][0]["mirror"]]
    assert rows["startup_kill"] == ["startup_kill", str(kill["fingers"]), f"{kill['w_um']:g} / {kill['l_um']:g}",
                                    "nmos"]
    assert rows[tap][:3] == [tap, str(data["taps"][0]["fingers"]), f"{mirror['w_um']:g} / {mirror['l_um']:g}"]
    assert rows["r"][3] == "xhigh_po segments in series"
    assert len(rows) == 1 + len(size.LISTED_DEVICES) + 1 + len(data["taps"])


# sigma targets, with stand-in predictions

NOMINAL = 10e-6
# the band's limits, 7 and 13 uA
LOW, HIGH = (1 - size.CURRENT_BAND) * NOMINAL, (1 + size.CURRENT_BAND) * NOMINAL
TAP_DESIGN = {"taps": [{"name": name, "kind": name[:5].lower(), "ratio": 0.5}
                       for name in ("NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")]}
TAP_NAMES = ("NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")
CORNER = ("ss", -40.0, 1.62)
HOT = ("ff", 125.0, 1.98)
TYPICAL_CONDITION = ("tt", 27.0, 1.8)
# a figure of 5 %, its variance 64 % from the mirror and 36 % from n2
FIVE = {"NBIAS0_mirror": 4.0, "n2": 3.0}


def prediction(condition, first=None, pair=0.5):
    """A Prediction with NBIAS0's contributions given as first, every other tap at 1 %, PBIAS0 against PBIAS1 at
    pair % and NBIAS0 against NBIAS1 at 0.5 %."""
    figures = {name: sigma.Figure(name, {"n2": 1.0}) for name in ("NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")}
    if first:
        figures["NBIAS0"] = sigma.Figure("NBIAS0", first)
    figures["NBIAS0/NBIAS1"] = sigma.Figure("NBIAS0/NBIAS1", {"NBIAS0_mirror": 0.5})
    figures["PBIAS0/PBIAS1"] = sigma.Figure("PBIAS0/PBIAS1", {"PBIAS0_mirror": pair})
    assert sorted(figures) == sorted(["NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1", *sigma.ratio_names(TAP_DESIGN)])
    return sigma.Prediction(condition, figures)


def currents_at(condition, first):
    """{condition: {tap: current over its ratio}}, NBIAS0's given as first and the others on the nominal current."""
    return {condition: {"NBIAS0": first, "NBIAS1": NOMINAL, "PBIAS0": NOMINAL, "PBIAS1": NOMINAL}}


def misses_at(condition, first, contributions=FIVE, pair=0.5):
    return size.sigma_misses(currents_at(condition, first), {condition: prediction(condition, contributions, pair)},
                             TAP_DESIGN, NOMINAL)


@pytest.mark.parametrize("factor, missed", [(0.999, True), (1.001, False)])
def test_three_sigmas_at_a_corner_just_past_and_just_inside(factor, missed):
    # 5 % three times over from the band's lower limit
    edge = LOW / (1 - 3 * 0.05)
    found = misses_at(CORNER, edge * factor)
    if missed:
        (miss,) = found
        assert (miss.target, miss.name, miss.condition, miss.limit) == ("three sigmas in the band", "NBIAS0", CORNER,
                                                                        size.CORNER_SIGMAS)
        assert miss.figure == pytest.approx(3.0, rel=0.01) and miss.figure < 3.0
    else:
        assert found == []


@pytest.mark.parametrize("factor, missed", [(1.001, True), (0.999, False)])
def test_four_sigmas_at_tt_and_27_c_just_past_and_just_inside(factor, missed):
    # 5 % four times over up to the band's upper limit
    edge = HIGH / (1 + 4 * 0.05)
    found = misses_at(TYPICAL_CONDITION, edge * factor)
    if missed:
        (miss,) = found
        assert (miss.target, miss.name, miss.condition, miss.limit) == ("four sigmas in the band", "NBIAS0",
                                                                        TYPICAL_CONDITION, size.TYPICAL_SIGMAS)
        assert miss.figure == pytest.approx(4.0, rel=0.01) and miss.figure < 4.0
    else:
        assert found == []


def test_four_sigmas_at_a_corner_are_not_asked():
    edge = HIGH / (1 + 4 * 0.05)
    assert misses_at(HOT, edge * 1.01) == []


@pytest.mark.parametrize("pair, missed", [(1.001, True), (0.999, False)])
def test_tap_against_tap_just_past_and_just_inside(pair, missed):
    found = misses_at(TYPICAL_CONDITION, NOMINAL, pair=pair)
    if missed:
        (miss,) = found
        assert (miss.target, miss.name, miss.condition) == ("tap against tap", "PBIAS0/PBIAS1", TYPICAL_CONDITION)
        assert (miss.figure, miss.limit) == (pytest.approx(pair), size.TAP_PAIR_LIMIT_PCT)
        assert miss.limiter == "PBIAS0_mirror (100 %)"
    else:
        assert found == []


def test_tap_against_tap_at_a_corner_is_not_asked():
    assert misses_at(CORNER, NOMINAL, pair=1.5) == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_of_two_conditions_is_named_in_either_order(order):
    # 2.5 sigmas of 5 % from the lower limit at ss, -40 C and 2 sigmas at ff, 125 C
    entries = [(CORNER, LOW / (1 - 2.5 * 0.05)), (HOT, LOW / (1 - 2 * 0.05))][::order]
    currents, predictions = {}, {}
    for condition, value in entries:
        currents.update(currents_at(condition, value))
        predictions[condition] = prediction(condition, FIVE)
    (miss,) = size.sigma_misses(currents, predictions, TAP_DESIGN, NOMINAL)
    assert (miss.condition, miss.name) == (HOT, "NBIAS0")
    assert miss.figure == pytest.approx(2.0)


@pytest.mark.parametrize("garble", [
    lambda currents, predictions: currents[CORNER].pop("PBIAS1"),
    lambda currents, predictions: predictions[CORNER].figures.pop("PBIAS1"),
    lambda currents, predictions: predictions[TYPICAL_CONDITION].figures.pop("PBIAS0/PBIAS1"),
    lambda currents, predictions: currents.pop(TYPICAL_CONDITION),
], ids=["tap missing from currents", "tap missing from a prediction", "ratio missing from a prediction",
        "condition missing from currents"])
def test_a_missing_tap_or_condition_fails(garble):
    currents = {**currents_at(CORNER, NOMINAL), **currents_at(TYPICAL_CONDITION, NOMINAL)}
    predictions = {condition: prediction(condition) for condition in (CORNER, TYPICAL_CONDITION)}
    garble(currents, predictions)
    with pytest.raises((KeyError, size.SizingError, sigma.PredictionError)):
        size.sigma_misses(currents, predictions, TAP_DESIGN, NOMINAL)


def test_a_condition_without_a_prediction_fails():
    currents = {**currents_at(CORNER, NOMINAL), **currents_at(HOT, 0.5 * NOMINAL)}
    with pytest.raises((KeyError, size.SizingError, sigma.PredictionError)):
        size.sigma_misses(currents, {CORNER: prediction(CORNER)}, TAP_DESIGN, NOMINAL)


def test_a_scale_of_no_tap_current_fails():
    with pytest.raises(size.SizingError, match="no tap current to centre"):
        size.sigma_scale({}, {}, TAP_DESIGN, NOMINAL)


@pytest.mark.parametrize("order", [1, -1])
def test_scale_centres_the_taps_with_their_sigmas_in_either_order(order):
    # every tap at 1 %; at the corner it must keep three sigmas from the lower limit, at tt and 27 C four from the
    # upper, so the factor is the geometric mean of 7 / (0.97 * 8) and 13 / (1.04 * 12)
    currents = {CORNER: {name: 8e-6 for name in TAP_NAMES}, TYPICAL_CONDITION: {name: 12e-6 for name in TAP_NAMES}}
    conditions = [CORNER, TYPICAL_CONDITION][::order]
    predictions = {condition: prediction(condition) for condition in conditions}
    hand = math.sqrt(LOW / (0.97 * 8e-6) * HIGH / (1.04 * 12e-6))
    assert size.sigma_scale(currents, predictions, TAP_DESIGN, NOMINAL) == pytest.approx(hand, rel=1e-12)


def test_margin_by_hand():
    # 10 uA sits 30 % from either limit, six times a sigma of 5 %
    assert size.margin(NOMINAL, sigma.Figure("NBIAS0", FIVE), NOMINAL) == pytest.approx(6.0, rel=1e-12)
    # 8 uA sits 1/8 above the lower limit, 2.5 sigmas of 5 %
    assert size.margin(8e-6, sigma.Figure("NBIAS0", FIVE), NOMINAL) == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_least_of_unequal_conditions_in_either_order(order):
    currents = {**currents_at(CORNER, 8e-6), **currents_at(HOT, 9e-6)}
    conditions = [CORNER, HOT][::order]
    predictions = {condition: prediction(condition, FIVE) for condition in conditions}
    margin, condition = size.margins(currents, predictions, TAP_DESIGN, NOMINAL)["NBIAS0"]
    assert (margin, condition) == (pytest.approx(2.5, rel=1e-12), CORNER)


def test_margins_of_a_condition_without_currents_fail():
    with pytest.raises(KeyError):
        size.margins(currents_at(CORNER, NOMINAL), {HOT: prediction(HOT)}, TAP_DESIGN, NOMINAL)


def given_miss(target, figure, limit):
    return size.Miss(target, figure, limit, CORNER, "NBIAS0", "NBIAS0_mirror (64 %) and n2 (36 %)")


@pytest.mark.parametrize("order", [1, -1])
def test_shortfall_takes_the_worst_share_in_either_order(order):
    # 3 over 2 sigmas is 1.5, and 1.2 % over 1 % is 1.2
    misses = [given_miss("three sigmas in the band", 2.0, 3.0), given_miss("tap against tap", 1.2, 1.0)][::order]
    assert size.shortfall(misses) == pytest.approx(1.5)
    assert size.shortfall([]) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_shortfall_of_unequal_margins_in_either_order(order):
    misses = [given_miss("three sigmas in the band", 2.5, 3.0),
              given_miss("four sigmas in the band", 2.0, 4.0)][::order]
    assert size.shortfall(misses) == pytest.approx(2.0)


def test_miss_line_names_the_target_the_figure_and_the_limiter():
    (found,) = misses_at(CORNER, LOW / (1 - 2.5 * 0.05))
    assert found.share == pytest.approx(1.2)
    assert found.line() == ("size: target not met: three sigmas in the band NBIAS0 2.5 sigmas against 3 sigmas at "
                            "ss, -40 C, 1.62 V, limited by NBIAS0_mirror (64 %) and n2 (36 %)")


def test_headroom_floor_miss_reads_in_millivolts():
    found = size.Miss("headroom floor", 40.0, 50.0, None, "vcp_sink", "the cascode bias at ss, -40 C, 1.62 V")
    assert found.share == pytest.approx(1.25)
    assert found.line() == ("size: target not met: headroom floor vcp_sink 40 mV against 50 mV, limited by the "
                            "cascode bias at ss, -40 C, 1.62 V")


# injectors

def test_injectors_just_past_their_share_are_refused():
    points = {("tt", 27.0, 1.8): solution("tt", 27.0, 1.8, 30.0, injected=10e-6 * 1.01e-3)}
    with pytest.raises(size.SizingError, match="injectors still draw"):
        size.check_injectors(points)


def test_injectors_within_their_share_pass():
    size.check_injectors({("tt", 27.0, 1.8): solution("tt", 27.0, 1.8, 30.0, injected=10e-6 * 0.99e-3)})


# the sized block in design.json

def test_committed_design_holds_every_condition(general):
    conditions = {(point["corner"], point["temp_c"], point["vdd_v"]) for point in general.data["operating_points"]}
    assert len(conditions) == len(general.data["operating_points"]) == 45


def test_committed_design_meets_its_targets(general):
    typical = next(point for point in general.data["operating_points"]
                   if (point["corner"], point["temp_c"], point["vdd_v"]) == ("tt", 27.0, 1.8))
    assert typical["i1_ua"] == pytest.approx(general.data["current_ua"], rel=size.CURRENT_TOLERANCE)
    assert typical["gm_us"] == pytest.approx(general.data["gm_us"], rel=size.GM_TOLERANCE)
    spread = [100 * (point["gmr"] / typical["gmr"] - 1) for point in general.data["operating_points"]
              if point["vdd_v"] == {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}[point["corner"]]]
    assert max(abs(value) for value in spread) <= size.SPREAD_LIMIT_PCT
    budget = max(point["supply_ua"] for point in general.data["operating_points"]
                 if (point["temp_c"], point["vdd_v"]) == size.BUDGET_CONDITION)
    assert budget <= size.BUDGET_LIMIT_UA


# mirror ratios

def test_a_ratio_that_one_m_cannot_serve_leaves_the_other(monkeypatch):
    monkeypatch.setattr(size, "MIRROR_RATIOS", (HALF, Fraction(1, 8)))
    monkeypatch.setattr(size, "MOST_FINGERS", 8)
    # 8 p1 fingers give p2 one finger at m = 1/8, which is odd
    assert size.mirror_ratios(load(ROOT / "designs" / "general.toml"), QUARTER) == [HALF]


def test_a_ratio_that_no_m_serves_is_refused(case, monkeypatch):
    monkeypatch.setattr(size, "MIRROR_RATIOS", (HALF, Fraction(1, 8)))
    monkeypatch.setattr(size, "MOST_FINGERS", 8)
    # no reference of the tree gives 0.333 a whole tap mirror, whatever m
    with pytest.raises(size.SizingError) as caught:
        size.mirror_ratios(load(case(("tap[0].ratio", 0.333))), QUARTER)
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


# whole engine runs on the spec files of tests/cases/sizing

CASES = ROOT / "tests" / "cases" / "sizing"


def size_command(path, tmp_path, capsys):
    """(exit status, printed lines, the engine's log lines, other error lines, design.json) of kon-gmbias size."""
    output = tmp_path / "design.json"
    status = cli.main(["size", str(path), "--tables", str(ROOT / "build" / "gmid"),
                       "--jobs", str(len(os.sched_getaffinity(0))), "-o", str(output)])
    printed = capsys.readouterr()
    errors = printed.err.splitlines()
    log = [line for line in errors if line.startswith("size: ")]
    return status, printed.out.splitlines(), log, [line for line in errors if line not in log], output


@pytest.fixture
def typical_prediction(monkeypatch):
    """The mismatch prediction at tt, 27 C alone, given to every condition. test_sigma.py holds the prediction at
    every condition of the general design; here it would add minutes to each whole run of the engine."""
    def predict_all(tables, design, conditions, jobs=None):
        coefficients = mismatch.load(tables.folder, tables.kit)
        found = sigma.predict_at(tables, coefficients, design, "tt", 27.0, design["vdd_v"])
        return {condition: found for condition in conditions}

    monkeypatch.setattr(sigma, "predict_all", predict_all)


def test_missing_mismatch_table_stops_the_engine_in_one_line(full_tables, tmp_path, capsys):
    folder = tmp_path / "gmid" / "sky130"
    folder.mkdir(parents=True)
    for table in (ROOT / "build" / "gmid" / "sky130").glob("*.npz"):
        (folder / table.name).symlink_to(table)
    output = tmp_path / "design.json"
    status = cli.main(["size", str(CASES / "budget_edge.toml"), "--tables", str(tmp_path / "gmid"), "-o", str(output)])
    errors = capsys.readouterr().err.splitlines()
    assert status == 1 and not output.exists()
    assert errors == [f"{CASES / 'budget_edge.toml'}: {folder / 'mismatch.json'}: no mismatch table; run kon-gmbias "
                      "mismatch"]


def centred_current(log):
    return [float(found[1]) for found in re.finditer(r"centred, ([\d.]+) uA there", "\n".join(log))]


def typical_point(design):
    return next(point for point in design["operating_points"]
                if (point["corner"], point["temp_c"], point["vdd_v"]) == ("tt", 27.0, design["vdd_v"]))


def test_current_over_the_budget_is_refused_within_the_counted_candidates(full_tables, tmp_path, capsys,
                                                                          monkeypatch):
    # Two candidates of each mirror ratio in the first sigma tier keep the run short; the engine's own count takes
    # minutes on this file. The screen is held open, since the budget alone is judged here.
    monkeypatch.setattr(size, "MOST_TRIED", 2)
    monkeypatch.setattr(size, "SIGMA_TIERS", size.SIGMA_TIERS[:1])
    monkeypatch.setattr(size.Engine, "screen", lambda engine, *arguments: [])
    path = CASES / "over_budget.toml"
    status, _, log, errors, output = size_command(path, tmp_path, capsys)
    budgets = [float(found[1]) for found in re.finditer(r"the supply budget is ([\d.]+) uA at", "\n".join(log))]
    assert status == 1 and not output.exists()
    assert len(budgets) == 4
    assert errors == [f"{path}: key 'reference.current_ua': the supply budget is over 60 uA in 4 of the 4 candidates "
                      f"tried; the least is {min(budgets):.1f} uA at " + errors[0].split(" uA at ", 1)[1]]


def test_current_just_inside_the_budget_is_sized(full_tables, tmp_path, capsys, typical_prediction):
    status, printed, _, errors, output = size_command(CASES / "budget_edge.toml", tmp_path, capsys)
    assert (status, errors) == (0, [])
    assert printed[printed.index("  at tt, 27 C, 1.8 V:") - 1].startswith("mismatch: sigma/mean predicted")
    design = json.loads(output.read_text())
    greatest = max(point["supply_ua"] for point in design["operating_points"])
    assert 0.97 * size.BUDGET_LIMIT_UA < greatest <= size.BUDGET_LIMIT_UA
    assert any(line.startswith(f"greatest supply current {greatest:.1f} uA at ") for line in printed)


@pytest.mark.parametrize("name, gm", [("gm_236", 236), ("gm_244", 244)])
def test_gm_past_what_the_centred_current_reaches_is_refused_there(full_tables, name, gm, tmp_path, capsys):
    path = CASES / f"{name}.toml"
    status, _, log, errors, output = size_command(path, tmp_path, capsys)
    assert status == 1 and not output.exists() and len(errors) == 1
    found = re.fullmatch(rf"{re.escape(str(path))}: key 'reference.gm_us': no length and finger count of nfet_01v8 "
                         rf"gives {gm} uS at ([\d.]+) uA, the tt, 27 C current that centres I1 in its band; the "
                         rf"nearest there is ([\d.]+) uS from \d+ fingers of [\d.]+ x [\d.]+ um", errors[0])
    assert found, errors[0]
    current, nearest = float(found[1]), float(found[2])
    assert current == pytest.approx(centred_current(log)[-1], abs=0.001)

    # reached at the spec's 10 uA, out of reach at the centred current, whose strongest n1 the line names
    engine = size.Engine(load(path), full_tables, jobs=1, log=lambda line: None)
    strongest = strongest_n1(engine, current * 1e-6)
    # The line rounds gm to 0.1 uS and the current to 1 nA, and that current moves gm by a few thousandths of a uS.
    assert nearest == pytest.approx(strongest * 1e6, abs=0.06)
    assert strongest * (1 + size.GM_TOLERANCE) < gm * 1e-6 <= strongest_n1(engine, 10e-6) * (1 + size.GM_TOLERANCE)


def test_gm_just_inside_what_the_centred_current_reaches_is_sized(full_tables, tmp_path, capsys,
                                                                  typical_prediction):
    path = CASES / "gm_222.toml"
    status, printed, log, errors, output = size_command(path, tmp_path, capsys)
    assert (status, errors) == (0, [])
    design = json.loads(output.read_text())
    engine = size.Engine(load(path), full_tables, jobs=1, log=lambda line: None)
    # n1 is chosen at the current that the search centred on, before the resistor's span moves I1
    (moved,) = [float(line.rsplit(" x", 1)[1]) for line in log + printed if "so I1 moves x" in line]
    strongest = strongest_n1(engine, design["current_ua"] * 1e-6 / moved)
    assert abs(222e-6 / strongest - 1) < 0.01
    assert typical_point(design)["gm_us"] == pytest.approx(222.0, rel=size.GM_TOLERANCE)

    # n1 and n2 of 4 um fingers in weak inversion put vbn low, and two kill fingers cannot hold vst down there
    kills = {device["name"]: device["fingers"] for device in design["devices"] if "kill" in device["name"]}
    assert kills == {"startup_kill": 4, "startup_kill_vcn": 4}


# the search's refusal order, with stand-in candidates

class StandIn:
    def __init__(self, name):
        self.name = name

    def text(self):
        return self.name


def first_only(engine, monkeypatch, candidates):
    """Gives the engine the stand-ins at the first mirror ratio of the first sigma tier, and no others."""
    def given(m, gm=None, tier=size.SIGMA_TIERS[0]):
        return candidates if (m, tier) == (size.MIRROR_RATIOS[0], size.SIGMA_TIERS[0]) else []

    monkeypatch.setattr(engine, "candidates", given)
    monkeypatch.setattr(engine, "tree_forms", lambda tier: None)


@pytest.mark.parametrize("budgets", [(61.5, 60.2, 63.0), (63.0, 60.2, 61.5)])
def test_search_names_the_least_budget_in_any_order(full_tables, monkeypatch, budgets):
    engine = size.Engine(load(ROOT / "designs" / "general.toml"), full_tables, jobs=1, log=lambda line: None)
    candidates = [StandIn(f"candidate {value}") for value in budgets]

    def over(candidate, screen=True):
        value = float(candidate.name.split()[-1])
        engine.over_budget.append((value * 1e-6, candidate.text(), "ss, 125 C, 1.98 V"))

    first_only(engine, monkeypatch, candidates)
    monkeypatch.setattr(engine, "try_candidate", over)
    with pytest.raises(size.SizingError) as caught:
        engine.search()
    assert caught.value.key == "reference.current_ua"
    assert caught.value.reason == ("the supply budget is over 60 uA in 3 of the 3 candidates tried; the least is "
                                   "60.2 uA at ss, 125 C, 1.98 V, with candidate 60.2")


def test_search_names_why_no_candidate_solves(full_tables, monkeypatch):
    engine = size.Engine(load(ROOT / "designs" / "general.toml"), full_tables, jobs=1, log=lambda line: None)
    first_only(engine, monkeypatch, [StandIn("first"), StandIn("second")])
    monkeypatch.setattr(engine, "try_candidate",
                        lambda candidate, screen=True: engine.fail(candidate, f"{candidate.name} fails"))
    with pytest.raises(size.SizingError) as caught:
        engine.search()
    assert caught.value.reason == "no core for 184 uS at 10 uA solves; the first, first, fails: first fails"


@pytest.mark.parametrize("order", [1, -1])
def test_search_names_the_narrowest_spread_and_its_conditions(full_tables, monkeypatch, order):
    engine = size.Engine(load(ROOT / "designs" / "general.toml"), full_tables, jobs=1, log=lambda line: None)
    spreads = {"wide": ((-4.0, "ff, -40 C, 1.98 V"), (1.0, "ss, 27 C, 1.62 V")),
               "narrow": ((-3.2, "ff, -40 C, 1.98 V"), (0.5, "ss, 125 C, 1.62 V"))}
    candidates = [StandIn(name) for name in spreads][::order]

    def tried(candidate, screen=True):
        engine.tried.append((candidate.text(), spreads[candidate.name]))
        return spreads[candidate.name], None

    first_only(engine, monkeypatch, candidates)
    monkeypatch.setattr(engine, "try_candidate", tried)
    with pytest.raises(size.SizingError) as caught:
        engine.search()
    assert caught.value.reason == ("no core meets the gm and current targets with a g_mn1*R spread within 3 %; the "
                                   "best tried, narrow, spreads -3.20 % at ff, -40 C, 1.98 V to +0.50 % at ss, 125 C, "
                                   "1.62 V over the 15 corner conditions, each corner at its own supply")


# centring on the resistor's whole span

SPAN_TYPICAL = 9e-6


def spans_of(kit_values, card_values=()):
    """Spans of two models from lists of I1 values, each at a condition of its own."""
    return {"kit": {("tt", 27.0, 1.8, f"kit{index}"): value for index, value in enumerate(kit_values)},
            "card": {("tt", 27.0, 1.8, f"card{index}"): value for index, value in enumerate(card_values)}}


def test_span_centre_by_hand():
    # x0.6 to x1.5 of 9 uA; centred, the span's geometric middle sits on 10 uA
    spans = spans_of([0.6 * SPAN_TYPICAL, SPAN_TYPICAL], [1.5 * SPAN_TYPICAL])
    hand = NOMINAL * math.sqrt(0.7 * 1.3 / (0.6 * 1.5)) / SPAN_TYPICAL
    assert size.span_centre(spans, SPAN_TYPICAL, NOMINAL) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_span_ratios_take_both_models_in_either_order(order):
    low, high = 0.55 * SPAN_TYPICAL, 2.27 * SPAN_TYPICAL
    spans = spans_of([low, 0.68 * SPAN_TYPICAL][::order], [high, 1.6 * SPAN_TYPICAL][::order])
    assert size.span_ratios(spans, SPAN_TYPICAL) == (pytest.approx(0.55), pytest.approx(2.27))
    spans = spans_of([high, 0.68 * SPAN_TYPICAL][::order], [low, 1.6 * SPAN_TYPICAL][::order])
    assert size.span_ratios(spans, SPAN_TYPICAL) == (pytest.approx(0.55), pytest.approx(2.27))


def test_a_span_without_values_fails():
    with pytest.raises(size.SizingError, match="no I1 to span"):
        size.span_ratios(spans_of([]), SPAN_TYPICAL)


def window_at(entries, supply=50e-6, first=None):
    currents, predictions = {}, {}
    for condition, value in entries:
        currents.update(currents_at(condition, value))
        currents[condition].update({name: value for name in TAP_NAMES[1:]})
        predictions[condition] = prediction(condition, first)
    return size.centring_window(currents, predictions, TAP_DESIGN, NOMINAL, supply)


def test_window_by_hand():
    # every tap at 10 uA and 1 % must keep three sigmas at the corner; the supply of 50 uA may grow to 60 uA
    least, greatest = window_at([(CORNER, NOMINAL)])
    assert least == pytest.approx(LOW / (NOMINAL * 0.97), rel=1e-12)
    assert greatest == pytest.approx(size.BUDGET_LIMIT_UA * 1e-6 / 50e-6, rel=1e-12)
    least, greatest = window_at([(TYPICAL_CONDITION, NOMINAL)], supply=40e-6)
    assert (least, greatest) == (pytest.approx(LOW / (NOMINAL * 0.96)), pytest.approx(HIGH / (NOMINAL * 1.04)))


@pytest.mark.parametrize("order", [1, -1])
def test_window_of_unequal_conditions_in_either_order(order):
    least, greatest = window_at([(CORNER, 8e-6), (HOT, 12e-6)][::order], supply=40e-6)
    assert least == pytest.approx(LOW / (8e-6 * 0.97), rel=1e-12)
    assert greatest == pytest.approx(HIGH / (12e-6 * 1.03), rel=1e-12)


def test_a_tap_short_of_its_target_keeps_what_it_has():
    # NBIAS0 keeps 2.5 sigmas of 5 % above the lower limit, short of three, so I1 may not fall at all
    value = LOW / (1 - 2.5 * 0.05)
    currents = currents_at(CORNER, value)
    least, _ = size.centring_window(currents, {CORNER: prediction(CORNER, FIVE)}, TAP_DESIGN, NOMINAL, 40e-6)
    assert least == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("past", [1.001, 0.999])
def test_centring_guard_just_past_and_just_inside_its_limits(past):
    window = window_at([(CORNER, NOMINAL)])
    for edge in window:
        wanted = edge * past if edge == window[1] else edge / past
        inside = window[0] <= wanted <= window[1]
        assert size.span_scale(wanted, window) == pytest.approx(wanted if inside else edge, rel=1e-12)
        assert inside == (past < 1)


def test_supply_just_past_its_limit_forbids_any_rise():
    _, greatest = window_at([(CORNER, NOMINAL)], supply=size.BUDGET_LIMIT_UA * 1e-6 * 1.001)
    assert greatest < 1
    assert size.span_scale(1.05, (0.9, greatest)) == pytest.approx(greatest)


def test_an_empty_window_keeps_i1():
    assert size.span_scale(0.9, (1.02, 1.01)) == 1.0


def test_window_without_a_tap_current_fails():
    currents = currents_at(CORNER, NOMINAL)
    currents[CORNER].pop("PBIAS1")
    with pytest.raises(KeyError):
        size.centring_window(currents, {CORNER: prediction(CORNER)}, TAP_DESIGN, NOMINAL, 40e-6)


@pytest.mark.parametrize("past, inside", [(1.001, False), (0.999, True)])
def test_gm_window_just_past_and_just_inside(past, inside):
    least, greatest = size.gm_window(200e-6, 204e-6)
    assert (least, greatest) == (pytest.approx(204 * 0.98 / 200), pytest.approx(204 * 1.02 / 200))
    # a factor on I1 moves gm at most in proportion
    assert (200e-6 * greatest * past <= 204e-6 * (1 + size.GM_TOLERANCE)) == inside
    assert size.narrowed((0.9, 1.05), (least, greatest)) == (pytest.approx(least), pytest.approx(greatest))
    assert size.narrowed((least, greatest), (1.01, 1.2)) == (pytest.approx(1.01), pytest.approx(greatest))

"""Tests of the crossings run: its corners, its configuration, its reading of runs, its verdicts and its rows."""

import tomllib
from pathlib import Path

import pytest

from kongmbias import crossings, loop, resistor

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gmbias_general.limits.toml"
SIGNOFF = ROOT / "signoff" / "gmbias_general.toml"
CASES = ROOT / "tests" / "cases" / "crossings"
IREF = crossings.Row("iref", "dc", "iref_ua", 7.0, 13.0, "uA", (-40.0, 27.0, 125.0))
SUPPLY = crossings.Row("supply_current", "line", "idd_ua", None, 60.0, "uA")


def value(figure_value, corner="tt_res_high", temp=-40.0, model="kit", bench="dc", figure="iref_ua", vdd=1.8):
    return crossings.Value(model, bench, figure, corner, temp, vdd, figure_value)


# corners and rows

def test_corners_of_the_general_configuration():
    found = crossings.corners(LIMITS)
    names = [corner.name for corner in found]
    assert len(found) == 18 and len(set(names)) == 18
    assert {"tt", "tt_res_high", "tt_res_low", "fs_res_low", "ff_low_supply", "ff_low_supply_res_high"} <= set(names)
    fast = {corner.name: corner for corner in found}["ff_low_supply_res_low"]
    assert (fast.process, fast.vdd, fast.resistor) == ("ff", 1.62, "low")
    assert {corner.name: corner for corner in found}["ss_res_high"].vdd == 1.62


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(crossings.CrossingsError, match="no \\[\\[corner\\]\\]"):
        crossings.corners(path)


def test_limits_without_a_judged_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iref"\nfigure = "dc.iref_ua"\nmin = 7\nmax = 13\n')
    with pytest.raises(crossings.CrossingsError, match="no row gmr_spread"):
        crossings.rows(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(crossings.CrossingsError, match="not TOML"):
        crossings.corners(path)


def test_rows_of_the_general_configuration():
    found = crossings.rows(LIMITS)
    assert found["iref"] == IREF
    assert (found["zero_state"].least, found["zero_state"].greatest) == (90, None)


# configuration

def test_configuration_adds_the_res_corners_and_our_decks(tmp_path):
    found = crossings.corners(LIMITS)
    data = tomllib.loads(crossings.configuration(SIGNOFF, tmp_path / "decks", found))
    assert data["include"] == "signoff/gmbias_general.limits.toml"
    assert sorted(bench["name"] for bench in data["bench"]) == sorted((*crossings.SIGNED_OFF, crossings.MISMATCH))
    assert all(bench["deck"].startswith(str(tmp_path / "decks")) for bench in data["bench"])
    added = {corner["name"]: corner for corner in data["corner"]}
    assert len(added) == 18 - 5
    assert (added["ss_res_low"]["res"], added["ss_res_low"]["cap"], added["ss_res_low"]["vdd"]) == ("low", "low", 1.62)
    assert "res" not in added["ff_low_supply"]
    assert "rebuilt" not in data and "fault" not in data


def test_configuration_without_a_bench_fails(tmp_path):
    text = SIGNOFF.read_text().replace('name = "line"', 'name = "line_other"')
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingsError, match="must all be there"):
        crossings.configuration(path, tmp_path, crossings.corners(LIMITS))


# runs

def test_run_folders_name_their_condition():
    known = {corner.name: corner for corner in crossings.corners(LIMITS)}
    corner, temp, vdd = crossings.run_condition(Path("ss_res_high_temp_-40"), known)
    assert (corner.name, temp, vdd) == ("ss_res_high", -40.0, 1.62)
    corner, temp, vdd = crossings.run_condition(Path("tt_temp_125_vdd_1.98"), known)
    assert (corner.name, temp, vdd) == ("tt", 125.0, 1.98)
    with pytest.raises(crossings.CrossingsError, match="names no corner"):
        crossings.run_condition(Path("xx_res_high_temp_27"), known)
    with pytest.raises(crossings.CrossingsError, match="names no corner"):
        crossings.run_condition(Path("tt_res_high"), known)


def test_a_void_or_an_error_gives_no_value():
    with pytest.raises(crossings.CrossingsError, match="void: running state not settled"):
        crossings.figures_of("iref_ua = 9.1\nvoid: running state not settled at NBIAS0\n", "run.log", ())
    with pytest.raises(crossings.CrossingsError, match="Error"):
        crossings.figures_of("Error: unknown subckt: x1 foo\niref_ua = 9.1\n", "run.log", ())
    with pytest.raises(crossings.CrossingsError, match="no number"):
        crossings.figures_of("iref_ua = nine\n", "run.log", ())


def test_a_tolerated_measure_failure_passes():
    text = "meas tran t90_nbias0 when i(vsense_nbias0)=1e-06 rise=1 failed!\nt90_us = 40\n"
    assert crossings.figures_of(text, "run.log", ["t90_nbias0"]) == {"t90_us": [40.0]}


def test_study_deck_swaps_every_segment(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("X1 a b VSS sky130_fd_pr__res_xhigh_po w=5 l=6.98\n"
                                     "X2 b VSS VSS sky130_fd_pr__res_xhigh_po w=5 l=6.98\n")
    (run / "run.sp").write_text("* run at tt\n.include cells.spice\n.end\n")
    deck = crossings.study_deck(run, tmp_path / "study")
    cells = (tmp_path / "study" / "cells.spice").read_text()
    assert cells.count(crossings.STUDY_RESISTOR) == 2 and crossings.KIT_RESISTOR not in cells
    assert f".include cells.spice\n.include {crossings.WRAPPER}\n" in deck


def test_study_deck_without_a_segment_or_its_cells_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("X1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    (run / "run.sp").write_text("* run at tt\n.include cells.spice\n.end\n")
    with pytest.raises(crossings.CrossingsError, match="no sky130_fd_pr__res_xhigh_po instance"):
        crossings.study_deck(run, tmp_path / "study")
    (run / "cells.spice").write_text("X1 a b VSS sky130_fd_pr__res_xhigh_po w=5 l=6.98\n")
    (run / "run.sp").write_text("* run at tt\n.end\n")
    with pytest.raises(crossings.CrossingsError, match="no '.include cells.spice'"):
        crossings.study_deck(run, tmp_path / "study")


# verdicts and rows

@pytest.mark.parametrize("figure_value, missed", [(6.99, True), (7.01, False), (13.01, True), (12.99, False)])
def test_iref_just_past_and_just_inside(figure_value, missed):
    pairs = crossings.judged([value(figure_value), value(10.0)], {"iref": IREF})
    assert bool(crossings.misses(pairs)) == missed


def test_a_lone_maximum_just_past_and_just_inside():
    for figure_value, missed in ((60.01, True), (59.99, False)):
        pairs = crossings.judged([value(figure_value, bench="line", figure="idd_ua")], {"supply_current": SUPPLY})
        assert bool(crossings.misses(pairs)) == missed


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_gives_the_least_and_greatest_in_either_order(order):
    pairs = crossings.judged([value(6.2), value(6.9), value(7.5)][::order], {"iref": IREF})
    ((key, missed),) = crossings.misses(pairs).items()
    assert key == ("kit", "tt_res_high", -40.0, 1.8)
    assert missed == [(IREF, 6.2, 7.5)]


def test_values_of_another_figure_are_not_judged():
    assert crossings.judged([value(1.0, figure="early_nbias0")], {"iref": IREF}) == []


def test_pending_rows_replace_the_old_ones(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("gmbias_general:spec:area              51434 um2\n"
                       "kongmbias:crossings                   make crossings is not built yet\n"
                       "kongmbias:crossings:general:old_27C   an old figure\n"
                       "kongmbias:study:resistor_tc           the study model is not built yet\n"
                       "kongmbias:views:lef                   not built yet\n")
    found = crossings.misses(crossings.judged([value(6.3), value(6.4, model="study")], {"iref": IREF}))
    lines = crossings.pending_rows("general", found, [("study", "startup", "ss", 125.0, 1.62, "void: dead")],
                                   "make crossings of commit abc")
    crossings.update_pending(pending, "general", lines)
    text = pending.read_text().splitlines()
    assert text[0].startswith("gmbias_general:spec:area") and text[1].startswith("kongmbias:views:lef")
    assert text[2].startswith("kongmbias:crossings:general:tt_res_high_-40C ")
    assert "iref 6.3 uA against 7 to 13 uA at tt_res_high, 1.8 V, -40 C, on the kit's model" in text[2]
    assert text[3].startswith("kongmbias:study:resistor_tc:tt_res_high_-40C_1.8V ")
    assert text[4].startswith("kongmbias:study:resistor_tc:ss_125C_1.62V_startup ") and "void: dead" in text[4]
    assert len(text) == 5


def test_values_file_round_trip(tmp_path):
    path = tmp_path / "values.csv"
    written = [value(6.37847), value(10.2, corner="tt", temp=125.0, model="study")]
    crossings.write_values(path, written, "commit abc")
    assert path.read_text().startswith("# Written by python3 -m kongmbias.crossings (commit abc)")
    assert crossings.read_values(path) == written


@pytest.mark.parametrize("text, reason", [
    ("model,bench,figure,corner,temp,vdd,value\nkit,dc,iref_ua,tt,cold,1.8,9.1\n", "value 1 is not"),
    ("model,bench,figure,corner,temp,vdd\nkit,dc,iref_ua,tt,27,1.8\n", "value 1 is not"),
    ("model,bench,figure,corner,temp,vdd,value\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(crossings.CrossingsError, match=reason):
        crossings.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="cannot read"):
        crossings.read_values(tmp_path / "none.csv")


# the engine against the crossings run

def test_engine_span_end_against_the_crossings_run(general, full_tables):
    """The least I1 of the engine's span on the kit's model, ff with res high at -40 C, against the dc bench on
    the extracted block in the committed crossings run, within 1 %."""
    measured = [found.value for found in crossings.read_values(CASES / "general.csv")
                if (found.model, found.figure, found.corner, found.temp) == ("kit", "iref_ua", "ff_res_high", -40.0)]
    assert len(measured) == len(general.data["taps"])
    string = general.data["resistor"]
    factor = resistor.factor(full_tables.kit, string["w_um"], string["l_um"], "high", -40.0, "kit")
    solution = loop.solve(full_tables, general.data, "ff", -40.0, 1.98, resistor_factor=factor)
    for tap, found in zip(general.data["taps"], measured):
        assert solution.currents[tap["name"]] / tap["ratio"] * 1e6 == pytest.approx(found, rel=0.01)


def test_configuration_on_schematics(tmp_path):
    data = tomllib.loads(crossings.configuration(SIGNOFF, tmp_path, crossings.corners(LIMITS), tmp_path / "spice"))
    assert data["library"]["schematic"] == str(tmp_path / "spice" / "{cell}.spice")


def test_samples_give_sigma_over_mean_by_hand():
    samples = [value(number, corner="tt", temp=27.0, bench="mc", figure="i1_ua") for number in (9.0, 10.0, 11.0)]
    mean, ratio, least, greatest, count = crossings.sample_sigmas(samples, "kit")["i1_ua"]
    assert (mean, least, greatest, count) == (10.0, 9.0, 11.0, 3)
    assert ratio == pytest.approx(0.1, rel=1e-12)
    assert crossings.sample_sigmas(samples, "study") == {}


def test_sample_folders_sit_at_the_typical_corner():
    known = {corner.name: corner for corner in crossings.corners(LIMITS)}
    corner, temp, vdd = crossings.run_condition(Path("tt_sample_12"), known)
    assert (corner.name, temp, vdd) == ("tt", 27.0, 1.8)


def test_gmr_deviation_against_the_same_run():
    values = [value(1.06, corner="tt", temp=27.0, bench="gmr", figure="gmr"),
              value(1.0812, corner="ss", temp=125.0, bench="gmr", figure="gmr", model="study"),
              value(9.0, corner="ss", temp=125.0, bench="gmr", figure="gmr_dev_pct")]
    found = {(found.model, found.corner, found.figure): found.value for found in crossings.gmr_deviations(values)}
    assert found[("study", "ss", "gmr_dev_pct")] == pytest.approx(2.0, rel=1e-9)
    assert found[("kit", "tt", "gmr_dev_pct")] == 0.0
    assert ("kit", "ss", "gmr_dev_pct") not in found


def test_gmr_deviation_without_its_typical_value_fails():
    with pytest.raises(crossings.CrossingsError, match="0 values of gmr"):
        crossings.gmr_deviations([value(1.06, corner="ss", temp=27.0, bench="gmr", figure="gmr")])


def test_run_folders_leave_out_only_the_repeated_runs(tmp_path):
    known = {corner.name: corner for corner in crossings.corners(LIMITS)}
    names = ("tt", "tt_temp_27", "tt_temp_-40", "tt_res_high_temp_125", "ss_temp_27_vdd_1.62", "ff_low_supply")
    for name in names:
        (tmp_path / "gmr" / name).mkdir(parents=True)
    found = [run.name for run in crossings.run_folders(tmp_path, "gmr", known)]
    assert found == sorted(("tt_temp_27", "tt_temp_-40", "tt_res_high_temp_125", "ss_temp_27_vdd_1.62"))
    with pytest.raises(crossings.CrossingsError, match="no runs of the dc bench"):
        crossings.run_folders(tmp_path, "dc", known)


def test_a_row_without_its_figure_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "iref"\nmin = 7\nmax = 13\n')
    with pytest.raises(crossings.CrossingsError, match="row iref has no figure"):
        crossings.rows(path)


def test_every_condition_of_a_row_needs_a_run():
    found = crossings.corners(LIMITS)
    rows = crossings.rows(LIMITS)
    places = [corner for corner in found if corner.name in ("tt", "ss_res_high")]
    values = [value(9.0, corner=corner.name, temp=temp, vdd=corner.vdd)
              for corner in places for temp in (-40.0, 27.0, 125.0)]
    assert crossings.missing_runs(values, [], rows, "dc", places) == []
    voids = [("kit", "dc", "ss_res_high", 125.0, 1.62, "void: dead")]
    assert crossings.missing_runs(values[:-1], voids, rows, "dc", places) == []
    assert crossings.missing_runs(values[:-1], [], rows, "dc", places) == ["ss_res_high, 1.62 V, 125 C"]


def test_startup_runs_at_both_supplies():
    tt = [corner for corner in crossings.corners(LIMITS) if corner.name == "tt"]
    values = [value(9.0, corner="tt", temp=temp, vdd=1.62, bench="startup", figure="t90_us")
              for temp in (-40.0, 27.0, 125.0)]
    missing = crossings.missing_runs(values, [], crossings.rows(LIMITS), "startup", tt)
    assert missing == ["tt, 1.98 V, -40 C", "tt, 1.98 V, 27 C", "tt, 1.98 V, 125 C"]


def test_samples_are_counted():
    samples = [value(9.0, corner="tt", temp=27.0, bench="mc", figure="i1_ua") for _ in range(39)]
    assert crossings.missing_runs(samples, [], {}, "mc", [], 40) == ["1 of 40 samples"]
    assert crossings.missing_runs(samples, [("kit", "mc", "tt", 27.0, 1.8, "void")], {}, "mc", [], 40) == []

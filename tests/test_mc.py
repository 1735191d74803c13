"""The mc report: its statistics against a hand calculation, the report and its picture, and the inputs that it
refuses.

The sample folders under cases/mc come from cases/mc/make_cases.py.
"""

import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from kongmbias import mc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mc"
DESIGN = ROOT / "views" / "general" / "design.json"
LIMITS = ROOT / "signoff" / "gmbias_general.limits.toml"
SPEC = ROOT / "designs" / "general.toml"
MC_ROWS = ["reference current delivered at each tap, divided by its ratio, under mismatch",
           "tap-to-tap current sigma/mean, NBIAS0 against NBIAS1",
           "tap-to-tap current sigma/mean, PBIAS0 against PBIAS1"]


def samples(design, case, runs):
    return mc.read_samples(CASES / case / "spec" / "mc", runs, mc.expected_counts(design))


def command(folder, runs, output, design=DESIGN, limits=LIMITS, spec=SPEC, cwd=ROOT, **environment):
    return subprocess.run([sys.executable, "-m", "kongmbias.mc", str(folder), "--design", str(design), "--spec",
                           str(spec), "--limits", str(limits), "--runs", str(runs), "-o", str(output)],
                          cwd=cwd, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT), **environment})


def section(text, heading):
    """The lines of a report's section, without its heading."""
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [line for line in lines.splitlines() if line]


def row_names(lines):
    return [line.split("|")[1].strip() for line in lines if line.startswith("| ")]


# statistics

def test_tap_spread_by_hand(general):
    taps = mc.tap_values(general, samples(general, "hand", 3))

    # NBIAS0 falls 11, 10, 9: sample sigma sqrt(2 / 2) = 1, where the population's would be sqrt(2 / 3)
    falling = mc.spread(*taps["NBIAS0"])
    assert falling.mean == pytest.approx(10)
    assert falling.sigma == pytest.approx(1)
    assert falling.sigma_over_mean == pytest.approx(0.1)
    assert (falling.least, falling.least_sample, falling.greatest, falling.greatest_sample) == (9, 3, 11, 1)

    # PBIAS0 rises 8, 10, 12: sigma sqrt(8 / 2) = 2
    rising = mc.spread(*taps["PBIAS0"])
    assert rising.mean == pytest.approx(10)
    assert rising.sigma == pytest.approx(2)
    assert (rising.least, rising.least_sample, rising.greatest, rising.greatest_sample) == (8, 1, 12, 3)


def test_ratio_spread_by_hand(general):
    found = samples(general, "hand", 3)
    ntap = mc.spread(*mc.figure_values(found, "ntap_ratio"))
    ptap = mc.spread(*mc.figure_values(found, "ptap_ratio"))
    assert (ntap.mean, ntap.sigma) == (pytest.approx(1), pytest.approx(0.1))
    assert (ptap.mean, ptap.sigma) == (pytest.approx(1), pytest.approx(0.2))
    assert mc.ratio_figures(general) == {"ntap_ratio": ("NBIAS0", ["NBIAS1"]), "ptap_ratio": ("PBIAS0", ["PBIAS1"])}


def test_report_and_picture(tmp_path):
    done = command(CASES / "hand", 3, tmp_path / "general")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "general.md").read_text()
    verdicts = [line for line in section(text, "Verdict") if line.startswith("|")]
    assert row_names(verdicts) == ["Row", *MC_ROWS]
    assert set(verdicts) <= set((CASES / "hand" / "spec" / "table.md").read_text().splitlines())
    assert "| NBIAS0 | 10 | 1 | 0.1 | 9 | 3 | 11 | 1 |" in text
    assert "| PBIAS0 | 10 | 2 | 0.2 | 8 | 1 | 12 | 3 |" in text
    assert "| ntap_ratio | NBIAS0 over NBIAS1 | 1 | 0.1 | 0.1 |" in text
    assert "| Seeds | 1 to 3 |" in text
    assert "| Condition | tt, 1.8 V, 27 C |" in text
    assert "](general.svg)" in text

    # the replica reads 8.5, 10 and 11.5 uA: sigma 1.5 uA; the taps' 10 and 20 % miss the engine's prediction
    assert "| 10 | 1.5 | 0.15 | 8.5 | 1 | 11.5 | 3 |" in text
    comparison = section(text, "Against the prediction")
    predicted = general_prediction()
    assert f"| NBIAS0 | {predicted['NBIAS0']:.3f} | 10.000 | {10 / predicted['NBIAS0']:.3f} | no, a miss |" in comparison
    assert f"| PBIAS0/PBIAS1 | {predicted['PBIAS0/PBIAS1']:.3f} | 20.000 |" in "\n".join(comparison)

    # four tap panels with the band and two ratio panels; 12 uA lies inside the band and 8 uA too
    drawing = ElementTree.parse(tmp_path / "general.svg").getroot()
    titles = [element.text or "" for element in drawing.iter("{http://www.w3.org/2000/svg}text")]
    assert sum("band 7 to 13 uA" in title for title in titles) == 4
    assert sum("sigma/mean" in title for title in titles) == 2
    assert not any(element.get("fill") == "#c0392b" for element in drawing.iter("{http://www.w3.org/2000/svg}rect"))


# against the prediction

def general_prediction():
    return json.loads(DESIGN.read_text())["operating_points"][next(
        index for index, point in enumerate(json.loads(DESIGN.read_text())["operating_points"])
        if (point["corner"], point["temp_c"], point["vdd_v"]) == ("tt", 27.0, 1.8))]["sigma_pct"]


@pytest.mark.parametrize("factor, agrees", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_agreement_just_inside_and_past_15_percent(factor, agrees):
    assert mc.Comparison("NBIAS0", 6.0, 6.0 * factor).agrees is agrees


def test_comparison_takes_the_replica_s_own_offset_out(general):
    found = {entry.figure: entry for entry in mc.compare(general, samples(general, "hand", 3))}
    predicted = general.sigma_pct(("tt", 27.0, 1.8))
    own = predicted["I1 replica"] ** 2 - predicted["I1"] ** 2
    assert found["I1 replica"].measured_pct == pytest.approx(15.0)
    assert found["I1"].measured_pct == pytest.approx(math.sqrt(15.0 ** 2 - own))
    assert found["NBIAS0/NBIAS1"].measured_pct == pytest.approx(10.0)
    assert [entry.figure for entry in found.values()] == ["I1 replica", "I1", "NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1",
                                                          "NBIAS0/NBIAS1", "PBIAS0/PBIAS1"]


def test_comparison_names_every_miss():
    found = [mc.Comparison("NBIAS0", 6.0, 6.2), mc.Comparison("PBIAS0", 10.0, 12.0), mc.Comparison("I1", 5.0, 3.0)]
    text = "\n".join(mc.comparison_lines(found, 1000))
    assert "PBIAS0 and I1 miss the prediction by more than 15 %." in text
    assert "| NBIAS0 | 6.000 | 6.200 | 1.033 | yes |" in text
    assert "Every figure agrees" in "\n".join(mc.comparison_lines(found[:1], 1000))


# the folder of the run

def without_paths(path):
    return [line for line in path.read_text().splitlines() if not line.startswith(("| Command |", "| Samples |"))]


@pytest.mark.parametrize("folder, cwd", [(CASES / "hand" / "spec" / "mc", ROOT), (".", CASES / "hand" / "spec" / "mc")],
                         ids=["samples", "samples here"])
def test_folder_of_the_samples_reads_as_the_run(folder, cwd, tmp_path):
    run = command(CASES / "hand", 3, tmp_path / "run" / "general")
    samples = command(folder, 3, tmp_path / "samples" / "general", cwd=cwd)
    assert (run.returncode, samples.returncode) == (0, 0), run.stderr + samples.stderr
    assert f"| Samples | 3, in {CASES / 'hand' / 'spec' / 'mc'} |" in (tmp_path / "run" / "general.md").read_text()
    assert f"| Samples | 3, in {folder} |" in (tmp_path / "samples" / "general.md").read_text()
    assert without_paths(tmp_path / "samples" / "general.md") == without_paths(tmp_path / "run" / "general.md")


@pytest.mark.parametrize("folder", [CASES / "hand" / "spec", CASES / "hand" / "spec" / "mc" / "tt_sample_1", CASES],
                         ids=["spec", "one sample", "cases"])
def test_folder_neither_run_nor_samples_is_refused(folder, tmp_path):
    done = command(folder, 3, tmp_path / "out" / "general")
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"mc: {folder}: neither the folder that signoff sim wrote with --out nor its "
                                        "spec/mc folder of samples"]
    assert not (tmp_path / "out").exists()


# the commit

def test_commit_of_a_spec_outside_the_repository_is_dirty(tmp_path):
    spec = tmp_path / "general.toml"
    spec.write_text(SPEC.read_text())
    done = command(CASES / "hand", 3, tmp_path / "out" / "general", spec=spec)
    assert done.returncode == 0, done.stderr
    commit = next(line for line in (tmp_path / "out" / "general.md").read_text().splitlines()
                  if line.startswith("| Commit |"))
    assert commit.endswith("-dirty |")


# refused inputs

REFUSED = {
    "missing folder": ("absent", 2, {}, "absent: no such folder"),
    "missing spec": ("hand", 3, {"spec": CASES / "absent.toml"}, "absent.toml: cannot read the file"),
    "garbled spec": ("hand", 3, {"spec": CASES / "garbled_spec.toml"}, "garbled_spec.toml: not valid TOML"),
    "missing design": ("hand", 3, {"design": CASES / "absent.json"}, "absent.json: cannot read the design"),
    "missing limits": ("hand", 3, {"limits": CASES / "absent.toml"}, "absent.toml: cannot read the limits"),
    "garbled limits": ("hand", 3, {"limits": CASES / "garbled_limits.toml"}, "garbled_limits.toml: not valid TOML"),
    "limits without a band": ("hand", 3, {"limits": CASES / "no_band.toml"},
                              "no_band.toml: no row holds mc.itap_norm_ua between a min and a max"),
    "limits without an about": ("hand", 3, {"limits": CASES / "no_about.toml"},
                                "no_about.toml: the mc row 'iref_mismatch' has no about text"),
    "limits without a mc row": ("hand", 3, {"limits": CASES / "no_mc_row.toml"},
                                "no_mc_row.toml: holds no row on a figure of the mc bench"),
    "limits without rows": ("hand", 3, {"limits": CASES / "spec_not_rows.toml"},
                            "spec_not_rows.toml: spec must be an array of tables"),
    "fewer samples": ("hand", 4, {}, "spec/mc: holds 3 samples, --runs asks for 4"),
    "more samples": ("hand", 2, {}, "spec/mc: holds 3 samples, --runs asks for 2"),
    "gap": ("gap", 2, {}, "spec/mc: the samples are not numbered 1 to 2"),
    "missing table": ("no_table", 2, {}, "table.md: cannot read signoff's table of the run"),
    "empty table": ("empty_table", 2, {}, "table.md: holds no table of rows"),
    "table of other rows": ("other_rows", 2, {}, "table.md: holds none of the 3 rows of the mc bench"),
    "table lacking a row": ("lacking_row", 2, {}, "table.md: lacks the mc row 'tap-to-tap current sigma/mean, "
                                                  "NBIAS0 against NBIAS1'"),
    "table repeating a row": ("repeated_row", 2, {}, "table.md: holds the row 'tap-to-tap current sigma/mean, NBIAS0 "
                                                     "against NBIAS1' on lines 4 and 6"),
    "table with a loose line": ("unparsed_row", 2, {}, "table.md: line 6 is not a row of the table"),
    "missing log": ("no_log", 2, {}, "tt_sample_2/run.log: cannot read the run log"),
    "missing figure": ("no_figure", 2, {}, "tt_sample_2/run.log: ptap_ratio printed 0 times"),
    "extra figure": ("extra_figure", 2, {}, "tt_sample_2/run.log: itap_norm_ua printed 5 times"),
    "garbled value": ("garbled", 2, {}, "tt_sample_2/run.log: no number in 'itap_norm_ua = 9.1q'"),
    "infinite value": ("infinite", 2, {}, "tt_sample_2/run.log: not a finite number in 'itap_norm_ua = 1e999'"),
    "missing seed": ("no_seed", 2, {}, "tt_sample_2/run.sp: sets the seed 0 times"),
    "missing replica": ("no_replica", 2, {}, "tt_sample_2/run.log: i1_ua printed 0 times"),
    "two conditions": ("two_conditions", 2, {}, "the samples ran at 2 conditions"),
    "garbled condition": ("no_condition", 2, {}, "the samples' condition 'tt' names no corner"),
    "design without a prediction": ("hand", 3, {"design": ROOT / "tests" / "cases" / "predict_design.json"},
                                    "no mismatch prediction at tt, 27 C, 1.8 V"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused(case, tmp_path):
    folder, runs, paths, reason = REFUSED[case]
    done = command(CASES / folder, runs, tmp_path / "out" / "general", **paths)
    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert reason in done.stderr
    assert not (tmp_path / "out").exists()


def test_refused_without_commit(tmp_path):
    done = command(CASES / "hand", 3, tmp_path / "out" / "general", GIT_DIR=str(tmp_path / "no_repository"))
    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert "git describe names no commit" in done.stderr
    assert not (tmp_path / "out").exists()

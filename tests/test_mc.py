"""The mc report: its statistics against a hand calculation, the report and its picture, and the inputs that it
refuses.

The sample folders under cases/mc come from cases/mc/make_cases.py.
"""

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


def samples(design, case, runs):
    return mc.read_samples(CASES / case / "spec" / "mc", runs, mc.expected_counts(design))


def command(folder, runs, output, design=DESIGN, limits=LIMITS, **environment):
    return subprocess.run([sys.executable, "-m", "kongmbias.mc", str(folder), "--design", str(design), "--limits",
                           str(limits), "--runs", str(runs), "-o", str(output)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, **environment})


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
    assert (CASES / "hand" / "spec" / "table.md").read_text().strip() in text
    assert "| NBIAS0 | 10 | 1 | 0.1 | 9 | 3 | 11 | 1 |" in text
    assert "| PBIAS0 | 10 | 2 | 0.2 | 8 | 1 | 12 | 3 |" in text
    assert "| ntap_ratio | NBIAS0 over NBIAS1 | 1 | 0.1 | 0.1 |" in text
    assert "| Seeds | 1 to 3 |" in text
    assert "| Condition | tt, 1.8 V, 27 C |" in text
    assert "](general.svg)" in text

    # four tap panels with the band and two ratio panels; 12 uA lies inside the band and 8 uA too
    drawing = ElementTree.parse(tmp_path / "general.svg").getroot()
    titles = [element.text or "" for element in drawing.iter("{http://www.w3.org/2000/svg}text")]
    assert sum("band 7 to 13 uA" in title for title in titles) == 4
    assert sum("sigma/mean" in title for title in titles) == 2
    assert not any(element.get("fill") == "#c0392b" for element in drawing.iter("{http://www.w3.org/2000/svg}rect"))


# refused inputs

REFUSED = {
    "missing folder": ("absent", 2, {}, "absent/spec/mc: no such folder of samples"),
    "missing design": ("hand", 3, {"design": CASES / "absent.json"}, "absent.json: cannot read the design"),
    "missing limits": ("hand", 3, {"limits": CASES / "absent.toml"}, "absent.toml: cannot read the limits"),
    "garbled limits": ("hand", 3, {"limits": CASES / "garbled_limits.toml"}, "garbled_limits.toml: not valid TOML"),
    "limits without a band": ("hand", 3, {"limits": CASES / "no_band.toml"},
                              "no_band.toml: no row holds mc.itap_norm_ua between a min and a max"),
    "fewer samples": ("hand", 4, {}, "spec/mc: holds 3 samples, --runs asks for 4"),
    "more samples": ("hand", 2, {}, "spec/mc: holds 3 samples, --runs asks for 2"),
    "gap": ("gap", 2, {}, "spec/mc: the samples are not numbered 1 to 2"),
    "missing table": ("no_table", 2, {}, "table.md: cannot read signoff's table of the run"),
    "empty table": ("empty_table", 2, {}, "table.md: holds no table of rows"),
    "missing log": ("no_log", 2, {}, "tt_sample_2/run.log: cannot read the run log"),
    "missing figure": ("no_figure", 2, {}, "tt_sample_2/run.log: ptap_ratio printed 0 times"),
    "extra figure": ("extra_figure", 2, {}, "tt_sample_2/run.log: itap_norm_ua printed 5 times"),
    "garbled value": ("garbled", 2, {}, "tt_sample_2/run.log: no number in 'itap_norm_ua = 9.1q'"),
    "infinite value": ("infinite", 2, {}, "tt_sample_2/run.log: not a finite number in 'itap_norm_ua = 1e999'"),
    "missing seed": ("no_seed", 2, {}, "tt_sample_2/run.sp: sets the seed 0 times"),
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

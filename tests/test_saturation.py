"""The saturation check: its least-margin reading, its verdict, its refusals and one run of its deck."""

import json
import re

import pytest

from kongmbias import circuit, ngspice, saturation, schematic
from kongmbias.saturation import SaturationError, below_zero, least_margins

NAMES = ["sat_n1", "sat_p1"]


def runs(*margins):
    """One run per (n1, p1) pair of margins in mV, named run0, run1 and so on."""
    return [(f"run{index}", {"sat_n1": [n1], "sat_p1": [p1], "iref_ua": [10.0]})
            for index, (n1, p1) in enumerate(margins)]


# least margin and verdict

@pytest.mark.parametrize("margin, failed", [(-1.0, ["sat_n1"]), (1.0, [])])
def test_limit_is_zero(margin, failed):
    least = least_margins(runs((50, 60), (margin, 60)), NAMES)
    assert least["sat_n1"] == (margin, "run1")
    assert below_zero(least) == failed


def test_worst_run_first():
    least = least_margins(runs((12, 80), (40, 30), (35, 55)), NAMES)
    assert least == {"sat_n1": (12, "run0"), "sat_p1": (30, "run1")}


def test_worst_run_last():
    least = least_margins(runs((40, 80), (35, 55), (12, 30)), NAMES)
    assert least == {"sat_n1": (12, "run2"), "sat_p1": (30, "run2")}


def test_first_run_wins_a_tie():
    assert least_margins(runs((20, 50), (20, 40)), NAMES)["sat_n1"] == (20, "run0")


@pytest.mark.parametrize("found", [
    {"sat_p1": [30.0]},
    {"sat_n1": [], "sat_p1": [30.0]},
    {"sat_n1": [20.0, 21.0], "sat_p1": [30.0]},
    {"sat_n1": [float("nan")], "sat_p1": [30.0]},
    {"sat_n1": ["20"], "sat_p1": [30.0]},
    {"sat_n1": [True], "sat_p1": [30.0]},
    None,
], ids=["missing", "empty", "twice", "nan", "text", "boolean", "no figures"])
def test_missing_or_garbled_figures_fail(found):
    with pytest.raises(SaturationError, match="run1"):
        least_margins(runs((50, 60)) + [("run1", found)], NAMES)


def test_no_runs_fail():
    with pytest.raises(SaturationError, match="no runs"):
        least_margins([], NAMES)


# deck

def test_deck_prints_every_device_that_must_be_saturated(general):
    text = saturation.deck(general)
    names = saturation.figures(general)
    assert len(names) == len(circuit.CORE) + len(circuit.CASCODE_BIAS) + len(circuit.TREE) + len(circuit.TREE_BIAS) \
        + 2 * len(general.taps)
    for name in names:
        assert text.count(f'echo "{name} = $&{name}"') == 1
    assert "@m.xdut.xcore.xvcp_sink_cascode_0.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "@m.xdut.xtree.xnbias0_mirror_0.msky130_fd_pr__pfet_01v8[vds]" in text
    assert "startup" not in " ".join(names)
    assert text.index("iref_ua") < text.index("sat_n1") < text.index(".endc")


def test_thirty_conditions_in_a_fixed_order():
    every = [condition.name for condition in saturation.conditions()]
    assert len(every) == len(set(every)) == 30
    assert every[0] == "tt_temp_-40_vdd_1.62" and every[-1] == "fs_temp_125_vdd_1.98"


# command line, with the runs stood in for

def written_design(tmp_path, general):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(general.data))
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / f"{general.top}.spice").write_text("* stand-in\n")
    return path, spice


def stand_in(margin_of):
    def run(design, cell, condition, folder):
        found = {name: [80.0] for name in saturation.figures(design)}
        found["sat_vcp_sink_cascode"] = [margin_of(condition)]
        return found
    return run


@pytest.mark.parametrize("margin, code", [(-1.0, 1), (1.0, 0)])
def test_command_fails_below_zero(tmp_path, capsys, monkeypatch, general, margin, code):
    path, spice = written_design(tmp_path, general)
    worst = "ss_temp_125_vdd_1.62"
    monkeypatch.setattr(saturation, "run", stand_in(lambda condition: margin if condition.name == worst else 40.0))
    assert saturation.main([str(path), str(spice), "-o", str(tmp_path / "runs")]) == code
    output = capsys.readouterr().out
    assert re.search(rf"^vcp_sink_cascode +{margin:.1f}  ss_temp_125_vdd_1\.62$", output, re.M)
    assert ("saturation FAIL" if code else "saturation PASS") in output


def test_command_fails_on_a_failed_run(tmp_path, capsys, monkeypatch, general):
    path, spice = written_design(tmp_path, general)
    good = stand_in(lambda condition: 40.0)

    def run(design, cell, condition, folder):
        if condition.name == "sf_temp_27_vdd_1.98":
            raise ngspice.SimulationError("ngspice exited 1: void: vbp outside the supply")
        return good(design, cell, condition, folder)

    monkeypatch.setattr(saturation, "run", run)
    assert saturation.main([str(path), str(spice), "-o", str(tmp_path / "runs")]) == 1
    captured = capsys.readouterr()
    assert "run sf_temp_27_vdd_1.98 failed" in captured.err
    assert "1 of 30 runs failed" in captured.out


def test_command_refuses_a_missing_design(tmp_path, capsys):
    assert saturation.main([str(tmp_path / "absent.json"), str(tmp_path)]) == 1
    assert "cannot read the design" in capsys.readouterr().err


def test_command_refuses_a_missing_netlist(tmp_path, capsys, general):
    path, _ = written_design(tmp_path, general)
    assert saturation.main([str(path), str(tmp_path / "nowhere")]) == 1
    assert "does not exist" in capsys.readouterr().err


# one run

def test_deck_runs_at_tt(tmp_path, general):
    """tt, 27 C and 1.8 V on the schematic netlist. p1's margin is read once more from its node voltages, since
    ngspice gives a pfet_01v8's vds and vdsat as positive numbers."""
    cell = schematic.write(general, tmp_path / "xschem", tmp_path / "spice")[-1]
    assert cell.name == f"{general.top}.spice"
    probe = "\n".join([
        "let drop = 1e3 * (v(vdd)[length(v(vdd)) - 1] - v(xdut.xcore.sp1)[length(v(xdut.xcore.sp1)) - 1])",
        "let vdsat_p1 = 1e3 * @m.xdut.xcore.xp1_0.msky130_fd_pr__pfet_01v8[vdsat]",
        "let by_nodes = drop - vdsat_p1",
        'echo "nodes_p1 = $&by_nodes"',
        'echo "vdsat_p1 = $&vdsat_p1"',
    ])
    deck = saturation.deck(general).replace(".endc", probe + "\n.endc")
    found = ngspice.bench(deck, [cell], tmp_path / "run", "tt", "1.8", 27,
                          expected=saturation.figures(general) + ["nodes_p1"])
    assert all(found[name][0] > 0 for name in saturation.figures(general))
    assert found["sat_p1"][0] == pytest.approx(found["nodes_p1"][0], abs=0.5)
    assert 50 < found["vdsat_p1"][0] < 200

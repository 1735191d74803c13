"""The kit's mismatch coefficients: hand values, the Monte Carlo check and the table that holds them."""

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kongmbias import gmid, mismatch
from kongmbias.kits import load_kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def models(kit):
    return mismatch.Models(kit, kit.MISMATCH_SECTION)


@pytest.fixture(scope="module")
def built(kit):
    """The coefficient table in build/gmid, built there first if it is missing or stale."""
    mismatch.build_or_reuse(kit, ROOT / "build" / "gmid", log=lambda line: None, jobs=2)
    return mismatch.table_path(ROOT / "build" / "gmid", kit)


# hand values from the kit's own numbers

def test_nfet_pair_by_hand(models, kit):
    # 3.356 mV*um over sqrt(0.5 * 1), times the factors in l, w and w*l of the nfet_01v8 threshold shift
    factor = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 0.5 + 0.965) * (0.001 * 56 / 0.5 + 0.999)
    assert factor == pytest.approx(1.707, abs=0.001)
    hand = 3.356e-3 * factor / math.sqrt(0.5)
    assert mismatch.instance_sigma(models, kit, "nfet", 0.5, 1.0) == pytest.approx(hand, rel=1e-9)


def test_pfet_pair_by_hand(models, kit):
    # 5.856 mV*um over sqrt(4 * 1), flat in l and w
    assert mismatch.instance_sigma(models, kit, "pfet", 4.0, 1.0) == pytest.approx(5.856e-3 / 2, rel=1e-9)


def test_segment_by_hand(models, kit):
    # A 5 x 4 um segment: two heads of 188.2 / (4.944 + 1.41) ohm that share one draw of 6.3 % over sqrt(5), and a
    # body of 2000 * 3.9408 / 4.944 ohm with 4.64 % over sqrt(20).
    head, body = 188.2 / (4.944 + 1.41), 2000 * 3.9408 / 4.944
    spread = math.hypot(2 * head * 0.063 / math.sqrt(5), body * 0.0464 / math.sqrt(20))
    assert mismatch.instance_sigma(models, kit, "xhigh_po", 5.0, 4.0) == pytest.approx(spread / (2 * head + body),
                                                                                       rel=1e-9)


def test_only_the_drawn_parameter_moves(models, kit):
    circuit = models.subcircuit(kit.DEVICES["nfet"])
    local = dict(circuit.parameters, w="1", l="1", mult="1", nf="1")
    assert mismatch.random_parameters(local) == ["swx_vth"]
    drawn = mismatch.Scope(models, local, "swx_vth").value("swx_vth")
    assert drawn - mismatch.Scope(models, local).value("swx_vth") == pytest.approx(3.356e-3, rel=1e-9)


# expressions the evaluator refuses

class StandIn:
    section = "stand-in"

    def __init__(self, parameters=None, subcircuits=None):
        self.parameters = parameters or {}
        self.subcircuits = subcircuits or {}

    def subcircuit(self, name):
        return mismatch.Models.subcircuit(self, name)


@pytest.mark.parametrize("text, reason", [("nowhere + 1", "not set"), ("erf(1)", "cannot evaluate"),
                                          ("1 +* 2 )", "cannot read"), ("a", "refers to itself")])
def test_an_expression_that_cannot_be_read_fails(text, reason):
    scope = mismatch.Scope(StandIn({"a": "a + 1"}), {"x": text})
    with pytest.raises(mismatch.MismatchError, match=reason):
        scope.value("x")


def test_a_model_without_a_threshold_shift_fails(kit):
    models = StandIn(subcircuits={kit.DEVICES["nfet"]: mismatch.Subcircuit(kit.DEVICES["nfet"], {},
                                                                           ["msky d g s b model l = {l}"])})
    with pytest.raises(mismatch.MismatchError, match="threshold shift"):
        mismatch.instance_sigma(models, kit, "nfet", 1.0, 1.0)


def test_a_model_that_draws_nothing_fails(kit):
    models = StandIn({"vt": "0.01"}, {kit.DEVICES["pfet"]: mismatch.Subcircuit(kit.DEVICES["pfet"], {},
                                                                               ["msky d g s b model delvto = {vt}"])})
    with pytest.raises(mismatch.MismatchError, match="draws no mismatch"):
        mismatch.instance_sigma(models, kit, "pfet", 1.0, 1.0)


def test_a_missing_model_fails(kit):
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.instance_sigma(StandIn(), kit, "nfet", 1.0, 1.0)


# the Monte Carlo check

def test_built_table_passes_its_monte_carlo_check(built, kit):
    table = json.loads(built.read_text())
    assert [(check["device"], check["w_um"], check["l_um"]) for check in table["checks"]] == \
        list(kit.MISMATCH_CHECKS)
    for check in table["checks"]:
        assert check["pairs"] == 400
        assert abs(check["monte_carlo"] / check["expression"] - 1) <= mismatch.CHECK_TOLERANCE


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_monte_carlo_just_past_ten_percent_fails(factor):
    with pytest.raises(mismatch.MismatchError, match="past 10 %"):
        mismatch.agreement(factor * 2e-3, 2e-3, "a form")


@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_monte_carlo_just_inside_ten_percent_passes(factor):
    assert mismatch.agreement(factor * 2e-3, 2e-3, "a form") == pytest.approx(factor - 1)


def test_monte_carlo_deck_draws_mismatch_with_a_fixed_seed(kit):
    deck = mismatch.check_deck(kit, "nfet", 0.5, 1.0, 3)
    assert ".param MC_MM_SWITCH=1" in deck
    assert f".option seed={kit.MISMATCH_SEED}" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1") == 6


# the table

def test_table_holds_the_hand_values(built, kit):
    coefficients = mismatch.Coefficients.load(built, kit)
    assert coefficients.pair("nfet", 0.5, 1.0) == pytest.approx(math.sqrt(2) * 3.356e-3 * 1.7070 / math.sqrt(0.5),
                                                                rel=1e-4)
    assert coefficients.instance("pfet", 4.0, 1.0) == pytest.approx(5.856e-3 / 2, rel=1e-9)


def test_segment_between_table_lengths(built, kit):
    coefficients = mismatch.Coefficients.load(built, kit)
    four, eight = (coefficients.instance("xhigh_po", 5.0, length) for length in (4.0, 8.0))
    assert coefficients.instance("xhigh_po", 5.0, 4.0) == four
    # the variance goes linearly in 1/l between the lengths, and 4.3 um lies 11.6 % of that way
    share = (1 / 4 - 1 / 4.3) / (1 / 4 - 1 / 8)
    assert coefficients.instance("xhigh_po", 5.0, 4.3) ** 2 == pytest.approx(four ** 2 + share * (eight ** 2 -
                                                                                                  four ** 2))
    assert eight < coefficients.instance("xhigh_po", 5.0, 4.3) < four


def test_a_form_outside_the_tables_fails(built, kit):
    coefficients = mismatch.Coefficients.load(built, kit)
    with pytest.raises(mismatch.MismatchError, match="not a form of the tables"):
        coefficients.instance("nfet", 0.42, 1.0)
    with pytest.raises(mismatch.MismatchError, match="outside the table"):
        coefficients.instance("xhigh_po", 5.0, 20.0)


def garble(built, tmp_path, change):
    table = json.loads(built.read_text())
    change(table)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(table))
    return path


def past_tolerance(table):
    table["checks"][0]["monte_carlo"] = table["checks"][0]["expression"] * 1.2


@pytest.mark.parametrize("change, reason", [
    (lambda table: table["pair_sigma"]["nfet"].pop(), "every form"),
    (lambda table: table["pair_sigma"]["pfet"][0].__setitem__(2, 0.0), "zero or less"),
    (lambda table: table["pair_sigma"]["pfet"][0].__setitem__(2, "wide"), "garbled"),
    (lambda table: table.pop("pair_sigma"), "pair_sigma is missing"),
    (lambda table: table.__setitem__("models_sha256", "0" * 64), "stale"),
    (lambda table: table.__setitem__("kit", "nokit"), "header kit"),
    (lambda table: table["checks"].pop(), "every chosen form"),
    (past_tolerance, "past 10 %"),
    (lambda table: table["checks"][0].__setitem__("expression", 1.0), "another sigma"),
], ids=["form missing", "sigma zero", "sigma garbled", "no sigmas", "stale", "other kit", "check missing",
        "check past 10 %", "check of another sigma"])
def test_a_bad_table_is_refused(built, kit, tmp_path, change, reason):
    with pytest.raises(mismatch.MismatchError, match=reason):
        mismatch.Coefficients.load(garble(built, tmp_path, change), kit)


def test_a_missing_or_unreadable_table_is_refused(kit, tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch table"):
        mismatch.Coefficients.load(tmp_path / "none.json", kit)
    (tmp_path / "cut.json").write_text('{"format": 1, "kit": ')
    with pytest.raises(mismatch.MismatchError, match="not a readable"):
        mismatch.Coefficients.load(tmp_path / "cut.json", kit)


def test_a_garbled_table_is_built_again(built, kit, tmp_path):
    folder = tmp_path / "gmid"
    path = mismatch.table_path(folder, kit)
    path.parent.mkdir(parents=True)
    shutil.copy(garble(built, tmp_path, past_tolerance), path)
    said = []
    mismatch.build_or_reuse(kit, folder, log=said.append, jobs=2)
    assert not any("reused" in line for line in said) and len(said) == len(kit.MISMATCH_CHECKS)
    mismatch.Coefficients.load(path, kit)


def test_command_refuses_an_unknown_kit_in_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kongmbias", "mismatch", "--kit", "nokit", "-o", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == ["kit nokit is not installed: kon-gmbias has no module for it"]


def test_every_form_of_the_tables_has_a_coefficient(built, kit):
    coefficients = mismatch.Coefficients.load(built, kit)
    grid = gmid.default_grid(kit)
    for device in mismatch.DEVICES:
        for width, length in gmid.sizes(grid, device):
            assert coefficients.pair(device, width, length) > 0


@pytest.mark.parametrize("values, reason", [("", "holds 0 values, expected 4"),
                                            ("0 0.59 0.60 0.61\n", "holds 4 values, expected 4"),
                                            ("0 0.59 nan 0.61 0.60\n", "not a finite number")],
                         ids=["empty", "short", "not a number"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_monte_carlo_values_fail(kit, tmp_path, monkeypatch, values, reason):
    def run(deck, folder, name):
        (folder / "values.txt").write_text(values)
        (folder / "check.out").write_text("check done\n")
        return {}

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    with pytest.raises(mismatch.MismatchError, match=re.escape(reason)):
        mismatch.monte_carlo(kit, "nfet", 0.5, 1.0, 2, tmp_path)


def test_monte_carlo_that_stops_early_fails(kit, tmp_path, monkeypatch):
    def run(deck, folder, name):
        (folder / "values.txt").write_text("0 0.59 0.60 0.61 0.62\n")
        (folder / "check.out").write_text("")
        return {}

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    with pytest.raises(mismatch.MismatchError, match="stopped before the end"):
        mismatch.monte_carlo(kit, "nfet", 0.5, 1.0, 2, tmp_path)

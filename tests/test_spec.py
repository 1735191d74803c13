import json

import pytest

from kongmbias import cli
from kongmbias.first_cut import design
from kongmbias.spec import Size, SpecError, load
from spec_files import GENERAL, REMOVE, refused_in_one_line, writer

CASES = GENERAL.parent.parent / "tests" / "cases"


@pytest.fixture
def case(tmp_path):
    return writer(tmp_path)


def fails(path, key, reason, tmp_path, capsys):
    refused_in_one_line(load, path, key, reason, tmp_path, capsys)


# Good configuration

def test_general_is_read_as_written():
    spec = load(GENERAL)
    cut = spec.first_cut
    assert (spec.vdd_v, spec.current_ua, spec.gm_us) == (1.8, 10.0, 184.0)
    assert (cut.m, cut.k, cut.n2_fingers, cut.p1_fingers) == (0.5, 8.0, 4, 8)
    assert cut.startup_injector == Size(1.0, 0.5, 1)
    assert cut.n_unit == Size(1.0, 1.0)
    assert (cut.resistor.w_um, cut.resistor.l_um, cut.resistor.segments) == (5.0, 4.19, 4)
    assert [(tap.index, tap.name, tap.kind, tap.ratio) for tap in spec.taps][2] == (2, "PBIAS0", "pbias", 0.5)
    assert spec.taps[0].receiver == Size(1.0, 1.0, 16)
    assert cut.running_state["vbn"] == 0.681


def test_running_state_is_required(case):
    with pytest.raises(SpecError, match=r"key 'first_cut\.running_state\.vcn'"):
        load(case(("first_cut.running_state.vcn", REMOVE)))


def test_design_dictionary(tmp_path):
    output = tmp_path / "build" / "general" / "views" / "design.json"
    assert cli.main(["design", str(GENERAL), "-o", str(output)]) == 0
    assert json.loads(output.read_text()) == design(load(GENERAL))


def test_check_prints_summary(capsys):
    assert cli.main(["check", str(GENERAL)]) == 0
    out = capsys.readouterr().out
    assert "n1 32" in out and "tap PBIAS1: pbias, ratio 0.5, 4 fingers" in out


@pytest.mark.parametrize("vdd_v", [1.62, 1.98])
def test_supply_at_limits_loads(case, vdd_v):
    assert load(case(("supply.vdd_v", vdd_v))).vdd_v == vdd_v


# Bad input

BAD = [
    ("name", REMOVE, "name", "missing key"),
    ("supply.vdd_v", REMOVE, "supply.vdd_v", "missing key"),
    ("tap[1].kind", REMOVE, "tap[1].kind", "missing key"),
    ("first_cut.p1_fingers", REMOVE, "first_cut.p1_fingers", "missing key"),
    ("first_cut.resistor.segments", REMOVE, "first_cut.resistor.segments", "missing key"),
    ("tap", REMOVE, "tap", "missing key"),
    ("tap", [], "tap", "needs at least one tap"),
    ("colour", "red", "colour", "unknown key"),
    ("tap[0].colour", "red", "tap[0].colour", "unknown key"),
    ("first_cut.n_unit.nf", 2, "first_cut.n_unit.nf", "unknown key"),
    ("supply.vdd_v", "1.8", "supply.vdd_v", "must be a number, not a string"),
    ("supply", 1.8, "supply", "must be a table, not a float"),
    ("first_cut.n2_fingers", 4.0, "first_cut.n2_fingers", "must be an integer, not a float"),
    ("first_cut.n2_fingers", True, "first_cut.n2_fingers", "must be an integer, not a boolean"),
    ("top", 3, "top", "must be a string, not an integer"),
    ("tap[1].ratio", float("nan"), "tap[1].ratio", "must be a finite number"),
    ("tap[1].kind", "xbias", "tap[1].kind", "unknown tap kind 'xbias'"),
    ("tap[2].ratio", 0, "tap[2].ratio", "must be greater than zero"),
    ("tap[2].ratio", -1e-9, "tap[2].ratio", "must be greater than zero"),
    ("tap[3].ratio", -0.5, "tap[3].ratio", "must be greater than zero"),
    ("tap[1].name", "NBIAS0", "tap[1].name", "duplicate tap name 'NBIAS0', also tap[0]"),
    ("tap[0].name", "NBIAS1", "tap[1].name", "duplicate tap name 'NBIAS1', also tap[0]"),
    ("tap[3].name", "nbias0", "tap[3].name", "duplicate tap name 'nbias0', also tap[0] 'NBIAS0' since netlists ignore case"),
    ("tap[0].name", "0bias", "tap[0].name", "must be a letter followed by"),
    ("supply.vdd_v", 1.619, "supply.vdd_v", "1.619 V is outside 1.62 to 1.98 V"),
    ("supply.vdd_v", 1.981, "supply.vdd_v", "1.981 V is outside 1.62 to 1.98 V"),
    ("tap[2].receiver", REMOVE, "tap[2].receiver", "missing receiver size"),
    ("tap[0].receiver.l_um", REMOVE, "tap[0].receiver.l_um", "missing receiver size"),
    ("first_cut.m", 0, "first_cut.m", "must be greater than zero"),
    ("first_cut.n_unit.w_um", 0, "first_cut.n_unit.w_um", "must be greater than zero"),
    ("first_cut.p_cascode.l_um", -0.5, "first_cut.p_cascode.l_um", "must be greater than zero"),
    ("first_cut.startup_kill.fingers", 0, "first_cut.startup_kill.fingers", "must be greater than zero"),
    ("first_cut.resistor.segments", -1, "first_cut.resistor.segments", "must be greater than zero"),
    ("tap[1].receiver.fingers", 0, "tap[1].receiver.fingers", "must be greater than zero"),
    ("reference.current_ua", 0, "reference.current_ua", "must be greater than zero"),
    ("kit", "nokit", "kit", "kit nokit is not installed"),
]


@pytest.mark.parametrize("key, value, reported, reason", BAD, ids=[f"{row[0]}={row[1]!r}" for row in BAD])
def test_bad_input(case, tmp_path, capsys, key, value, reported, reason):
    fails(case((key, value)), reported, reason, tmp_path, capsys)


def test_pdk_root_unset(case, tmp_path, capsys, monkeypatch):
    path = case()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(path, "kit", "PDK_ROOT is not set", tmp_path, capsys)


def test_pdk_folder_missing(case, tmp_path, capsys, monkeypatch):
    path = case()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    fails(path, "kit", "kit sky130 is not installed", tmp_path, capsys)


def test_garbled_toml(tmp_path, capsys):
    fails(CASES / "garbled.toml", None, "not valid TOML", tmp_path, capsys)


def test_missing_file(tmp_path, capsys):
    fails(tmp_path / "absent.toml", None, "cannot read the file", tmp_path, capsys)

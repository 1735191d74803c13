import copy
import json
import re
import tomllib
from pathlib import Path

import pytest

from kongmbias import cli
from kongmbias.spec import Device, SpecError, design, load

REPO = Path(__file__).resolve().parent.parent
GENERAL = REPO / "designs" / "general.toml"
CASES = REPO / "tests" / "cases"
REMOVE = object()


# Spec files built from the general configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def toml_text(data):
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict) and not is_table_array(value):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append(f"\n[{key}]")
            lines.extend(f"{name} = {toml_value(item)}" for name, item in value.items())
        elif is_table_array(value):
            for entry in value:
                lines.append(f"\n[[{key}]]")
                lines.extend(f"{name} = {toml_value(item)}" for name, item in entry.items())
    return "\n".join(lines) + "\n"


def edited(data, key, value):
    data = copy.deepcopy(data)
    parts = key.split(".")
    table = data
    for part in parts[:-1]:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", part)
        table = table[match[1]][int(match[2])] if match else table[part]
    last = re.fullmatch(r"(\w+)\[(\d+)\]", parts[-1])
    if last:
        table, name = table[last[1]], int(last[2])
    else:
        name = parts[-1]
    if value is REMOVE:
        del table[name]
    else:
        table[name] = value
    return data


@pytest.fixture
def general():
    with open(GENERAL, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def case(tmp_path, general):
    def write(*edits):
        data = general
        for key, value in edits:
            data = edited(data, key, value)
        path = tmp_path / "x.toml"
        path.write_text(toml_text(data))
        return path
    return write


def fails(path, key, reason, tmp_path, capsys):
    with pytest.raises(SpecError) as caught:
        load(path)
    line = str(caught.value)
    assert "\n" not in line
    assert line.startswith(f"{path}: key '{key}': " if key else f"{path}: ")
    assert reason in line

    output = tmp_path / "build"
    output.mkdir()
    assert cli.main(["design", str(path), "-o", str(output / "views" / "design.json")]) == 1
    error = capsys.readouterr().err
    assert error == line + "\n"
    assert list(output.iterdir()) == []


# Good configuration

def test_general_derived_counts():
    spec = load(GENERAL)
    fingers = {device.name: device.fingers for device in spec.devices}
    assert (spec.m, spec.k) == (0.5, 8.0)
    assert fingers["n1"] == 32 and fingers["n2"] == 4
    assert fingers["p1"] == 8 and fingers["p2"] == 4
    assert (fingers["nc1"], fingers["nc2"], fingers["pc1"], fingers["pc2"]) == (32, 4, 8, 4)
    assert fingers["vcn_source"] == fingers["vcp_sink"] == 1
    assert [tap.fingers for tap in spec.taps] == [4, 4, 4, 4]
    assert spec.device("NBIAS0_mirror").kind == "pmos"
    assert spec.device("NBIAS0_cascode").l_um == 0.5
    assert spec.device("PBIAS1_mirror").kind == "nmos"
    assert spec.device("startup_injector_vbp") == Device("startup_injector_vbp", "nmos", 1.0, 0.5, 1)
    assert spec.device("startup_injector_vcp") == Device("startup_injector_vcp", "nmos", 1.0, 0.5, 1)
    assert (spec.resistor.w_um, spec.resistor.l_um, spec.resistor.segments) == (5.0, 4.19, 4)


def test_uneven_ratios_derive_counts(case):
    spec = load(case(("tap[0].ratio", 0.25), ("tap[2].ratio", 2)))
    assert spec.taps[0].fingers == 2
    assert spec.taps[2].fingers == 16
    assert spec.device("PBIAS0_cascode").fingers == 16


def test_odd_tap_array_fails(case):
    with pytest.raises(SpecError, match=r"key 'tap\[0\]\.ratio': 1 fingers; a matched array needs an even count"):
        load(case(("tap[0].ratio", 0.125)))


def test_odd_core_array_fails(case):
    with pytest.raises(SpecError, match=r"key 'first_cut\.n2_fingers': n2 has 3 fingers; a matched array needs an even count"):
        load(case(("first_cut.n2_fingers", 3), ("tap[2].ratio", 1), ("tap[3].ratio", 1)))


def test_running_state_is_required(case):
    with pytest.raises(SpecError, match=r"key 'first_cut\.running_state\.vcn'"):
        load(case(("first_cut.running_state.vcn", REMOVE)))


def test_design_dictionary(tmp_path):
    output = tmp_path / "build" / "general" / "views" / "design.json"
    assert cli.main(["design", str(GENERAL), "-o", str(output)]) == 0
    written = json.loads(output.read_text())
    assert written == design(load(GENERAL))
    names = [device["name"] for device in written["devices"]]
    assert names[:8] == ["n1", "n2", "nc1", "nc2", "p1", "p2", "pc1", "pc2"]
    assert "PBIAS1_cascode" in names and len(names) == len(set(names)) == 27
    assert written["taps"][2]["receiver"] == {
        "name": "PBIAS0_receiver", "kind": "pmos", "w_um": 4.0, "l_um": 1.0, "fingers": 4, "dummies": False}
    assert written["running_state"]["vbn"] == 0.681
    assert (written["vdd_v"], written["current_ua"], written["gm_us"]) == (1.8, 10.0, 184.0)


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
    ("tap[0].name", "VDD", "tap[0].name", "'VDD' is a net of the block"),
    ("tap[0].name", "0bias", "tap[0].name", "must be a letter followed by"),
    ("supply.vdd_v", 1.619, "supply.vdd_v", "1.619 V is outside 1.62 to 1.98 V"),
    ("supply.vdd_v", 1.981, "supply.vdd_v", "1.981 V is outside 1.62 to 1.98 V"),
    ("tap[2].receiver", REMOVE, "tap[2].receiver", "missing receiver size"),
    ("tap[0].receiver.l_um", REMOVE, "tap[0].receiver.l_um", "missing receiver size"),
    ("tap[0].ratio", 0.3, "tap[0].ratio", "no whole number of units makes ratio 0.3 of 8 fingers"),
    ("tap[3].ratio", 0.3, "tap[3].ratio", "no whole number of units makes ratio 0.3 of 8 fingers"),
    ("first_cut.k", 2.3, "first_cut.k", "no whole number of units makes k 2.3 times 4 fingers"),
    ("first_cut.m", 0.3, "first_cut.m", "no whole number of units makes m 0.3 times 8 fingers"),
    ("first_cut.m", 0.125, "first_cut.k", "m times k is 1, the loop needs more than 1"),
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

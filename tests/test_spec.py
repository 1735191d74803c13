import pytest

from kongmbias import cli
from kongmbias.spec import Size, load
from spec_files import GENERAL, REMOVE, refused_in_one_line, writer

CASES = GENERAL.parent.parent / "tests" / "cases"
NBIAS_RECEIVER = {"w_um": 1.0, "l_um": 1.0, "fingers": 16}


@pytest.fixture
def case(tmp_path):
    return writer(tmp_path)


def fails(path, key, reason, tmp_path, capsys):
    refused_in_one_line(load, path, key, reason, tmp_path, capsys)


# Good configuration

def test_general_is_read_as_written():
    spec = load(GENERAL)
    assert (spec.name, spec.top, spec.kit) == ("general", "gmbias_general", "sky130")
    assert (spec.vdd_v, spec.current_ua, spec.gm_us) == (1.8, 10.0, 184.0)
    assert [(tap.index, tap.name, tap.kind, tap.ratio) for tap in spec.taps] == [
        (0, "NBIAS0", "nbias", 0.5), (1, "NBIAS1", "nbias", 0.5), (2, "PBIAS0", "pbias", 0.5), (3, "PBIAS1", "pbias", 0.5)]
    assert [tap.receiver for tap in spec.taps] == [None, None, Size(4.0, 1.0, 4), Size(4.0, 1.0, 4)]


def test_check_prints_summary(capsys):
    assert cli.main(["check", str(GENERAL)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "general: top cell gmbias_general, kit sky130, VDD 1.8 V",
        "reference: I1 10 uA, gm of n1 184 uS",
        "tap NBIAS0: nbias, ratio 0.5, receiver derived from n1",
        "tap NBIAS1: nbias, ratio 0.5, receiver derived from n1",
        "tap PBIAS0: pbias, ratio 0.5, receiver 4 x 4 / 1 um",
        "tap PBIAS1: pbias, ratio 0.5, receiver 4 x 4 / 1 um",
    ]


def test_kinds_swapped_with_their_receivers_load(case):
    spec = load(case(("tap[0].kind", "pbias"), ("tap[0].receiver", NBIAS_RECEIVER),
                     ("tap[2].kind", "nbias"), ("tap[2].receiver", REMOVE)))
    assert [(tap.kind, tap.receiver) for tap in spec.taps[::2]] == [("pbias", Size(1.0, 1.0, 16)), ("nbias", None)]


@pytest.mark.parametrize("vdd_v", [1.62, 1.98])
def test_supply_at_limits_loads(case, vdd_v):
    assert load(case(("supply.vdd_v", vdd_v))).vdd_v == vdd_v


# Bad input

BAD = [
    ("name", REMOVE, "name", "missing key"),
    ("supply.vdd_v", REMOVE, "supply.vdd_v", "missing key"),
    ("tap[1].kind", REMOVE, "tap[1].kind", "missing key"),
    ("tap", REMOVE, "tap", "missing key"),
    ("tap", [], "tap", "needs at least one tap"),
    ("colour", "red", "colour", "unknown key"),
    ("first_cut", {"m": 0.5, "k": 8}, "first_cut", "unknown key"),
    ("tap[0].colour", "red", "tap[0].colour", "unknown key"),
    ("tap[2].receiver.nf", 2, "tap[2].receiver.nf", "unknown key"),
    ("supply.vdd_v", "1.8", "supply.vdd_v", "must be a number, not a string"),
    ("supply", 1.8, "supply", "must be a table, not a float"),
    ("tap[2].receiver.fingers", 4.0, "tap[2].receiver.fingers", "must be an integer, not a float"),
    ("tap[2].receiver.fingers", True, "tap[2].receiver.fingers", "must be an integer, not a boolean"),
    ("tap[3].receiver", 4, "tap[3].receiver", "must be a table, not an integer"),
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
    ("tap[0].receiver", NBIAS_RECEIVER, "tap[0].receiver", "an nbias tap's receiver is derived from n1 and is not given"),
    ("tap[1].receiver", {}, "tap[1].receiver", "an nbias tap's receiver is derived from n1 and is not given"),
    ("tap[2].kind", "nbias", "tap[2].receiver", "an nbias tap's receiver is derived from n1 and is not given"),
    ("tap[2].receiver", REMOVE, "tap[2].receiver", "missing receiver size"),
    ("tap[3].receiver", REMOVE, "tap[3].receiver", "missing receiver size"),
    ("tap[1].kind", "pbias", "tap[1].receiver", "missing receiver size"),
    ("tap[2].receiver.l_um", REMOVE, "tap[2].receiver.l_um", "missing receiver size"),
    ("tap[3].receiver.fingers", REMOVE, "tap[3].receiver.fingers", "missing receiver size"),
    ("tap[3].receiver.w_um", 0, "tap[3].receiver.w_um", "must be greater than zero"),
    ("tap[2].receiver.l_um", -0.5, "tap[2].receiver.l_um", "must be greater than zero"),
    ("tap[3].receiver.fingers", 0, "tap[3].receiver.fingers", "must be greater than zero"),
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

import pytest

from kongmbias import cli
from kongmbias.first_cut import design
from kongmbias.spec import SpecError, load
from spec_files import GENERAL, refused_in_one_line, writer


@pytest.fixture
def case(tmp_path):
    return writer(tmp_path)


def sized(path):
    return design(load(path))


def fingers(sized_design):
    return {device["name"]: device["fingers"] for device in sized_design["devices"]}


def refused(path, key, reason, tmp_path, capsys):
    """Read without complaint, then refused by the sizing."""
    spec = load(path)
    refused_in_one_line(lambda _: design(spec), path, key, reason, tmp_path, capsys)


# derived counts

def test_general_derived_counts():
    general = sized(GENERAL)
    count = fingers(general)
    assert (general["m"], general["k"]) == (0.5, 8.0)
    assert count["n1"] == 32 and count["n2"] == 4
    assert count["p1"] == 8 and count["p2"] == 4
    assert (count["nc1"], count["nc2"], count["pc1"], count["pc2"]) == (32, 4, 8, 4)
    assert count["vcn_source"] == count["vcp_sink"] == 1
    assert [tap["fingers"] for tap in general["taps"]] == [4, 4, 4, 4]
    devices = {device["name"]: device for device in general["devices"]}
    assert devices["NBIAS0_mirror"]["kind"] == "pmos"
    assert devices["NBIAS0_cascode"]["l_um"] == 0.5
    assert devices["PBIAS1_mirror"]["kind"] == "nmos"
    assert devices["startup_injector_vcp"] == {
        "name": "startup_injector_vcp", "kind": "nmos", "w_um": 1.0, "l_um": 0.5, "fingers": 1, "dummies": False}
    assert general["resistor"] == {"name": "r", "w_um": 5.0, "l_um": 4.19, "segments": 4}


def test_design_dictionary_layout():
    general = sized(GENERAL)
    names = [device["name"] for device in general["devices"]]
    assert names[:8] == ["n1", "n2", "nc1", "nc2", "p1", "p2", "pc1", "pc2"]
    assert "PBIAS1_cascode" in names and len(names) == len(set(names)) == 27
    assert general["taps"][2]["receiver"] == {
        "name": "PBIAS0_receiver", "kind": "pmos", "w_um": 4.0, "l_um": 1.0, "fingers": 4, "dummies": False}
    assert general["running_state"]["vbn"] == 0.681
    assert (general["vdd_v"], general["current_ua"], general["gm_us"]) == (1.8, 10.0, 184.0)


def test_uneven_ratios_derive_counts(case):
    general = sized(case(("tap[0].ratio", 0.25), ("tap[2].ratio", 2)))
    assert general["taps"][0]["fingers"] == 2
    assert general["taps"][2]["fingers"] == 16
    assert fingers(general)["PBIAS0_cascode"] == 16


def test_two_segment_string_is_sized(case):
    assert sized(case(("first_cut.resistor.segments", 2)))["resistor"]["segments"] == 2


# counts that cannot be made

REFUSED = [
    ("tap[0].ratio", 0.3, "tap[0].ratio", "no whole number of units makes ratio 0.3 of 8 fingers"),
    ("tap[3].ratio", 0.3, "tap[3].ratio", "no whole number of units makes ratio 0.3 of 8 fingers"),
    ("tap[0].ratio", 0.125, "tap[0].ratio", "1 fingers; a matched array needs an even count"),
    ("first_cut.k", 2.3, "first_cut.k", "no whole number of units makes k 2.3 times 4 fingers"),
    ("first_cut.m", 0.3, "first_cut.m", "no whole number of units makes m 0.3 times 8 fingers"),
    ("first_cut.m", 0.125, "first_cut.k", "m times k is 1, the loop needs more than 1"),
    ("first_cut.resistor.segments", 1, "first_cut.resistor.segments", "a string needs an even number"),
    ("first_cut.resistor.segments", 3, "first_cut.resistor.segments", "a string needs an even number"),
    ("tap[0].name", "VDD", "tap[0].name", "'VDD' is a net of the block"),
]


@pytest.mark.parametrize("key, value, reported, reason", REFUSED, ids=[f"{row[0]}={row[1]!r}" for row in REFUSED])
def test_refused(case, tmp_path, capsys, key, value, reported, reason):
    refused(case((key, value)), reported, reason, tmp_path, capsys)


def test_odd_core_array_is_refused(case, tmp_path, capsys):
    path = case(("first_cut.n2_fingers", 3), ("tap[2].ratio", 1), ("tap[3].ratio", 1))
    refused(path, "first_cut.n2_fingers", "n2 has 3 fingers; a matched array needs an even count", tmp_path, capsys)

import re

import pytest

from kongmbias import netlist


@pytest.fixture(scope="module")
def texts(general):
    return netlist.cells(general)


def instances(texts):
    return [line.split() for text in texts.values() for line in text.splitlines() if line.startswith("X")]


def test_one_cell_per_file(texts):
    assert sorted(texts) == ["gmbias_general", "gmbias_general_core", "gmbias_general_startup", "gmbias_general_tree"]
    for name, text in texts.items():
        assert re.findall(r"^\.subckt (\S+)", text, re.M) == [name]
        assert re.findall(r"^\.ends (\S+)", text, re.M) == [name]


def test_top_joins_the_subcells(texts):
    top = texts["gmbias_general"]
    assert re.search(r"^\.subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1$", top, re.M)
    for cell in ("core", "startup", "tree"):
        assert f".include gmbias_general_{cell}.spice" in top
        assert re.search(rf"^X{cell} .* gmbias_general_{cell}$", top, re.M)


def test_no_multiplier_on_any_instance(texts):
    assert not [words for words in instances(texts) if any(word.lower().startswith("m=") for word in words)]


def test_every_finger_is_its_own_instance(general, texts):
    found = {words[0][1:]: words for words in instances(texts)}
    for device in general["devices"]:
        fingers = [found[f"{device['name']}_{index}"] for index in range(device["fingers"])]
        assert f"{device['name']}_{device['fingers']}" not in found
        for words in fingers:
            sizes = dict(word.split("=") for word in words if "=" in word)
            assert float(sizes["w"]) == pytest.approx(device["w_um"])
            assert float(sizes["l"]) == pytest.approx(device["l_um"])
            assert sizes["nf"] == "1"
        assert len({tuple(words[1:5]) for words in fingers}) == 1
        dummies = [name for name in found if name.startswith(device["name"] + "_dummy_")]
        assert len(dummies) == (2 if device["dummies"] else 0)


def test_no_kit_device_has_more_than_one_finger(texts):
    for words in instances(texts):
        if "fet" in " ".join(words):
            assert [word for word in words if word.startswith("nf=")] == ["nf=1"], words


def test_dummies_sit_on_the_rail_and_the_source(texts):
    for words in instances(texts):
        if "_dummy_" in words[0] and "fet" in words[5]:
            owner = next(w for w in instances(texts) if w[0] == words[0].split("_dummy_")[0] + "_0")
            rail = "VDD" if "pfet" in words[5] else "VSS"
            assert words[1:5] == [rail, rail, owner[3], rail]


def test_resistor_string_runs_from_vr_to_vss(general, texts):
    segments = [words for words in instances(texts) if re.fullmatch(r"Xr_\d+", words[0])]
    assert len(segments) == general["resistor"]["segments"]
    assert segments[0][1] == "vr" and segments[-1][2] == "VSS"
    assert all(first[2] == second[1] for first, second in zip(segments, segments[1:]))
    dummies = [words for words in instances(texts) if words[0].startswith("Xr_dummy_")]
    assert [words[1:4] for words in dummies] == [["VSS", "VSS", "VSS"]] * 2


def test_write_creates_the_files(general, tmp_path):
    written = netlist.write(general, tmp_path / "spice")
    assert sorted(path.name for path in written) == sorted(f"{name}.spice" for name in netlist.cells(general))


def test_unknown_kit_fails(general):
    from kongmbias.kits import KitError
    with pytest.raises(KitError, match="nokit"):
        netlist.cells(general | {"kit": "nokit"})

"""Bad design.json and bad tap names, through the command line and the spec reader, and the one check of a
loaded design."""

import collections
import copy
import json
import re
import sys
import tomllib
from pathlib import Path

import pytest

from kongmbias import benches, circuit, cli, design_file, kits, ngspice, report, schematic, size
from kongmbias.layout import block
from kongmbias.spec import load

ROOT = Path(__file__).resolve().parents[1]
GENERAL = ROOT / "designs" / "general.toml"
CASES = ROOT / "tests" / "cases"
VERBS = ("schematic", "benches", "layout")
RECORD = ROOT / "designs" / "general.record.toml"


def command_line(verb, path, tmp_path, record=RECORD):
    """A verb's command line, writing under tmp_path; the schematic verb writes its netlist to a second folder, and
    the benches verb reads the record."""
    extra = {"schematic": ["--spice", str(tmp_path / "spice")], "benches": ["--record", str(record)]}
    return [verb, str(path), "-o", str(tmp_path / "out"), *extra.get(verb, [])]


def refused(capsys, tmp_path, verb, path, reason):
    output = tmp_path / "out"
    assert cli.main(command_line(verb, path, tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{path}: ")
    assert reason in lines[0]
    assert not output.exists() and not (tmp_path / "spice").exists()


def point_index(design, corner, temp, vdd):
    return next(index for index, point in enumerate(design["operating_points"])
                if (point["corner"], point["temp_c"], point["vdd_v"]) == (corner, temp, vdd))


def drop_point(design, corner, temp, vdd):
    del design["operating_points"][point_index(design, corner, temp, vdd)]


def repeat_point(design, condition, instead):
    """The point at condition once more, in place of the point at the condition instead."""
    points = design["operating_points"]
    points[point_index(design, *instead)] = copy.deepcopy(points[point_index(design, *condition)])


def duplicate_reason(design, condition, instead):
    first, second = sorted((point_index(design, *condition), point_index(design, *instead)))
    corner, temp, vdd = condition
    return f"key 'operating_points[{second}]': a second point at {corner}, {temp:g} C, {vdd:g} V, also " \
           f"operating_points[{first}]"


def written(tmp_path, data):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("verb", VERBS)
def test_missing_design(capsys, tmp_path, verb):
    refused(capsys, tmp_path, verb, tmp_path / "absent.json", "cannot read the design")


@pytest.mark.parametrize("verb", VERBS)
def test_garbled_design(capsys, tmp_path, verb):
    refused(capsys, tmp_path, verb, CASES / "garbled_design.json", "not valid JSON")


MISSING = [
    ("top", lambda d: d.pop("top"), "key 'top': missing key"),
    ("device width", lambda d: d["devices"][3].pop("w_um"), "key 'devices[3].w_um': missing key"),
    ("tap receiver", lambda d: d["taps"][1].pop("receiver"), "key 'taps[1].receiver': missing key"),
    ("operating points", lambda d: d.pop("operating_points"), "key 'operating_points': missing key"),
    ("point net", lambda d: d["operating_points"][point_index(d, "ss", 125.0, 1.62)]["nodes"].pop("vst"),
     lambda d: f"key 'operating_points[{point_index(d, 'ss', 125.0, 1.62)}].nodes.vst': missing key"),
    ("point tap net", lambda d: d["operating_points"][point_index(d, "fs", -40.0, 1.98)]["nodes"].pop("PBIAS1"),
     lambda d: f"key 'operating_points[{point_index(d, 'fs', -40.0, 1.98)}].nodes.PBIAS1': missing key"),
    ("duplicate condition", lambda d: repeat_point(d, ("sf", 27.0, 1.8), ("tt", 125.0, 1.62)),
     lambda d: duplicate_reason(d, ("sf", 27.0, 1.8), ("tt", 125.0, 1.62))),
    ("missing condition", lambda d: drop_point(d, "ff", 125.0, 1.98),
     "key 'operating_points': no point at ff, 125 C, 1.98 V"),
    ("resistor length", lambda d: d["resistor"].pop("l_um"), "key 'resistor.l_um': missing key"),
    ("finger count type", lambda d: d["devices"][0].update(fingers=2.5), "key 'devices[0].fingers': must be an integer"),
    ("kit", lambda d: d.update(kit="nokit"), "kit nokit is not installed"),
    ("prediction figure", lambda d: d["operating_points"][point_index(d, "ss", -40.0, 1.62)]["sigma_pct"].pop("I1"),
     lambda d: f"key 'operating_points[{point_index(d, 'ss', -40.0, 1.62)}].sigma_pct': must hold I1, I1 replica, "
               "NBIAS0, NBIAS1, PBIAS0, PBIAS1, NBIAS0/NBIAS1, PBIAS0/PBIAS1"),
    ("prediction of zero", lambda d: d["operating_points"][point_index(d, "tt", 27.0, 1.8)]["sigma_pct"].update(
        PBIAS1=0.0), lambda d: f"key 'operating_points[{point_index(d, 'tt', 27.0, 1.8)}].sigma_pct.PBIAS1': must be "
                               "greater than zero"),
    ("prediction not a table", lambda d: d["operating_points"][0].update(sigma_pct=[5.0]),
     "key 'operating_points[0].sigma_pct': must be a table"),
]


@pytest.mark.parametrize("verb", VERBS)
@pytest.mark.parametrize("case, change, reason", MISSING, ids=[row[0] for row in MISSING])
def test_design_without_a_key(capsys, tmp_path, general, verb, case, change, reason):
    broken = copy.deepcopy(general.data)
    change(broken)
    if callable(reason):
        reason = reason(general.data)
    path = written(tmp_path, broken)
    if case == "kit":
        assert cli.main(command_line(verb, path, tmp_path)) == 1
        assert reason in capsys.readouterr().err
        assert not (tmp_path / "out").exists()
    else:
        refused(capsys, tmp_path, verb, path, reason)


@pytest.mark.parametrize("verb", VERBS)
def test_good_design_writes(capsys, tmp_path, general, verb):
    assert cli.main(command_line(verb, written(tmp_path, general.data), tmp_path)) == 0
    assert list((tmp_path / "out").iterdir())


# tap names that fold onto a net or a device of the block

CLASHES = [
    ("vst", "'vst' is a net of the block"),
    ("Vbn", "'Vbn' is a net of the block"),
    ("vcn_mid", "'vcn_mid' is a net of the block"),
    ("vst_kill", "'vst_kill' is a net of the block"),
    ("sp1", "'sp1' is a net of the block"),
    ("R_1", "'R_1' is a net of the block"),
    ("pbias0_MID", "'pbias0_MID' is a net of the block"),
    ("load_PBIAS0", "'load_PBIAS0' is a net of the block"),
    ("vcn_source", "'vcn_source' gives device names that the block already has"),
]


def spec_text(name):
    text = GENERAL.read_text()
    return text.replace('name = "NBIAS1"', f'name = "{name}"', 1)


@pytest.mark.parametrize("name, reason", CLASHES)
def test_tap_name_that_clashes_is_refused_in_the_spec(tmp_path, name, reason):
    path = tmp_path / "x.toml"
    path.write_text(spec_text(name))
    with pytest.raises(size.SizingError) as error:
        size.check_names(load(path))
    assert (error.value.key, error.value.reason) == ("tap[1].name", reason)


def test_size_command_refuses_a_clashing_tap_name_in_one_line(capsys, tmp_path, full_tables):
    path = tmp_path / "x.toml"
    path.write_text(spec_text("vst"))
    output = tmp_path / "out"
    command = ["size", str(path), "--tables", str(full_tables.folder), "--jobs", "1", "-o", str(output / "design.json")]
    assert cli.main(command) == 1
    assert capsys.readouterr() == ("", f"{path}: key 'tap[1].name': 'vst' is a net of the block\n")
    assert not output.exists()


@pytest.mark.parametrize("name, reason", CLASHES)
def test_tap_name_that_clashes_is_refused_in_the_design(capsys, tmp_path, general, name, reason):
    broken = copy.deepcopy(general.data)
    for device in broken["devices"]:
        device["name"] = re.sub("^NBIAS1_", f"{name}_", device["name"])
    broken["taps"][1].update(name=name, mirror=f"{name}_mirror", cascode=f"{name}_cascode")
    for point in broken["operating_points"]:
        point["nodes"][name] = point["nodes"].pop("NBIAS1")
    if name == "vcn_source":
        index = [device["name"] for device in general.data["devices"]].index("NBIAS1_cascode")
        reason = f"key 'devices[{index}].name': duplicate device 'vcn_source_cascode'"
    else:
        reason = f"key 'taps[1].name': {reason}"
    refused(capsys, tmp_path, "schematic", written(tmp_path, broken), reason)


def test_tap_name_like_another_net_but_free_loads(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text(spec_text("vstx"))
    spec = load(path)
    size.check_names(spec)
    assert spec.taps[1].name == "vstx"


# writing design.json

def test_design_round_trip(tmp_path, general):
    path = design_file.write(general.data, tmp_path / "views" / "design.json")
    assert design_file.load(path).data == general.data


def test_design_that_cannot_be_written(tmp_path, general):
    blocker = tmp_path / "views"
    blocker.write_text("a file where the folder should be")
    with pytest.raises(design_file.DesignError) as error:
        design_file.write(general.data, blocker / "design.json")
    assert str(error.value).startswith(f"{blocker / 'design.json'}: cannot write the design")
    assert "\n" not in str(error.value)


def test_bad_design_is_not_written(tmp_path, general):
    broken = copy.deepcopy(general.data)
    del broken["operating_points"][0]["nodes"]["vcn"]
    with pytest.raises(design_file.DesignError, match=re.escape("key 'operating_points[0].nodes.vcn': missing key")):
        design_file.write(broken, tmp_path / "design.json")
    assert not (tmp_path / "design.json").exists()


# the sign-off configuration against the design

def test_signoff_configuration_follows_the_design(general):
    with open(ROOT / "signoff" / "gmbias_general.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    decks = {bench["name"]: bench for bench in configuration["bench"] if "deck" in bench}
    assert sorted(decks) == sorted(benches.BENCHES)
    for name, bench in decks.items():
        assert bench["deck"] == f"build/general/views/benches/{name}.sp"
    assert decks["startup"]["may_fail"] == benches.may_fail(general)
    assert "may_fail" not in decks["dc"]

    # benches that run a command of ours on the extracted block
    for bench in configuration["bench"]:
        if "deck" not in bench:
            assert bench["command"] and bench["cell"] == general.top, bench["name"]

    assert configuration["library"]["cells"] == [general.top]
    assert {"committed": "views/general/design.json", "built": "build/general/views/design.json"} in \
        configuration["rebuilt"]


# one check of a loaded design

COUNTED = {"load_kit": kits.load_kit, "describe": circuit.describe, "check": design_file.check,
           "loaded": design_file.loaded, "operating_points": design_file.operating_points}


@pytest.fixture
def calls(monkeypatch):
    """{name: calls} of the functions in COUNTED, under every name that a kongmbias module holds them by."""
    counts = collections.Counter()

    def counted(name, function):
        def wrapper(*args, **kwargs):
            counts[name] += 1
            return function(*args, **kwargs)
        return wrapper

    for module in list(sys.modules.values()):
        if not getattr(module, "__name__", "").startswith("kongmbias"):
            continue
        for attribute, value in list(vars(module).items()):
            for name, function in COUNTED.items():
                if value is function:
                    monkeypatch.setattr(module, attribute, counted(name, function))
    return counts


def test_a_loaded_design_is_checked_and_described_once(calls, tmp_path, monkeypatch):
    # load checks through loaded, and check() runs the same for a bare dictionary, so it is not called here
    design = design_file.load(ROOT / "views" / "general" / "design.json")
    assert calls == {"loaded": 1, "load_kit": 1, "operating_points": 1, "describe": 1}
    calls.clear()

    benches.write(design, tmp_path / "benches", 1.3)
    schematic.write(design, tmp_path / "xschem", tmp_path / "spice")
    block.write(design, tmp_path / "gds")

    # the report's deck and its bench call, with ngspice's printout stood in for
    printout = {"gm_us": [180.0] * 3, "i1_ua": [9.0] * 3, "vr_v": [0.06] * 3}
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: printout)
    report.simulate(design, tmp_path / "spice" / f"{design.top}.spice", "tt", tmp_path / "report")
    assert calls == {}


def test_check_returns_the_dictionary_that_loaded_wraps(general):
    data = copy.deepcopy(general.data)
    assert design_file.check(data) is data
    design = design_file.loaded(data, "copy")
    assert design.data is data and design.source == "copy"
    assert design.points == general.points and design.block == general.block
    assert (design.name, design.top, design.kit.NAME) == ("general", "gmbias_general", "sky130")

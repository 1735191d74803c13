"""xschem schematics, symbols and xschem's netlist of the general design."""

import re
import shutil
import tempfile
import tomllib
from pathlib import Path

import pytest

from kongmbias import circuit, cli, design_file, report, schematic
from kongmbias.design_file import DesignError

CASES = Path(__file__).parent / "cases"
CELLS = ["gmbias_general", "gmbias_general_core", "gmbias_general_startup", "gmbias_general_tree"]


@pytest.fixture(scope="module")
def drawn(general, tmp_path_factory):
    """The xschem folder and the netlist folder, written once for the module."""
    folder = tmp_path_factory.mktemp("schematic")
    schematic.write(general, folder / "xschem", folder / "spice")
    return folder / "xschem", folder / "spice"


@pytest.fixture(scope="module")
def texts(drawn):
    return {path.stem: path.read_text() for path in drawn[1].glob("*.spice")}


def instances(texts):
    return [line.split() for text in texts.values() for line in text.splitlines() if line[:1] in ("X", "x")]


def copy(drawn, tmp_path):
    folder = tmp_path / "xschem"
    shutil.copytree(drawn[0], folder)
    return folder


# schematics and symbols

def test_every_cell_has_a_schematic_and_a_symbol(drawn):
    assert sorted(path.stem for path in drawn[0].glob("*.sch")) == CELLS
    assert sorted(path.stem for path in drawn[0].glob("*.sym")) == CELLS
    assert (drawn[0] / "xschemrc").is_file()


@pytest.mark.parametrize("name", [f"{cell}.{ending}" for cell in CELLS for ending in ("sch", "sym")])
def test_xschem_loads_each_file_cleanly(general, drawn, name):
    output = schematic.load(general, drawn[0], name)
    assert "not found" not in output


def test_a_missing_symbol_fails_the_load_and_the_netlist(general, drawn, tmp_path):
    folder = copy(drawn, tmp_path)
    path = folder / "gmbias_general_startup.sch"
    path.write_text(path.read_text().replace("sky130_fd_pr/nfet3_01v8.sym", "nokit/nfet3_01v8.sym"))
    with pytest.raises(schematic.SchematicError, match="Symbol not found: nokit/nfet3_01v8.sym"):
        schematic.load(general, folder, path.name)
    with pytest.raises(schematic.SchematicError, match="Symbol not found"):
        schematic.netlist(general, folder, tmp_path / "spice")


def test_an_open_tap_fails_the_netlist(general, drawn, tmp_path):
    """Only the probe nets of the top cell may be open; a tap cut from its port is not."""
    folder = copy(drawn, tmp_path)
    path = folder / "gmbias_general.sch"
    lines = path.read_text().splitlines()
    pin = next(line for line in lines if "lab=NBIAS0}" in line).split()
    wire = next(line for line in lines if line.startswith("N ") and line.split()[3:5] == pin[2:4])
    path.write_text("\n".join(line for line in lines if line != wire) + "\n")
    with pytest.raises(schematic.SchematicError, match="differs from the circuit description: gmbias_general: the subcells are"):
        schematic.netlist(general, folder, tmp_path / "spice")


def test_a_missing_file_fails_the_load(general, drawn):
    with pytest.raises(schematic.SchematicError, match="does not exist"):
        schematic.load(general, drawn[0], "gmbias_other.sch")


def test_a_missing_rc_file_fails(general, drawn, tmp_path):
    folder = copy(drawn, tmp_path)
    (folder / "xschemrc").unlink()
    with pytest.raises(schematic.SchematicError, match="xschemrc does not exist"):
        schematic.netlist(general, folder, tmp_path / "spice")


def test_missing_xschem_fails(general, drawn, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist(general, drawn[0], tmp_path / "spice")


def test_a_device_left_out_of_the_drawing_fails(general):
    block = general.block
    core = next(cell for cell in block.cells if cell.name == "core")
    stray = circuit.Device("stray", "nmos", ("vbn", "vbn", "VSS", "VSS"), 1, 1, 1, False, "core")
    with pytest.raises(schematic.SchematicError, match="placed other than once: stray"):
        schematic.columns(block, circuit.Cell(core.name, core.subckt, core.ports, (*core.devices, stray)))


def test_unknown_kit_fails(general):
    with pytest.raises(DesignError, match="key 'kit': kit nokit is not installed"):
        design_file.loaded(general.data | {"kit": "nokit"})


def test_a_design_without_a_key_fails(general):
    broken = {key: value for key, value in general.data.items() if key != "devices"}
    with pytest.raises(DesignError, match="devices"):
        design_file.loaded(broken)


def test_command_fails_in_one_line_without_xschem(general, tmp_path, monkeypatch, capsys):
    path = design_file.write(general.data, tmp_path / "design.json")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["schematic", str(path), "-o", str(tmp_path / "xschem"), "--spice", str(tmp_path / "spice")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"{path}: xschem is not on PATH"]


def test_pictures_are_svg(general, drawn, tmp_path):
    written = schematic.svg(general, drawn[0], tmp_path)
    assert sorted(path.stem for path in written) == CELLS
    assert all(path.read_text().startswith("<svg") for path in written)


# xschem's netlist

def test_one_cell_per_file(texts):
    assert sorted(texts) == CELLS
    for name, text in texts.items():
        assert re.findall(r"^\.subckt (\S+)", text, re.M) == [name]
        assert len(re.findall(r"^\.ends", text, re.M)) == 1


def test_top_joins_the_subcells(texts):
    top = texts["gmbias_general"]
    assert re.search(r"^\.subckt gmbias_general VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1$", top, re.M)
    for cell in ("core", "startup", "tree"):
        assert f".include gmbias_general_{cell}.spice" in top
        assert re.search(rf"^x{cell} .* gmbias_general_{cell}$", top, re.M)


def test_no_path_of_this_checkout(texts, drawn):
    for text in texts.values():
        assert str(drawn[0].parent) not in text
        assert all("/" not in line for line in text.splitlines() if line.startswith("** s"))


def test_no_multiplier_on_our_subcircuits_and_one_on_kit_devices(texts):
    for words in instances(texts):
        multipliers = [word for word in words if word.lower().startswith("m=")]
        if words[-1].startswith("gmbias_"):
            assert not multipliers, words
        else:
            assert multipliers == ["m=1"], words


def test_netlist_holds_the_description(general, texts):
    assert schematic.differences(general.kit, general.block, texts) == []


# the core's nets that the tree reads, in order and with the first two swapped
TREE_PORTS = " ".join(circuit.TREE_PORTS)
SWAPPED_PORTS = " ".join((*circuit.TREE_PORTS[1::-1], *circuit.TREE_PORTS[2:]))

PLANTED = [
    ("gmbias_general_core", "Xn1_5 vd1 vbn vr VSS", "Xn1_5 vd1 vbn VSS VSS", "n1_5 sits on vd1 vbn VSS VSS"),
    ("gmbias_general_core", "Xn1_5 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 L=4 W=2",
     "Xn1_5 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8 L=4 W=1", "n1_5 has W, L, nf and m of ('1', '4', '1', '1')"),
    ("gmbias_general_core", "Xn1_5 vd1 vbn vr VSS sky130_fd_pr__nfet_01v8", "Xn1_5 vd1 vbn vr VSS sky130_fd_pr__pfet_01v8",
     "n1_5 sits on vd1 vbn vr VSS as sky130_fd_pr__pfet_01v8"),
    ("gmbias_general_core", "nf=1 m=1\nXn1_5 ", "nf=1 m=2\nXn1_5 ", "has W, L, nf and m of"),
    ("gmbias_general_startup", "Xstartup_kill_1 ", "Xstartup_kill_2 ", "startup_kill_1 is missing"),
    ("gmbias_general_tree", f".subckt gmbias_general_tree VDD VSS {TREE_PORTS}",
     f".subckt gmbias_general_tree VDD VSS {SWAPPED_PORTS}", "the subcircuit line is not"),
    ("gmbias_general", f"xtree VDD VSS {TREE_PORTS} NBIAS0", f"xtree VDD VSS {TREE_PORTS} net1",
     "gmbias_general: the subcells are"),
]


@pytest.mark.parametrize("cell, old, new, said", PLANTED, ids=[case[3][:30] for case in PLANTED])
def test_a_netlist_that_departs_from_the_description_is_named(general, texts, cell, old, new, said):
    assert old in texts[cell]
    changed = dict(texts, **{cell: texts[cell].replace(old, new, 1)})
    faults = schematic.differences(general.kit, general.block, changed)
    assert len(faults) >= 1 and said in faults[0], faults


def test_an_extra_instance_is_named(general, texts):
    cell = "gmbias_general_startup"
    changed = dict(texts, **{cell: texts[cell].replace(".ends", "Xstray vst vst VSS VSS sky130_fd_pr__nfet_01v8 "
                                                                "L=1 W=1 nf=1 m=1\n.ends")})
    faults = schematic.differences(general.kit, general.block, changed)
    assert faults == [f"{cell}: stray is not in the description"]


def test_every_finger_is_its_own_scalar_instance(general, texts):
    names = {words[0][1:] for words in instances(texts)}
    for device in general.data["devices"]:
        assert {f"{device['name']}_{index}" for index in range(device["fingers"])} <= names
        assert f"{device['name']}_{device['fingers']}" not in names
    assert not [name for name in names if "[" in name]


def test_resistor_string_runs_from_vr_to_vss(general, texts):
    segments = [words for words in instances(texts) if re.fullmatch(r"Xr_\d+", words[0])]
    assert len(segments) == general.data["resistor"]["segments"]
    assert segments[0][1] == "vr" and segments[-1][2] == "VSS"
    assert all(first[2] == second[1] for first, second in zip(segments, segments[1:]))


def test_n1_fingers_sum_to_the_fixture_gm(general, drawn):
    """Each of n1's fingers read through @m in xschem's netlist, summed, against n1's gm and current on the netlist
    that kon-gmbias wrote before xschem's replaced it. One finger left out would read 1.6 % low."""
    fixture = tomllib.loads((CASES / "n1_gm.toml").read_text())
    with tempfile.TemporaryDirectory() as folder:
        figures = report.simulate(general, drawn[1] / "gmbias_general.spice", "tt", folder)[27]
    assert figures.gm_s * 1e6 == pytest.approx(fixture["gm_us"], rel=0.005)
    assert figures.i1_a * 1e6 == pytest.approx(fixture["id_ua"], rel=0.005)


def test_a_garbled_schematic_fails_the_netlist(general, drawn, tmp_path):
    folder = copy(drawn, tmp_path)
    (folder / "gmbias_general_tree.sch").write_text((CASES / "garbled.toml").read_text())
    with pytest.raises(schematic.SchematicError):
        schematic.netlist(general, folder, tmp_path / "spice")


def test_the_top_symbol_drops_into_another_schematic(general, drawn, tmp_path):
    """A bench schematic of a team's own that places gmbias_general.sym netlists the whole block beneath it."""
    folder = copy(drawn, tmp_path)
    lines = [schematic.HEADER.rstrip("\n"), "C {gmbias_general.sym} 0 0 0 0 {name=xbias}"]
    lines += [f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} lab={net}}}"
              for index, (net, (x, y)) in enumerate(schematic.symbol([], ["NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1"],
                                                                     general.block.ports, "").places.items())]
    (folder / "bench.sch").write_text("\n".join(lines) + "\n")
    schematic.xschem(general.kit, folder, ["-n", "-s", "-o", str(tmp_path / "spice"), "bench.sch"],
                     allowed=[f"Warning: open net: {net}" for net in schematic.OPEN_PROBES])
    text = (tmp_path / "spice" / "bench.spice").read_text()
    assert re.search(r"^xbias VDD VSS NBIAS0 NBIAS1 PBIAS0 PBIAS1 gmbias_general$", text, re.M)
    assert all(f".subckt {name}" in text for name in CELLS)

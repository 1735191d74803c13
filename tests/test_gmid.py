"""Tests of the gm/ID tables."""

import dataclasses
import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from kongmbias import cli, gmid, ngspice
from kongmbias.gmid import TableError
from kongmbias.kits import load_kit, model_library

CASES = Path(__file__).parent / "cases"
KIT = load_kit("sky130")
CORNER = "tt"
GRID = gmid.Grid(temperatures=(27.0, 125.0), sizes={
    "nfet": {"widths": (1.0,), "lengths": (0.5, 1.0)},
    "pfet": {"widths": (4.0,), "lengths": (1.0,)},
    "xhigh_po": {"widths": (5.0,), "lengths": (4.0, 8.0)},
})
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat")

# width, length, temperature, then an on-grid and an off-grid (VGS, VDS, VSB), as magnitudes
FINGERS = {
    "nfet": (1.0, 1.0, 125.0, (0.6, 0.9, 0.3), (0.7125, 0.75, 0.25)),
    "pfet": (4.0, 1.0, 125.0, (0.7, 1.2, 0.2), (0.8125, 0.5, 0.15)),
}
SEGMENT = (5.0, 4.19, 125.0, 10e-6)


def finger_deck(device, width, length, temp, *points):
    """One nf=1 finger taken through each point in turn. A pfet's source stays at 0 V with its gate and drain
    below and its body above."""
    model = KIT.DEVICES[device]
    sign = -1 if device == "pfet" else 1
    lines = [f"* one {model} finger", f".lib {model_library(KIT)} {CORNER}", "Vg g 0 0", "Vd d 0 0", "Vb b 0 0",
             f"xfinger d g 0 b {model} w={width:g} l={length:g} nf=1", f".temp {temp:g}", ".control"]
    for vgs, vds, vsb in points:
        lines += [f"alter vg dc={sign * vgs:g}", f"alter vd dc={sign * vds:g}", f"alter vb dc={-sign * vsb:g}", "op"]
        for quantity in QUANTITIES:
            lines += [f"let {quantity} = @m.xfinger.m{model}[{quantity}]", f'echo "{quantity} = $&{quantity}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def segment_deck(width, length, temp, current):
    return f"""* one xhigh_po segment
.lib {model_library(KIT)} {CORNER}
I1 0 top {current:g}
xsegment top 0 0 {KIT.DEVICES['xhigh_po']} w={width:g} l={length:g}
.temp {temp:g}
.control
op
let across = v(top)
echo "across = $&across"
.endc
.end
"""


def deviation(table_value, fresh_value):
    """Percent by which the table misses the fresh figure, taken as a magnitude."""
    return 100 * abs(table_value / abs(fresh_value) - 1)


def one_line(error):
    message = str(error.value)
    assert "\n" not in message
    return message


def rewritten(source, target, drop=None, poison=None, **changes):
    """A copy of a stored table with header keys changed, one array left out or one value made NaN."""
    with numpy.load(source) as stored:
        arrays = {name: stored[name] for name in stored.files}
    head = json.loads(str(arrays.pop("header")))
    head.update(changes)
    arrays.pop(drop, None)
    if poison:
        arrays[poison] = arrays[poison].copy()
        arrays[poison].flat[5] = numpy.nan
    numpy.savez(target, header=numpy.array(json.dumps(head)), **arrays)
    return target


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    built = tmp_path_factory.mktemp("gmid")
    gmid.build_all(KIT, built, corners=(CORNER,), jobs=3, log=lambda line: None, grid=GRID)
    return built


@pytest.fixture(scope="module")
def tables(folder):
    return gmid.Tables(folder, KIT, GRID)


@pytest.fixture(scope="module")
def digest():
    return gmid.models_hash(model_library(KIT), CORNER)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Fresh operating points of each finger and the segment, three ngspice runs at once."""
    runs = tmp_path_factory.mktemp("fresh")
    decks = {device: (finger_deck(device, *finger), QUANTITIES) for device, finger in FINGERS.items()}
    decks["xhigh_po"] = (segment_deck(*SEGMENT), ("across",))
    with ThreadPoolExecutor(3) as pool:
        started = {name: pool.submit(ngspice.run, deck, runs / name, "op", expected)
                   for name, (deck, expected) in decks.items()}
    return {name: run.result() for name, run in started.items()}


# table against a fresh operating point

@pytest.mark.parametrize("device", FINGERS)
def test_on_grid_point(device, tables, fresh):
    width, length, temp, on_grid, _ = FINGERS[device]
    point = tables.get(device, CORNER).point(width, length, temp, *on_grid)
    for quantity in QUANTITIES:
        assert deviation(getattr(point, quantity), fresh[device][quantity][0]) < 0.5, quantity


@pytest.mark.parametrize("device", FINGERS)
def test_off_grid_point(device, tables, fresh):
    width, length, temp, _, off_grid = FINGERS[device]
    point = tables.get(device, CORNER).point(width, length, temp, *off_grid)
    for quantity in ("id", "gm"):
        assert deviation(getattr(point, quantity), fresh[device][quantity][1]) < 1.0, quantity


@pytest.mark.parametrize("device", FINGERS)
def test_gate_voltage_for_fresh_current(device, tables, fresh):
    width, length, temp, _, (vgs, vds, vsb) = FINGERS[device]
    current = abs(fresh[device]["id"][1])
    assert tables.get(device, CORNER).vgs_for(current, width, length, temp, vds, vsb) == pytest.approx(vgs, abs=1e-4)


@pytest.mark.parametrize("device", FINGERS)
def test_factor_of_two_and_swapped_terminals_are_caught(device, tables, fresh):
    width, length, temp, *points = FINGERS[device]
    table = tables.get(device, CORNER)
    for index, (vgs, vds, vsb) in enumerate(points):
        measured = {quantity: fresh[device][quantity][index] for quantity in ("id", "gm")}
        assert deviation(2 * table.point(width, length, temp, vgs, vds, vsb).id, measured["id"]) > 10
        swapped = table.point(width, length, temp, vds, vgs, vsb)
        assert deviation(swapped.id, measured["id"]) > 10
        assert deviation(swapped.gm, measured["gm"]) > 10


def test_resistor_voltage(tables, fresh):
    width, length, temp, current = SEGMENT
    resistor = tables.get("xhigh_po", CORNER)
    measured = fresh["xhigh_po"]["across"][0]
    assert deviation(resistor.voltage_for(current, width, length, temp), measured) < 0.5

    # the nearest stored length alone misses
    assert deviation(resistor.voltage_for(current, width, 4.0, temp), measured) > 2


# reuse

def test_second_build_reuses_every_table(folder):
    paths = [gmid.table_path(folder, KIT, device, CORNER) for device in gmid.DEVICES]
    before = [path.stat().st_mtime_ns for path in paths]
    lines = []
    gmid.build_all(KIT, folder, corners=(CORNER,), jobs=3, log=lines.append, grid=GRID)
    assert len(lines) == len(paths)
    assert all(" reused, " in line for line in lines)
    assert [path.stat().st_mtime_ns for path in paths] == before


def test_changed_grid_rebuilds(folder, tmp_path):
    shutil.copytree(folder / KIT.NAME, tmp_path / KIT.NAME)
    shorter = dataclasses.replace(GRID, resistor_max=0.3)
    lines = []
    gmid.build_all(KIT, tmp_path, devices=("xhigh_po",), corners=(CORNER,), jobs=1, log=lines.append, grid=shorter)
    assert len(lines) == 1 and " built in " in lines[0]
    assert gmid.Tables(tmp_path, KIT, shorter).get("xhigh_po", CORNER).header["voltages"][-1] == 0.3


def test_empty_table_is_rebuilt(folder, tmp_path):
    shutil.copytree(folder / KIT.NAME, tmp_path / KIT.NAME)
    gmid.table_path(tmp_path, KIT, "xhigh_po", CORNER).write_bytes(b"")
    lines = []
    gmid.build_all(KIT, tmp_path, devices=("xhigh_po",), corners=(CORNER,), jobs=1, log=lines.append, grid=GRID)
    assert len(lines) == 1 and " built in " in lines[0]


# stale and garbled tables

def refusal(path, digest, device="nfet", grid=GRID):
    kind = gmid.ResistorTable if device == "xhigh_po" else gmid.MosTable
    with pytest.raises(TableError) as error:
        kind.load(path, KIT, device, CORNER, digest, grid)
    message = one_line(error)
    assert str(path) in message
    return message


def test_other_digest_is_stale(folder):
    path = gmid.table_path(folder, KIT, "nfet", CORNER)
    assert "stale" in refusal(path, "0" * 64)


def test_stored_digest_of_other_models_is_stale(folder, tmp_path, digest):
    path = rewritten(gmid.table_path(folder, KIT, "nfet", CORNER), tmp_path / "nfet_tt.npz", models_sha256="0" * 64)
    assert "stale" in refusal(path, digest)


def test_missing_table(tmp_path, digest):
    assert "no table; run kon-gmbias gmid" in refusal(tmp_path / "nfet_tt.npz", digest)


def test_garbled_table(digest):
    assert "not a readable table" in refusal(CASES / "garbled_table.npz", digest)


def test_array_file_is_not_a_table(tmp_path, digest):
    path = tmp_path / "nfet_tt.npz"
    with path.open("wb") as stream:
        numpy.save(stream, numpy.zeros(3))
    assert "not a readable table" in refusal(path, digest)


@pytest.mark.parametrize("damage", [{"drop": "gm"}, {"poison": "vth"}], ids=["removed", "nan"])
def test_damaged_quantity(folder, tmp_path, digest, damage):
    path = rewritten(gmid.table_path(folder, KIT, "nfet", CORNER), tmp_path / "nfet_tt.npz", **damage)
    quantity = damage.get("drop") or damage.get("poison")
    assert f"{quantity} is missing or garbled" in refusal(path, digest)


def test_header_of_other_corner(folder, tmp_path, digest):
    path = rewritten(gmid.table_path(folder, KIT, "nfet", CORNER), tmp_path / "nfet_tt.npz", corner="ss")
    assert "header corner is 'ss'" in refusal(path, digest)


def test_header_of_other_device(folder, digest):
    path = gmid.table_path(folder, KIT, "nfet", CORNER)
    assert "header device is 'nfet', expected 'pfet'" in refusal(path, digest, device="pfet")


def test_table_of_other_grid(folder, digest):
    path = gmid.table_path(folder, KIT, "nfet", CORNER)
    other = dataclasses.replace(GRID, temperatures=(27.0,))
    assert "built on another grid (temperatures)" in refusal(path, digest, grid=other)


# lookups outside the table

@pytest.mark.parametrize("width, length, temp, vgs, vds, vsb, words", [
    (1.0, 2.0, 27.0, 0.6, 0.9, 0.0, "length 2 um is not in the table"),
    (0.5, 1.0, 27.0, 0.6, 0.9, 0.0, "finger width 0.5 um is not in the table"),
    (1.0, 1.0, 85.0, 0.6, 0.9, 0.0, "temperature 85 C is not in the table"),
    (1.0, 1.0, 27.0, 0.6, 0.005, 0.0, "VDS 0.005 V is outside"),
    (1.0, 1.0, 27.0, 0.6, 0.9, 0.9, "VSB 0.9 V is outside"),
    (1.0, 1.0, 27.0, 0.6, 0.9, -0.1, "VSB -0.1 V is outside"),
])
def test_point_outside_table(tables, width, length, temp, vgs, vds, vsb, words):
    with pytest.raises(TableError) as error:
        tables.get("nfet", CORNER).point(width, length, temp, vgs, vds, vsb)
    assert words in one_line(error)


@pytest.mark.parametrize("current", [1e-18, 1.0])
def test_finger_current_outside_gate_range(tables, current):
    with pytest.raises(TableError) as error:
        tables.get("nfet", CORNER).vgs_for(current, 1.0, 1.0, 27.0, 0.9, 0.0)
    assert "outside the table's VGS range" in one_line(error)


@pytest.mark.parametrize("length", [2.0, 8.5])
def test_resistor_length_outside_table(tables, length):
    with pytest.raises(TableError) as error:
        tables.get("xhigh_po", CORNER).voltage_for(10e-6, 5.0, length, 27.0)
    assert f"resistor length {length:g} um is outside the table's 4 to 8 um" in one_line(error)


def test_resistor_table_of_one_length():
    grid = dataclasses.replace(GRID, sizes={"xhigh_po": {"widths": (5.0,), "lengths": (4.0,)}})
    head = gmid.header(KIT, "xhigh_po", CORNER, "0" * 64, grid)
    voltages = numpy.array(head["voltages"])
    resistor = gmid.ResistorTable(Path("xhigh_po_tt.npz"), head,
                                  {"i": numpy.tile(voltages / 1650.0, (len(grid.temperatures), 1, 1))})
    assert resistor.voltage_for(10e-6, 5.0, 4.0, 27.0) == pytest.approx(0.0165)


# root

def test_root_of_rising_bracket():
    assert gmid.root(lambda x: x * x - 2, 0.0, 2.0, 1e-12) == pytest.approx(math.sqrt(2), abs=1e-12)


def test_root_of_falling_bracket():
    assert gmid.root(lambda x: 2 - x * x, 0.0, 2.0, 1e-12) == pytest.approx(math.sqrt(2), abs=1e-12)


def test_bracket_without_sign_change():
    with pytest.raises(TableError) as error:
        gmid.root(lambda x: x * x + 1, 0.0, 2.0, 1e-12)
    assert "no root between 0 and 2" in one_line(error)


# model files and their hash

def fake_library(folder):
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "typical.spice").write_text(".param fake_vth0 = 0.45\n")
    library = folder / "fake.lib.spice"
    library.write_text("* fake kit\n.lib tt\n.include models/typical.spice\n.endl tt\n")
    return library


def test_unknown_corner():
    with pytest.raises(TableError) as error:
        gmid.model_files(model_library(KIT), "nocorner")
    assert "no section for corner nocorner" in one_line(error)


def test_corners_hash_differently(digest):
    assert gmid.models_hash(model_library(KIT), "ss") != digest


def test_hash_follows_included_file(tmp_path):
    library = fake_library(tmp_path / "kit")
    assert gmid.model_files(library, "tt") == [library, (tmp_path / "kit" / "models" / "typical.spice").resolve()]
    before = gmid.models_hash(library, "tt")
    (tmp_path / "kit" / "models" / "typical.spice").write_text(".param fake_vth0 = 0.46\n")
    assert gmid.models_hash(library, "tt") != before


def test_hash_is_root_independent(tmp_path):
    library = fake_library(tmp_path / "kit")
    copy = Path(shutil.copytree(tmp_path / "kit", tmp_path / "elsewhere" / "kit"))
    (tmp_path / "linked").symlink_to(copy)
    digest = gmid.models_hash(library, "tt")
    assert gmid.models_hash(copy / library.name, "tt") == digest
    assert gmid.models_hash(tmp_path / "linked" / library.name, "tt") == digest


def test_missing_included_file(tmp_path):
    library = fake_library(tmp_path / "kit")
    included = tmp_path / "kit" / "models" / "typical.spice"
    included.unlink()
    with pytest.raises(TableError) as error:
        gmid.models_hash(library, "tt")
    assert f"model file {included.resolve()} named in the tt corner does not exist" in one_line(error)


# command line

def test_command_with_unknown_kit(tmp_path, capsys):
    assert cli.main(["gmid", "--kit", "nokit", "-o", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "nokit" in lines[0]


def test_command_with_no_jobs(tmp_path, capsys):
    assert cli.main(["gmid", "--jobs", "0", "-o", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "--jobs 0" in lines[0]
    assert not any(tmp_path.iterdir())

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from kongmbias import spec as specs
from kongmbias.kits import sky130 as kit
from kongmbias.layout import block

ROOT = Path(__file__).resolve().parents[1]


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()


def labels(cell, layer):
    layout = cell.layout()
    return [shape for shape in cell.shapes(layout.layer(layer.number, layer.datatype)).each() if shape.is_text()]


@pytest.fixture(scope="module")
def design():
    return specs.design(specs.load(ROOT / "designs" / "general.toml"))


@pytest.fixture(scope="module")
def drawn(design):
    return block.build(design)


def test_every_port_and_probe_is_labelled_once_on_metal(drawn):
    _, top, _ = drawn
    texts = [text for conductor in kit.LABEL for text in labels(top, kit.LABEL[conductor])]
    names = [text.text_string for text in texts]
    for net in block.PORTS + block.PROBES:
        assert names.count(net) == 1, net
    for conductor, layer in kit.LABEL.items():
        metal = region(top, kit.CONDUCTOR[conductor])
        for text in labels(top, layer):
            assert metal.interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1))).count() == 1


def test_ports_are_pins_at_the_left_edge(drawn):
    _, top, _ = drawn
    pins = region(top, kit.PIN["metal2"])
    assert pins.count() == len(block.PORTS)
    assert {pin.bbox().left for pin in pins.each()} == {top.bbox().left}


def test_resistor_poly_lies_inside_its_guard_ring(drawn):
    layout, top, _ = drawn
    resistor = region(top, kit.POLY_RESISTOR_MARKER)
    assert not resistor.is_empty()
    tap = region(top, kit.TAP)
    rings = [ring for ring in tap.each() if ring.holes() == 1]
    poly = region(top, kit.POLY).interacting(resistor)
    spacing = round(kit.GUARD_RING_SPACING * 1000)
    inside = [ring for ring in rings if (poly - db.Region(ring.bbox())).is_empty()]
    assert len(inside) == 1
    hole = db.Region(db.Polygon(list(inside[0].each_point_hole(0))))
    assert (poly.sized(spacing) - hole).is_empty()


def test_placement_lists_every_device(tmp_path, design):
    paths = block.write(design, tmp_path)
    assert [path.name for path in paths] == ["gmbias_general.gds", "gmbias_general.placement.json"]
    record = json.loads(paths[1].read_text())
    assert sorted(device["name"] for device in record["devices"]) == sorted(d["name"] for d in design["devices"])
    fingers = {device["name"]: device["fingers"] for device in record["devices"]}
    assert all(fingers[device["name"]] == device["fingers"] for device in design["devices"])
    assert len(record["resistor"]["segments"]) == design["resistor"]["segments"] + 2
    assert record["area_um2"] < 15000


def test_no_taps_fails_in_one_line(tmp_path, design):
    broken = copy.deepcopy(design)
    broken["taps"] = []
    with pytest.raises(ValueError, match="no taps") as error:
        block.write(broken, tmp_path)
    assert "\n" not in str(error.value)
    assert not list(tmp_path.iterdir())


def test_missing_device_fails_in_one_line(tmp_path, design):
    broken = copy.deepcopy(design)
    broken["devices"] = [device for device in broken["devices"] if device["name"] != "startup_kill"]
    with pytest.raises(ValueError, match="device startup_kill is missing") as error:
        block.write(broken, tmp_path)
    assert "\n" not in str(error.value)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("change, reason", [
    (lambda d: d["taps"].append(dict(d["taps"][0], name="NBIAS9")), "tap NBIAS9 has no port in the block"),
    (lambda d: d["devices"].append(dict(d["devices"][0], name="extra")), "device extra has no connections in the block"),
    (lambda d: d["devices"][0].update(kind="pmos"), "device n1 is pmos, the block draws it as nmos"),
    (lambda d: d.pop("resistor"), "the resistor is missing"),
    (lambda d: d["resistor"].update(segments=0), "the resistor is missing"),
])
def test_inconsistent_design_fails_in_one_line(tmp_path, design, change, reason):
    broken = copy.deepcopy(design)
    change(broken)
    with pytest.raises(ValueError, match=reason) as error:
        block.write(broken, tmp_path)
    assert "\n" not in str(error.value)
    assert not list(tmp_path.iterdir())

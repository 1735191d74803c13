import copy
import json
import re

import klayout.db as db
import pytest

from kongmbias import circuit, design_file
from kongmbias.kits import KitError
from kongmbias.kits import sky130 as kit
from kongmbias.layout import block


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()


def labels(cell, layer):
    layout = cell.layout()
    return [shape for shape in cell.shapes(layout.layer(layer.number, layer.datatype)).each() if shape.is_text()]


@pytest.fixture(scope="module")
def design(general):
    return general


@pytest.fixture(scope="module")
def drawn(design):
    return block.build(design)


def test_every_port_and_probe_is_labelled_once_on_metal(drawn, design):
    _, top, _ = drawn
    texts = [text for conductor in kit.LABEL for text in labels(top, kit.LABEL[conductor])]
    names = [text.text_string for text in texts]
    for net in design.block.ports + circuit.PROBES:
        assert names.count(net) == 1, net
    for conductor, layer in kit.LABEL.items():
        metal = region(top, kit.CONDUCTOR[conductor])
        for text in labels(top, layer):
            assert metal.interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1))).count() == 1


def test_ports_are_pins_at_the_left_edge(drawn, design):
    _, top, _ = drawn
    pins = region(top, kit.PIN["metal2"])
    assert pins.count() == len(design.block.ports)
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
    devices = design.data["devices"]
    assert sorted(device["name"] for device in record["devices"]) == sorted(d["name"] for d in devices)
    fingers = {device["name"]: device["fingers"] for device in record["devices"]}
    assert all(fingers[device["name"]] == device["fingers"] for device in devices)
    assert len(record["resistor"]["segments"]) == design.data["resistor"]["segments"] + 2


@pytest.mark.xfail(strict=True, reason="listed miss: the plain placement of the block sized for sigma draws 51434 um2; "
                                       "the finished floorplan comes with the layout step")
def test_placement_keeps_the_area_limit(tmp_path, design):
    record = json.loads(block.write(design, tmp_path)[1].read_text())
    assert record["area_um2"] <= 15000


def test_no_taps_fails_in_one_line(design):
    broken = copy.deepcopy(design.data)
    broken["taps"] = []
    with pytest.raises(design_file.DesignError, match="key 'taps': needs at least one tap") as error:
        design_file.loaded(broken)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("change, reason", [
    (lambda d: d.update(devices=[x for x in d["devices"] if x["name"] != "startup_kill"]),
     "key 'devices': device startup_kill is missing"),
    (lambda d: d["taps"].append(dict(d["taps"][0], name="NBIAS9")), "key 'taps[4].mirror': must be 'NBIAS9_mirror'"),
    (lambda d: d["devices"].append(dict(d["devices"][0], name="extra")),
     "key 'devices[{count}].name': device extra has no place in the circuit"),
    (lambda d: d["devices"][0].update(kind="pmos"), "key 'devices[0].kind': device n1 is pmos, the circuit needs nmos"),
    (lambda d: d.pop("resistor"), "key 'resistor': missing key"),
    (lambda d: d["resistor"].update(segments=0), "key 'resistor.segments': must be greater than zero"),
    (lambda d: d["resistor"].update(segments=1), "key 'resistor.segments': a string needs an even number"),
    (lambda d: d["resistor"].update(segments=3), "key 'resistor.segments': a string needs an even number"),
])
def test_inconsistent_design_fails_in_one_line(design, change, reason):
    broken = copy.deepcopy(design.data)
    change(broken)
    reason = reason.format(count=len(design.data["devices"]))
    with pytest.raises(design_file.DesignError, match=re.escape(reason)) as error:
        design_file.loaded(broken)
    assert "\n" not in str(error.value)


def test_missing_kit_rule_fails_in_one_line(tmp_path, design, monkeypatch):
    monkeypatch.delattr(kit, "METAL1_AREA")
    with pytest.raises(KitError, match="kit sky130 lacks METAL1_AREA") as error:
        block.write(design, tmp_path)
    assert "\n" not in str(error.value)
    assert not list(tmp_path.iterdir())


def test_floorplan_places_every_device_once(design):
    described = design.block
    upper, lower = block.floorplan(described)
    placed = [name for _, names in upper + lower for name in names]
    assert sorted(placed) == sorted(device.name for device in described.devices if device.kind != "resistor")
    assert lower[:2] == (("resistor", ()), ("nmos", block.NMOS_CORE))

    # each reference of the tree among the taps that mirror it, cascodes outermost
    (pbias,) = [names for _, names in upper + lower if "pbias_reference" in names]
    (nbias,) = [names for _, names in upper + lower if "nbias_reference" in names]
    assert pbias == ("PBIAS0_cascode", "PBIAS0_mirror", *block.PBIAS_REFERENCE, "PBIAS1_mirror", "PBIAS1_cascode")
    assert nbias == ("NBIAS0_cascode", "NBIAS0_mirror", *block.NBIAS_REFERENCE, "NBIAS1_mirror", "NBIAS1_cascode")


def test_floorplan_follows_the_tap_names(design):
    renamed = copy.deepcopy(design.data)
    for device in renamed["devices"]:
        device["name"] = device["name"].replace("NBIAS1", "NBIAS_FAST")
    tap = renamed["taps"][1]
    tap.update(name="NBIAS_FAST", mirror="NBIAS_FAST_mirror", cascode="NBIAS_FAST_cascode")
    for point in renamed["operating_points"]:
        point["nodes"]["NBIAS_FAST"] = point["nodes"].pop("NBIAS1")
        point["sigma_pct"] = {name.replace("NBIAS1", "NBIAS_FAST"): value for name, value in point["sigma_pct"].items()}
    layout, top, record = block.build(design_file.loaded(renamed))
    assert "NBIAS_FAST_mirror" in {device["name"] for device in record["devices"]}
    names = [text.text_string for text in labels(top, kit.LABEL["metal2"])]
    assert "NBIAS_FAST" in names and "NBIAS1" not in names


def test_floorplan_that_leaves_a_device_out_fails(design, monkeypatch):
    monkeypatch.setattr(block, "PMOS_CORE", ("p1", "p2", "pc2"))
    with pytest.raises(ValueError, match=r"the floorplan places \['pc1'\] wrongly"):
        block.floorplan(design.block)


def test_floorplan_that_places_a_device_twice_fails(design, monkeypatch):
    monkeypatch.setattr(block, "NMOS_CORE", ("n2", "n1", "nc1", "nc2", "n1"))
    with pytest.raises(ValueError, match=r"the floorplan places \['n1'\] wrongly"):
        block.floorplan(design.block)

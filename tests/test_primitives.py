import klayout.db as db
import pytest

from kongmbias.kits import sky130 as kit
from kongmbias.layout import primitives


def nm(value):
    return int(round(value * 1000))


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()


def cuts(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype)))


def enclosed(inner, outer, margin):
    """Every shape of inner lies inside outer with at least margin to spare."""
    return (inner.sized(nm(margin)) - outer).is_empty()


def narrower(shapes, width):
    return not shapes.width_check(nm(width)).is_empty()


def corridor_is_clear(cell, box, spacing):
    """No met1 outside box lies within spacing of the vertical corridor through box."""
    corridor = db.Region(db.Box(box.left - nm(spacing) + 1, -10 ** 7, box.right + nm(spacing) - 1, 10 ** 7))
    others = region(cell, kit.METAL1) - db.Region(box)
    return (others & corridor).is_empty()


# MOS finger array

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("strap", ["bottom", "top"])
def test_mos_array_draws_the_asked_gates(layout, kind, strap):
    cell, array = primitives.mos_array(layout, kind, 1.0, 0.5, 4, dummies="both", strap=strap)
    gates = (region(cell, kit.POLY) & region(cell, kit.DIFFUSION)).each()
    boxes = sorted(gate.bbox() for gate in gates)
    assert len(boxes) == 4 + 2
    assert {box.width() for box in boxes} == {nm(0.5)}
    assert {box.height() for box in boxes} == {nm(1.0)}
    assert (array.width, array.length, array.fingers) == (nm(1.0), nm(0.5), 4)
    assert array.device == (kit.NFET if kind == "nfet" else kit.PFET)


def test_mos_array_columns_alternate_between_dummies(layout):
    _, array = primitives.mos_array(layout, "nfet", 1.0, 0.5, 3, dummies="both")
    roles = [column.role for column in array.columns]
    assert roles == ["dummy", "source", "drain", "source", "drain", "dummy"]
    assert len(array.dummy_gates) == 2
    _, array = primitives.mos_array(layout, "nfet", 1.0, 0.5, 2)
    assert [column.role for column in array.columns] == ["source", "drain", "source"]
    assert array.dummy_gates == ()


def test_mos_array_contacts_every_column(layout):
    cell, array = primitives.mos_array(layout, "nfet", 1.0, 0.5, 2, dummies="both")
    diffusion = region(cell, kit.DIFFUSION)
    licons = cuts(cell, kit.LOCAL_CONTACT)
    on_diffusion = licons.inside(diffusion)
    # three licons fit in 1 um of finger, and the gate and two dummy gates have one each
    assert on_diffusion.count() == 3 * len(array.columns)
    assert licons.count() == on_diffusion.count() + 3
    for column in array.columns:
        stripe = db.Region(column.stripe)
        assert on_diffusion.interacting(stripe).count() == 3
        assert column.stripe.width() == nm(kit.METAL1_CONTACT_SIZE + 2 * kit.METAL1_CONTACT_ENCLOSURE)
        assert column.stripe.bottom <= array.diffusion.bottom and column.stripe.top >= array.diffusion.top


def test_mos_array_keeps_the_kit_enclosures(layout):
    cell, array = primitives.mos_array(layout, "pfet", 0.51, 0.15, 3, dummies="both")
    diffusion = region(cell, kit.DIFFUSION)
    poly = region(cell, kit.POLY)
    licons = cuts(cell, kit.LOCAL_CONTACT)
    on_diffusion = licons.inside(diffusion)
    on_poly = licons - on_diffusion
    mcons = cuts(cell, kit.METAL1_CONTACT)

    assert enclosed(on_diffusion, diffusion, kit.DIFFUSION_CONTACT_ENCLOSURE)
    assert enclosed(on_poly, poly, kit.POLY_CONTACT_ENCLOSURE)
    assert enclosed(on_poly, region(cell, kit.NITRIDE_POLY_CUT), kit.NITRIDE_POLY_CUT_CONTACT_ENCLOSURE)
    assert enclosed(licons, region(cell, kit.LOCAL_INTERCONNECT), 0)
    assert enclosed(mcons, region(cell, kit.LOCAL_INTERCONNECT), 0)
    assert enclosed(mcons, region(cell, kit.METAL1), kit.METAL1_CONTACT_ENCLOSURE)
    assert enclosed(diffusion, region(cell, kit.P_IMPLANT), kit.IMPLANT_DIFFUSION_ENCLOSURE)
    assert enclosed(diffusion, region(cell, kit.NWELL), kit.NWELL_P_DIFFUSION_ENCLOSURE)
    assert array.well is not None
    assert region(cell, kit.N_IMPLANT).is_empty()

    gates = poly & diffusion
    assert (licons & gates.sized(nm(kit.DIFFUSION_CONTACT_GATE_SPACING) - 1)).is_empty()
    assert not narrower(poly, kit.POLY_WIDTH)
    assert not narrower(region(cell, kit.LOCAL_INTERCONNECT), kit.LOCAL_INTERCONNECT_WIDTH)
    assert not narrower(region(cell, kit.METAL1), kit.METAL1_WIDTH)
    for shape in cuts(cell, kit.METAL1_CONTACT).each():
        assert shape.bbox().width() == shape.bbox().height() == nm(kit.METAL1_CONTACT_SIZE)


@pytest.mark.parametrize("dummies", ["none", "left", "right", "both"])
@pytest.mark.parametrize("gate_end", ["left", "right"])
@pytest.mark.parametrize("strap", ["bottom", "top"])
def test_mos_array_stripes_and_contacts_extend_up_and_down(layout, dummies, gate_end, strap):
    cell, array = primitives.mos_array(layout, "nfet", 0.42, 0.15, 3, dummies=dummies, strap=strap,
                                       gate_end=gate_end)
    boxes = [column.stripe for column in array.columns] + [array.gate, *array.dummy_gates]
    assert len(array.dummy_gates) == {"none": 0, "left": 1, "right": 1, "both": 2}[dummies]
    for box in boxes:
        assert corridor_is_clear(cell, box, kit.METAL1_SPACING)
    diffusion = array.diffusion
    strap_below = array.gate.top < diffusion.bottom
    assert strap_below == (strap == "bottom")
    for box in array.dummy_gates:
        assert (box.bottom > diffusion.top) == (strap == "bottom")
    outer = array.columns[-1 if gate_end == "right" else 0].stripe
    assert array.gate.left > outer.right if gate_end == "right" else array.gate.right < outer.left


# xhigh_po segments

def test_xhigh_po_segments_mark_the_asked_body(layout):
    cell, resistor = primitives.xhigh_po_segments(layout, 1.0, 14.0, count=3)
    marker = cuts(cell, kit.POLY_RESISTOR_MARKER)
    assert marker.count() == 3
    for segment, body in zip(resistor.segments, sorted(shape.bbox() for shape in marker.each())):
        assert segment.body == body
        assert (body.width(), body.height()) == (nm(1.0), nm(14.0))
        assert segment.bottom.top < body.bottom + nm(kit.RESISTOR_TERMINAL_OVERLAP) + nm(kit.METAL1_CONTACT_SIZE)
        assert segment.top.bottom > body.top - nm(kit.RESISTOR_TERMINAL_OVERLAP) - nm(kit.METAL1_CONTACT_SIZE)
    assert resistor.device == kit.RESISTOR


def test_xhigh_po_heads_and_layers(layout):
    cell, resistor = primitives.xhigh_po_segments(layout, 1.0, 4.0, count=2)
    poly = region(cell, kit.POLY)
    slots = cuts(cell, kit.LOCAL_CONTACT)
    assert slots.count() == 2 * 2
    for slot in slots.each():
        box = slot.bbox()
        assert (box.width(), box.height()) == (nm(kit.RESISTOR_CONTACT_WIDTH), nm(kit.RESISTOR_CONTACT_LENGTH))
    assert enclosed(slots, poly, 0)
    assert (slots & region(cell, kit.POLY_RESISTOR_MARKER)).is_empty()
    assert enclosed(poly, region(cell, kit.RESISTOR_IMPLANT), kit.RESISTOR_IMPLANT_ENCLOSURE)
    assert enclosed(poly, region(cell, kit.NITRIDE_POLY_CUT), kit.RESISTOR_NITRIDE_POLY_CUT_ENCLOSURE)
    assert enclosed(poly, region(cell, kit.P_IMPLANT), kit.RESISTOR_P_IMPLANT_ENCLOSURE)
    assert region(cell, kit.RESISTOR_IMPLANT).count() == 1
    assert not narrower(region(cell, kit.RESISTOR_IMPLANT), kit.RESISTOR_IMPLANT_WIDTH)
    assert enclosed(cuts(cell, kit.METAL1_CONTACT), region(cell, kit.METAL1), kit.METAL1_CONTACT_ENCLOSURE)
    heads = [head for segment in resistor.segments for head in (segment.bottom, segment.top)]
    assert sorted(heads) == sorted(shape.bbox() for shape in region(cell, kit.METAL1).each())


def test_xhigh_po_narrowest_segment_has_one_slot_per_head(layout):
    cell, _ = primitives.xhigh_po_segments(layout, kit.RESISTOR_WIDTH, 2.0)
    assert cuts(cell, kit.LOCAL_CONTACT).count() == 2


# tap ring

@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_ring_is_closed_and_contacted(layout, kind):
    cell, ring = primitives.tap_ring(layout, (0.0, 0.0, 6.0, 3.0), kind)
    tap = region(cell, kit.TAP)
    assert tap.count() == 1
    assert next(tap.each()).holes() == 1
    assert (db.Region(ring.outer) - db.Region(ring.inner) - tap).is_empty()
    assert ring.inner == db.Box(0, 0, nm(6.0), nm(3.0))
    for layer in (kit.LOCAL_INTERCONNECT, kit.METAL1):
        assert next(region(cell, layer).each()).holes() == 1
    licons = cuts(cell, kit.LOCAL_CONTACT)
    assert enclosed(licons, tap, kit.TAP_CONTACT_ENCLOSURE)
    mcons = cuts(cell, kit.METAL1_CONTACT)
    assert enclosed(mcons, region(cell, kit.METAL1), kit.METAL1_CONTACT_ENCLOSURE)
    for side in (db.Box(0, -10 ** 6, nm(6.0), 0), db.Box(-10 ** 6, 0, 0, nm(3.0))):
        assert licons.interacting(db.Region(side)).count() > 3
    implant = region(cell, kit.P_IMPLANT if kind == "p" else kit.N_IMPLANT)
    assert enclosed(tap, implant, kit.IMPLANT_DIFFUSION_ENCLOSURE)
    if kind == "n":
        assert enclosed(tap, region(cell, kit.NWELL), kit.NWELL_N_TAP_ENCLOSURE)
        assert next(region(cell, kit.NWELL).each()).holes() == 0
    else:
        assert region(cell, kit.NWELL).is_empty() and ring.well is None


def test_tap_ring_options(layout):
    cell, _ = primitives.tap_ring(layout, (0.0, 0.0, 6.0, 3.0), "p", metal1=False, fill_implant=True)
    assert region(cell, kit.METAL1).is_empty() and cuts(cell, kit.METAL1_CONTACT).is_empty()
    assert next(region(cell, kit.P_IMPLANT).each()).holes() == 0


def test_guard_ring_around_segments_keeps_the_resistor_spacing(layout):
    resistor_cell, resistor = primitives.xhigh_po_segments(layout, 1.0, 4.0, count=2)
    box = resistor.extent.enlarged(nm(0.3), nm(0.3))
    ring_cell, ring = primitives.tap_ring(layout, tuple(value / 1000 for value in
                                                        (box.left, box.bottom, box.right, box.top)), "p",
                                          fill_implant=True)
    poly = region(resistor_cell, kit.POLY)
    assert (region(ring_cell, kit.TAP) & poly.sized(nm(kit.RESISTOR_DIFFUSION_SPACING))).is_empty()


# contact and via stacks

def test_via_stack_over_a_box(layout):
    cell, stack = primitives.contact_stack(layout, "metal1", "metal3", (0.0, 0.0, 1.0, 1.0))
    assert stack.cuts == {"via1": 9, "via2": 9}
    assert enclosed(cuts(cell, kit.VIA1), region(cell, kit.METAL1), kit.METAL1_VIA1_END_ENCLOSURE)
    assert enclosed(cuts(cell, kit.VIA1), region(cell, kit.METAL2), kit.METAL2_VIA1_END_ENCLOSURE)
    assert enclosed(cuts(cell, kit.VIA2), region(cell, kit.METAL2), kit.METAL2_VIA2_END_ENCLOSURE)
    assert enclosed(cuts(cell, kit.VIA2), region(cell, kit.METAL3), kit.METAL3_VIA2_ENCLOSURE)
    assert stack.top == next(region(cell, kit.METAL3).each()).bbox()
    assert db.Box(0, 0, nm(1.0), nm(1.0)).inside(stack.bottom)


def test_contact_stack_on_a_point(layout):
    cell, stack = primitives.contact_stack(layout, "poly", "metal1", (0.5, 0.5))
    assert stack.cuts == {"local_contact": 1, "metal1_contact": 1}
    licons = cuts(cell, kit.LOCAL_CONTACT)
    assert next(licons.each()).bbox().center() == db.Point(500, 500)
    assert enclosed(licons, region(cell, kit.POLY), kit.POLY_CONTACT_END_ENCLOSURE)
    assert enclosed(licons, region(cell, kit.NITRIDE_POLY_CUT), kit.NITRIDE_POLY_CUT_CONTACT_ENCLOSURE)
    metal = region(cell, kit.METAL1)
    assert metal.area() >= nm(1) * nm(1) * kit.METAL1_AREA
    assert region(cell, kit.LOCAL_INTERCONNECT).area() >= nm(1) * nm(1) * kit.LOCAL_INTERCONNECT_AREA


@pytest.mark.parametrize("bottom", ["diffusion", "tap"])
def test_diffusion_stack(layout, bottom):
    cell, stack = primitives.contact_stack(layout, bottom, "metal1", (0.0, 0.0, 0.6, 0.2))
    layer = kit.DIFFUSION if bottom == "diffusion" else kit.TAP
    assert enclosed(cuts(cell, kit.LOCAL_CONTACT), region(cell, layer), kit.DIFFUSION_CONTACT_ENCLOSURE)
    assert stack.cuts["local_contact"] == 2


# labelled pins

def test_pin_draws_metal_pin_and_label(layout):
    cell = layout.create_cell("top")
    pin = primitives.draw_pin(cell, "metal2", (0.0, 0.0, 1.0, 0.5), "VDD")
    assert pin.box == db.Box(0, 0, 1000, 500)
    assert next(region(cell, kit.METAL2).each()).bbox() == pin.box
    assert next(region(cell, kit.PIN["metal2"]).each()).bbox() == pin.box
    label = kit.LABEL["metal2"]
    texts = [shape.text for shape in cell.shapes(layout.layer(label.number, label.datatype)).each()]
    assert [(text.string, text.x, text.y) for text in texts] == [("VDD", 500, 250)]


# bad arguments

@pytest.mark.parametrize("call, words", [
    (lambda layout: primitives.mos_array(layout, "nfet", 1.0, 0.5, 0), "fingers"),
    (lambda layout: primitives.mos_array(layout, "nfet", 1.0, 0.5, 2.0), "fingers"),
    (lambda layout: primitives.mos_array(layout, "nfet", 0.3, 0.5, 2), "below the kit's minimum"),
    (lambda layout: primitives.mos_array(layout, "pfet", 1.0, 0.1, 2), "below the kit's minimum"),
    (lambda layout: primitives.mos_array(layout, "nfet", 1.0, 0.502, 2), "off the kit's 0.005 um grid"),
    (lambda layout: primitives.mos_array(layout, "nfet", 0.0, 0.5, 2), "positive length"),
    (lambda layout: primitives.mos_array(layout, "nmos", 1.0, 0.5, 2), "kind"),
    (lambda layout: primitives.mos_array(layout, "nfet", 1.0, 0.5, 2, dummies="yes"), "dummies"),
    (lambda layout: primitives.mos_array(layout, "nfet", 1.0, 0.5, 2, strap="left"), "strap"),
    (lambda layout: primitives.xhigh_po_segments(layout, 0.3, 4.0), "below the kit's minimum"),
    (lambda layout: primitives.xhigh_po_segments(layout, 1.0, 4.001), "off the kit's 0.005 um grid"),
    (lambda layout: primitives.xhigh_po_segments(layout, 1.0, 4.0, count=0), "count"),
    (lambda layout: primitives.xhigh_po_segments(layout, 1.0, 4.0, spacing=0.1), "below the kit's minimum"),
    (lambda layout: primitives.tap_ring(layout, (0.0, 0.0, 0.0, 1.0), "p"), "empty"),
    (lambda layout: primitives.tap_ring(layout, (0.0, 0.0, 1.0, 1.0), "x"), "kind"),
    (lambda layout: primitives.tap_ring(layout, (0.0, 0.0, 1.0), "p"), "(left, bottom, right, top)"),
    (lambda layout: primitives.tap_ring(layout, (0.0, 0.0, 1.0, 1.0012), "p"), "off the kit's 0.005 um grid"),
    (lambda layout: primitives.contact_stack(layout, "poly", "metal2", (0.0, 0.0)), "top"),
    (lambda layout: primitives.contact_stack(layout, "metal3", "metal1", (0.0, 0.0)), "bottom"),
    (lambda layout: primitives.draw_pin(layout.create_cell("a"), "metal1", (0.0, 0.0, 0.1, 1.0), "A"), "narrower"),
    (lambda layout: primitives.draw_pin(layout.create_cell("b"), "metal1", (0.0, 0.0, 1.0, 1.0), "A B"), "net"),
    (lambda layout: primitives.draw_pin(layout.create_cell("c"), "poly", (0.0, 0.0, 1.0, 1.0), "A"), "conductor"),
])
def test_bad_arguments_raise_one_clear_line(layout, call, words):
    with pytest.raises(ValueError) as error:
        call(layout)
    message = str(error.value)
    assert words in message
    assert "\n" not in message


def test_layout_must_use_nanometre_units():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="database unit"):
        primitives.mos_array(layout, "nfet", 1.0, 0.5, 2)

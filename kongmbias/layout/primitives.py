"""Layout primitives of the block, drawn with klayout.db: MOS finger arrays, xhigh_po segments, tap rings,
contact and via stacks, and labelled pins.

Sizes are given in um and must lie on the kit's grid and meet its minimums. Shapes are drawn in database units of
1 nm, and every rule number comes from the kit module. Each primitive draws into a new cell and returns it with a
dataclass of terminals, whose boxes are in that cell's coordinates, so that an assembler can place and wire it.
"""

from dataclasses import dataclass

import klayout.db as db

from kongmbias.kits import sky130

DATABASE_UNIT = 0.001

# the conductor above each one, and the cut between them
ABOVE = {
    "poly": ("local_interconnect", "LOCAL_CONTACT"),
    "diffusion": ("local_interconnect", "LOCAL_CONTACT"),
    "tap": ("local_interconnect", "LOCAL_CONTACT"),
    "local_interconnect": ("metal1", "METAL1_CONTACT"),
    "metal1": ("metal2", "VIA1"),
    "metal2": ("metal3", "VIA2"),
}

# plain and end enclosure of a cut by a conductor, by kit rule name
ENCLOSURES = {
    ("poly", "LOCAL_CONTACT"): ("POLY_CONTACT_ENCLOSURE", "POLY_CONTACT_END_ENCLOSURE"),
    ("diffusion", "LOCAL_CONTACT"): ("DIFFUSION_CONTACT_ENCLOSURE", "DIFFUSION_CONTACT_END_ENCLOSURE"),
    ("tap", "LOCAL_CONTACT"): ("TAP_CONTACT_ENCLOSURE", "TAP_CONTACT_END_ENCLOSURE"),
    ("local_interconnect", "LOCAL_CONTACT"): (None, "LOCAL_INTERCONNECT_CONTACT_END_ENCLOSURE"),
    ("local_interconnect", "METAL1_CONTACT"): (None, None),
    ("metal1", "METAL1_CONTACT"): ("METAL1_CONTACT_ENCLOSURE", "METAL1_CONTACT_END_ENCLOSURE"),
    ("metal1", "VIA1"): ("METAL1_VIA1_ENCLOSURE", "METAL1_VIA1_END_ENCLOSURE"),
    ("metal2", "VIA1"): ("METAL2_VIA1_ENCLOSURE", "METAL2_VIA1_END_ENCLOSURE"),
    ("metal2", "VIA2"): ("METAL2_VIA2_ENCLOSURE", "METAL2_VIA2_END_ENCLOSURE"),
    ("metal3", "VIA2"): ("METAL3_VIA2_ENCLOSURE", "METAL3_VIA2_ENCLOSURE"),
}

# conductors with a minimum-area rule
AREA_RULES = {
    "local_interconnect": "LOCAL_INTERCONNECT_AREA",
    "metal1": "METAL1_AREA",
    "metal2": "METAL2_AREA",
    "metal3": "METAL3_AREA",
}

STACKS = {
    "poly": ("metal1",),
    "diffusion": ("metal1",),
    "tap": ("metal1",),
    "metal1": ("metal2", "metal3"),
    "metal2": ("metal3",),
}


@dataclass(frozen=True)
class Column:
    role: str  # "source", "drain" or "dummy"
    x: int
    stripe: db.Box


@dataclass(frozen=True)
class MosArray:
    device: str
    width: int
    length: int
    fingers: int
    columns: tuple[Column, ...]
    gate: db.Box
    dummy_gates: tuple[db.Box, ...]
    diffusion: db.Box
    well: db.Box | None
    extent: db.Box


@dataclass(frozen=True)
class Segment:
    body: db.Box
    bottom: db.Box
    top: db.Box


@dataclass(frozen=True)
class ResistorSegments:
    device: str
    width: int
    length: int
    segments: tuple[Segment, ...]
    extent: db.Box


@dataclass(frozen=True)
class TapRing:
    kind: str
    inner: db.Box
    outer: db.Box
    well: db.Box | None
    extent: db.Box


@dataclass(frozen=True)
class Stack:
    bottom: db.Box
    top: db.Box
    cuts: dict
    extent: db.Box


@dataclass(frozen=True)
class Pin:
    net: str
    conductor: str
    box: db.Box


# arguments

def _nm(value):
    return int(round(value / DATABASE_UNIT))


def _coordinate(kit, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number in um, got {value!r}")
    if abs(value / DATABASE_UNIT - _nm(value)) > 1e-6 or _nm(value) % _nm(kit.GRID):
        raise ValueError(f"{name} = {value} um is off the kit's {kit.GRID} um grid")
    return _nm(value)


def _length(kit, name, value, minimum=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{name} must be a positive length in um, got {value!r}")
    if value < minimum - 1e-9:
        raise ValueError(f"{name} = {value} um is below the kit's minimum of {minimum} um")
    return _coordinate(kit, name, value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return value


def _choice(name, value, choices):
    if value not in choices:
        raise ValueError(f"{name} must be one of {', '.join(choices)}, got {value!r}")
    return value


def _area(kit, name, box):
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError(f"{name} must be (left, bottom, right, top) in um, got {box!r}")
    left, bottom, right, top = (_coordinate(kit, name, value) for value in box)
    if right <= left or top <= bottom:
        raise ValueError(f"{name} {tuple(box)!r} is empty")
    return db.Box(left, bottom, right, top)


def _check_layout(layout):
    if abs(layout.dbu - DATABASE_UNIT) > 1e-12:
        raise ValueError(f"the layout's database unit must be {DATABASE_UNIT} um, got {layout.dbu}")


# drawing helpers

def _new_cell(layout, name):
    unique, number = name, 1
    while layout.has_cell(unique):
        unique, number = f"{name}_{number}", number + 1
    return layout.create_cell(unique)


def _draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(layer.number, layer.datatype)).insert(shape)


def _cut_row(low, high, size, spacing, grid):
    """Lower edges of as many cuts as fit between low and high, centred as far as the grid allows."""
    count = (high - low + spacing) // (size + spacing)
    if count < 1:
        return []
    span = count * size + (count - 1) * spacing
    start = low + (high - low - span) // 2 // grid * grid
    return [start + index * (size + spacing) for index in range(count)]


def _cut_array(region, size, spacing, grid):
    xs = _cut_row(region.left, region.right, size, spacing, grid)
    ys = _cut_row(region.bottom, region.top, size, spacing, grid)
    return [db.Box(x, y, x + size, y + size) for x in xs for y in ys]


def _bounds(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


def _meet_minimum(box, width, area, grid):
    """Grows a box symmetrically, on the grid, until it meets a minimum width and area."""
    def growth(length):
        return -(-max(0, width - length) // (2 * grid)) * grid

    box = box.enlarged(growth(box.width()), growth(box.height()))
    while box.width() * box.height() < area:
        box = box.enlarged(grid, 0) if box.width() <= box.height() else box.enlarged(0, grid)
    return box


def _minimum(kit, conductor):
    width = _nm(getattr(kit, f"{conductor.upper()}_WIDTH"))
    area = round(getattr(kit, AREA_RULES[conductor]) / DATABASE_UNIT ** 2) if conductor in AREA_RULES else 0
    return width, area


def _enclosure(kit, conductor, cut, end=True):
    name = ENCLOSURES[(conductor, cut)][1 if end else 0]
    return _nm(getattr(kit, name)) if name else 0


def _stack_shapes(kit, bottom, top, region):
    """Shapes of a stack: the cuts of every level inside region, each conductor enclosing its cuts by the end
    enclosure all round and covering region. A region too small for one cut gets one cut at its centre.

    Returns the shapes as (layer, box) pairs, the box of each conductor and the cut count of each level.
    """
    grid = _nm(kit.GRID)
    shapes, covers, counts = [], {}, {}
    conductor = bottom
    while conductor != top:
        upper, cut = ABOVE[conductor]
        size, spacing = _nm(getattr(kit, f"{cut}_SIZE")), _nm(getattr(kit, f"{cut}_SPACING"))
        cuts = _cut_array(region, size, spacing, grid)
        if not cuts:
            centre = region.center()
            left = (centre.x - size // 2) // grid * grid
            bottom_edge = (centre.y - size // 2) // grid * grid
            cuts = [db.Box(left, bottom_edge, left + size, bottom_edge + size)]
        shapes += [(getattr(kit, cut), box) for box in cuts]
        counts[cut.lower()] = len(cuts)
        array = _bounds(cuts)
        for name in (conductor, upper):
            covers[name] = covers.get(name, db.Box()) + array.enlarged(_enclosure(kit, name, cut),
                                                                         _enclosure(kit, name, cut))
        if conductor == "poly":
            cut_area = _nm(kit.NITRIDE_POLY_CUT_CONTACT_ENCLOSURE)
            npc = _meet_minimum(array.enlarged(cut_area, cut_area), _nm(kit.NITRIDE_POLY_CUT_WIDTH), 0, grid)
            shapes.append((kit.NITRIDE_POLY_CUT, npc))
        conductor = upper

    for name, box in covers.items():
        if region.width() > 0 and region.height() > 0:
            box += region
        covers[name] = _meet_minimum(box, *_minimum(kit, name), grid)
        shapes.append((kit.CONDUCTOR[name], covers[name]))
    return shapes, covers, counts


def draw_stack(cell, kit, bottom, top, region):
    """Draws a stack into a cell over a region in database units; returns the covers and the cut counts."""
    shapes, covers, counts = _stack_shapes(kit, bottom, top, region)
    for layer, box in shapes:
        _draw(cell, layer, box)
    return covers, counts


# contact and via stacks

def contact_stack(layout, bottom, top, at, kit=sky130, name=None):
    """A stack from one conductor up to another over a point (x, y) or a box (left, bottom, right, top), in um.

    Poly, diffusion and tap go up to metal1, metal1 to metal2 or metal3, and metal2 to metal3. The cuts fill the
    box, or sit one per level on the point, and each conductor covers the box and encloses its cuts by the kit's
    end enclosure on every side. Diffusion and tap get no implant here.
    """
    _check_layout(layout)
    _choice("bottom", bottom, list(STACKS))
    _choice("top", top, list(STACKS[bottom]))
    if isinstance(at, (tuple, list)) and len(at) == 2:
        x, y = (_coordinate(kit, "at", value) for value in at)
        region = db.Box(x, y, x, y)
    else:
        region = _area(kit, "at", at)
    cell = _new_cell(layout, name or f"stack_{bottom}_{top}")
    covers, counts = draw_stack(cell, kit, bottom, top, region)
    return cell, Stack(bottom=covers[bottom], top=covers[top], cuts=counts, extent=cell.bbox())


# labelled pins

def draw_pin(cell, conductor, box, net, kit=sky130):
    """A metal rectangle with its pin shape and text label, drawn into the given cell; box is in um.

    Unlike the other primitives this draws into the cell that owns the port, because Magic names nets only from
    labels in the top cell.
    """
    _check_layout(cell.layout())
    _choice("conductor", conductor, list(kit.PIN))
    if not isinstance(net, str) or not net or any(character.isspace() for character in net):
        raise ValueError(f"net must be a name without spaces, got {net!r}")
    shape = _area(kit, "box", box)
    width, _ = _minimum(kit, conductor)
    if min(shape.width(), shape.height()) < width:
        raise ValueError(f"pin box {tuple(box)!r} is narrower than the kit's {conductor} width")
    _draw(cell, kit.CONDUCTOR[conductor], shape)
    _draw(cell, kit.PIN[conductor], shape)
    _draw(cell, kit.LABEL[conductor], db.Text(net, db.Trans(shape.center())))
    return Pin(net=net, conductor=conductor, box=shape)


# MOS finger array

def mos_array(layout, kind, width, length, fingers, dummies="none", strap="bottom", gate_end="right",
              kit=sky130, name=None):
    """A row of gate fingers over one diffusion, with every source and drain column contacted up to a met1 stripe.

    width is the width of one finger. The columns run from left to right, starting with a source and
    alternating, so an even finger count has a source at both ends. The active gates are joined by a poly strap
    below the diffusion (strap "bottom") or above it ("top") that runs past the outer column at gate_end to the
    gate contact. An end dummy shares diffusion with the outer column; its gate bends outward over that column to
    a contact on the side away from the strap. The gate contact and the dummy gate contacts lie outside the x
    range of the columns, on the gate_end side one track apart, so every column stripe and every contact can be
    extended straight up or down on met1 without meeting another.
    """
    _check_layout(layout)
    _choice("kind", kind, ["nfet", "pfet"])
    _choice("dummies", dummies, ["none", "left", "right", "both"])
    _choice("strap", strap, ["bottom", "top"])
    _choice("gate_end", gate_end, ["left", "right"])
    finger_width = _length(kit, "width", width, kit.TRANSISTOR_WIDTH)
    gate_length = _length(kit, "length", length, kit.GATE_LENGTH)
    fingers = _count("fingers", fingers)
    grid = _nm(kit.GRID)

    licon = _nm(kit.LOCAL_CONTACT_SIZE)
    mcon = _nm(kit.METAL1_CONTACT_SIZE)
    contact_to_gate = _nm(kit.DIFFUSION_CONTACT_GATE_SPACING)
    pitch = gate_length + licon + 2 * contact_to_gate
    stripe_half = mcon // 2 + _nm(kit.METAL1_CONTACT_ENCLOSURE)

    left_dummy = dummies in ("left", "both")
    right_dummy = dummies in ("right", "both")
    gates = fingers + left_dummy + right_dummy
    dummy_gates = ({0} if left_dummy else set()) | ({gates - 1} if right_dummy else set())
    active_gates = [index for index in range(gates) if index not in dummy_gates]
    gate_edges = [index * pitch + licon // 2 + contact_to_gate for index in range(gates)]
    device = kit.NFET if kind == "nfet" else kit.PFET
    cell = _new_cell(layout, name or f"{kind}_w{finger_width}_l{gate_length}_f{fingers}")

    # diffusion and implant
    extension = max(licon // 2 + _nm(kit.DIFFUSION_CONTACT_END_ENCLOSURE),
                    _nm(kit.DIFFUSION_GATE_EXTENSION) - gate_edges[0])
    diffusion = db.Box(-extension, 0, gates * pitch + extension, finger_width)
    _draw(cell, kit.DIFFUSION, diffusion)
    implant = _nm(kit.IMPLANT_DIFFUSION_ENCLOSURE)
    _draw(cell, kit.N_IMPLANT if kind == "nfet" else kit.P_IMPLANT, diffusion.enlarged(implant, implant))

    # source and drain columns: licon, li1 with its end enclosure, mcon, met1 stripe over the whole finger
    columns = []
    enclosure = _nm(kit.DIFFUSION_CONTACT_ENCLOSURE)
    for index in range(gates + 1):
        x = index * pitch
        licons = _cut_array(db.Box(x - licon // 2, enclosure, x + licon // 2, finger_width - enclosure),
                            licon, _nm(kit.LOCAL_CONTACT_SPACING), grid)
        local = _bounds(licons).enlarged(0, _nm(kit.LOCAL_INTERCONNECT_CONTACT_END_ENCLOSURE))
        mcons = _cut_array(local, mcon, _nm(kit.METAL1_CONTACT_SPACING), grid)
        metal_end = _nm(kit.METAL1_CONTACT_END_ENCLOSURE)
        contacts = _bounds(mcons)
        stripe = db.Box(x - stripe_half, min(0, contacts.bottom - metal_end),
                        x + stripe_half, max(finger_width, contacts.top + metal_end))
        for layer, boxes in ((kit.LOCAL_CONTACT, licons), (kit.LOCAL_INTERCONNECT, [local]),
                             (kit.METAL1_CONTACT, mcons), (kit.METAL1, [stripe])):
            for box in boxes:
                _draw(cell, layer, box)
        if (left_dummy and index == 0) or (right_dummy and index == gates):
            role = "dummy"
        else:
            role = "source" if (index - left_dummy) % 2 == 0 else "drain"
        columns.append((role, x, stripe))

    # contact tracks beyond the outer columns, far enough that li1 and met1 both clear the column
    _, pad, _ = _stack_shapes(kit, "poly", "metal1", db.Box(0, 0, 0, 0))
    track = max(stripe_half + _nm(kit.METAL1_SPACING) + pad["metal1"].width() // 2,
                licon // 2 + _nm(kit.LOCAL_INTERCONNECT_SPACING) + pad["local_interconnect"].width() // 2)
    track_pitch = pad["metal1"].width() + _nm(kit.METAL1_SPACING)
    tracks = {"left": -track, "right": gates * pitch + track}
    gate_x = {"left": tracks["left"] - track_pitch * left_dummy,
              "right": tracks["right"] + track_pitch * right_dummy}[gate_end]

    # active gates and their strap, drawn below the diffusion and mirrored afterwards for a top strap
    endcap = _nm(kit.GATE_ENDCAP)
    poly_end = _nm(kit.POLY_CONTACT_END_ENCLOSURE)
    strap_height = pad["poly"].height()
    clearance = _nm(kit.POLY_CONTACT_P_DIFFUSION_SPACING if kind == "pfet" else kit.POLY_CONTACT_DIFFUSION_SPACING)
    strap_top = -max(endcap + _nm(kit.POLY_SPACING), clearance + poly_end)
    strap_box = db.Box(min(gate_edges[active_gates[0]], gate_x - strap_height // 2), strap_top - strap_height,
                       max(gate_edges[active_gates[-1]] + gate_length, gate_x + strap_height // 2), strap_top)
    _draw(cell, kit.POLY, strap_box)
    for index in active_gates:
        left = gate_edges[index]
        _draw(cell, kit.POLY, db.Box(left, strap_box.bottom, left + gate_length, finger_width + endcap))
    centre = strap_box.center().y
    covers, _ = draw_stack(cell, kit, "poly", "metal1", db.Box(gate_x, centre, gate_x, centre))
    gate = covers["metal1"]

    # dummy gates, each bent outward over its outer column to a contact on the far side
    dummy_contacts = []
    arm_centre = finger_width + clearance + licon // 2
    arm_bottom, arm_top = arm_centre - strap_height // 2, arm_centre + strap_height // 2
    for index, side in ((0, "left"), (gates - 1, "right")):
        if index not in dummy_gates:
            continue
        left, right = gate_edges[index], gate_edges[index] + gate_length
        _draw(cell, kit.POLY, db.Box(left, -endcap, right, arm_top))
        if side == "left":
            _draw(cell, kit.POLY, db.Box(tracks["left"] - strap_height // 2, arm_bottom, right, arm_top))
        else:
            _draw(cell, kit.POLY, db.Box(left, arm_bottom, tracks["right"] + strap_height // 2, arm_top))
        covers, _ = draw_stack(cell, kit, "poly", "metal1",
                                db.Box(tracks[side], arm_centre, tracks[side], arm_centre))
        dummy_contacts.append(covers["metal1"])

    # nwell
    well = None
    if kind == "pfet":
        margin = _nm(kit.NWELL_P_DIFFUSION_ENCLOSURE)
        well = _meet_minimum(diffusion.enlarged(margin, margin), _nm(kit.NWELL_WIDTH), 0, grid)
        _draw(cell, kit.NWELL, well)

    flip = db.Trans(db.Trans.M0, 0, finger_width) if strap == "top" else db.Trans()
    cell.transform(flip)
    return cell, MosArray(
        device=device, width=finger_width, length=gate_length, fingers=fingers,
        columns=tuple(Column(role, x, stripe.transformed(flip)) for role, x, stripe in columns),
        gate=gate.transformed(flip),
        dummy_gates=tuple(box.transformed(flip) for box in dummy_contacts),
        diffusion=diffusion.transformed(flip),
        well=well.transformed(flip) if well else None,
        extent=cell.bbox(),
    )


# xhigh_po segments

def xhigh_po_segments(layout, width, length, count=1, spacing=None, kit=sky130, name=None):
    """Equal xhigh_po segments side by side, each upright with a contacted head at both ends of its body.

    length is the body between the heads, marked by the poly resistor layer, and is the l that Magic extracts.
    The resistor implant, nitride cut and P implant are drawn once over all segments, because separate copies at
    the segment spacing would break their own spacing rules. Without spacing the segments sit at the kit's
    smallest resistor spacing.
    """
    _check_layout(layout)
    body_width = _length(kit, "width", width, kit.RESISTOR_WIDTH)
    body_length = _length(kit, "length", length, kit.RESISTOR_LENGTH)
    count = _count("count", count)
    gap = _nm(kit.RESISTOR_SPACING) if spacing is None else _length(kit, "spacing", spacing, kit.RESISTOR_SPACING)
    grid = _nm(kit.GRID)
    cell = _new_cell(layout, name or f"xhigh_po_w{body_width}_l{body_length}_n{count}")

    slot_width = _nm(kit.RESISTOR_CONTACT_WIDTH)
    slot_length = _nm(kit.RESISTOR_CONTACT_LENGTH)
    side = _nm(kit.RESISTOR_CONTACT_SIDE_ENCLOSURE)
    head = slot_length + _nm(kit.RESISTOR_CONTACT_END_ENCLOSURE)
    overlap = _nm(kit.RESISTOR_TERMINAL_OVERLAP)
    mcon = _nm(kit.METAL1_CONTACT_SIZE)
    metal_end = _nm(kit.METAL1_CONTACT_END_ENCLOSURE)

    segments = []
    for index in range(count):
        left = index * (body_width + gap)
        right = left + body_width
        body = db.Box(left, 0, right, body_length)
        _draw(cell, kit.POLY, db.Box(left, -head, right, body_length + head))
        _draw(cell, kit.POLY_RESISTOR_MARKER, body)

        # each head: contact slots from the body edge outward, li1 over the head, mcon and met1 over the slots
        # with the met1 kept within the poly, so that heads clear each other wherever the bodies do
        heads = []
        for slot_bottom, cover in ((-slot_length, db.Box(left, -head, right, overlap)),
                                   (body_length, db.Box(left, body_length - overlap, right, body_length + head))):
            xs = _cut_row(left + side, right - side, slot_width, _nm(kit.RESISTOR_CONTACT_SPACING), grid)
            for x in xs or [(left + right - slot_width) // 2 // grid * grid]:
                _draw(cell, kit.LOCAL_CONTACT, db.Box(x, slot_bottom, x + slot_width, slot_bottom + slot_length))
            _draw(cell, kit.LOCAL_INTERCONNECT, cover)
            slots = db.Box(left + metal_end, slot_bottom, right - metal_end, slot_bottom + slot_length)
            mcons = _cut_array(slots, mcon, _nm(kit.METAL1_CONTACT_SPACING), grid)
            for box in mcons:
                _draw(cell, kit.METAL1_CONTACT, box)
            metal = _bounds(mcons).enlarged(metal_end, metal_end)
            _draw(cell, kit.METAL1, metal)
            heads.append(metal)
        segments.append(Segment(body=body, bottom=heads[0], top=heads[1]))

    # implants over the whole group
    poly = db.Box(0, -head, count * body_width + (count - 1) * gap, body_length + head)
    for layer, margin in ((kit.NITRIDE_POLY_CUT, kit.RESISTOR_NITRIDE_POLY_CUT_ENCLOSURE),
                          (kit.P_IMPLANT, kit.RESISTOR_P_IMPLANT_ENCLOSURE)):
        _draw(cell, layer, poly.enlarged(_nm(margin), _nm(margin)))
    margin = _nm(kit.RESISTOR_IMPLANT_ENCLOSURE)
    marker = _meet_minimum(poly.enlarged(margin, margin), _nm(kit.RESISTOR_IMPLANT_WIDTH), 0, grid)
    _draw(cell, kit.RESISTOR_IMPLANT, marker)

    return cell, ResistorSegments(device=kit.RESISTOR, width=body_width, length=body_length,
                                  segments=tuple(segments), extent=cell.bbox())


# tap ring

def tap_ring(layout, box, kind, metal1=True, fill_implant=False, kit=sky130, name=None):
    """A closed ring of contacted tap whose inner edge lies on box (left, bottom, right, top) in um.

    kind "p" gives a P+ ring (psdm) on the substrate, kind "n" an N+ ring (nsdm) with nwell over the ring and all
    it encloses. With metal1 the ring carries mcon and a met1 ring, without it stops at li1. fill_implant spreads
    the ring's implant over the whole inside, which a guard ring around xhigh_po needs so that the segments' P
    implant merges with the ring's.
    """
    _check_layout(layout)
    _choice("kind", kind, ["p", "n"])
    inner = _area(kit, "box", box)
    grid = _nm(kit.GRID)
    licon = _nm(kit.LOCAL_CONTACT_SIZE)
    mcon = _nm(kit.METAL1_CONTACT_SIZE)
    ring_width = max(_nm(kit.TAP_WIDTH), _nm(kit.LOCAL_INTERCONNECT_WIDTH), _nm(kit.METAL1_WIDTH),
                     licon + 2 * _nm(kit.TAP_CONTACT_ENCLOSURE), mcon + 2 * _nm(kit.METAL1_CONTACT_ENCLOSURE))
    ring_width = -(-ring_width // (2 * grid)) * 2 * grid
    outer = inner.enlarged(ring_width, ring_width)
    ring = db.Region(outer) - db.Region(inner)
    cell = _new_cell(layout, name or f"tap_ring_{kind}")

    _draw(cell, kit.TAP, ring)
    _draw(cell, kit.LOCAL_INTERCONNECT, ring)
    cuts = [(kit.LOCAL_CONTACT, licon, _nm(kit.LOCAL_CONTACT_SPACING),
             max(_nm(kit.TAP_CONTACT_END_ENCLOSURE), _nm(kit.LOCAL_INTERCONNECT_CONTACT_END_ENCLOSURE)))]
    if metal1:
        _draw(cell, kit.METAL1, ring)
        cuts.append((kit.METAL1_CONTACT, mcon, _nm(kit.METAL1_CONTACT_SPACING), _nm(kit.METAL1_CONTACT_END_ENCLOSURE)))

    # cuts along the four sides, kept back from the outer corners by their end enclosure
    for layer, size, spacing, end in cuts:
        margin = (ring_width - size) // 2
        for low in (outer.bottom + margin, outer.top - margin - size):
            row = db.Box(outer.left + end, low, outer.right - end, low + size)
            for cut in _cut_array(row, size, spacing, grid):
                _draw(cell, layer, cut)
        reach = margin + size + spacing
        for low in (outer.left + margin, outer.right - margin - size):
            column = db.Box(low, outer.bottom + reach, low + size, outer.top - reach)
            for cut in _cut_array(column, size, spacing, grid):
                _draw(cell, layer, cut)

    # implant, solid where its hole would be narrower than its spacing
    margin = _nm(kit.IMPLANT_DIFFUSION_ENCLOSURE)
    implant = kit.P_IMPLANT if kind == "p" else kit.N_IMPLANT
    hole = inner.enlarged(-margin, -margin)
    if fill_implant or min(hole.width(), hole.height()) < _nm(kit.IMPLANT_SPACING):
        _draw(cell, implant, outer.enlarged(margin, margin))
    else:
        _draw(cell, implant, db.Region(outer.enlarged(margin, margin)) - db.Region(hole))
    well = None
    if kind == "n":
        margin = _nm(kit.NWELL_N_TAP_ENCLOSURE)
        well = outer.enlarged(margin, margin)
        _draw(cell, kit.NWELL, well)
    return cell, TapRing(kind=kind, inner=inner, outer=outer, well=well, extent=cell.bbox())

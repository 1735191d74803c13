"""Top cell of the bias generator, drawn from the circuit description with the layout primitives.

Two rows of devices face one routing channel. Each row holds groups of finger arrays, or the resistor string, inside
a closed tap ring. Every source and drain column, gate contact and dummy contact runs straight into the channel on
met1 and drops a via1 onto the met2 track of its own net. The upper and the lower row have tracks of their own, so
their stubs never meet, and a net that both rows use is joined by a met1 link beyond the right end of the stubs.
The resistor's lower end and n2's sources have a track of their own, linked to VSS beyond the left end.
"""

import json
from pathlib import Path

import klayout.db as db

from kongmbias import circuit
from kongmbias.layout import primitives

KINDS = {"nmos": "nfet", "pmos": "pfet"}
RAILS = circuit.RAILS | {"resistor": "VSS"}
RINGS = {"nmos": "p", "pmos": "n", "resistor": "p"}

# core rows in their drawn order; the taps of each kind are split around them
PMOS_CORE = ("pc1", "p1", "p2", "pc2")
NMOS_CORE = ("n2", "n1", "nc1", "nc2")

# rough lengths for balancing the rows, in um: a finger's contact column, an array's ends and a segment's room
FINGER_MARGIN = 0.6
ARRAY_MARGIN = 1.5
RESISTOR_MARGIN = 1.5

# the tree's rows
NBIAS_REFERENCE = ("nbias_reference_cascode", "nbias_reference")
PBIAS_REFERENCE = ("pbias_reference_cascode", "pbias_reference", "nbias_copy", "nbias_copy_cascode")
PBIAS_COPY = ("pbias_copy", "pbias_copy_cascode")
PMOS_TREE_BIAS = ("vcn_tree_source", "vcp_tree_diode")
NMOS_TREE_BIAS = ("vcn_tree_diode", "vcp_tree_sink")

# The resistor's lower end and n2's sources meet on a track of their own, which joins VSS at one point beside the
# VSS pin, so that no tap current flows between them. n2 sits next to the resistor to keep that track short.
STAR = "vss_star"
STAR_SOURCES = ("n2",)
WIDE = ("VDD", "VSS", "vr", STAR, "vbn_tree", "vbp_tree")
# Tracks that also get a met3 strap, tied to them every STRAP_PITCH um: the rails, and the resistor's path. A drop
# along them between two devices of one mirror moves its ratio, and on the long rows of the plain placement the drop
# on met2 alone moved the taps by more than 1 %.
STRAPPED = ("VDD", "VSS", "vr", STAR)
STRAP_PITCH = 10.0


def _taps_around(block, kind, core):
    """Tap devices split around a core row, cascodes outermost."""
    taps = [tap for tap in block.taps if tap.kind == kind]
    half = (len(taps) + 1) // 2
    left = [name for tap in taps[:half] for name in (tap.cascode.name, tap.mirror.name)]
    right = [name for tap in taps[half:] for name in (tap.mirror.name, tap.cascode.name)]
    return (*left, *core, *right)


def _drawn_length(block, names):
    """A rough length of the finger arrays of a group, for balancing the rows: each finger's gate length and its
    contact column, and the room between arrays."""
    return sum((block.device(name).l_um + FINGER_MARGIN) * (block.device(name).fingers + 2 * block.device(name).dummies)
               + ARRAY_MARGIN for name in names)


def _of(block, part, kind):
    return tuple(device.name for device in block.devices if device.part == part and device.kind == kind)


def floorplan(block):
    """The groups of the upper and the lower row from left to right, each group in a tap ring of its own. The
    resistor and the NMOS core open the lower row, and every other group joins the shorter row, the longest first.
    Each reference of the tree sits among the taps that mirror it."""
    resistor = next(device for device in block.devices if device.kind == "resistor")
    upper, lower = [], [("resistor", ()), ("nmos", NMOS_CORE)]
    movable = [
        ("pmos", PMOS_CORE + PBIAS_COPY + _of(block, "bias", "pmos") + PMOS_TREE_BIAS + _of(block, "startup", "pmos")),
        ("nmos", _of(block, "bias", "nmos") + NMOS_TREE_BIAS + _of(block, "startup", "nmos")),
        ("nmos", _taps_around(block, "pbias", PBIAS_REFERENCE)),
        ("pmos", _taps_around(block, "nbias", NBIAS_REFERENCE)),
    ]
    lengths = {"upper": 0.0, "lower": (resistor.w_um + RESISTOR_MARGIN) * (resistor.fingers + 2)
               + _drawn_length(block, NMOS_CORE)}
    for kind, names in sorted(movable, key=lambda group: -_drawn_length(block, group[1])):
        row = min(lengths, key=lambda name: (lengths[name], name != "upper"))
        (upper if row == "upper" else lower).append((kind, names))
        lengths[row] += _drawn_length(block, names)
    upper, lower = tuple(upper), tuple(lower)
    placed = [name for _, names in upper + lower for name in names]
    expected = [device.name for device in block.devices if device.kind != "resistor"]
    wrong = sorted({name for name in set(placed) | set(expected) if placed.count(name) != expected.count(name)})
    if wrong:
        raise ValueError(f"design {block.top}: the floorplan places {wrong} wrongly")
    return upper, lower


class Group:
    """A tap ring and what it holds, drawn facing up: its stubs leave through the top of the ring."""

    def __init__(self, cell):
        self.cell = cell
        self.terminals = []  # (net, box)
        self.devices = []  # (name, fingers, box)
        self.segments = []  # (name, box)
        self.ring = None


# helpers

def _um(value):
    return round(value * primitives.DATABASE_UNIT, 6)


def _box_um(box):
    return tuple(_um(value) for value in (box.left, box.bottom, box.right, box.top))


def _nm(value):
    return int(round(value / primitives.DATABASE_UNIT))


def _layer(layout, layer):
    return layout.layer(layer.number, layer.datatype)


def _draw(cell, layer, shape):
    cell.shapes(_layer(cell.layout(), layer)).insert(shape)


def _bounds(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


def _tie(cell, kit, x, y):
    """An mcon at (x, y) on a tap ring's li1, with its met1 pad."""
    half = _nm(kit.METAL1_CONTACT_SIZE) // 2
    cut = db.Box(x - half, y - half, x + half, y + half)
    end = _nm(kit.METAL1_CONTACT_END_ENCLOSURE)
    pad = cut.enlarged(end, end)
    _draw(cell, kit.METAL1_CONTACT, cut)
    _draw(cell, kit.METAL1, pad)
    return pad


def _ring(layout, kit, group, inner, kind, name):
    """The group's closed tap ring, tied by an mcon at its upper left corner to its rail."""
    ring_cell, ring = primitives.tap_ring(layout, _box_um(inner), RINGS[kind], metal1=False,
                                          fill_implant=kind == "resistor", kit=kit, name=name)
    group.cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans()))
    width = ring.outer.top - ring.inner.top
    pad = _tie(group.cell, kit, ring.outer.left + width // 2, ring.outer.top - width // 2)
    group.terminals.append((RAILS[kind], pad))
    group.ring = ring


# groups

def _mos_group(layout, kit, block, kind, names, name):
    group = Group(layout.create_cell(name))
    spacing = _nm(kit.ARRAY_SPACING)
    x, extents = 0, []
    for device in map(block.device, names):
        array_cell, array = primitives.mos_array(
            layout, KINDS[kind], device.w_um, device.l_um, device.fingers,
            dummies="both" if device.dummies else "none", strap="top", kit=kit, name=f"{block.top}_{device.name}")
        shift = db.Trans(x - array.extent.left, -array.extent.top)
        group.cell.insert(db.CellInstArray(array_cell.cell_index(), shift))
        x += array.extent.width() + spacing
        extents.append(array.extent.transformed(shift))

        source = STAR if device.name in STAR_SOURCES else device.source
        nets = {"source": source, "drain": device.drain, "dummy": RAILS[kind]}
        for column in array.columns:
            group.terminals.append((nets[column.role], column.stripe.transformed(shift)))
        group.terminals.append((device.gate, array.gate.transformed(shift)))
        for box in array.dummy_gates:
            group.terminals.append((RAILS[kind], box.transformed(shift)))
        group.devices.append((device.name, array.fingers, array.diffusion.transformed(shift)))

    clearance = _nm(kit.RING_CLEARANCE)
    _ring(layout, kit, group, _bounds(extents).enlarged(clearance, clearance), kind, f"{name}_ring")
    return group


def _resistor_group(layout, kit, top, resistor, name):
    """The xhigh_po string with a shorted dummy segment at each end, joined by met1 at alternate heads.

    An even count puts both ends of the string on top heads, facing the channel.
    """
    group = Group(layout.create_cell(name))
    count = resistor.fingers
    string_cell, string = primitives.xhigh_po_segments(layout, resistor.w_um, resistor.l_um, count + 2,
                                                       kit=kit, name=f"{top}_{resistor.name}")
    group.cell.insert(db.CellInstArray(string_cell.cell_index(), db.Trans()))
    poly = db.Region(string_cell.begin_shapes_rec(_layer(layout, kit.POLY))).bbox()
    guard = _nm(kit.GUARD_RING_SPACING)
    _ring(layout, kit, group, poly.enlarged(guard, guard) + string.extent, "resistor", f"{name}_ring")
    ring = group.ring
    ring_bottom = (ring.outer.bottom + ring.inner.bottom) // 2
    rail = RAILS["resistor"]
    width = max(_nm(kit.VIA1_SIZE) + 2 * _nm(kit.METAL1_VIA1_ENCLOSURE), _nm(kit.METAL1_WIDTH))

    def slice_of(head):
        centre = head.center().x
        return db.Box(centre - width // 2, head.bottom, centre + width // 2, head.top)

    def tie_down(head):
        pad = _tie(group.cell, kit, head.center().x, ring_bottom)
        _draw(group.cell, kit.METAL1, db.Box(head.center().x - width // 2, pad.bottom,
                                             head.center().x + width // 2, head.top))

    # dummies: top head to the rail's track, bottom head to the ring
    dummies = (string.segments[0], string.segments[-1])
    for label, segment in zip(("dummy_left", "dummy_right"), dummies):
        group.terminals.append((rail, slice_of(segment.top)))
        tie_down(segment.bottom)
        group.segments.append((f"{resistor.name}_{label}", segment.body))

    # the string: segment j shares its bottom head with j + 1 for even j and its top head for odd j
    active = string.segments[1:-1]
    for index, segment in enumerate(active):
        group.segments.append((f"{resistor.name}_{index}", segment.body))
        for side, partner in (("bottom", index + 1 if index % 2 == 0 else index - 1),
                              ("top", index - 1 if index % 2 == 0 else index + 1)):
            head = getattr(segment, side)
            if 0 <= partner < count:
                if partner > index:
                    _draw(group.cell, kit.METAL1, head + getattr(active[partner], side))
                continue
            # the string's two ends carry I1 to n1 and to the star point, so their stubs take most of the head's
            # width; a via's width there put several ohms in series with R
            net = resistor.nets[0] if index == 0 else STAR
            end = head.width() - 2 * _nm(kit.METAL1_SPACING) - 2 * width
            group.terminals.append((net, db.Box(head.center().x - end // 2, head.bottom, head.center().x + end // 2,
                                                head.top)))
    return group


# channel

def _track_width(kit, net=None):
    """Rails and the resistor's path are wide: a drop along a rail moves the tap currents, and a wire in series
    with R moves I1. Other nets take the least width that encloses a via."""
    if net in WIDE:
        return _nm(kit.RAIL_WIDTH)
    return max(_nm(kit.VIA1_SIZE) + 2 * _nm(kit.METAL2_VIA1_ENCLOSURE), _nm(kit.METAL2_WIDTH))


def _via(cell, kit, x, y):
    half = _nm(kit.VIA1_SIZE) // 2
    _draw(cell, kit.VIA1, db.Box(x - half, y - half, x + half, y + half))


def _channel(kit, upper_nets, lower_nets):
    """Track heights of each row's nets above y = 0, shared nets meeting at the middle, and the channel's top."""
    spacing = _nm(kit.METAL2_SPACING)
    shared = sorted(upper_nets & lower_nets)
    lower_order = sorted(lower_nets - set(shared)) + shared
    upper_order = shared + sorted(upper_nets - set(shared))

    wide_spacing, wide = _nm(kit.METAL2_WIDE_SPACING), _nm(kit.WIDE_METAL)

    def stack(order, edge):
        heights, after_wide = {}, False
        for net in order:
            width = _track_width(kit, net)
            # a track wider than the wide-metal rule keeps its wider spacing on both sides
            if width > wide and not after_wide:
                edge += wide_spacing - spacing
            heights[net] = edge + width // 2
            after_wide = width > wide
            edge += width + (wide_spacing if after_wide else spacing)
        return heights, edge

    lower_y, edge = stack(lower_order, _nm(kit.CHANNEL_SPACING))

    # one empty track between the rows keeps their via pads apart
    upper_y, edge = stack(upper_order, edge + _track_width(kit) + spacing)
    return upper_y, lower_y, shared, edge - spacing + _nm(kit.CHANNEL_SPACING)


def _route(top, kit, upper, lower, upper_y, lower_y, links, ports):
    """Stubs, links and tracks of the channel between the rows; returns the tracks of each net.

    links are (side, net, height, net, height): two tracks that a met1 link joins beyond the outer stubs on the
    left or the right.
    """
    via_end = _nm(kit.VIA1_SIZE) // 2 + _nm(kit.METAL1_VIA1_END_ENCLOSURE)
    stub_width = max(_nm(kit.VIA1_SIZE) + 2 * _nm(kit.METAL1_VIA1_ENCLOSURE), _nm(kit.METAL1_WIDTH))
    track_end = _nm(kit.VIA1_SIZE) // 2 + _nm(kit.METAL2_VIA1_END_ENCLOSURE)

    # stubs with their vias
    vias = {}
    for rows, heights in ((lower, lower_y), (upper, upper_y)):
        for net, box in rows:
            x = box.center().x
            half = max(box.width(), stub_width) // 2
            y = heights[net]
            if heights is lower_y:
                stub = db.Box(x - half, box.bottom, x + half, y + via_end)
            else:
                stub = db.Box(x - half, y - via_end, x + half, box.top)
            _draw(top, kit.METAL1, stub)
            _via(top, kit, x, y)
            vias.setdefault((net, y), []).append(x)

    # links beyond the outer stubs
    link_pitch = stub_width + _nm(kit.METAL1_SPACING)
    reach = {"right": max(box.center().x + max(box.width(), stub_width) // 2 for _, box in upper + lower),
             "left": min(box.center().x - max(box.width(), stub_width) // 2 for _, box in upper + lower)}
    count = {"right": 0, "left": 0}
    for side, low_net, low, high_net, high in links:
        sign = 1 if side == "right" else -1
        x = reach[side] + sign * (_nm(kit.METAL1_SPACING) + stub_width // 2 + count[side] * link_pitch)
        count[side] += 1
        _draw(top, kit.METAL1, db.Box(x - stub_width // 2, min(low, high) - via_end,
                                      x + stub_width // 2, max(low, high) + via_end))
        for net, y in ((low_net, low), (high_net, high)):
            _via(top, kit, x, y)
            vias[(net, y)].append(x)

    # tracks, the ports' first track reaching the block's left edge
    tracks = {}
    for (net, y), xs in vias.items():
        left = min(xs) - track_end
        if net in ports and net not in tracks:
            left = min(left, 0)
        width = _track_width(kit, net)
        box = db.Box(left, y - width // 2, max(xs) + track_end, y + width // 2)
        _draw(top, kit.METAL2, box)
        tracks.setdefault(net, []).append(box)
        if net in STRAPPED:
            _strap(top, kit, box)
    return tracks


def _strap(top, kit, track):
    """A met3 strap over a track, kept clear of its neighbours' straps, with via2 arrays every STRAP_PITCH."""
    inset = (_nm(kit.METAL3_WIDE_SPACING) - _nm(kit.METAL2_WIDE_SPACING) + 1) // 2
    strap = track.enlarged(-inset, -inset)
    _draw(top, kit.METAL3, strap)
    pitch, span = _nm(STRAP_PITCH), _nm(kit.VIA2_SIZE + kit.VIA2_SPACING) * 2
    margin = _nm(kit.METAL2_VIA2_END_ENCLOSURE) + inset
    for x in range(strap.left + pitch // 2, strap.right - pitch // 2 + 1, pitch):
        region = db.Box(x - span // 2, track.bottom + margin, x + span // 2, track.top - margin)
        primitives.draw_stack(top, kit, "metal2", "metal3", region)


# assembly

def _row(layout, kit, block, row, name):
    groups = []
    for index, (kind, devices) in enumerate(row):
        cell_name = f"{block.top}_{name}_{index}"
        if kind == "resistor":
            resistor = next(device for device in block.devices if device.kind == "resistor")
            groups.append(_resistor_group(layout, kit, block.top, resistor, cell_name))
        else:
            groups.append(_mos_group(layout, kit, block, kind, devices, cell_name))
    return groups


def _place(cell, groups, kit, y, mirror):
    """Places groups from x = 0 to the right; a mirrored row hangs above y, the other stands below it."""
    placed, x = [], 0
    for group in groups:
        box = group.cell.bbox()
        if mirror:
            trans = db.Trans(db.Trans.M0, x - box.left, y + box.top)
        else:
            trans = db.Trans(x - box.left, y - box.top)
        cell.insert(db.CellInstArray(group.cell.cell_index(), trans))
        x += box.width() + _nm(kit.RING_SPACING)
        placed.append((group, trans))
    return placed


def build(design):
    """Draws the block into a new layout and returns the layout, its top cell and the placement record."""
    kit, block = design.kit, design.block
    upper_plan, lower_plan = floorplan(block)
    top_name = block.top
    layout = db.Layout()
    layout.dbu = primitives.DATABASE_UNIT
    top = layout.create_cell(top_name)

    # rows: the lower row below y = 0, the channel above it and the upper row above the channel
    lower = _place(top, _row(layout, kit, block, lower_plan, "lower"), kit, 0, False)
    upper_groups = _row(layout, kit, block, upper_plan, "upper")
    upper_nets = {net for group in upper_groups for net, _ in group.terminals}
    lower_nets = {net for group, _ in lower for net, _ in group.terminals}
    upper_y, lower_y, shared, channel_top = _channel(kit, upper_nets, lower_nets)
    upper = _place(top, upper_groups, kit, channel_top, True)

    # channel
    upper_terminals = [(net, box.transformed(trans)) for group, trans in upper for net, box in group.terminals]
    lower_terminals = [(net, box.transformed(trans)) for group, trans in lower for net, box in group.terminals]
    links = [("right", net, lower_y[net], net, upper_y[net]) for net in shared]
    links.append(("left", STAR, lower_y[STAR], RAILS["nmos"], lower_y[RAILS["nmos"]]))
    tracks = _route(top, kit, upper_terminals, lower_terminals, upper_y, lower_y, links, block.ports)

    # ports on the left edge and the probed nets on their tracks
    left = top.bbox().left
    for net in block.ports:
        if net not in tracks:
            raise ValueError(f"design {top_name}: port {net} has no track in the channel")
        track = tracks[net][0]
        primitives.draw_pin(top, "metal2", (_um(left), _um(track.bottom), _um(left) + kit.PIN_LENGTH,
                                            _um(track.top)), net, kit=kit)
    for net in circuit.PROBES:
        track = tracks[net][0]
        _draw(top, kit.LABEL["metal2"], db.Text(net, db.Trans(track.center())))

    # placement record
    record = {"top": top_name, "devices": [], "resistor": {"name": design.data["resistor"]["name"], "segments": []}}
    for group, trans in lower + upper:
        for name, fingers, box in group.devices:
            centre = box.transformed(trans).center()
            record["devices"].append({"name": name, "fingers": fingers, "x_um": _um(centre.x),
                                      "y_um": _um(centre.y)})
        for name, box in group.segments:
            centre = box.transformed(trans).center()
            record["resistor"]["segments"].append({"name": name, "x_um": _um(centre.x), "y_um": _um(centre.y)})
    bbox = top.bbox()
    record["size_um"] = [_um(bbox.width()), _um(bbox.height())]
    record["area_um2"] = round(_um(bbox.width()) * _um(bbox.height()), 3)
    return layout, top, record


def write(design, folder):
    layout, top, record = build(design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{top.name}.gds"
    placement = folder / f"{top.name}.placement.json"
    layout.write(str(gds))
    placement.write_text(json.dumps(record, indent=2) + "\n")
    return [gds, placement]

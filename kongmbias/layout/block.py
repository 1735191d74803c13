"""Top cell of the bias generator, drawn from design.json with the layout primitives.

Two rows of devices face one routing channel. Each row holds groups of finger arrays, or the resistor string, inside
a closed tap ring. Every source and drain column, gate contact and dummy contact runs straight into the channel on
met1 and drops a via1 onto the met2 track of its own net. The upper and the lower row have tracks of their own, so
their stubs never meet, and a net that both rows use is joined by a met1 link beyond the right end of the stubs.
"""

import json
from pathlib import Path

import klayout.db as db

from kongmbias.kits import load_kit
from kongmbias.layout import primitives

KINDS = {"nmos": "nfet", "pmos": "pfet"}
RAILS = {"nmos": "VSS", "pmos": "VDD", "resistor": "VSS"}
RINGS = {"nmos": "p", "pmos": "n", "resistor": "p"}

# drain, gate and source of every device; bodies sit on the rail of their kind
DEVICES = {
    # core
    "p1": ("sp1", "vbp", "VDD"),
    "pc1": ("vbp", "vcp", "sp1"),
    "p2": ("sp2", "vbp", "VDD"),
    "pc2": ("vbn", "vcp", "sp2"),
    "nc1": ("vbp", "vcn", "vd1"),
    "n1": ("vd1", "vbn", "vr"),
    "nc2": ("vbn", "vcn", "vd2"),
    "n2": ("vd2", "vbn", "VSS"),

    # cascode bias
    "vcn_source": ("vcn_mid", "vbp", "VDD"),
    "vcn_source_cascode": ("vcn", "vcp", "vcn_mid"),
    "vcn_diode": ("vcn", "vcn", "VSS"),
    "vcp_sink": ("vcp_mid", "vbn", "VSS"),
    "vcp_sink_cascode": ("vcp", "vcn", "vcp_mid"),
    "vcp_diode": ("vcp", "vcp", "VDD"),

    # start-up
    "startup_pullup": ("vst", "VSS", "VDD"),
    "startup_kill_vcn": ("vst", "vcn", "vst_kill"),
    "startup_kill": ("vst_kill", "vbn", "VSS"),
    "startup_injector_vbp": ("vbp", "vst", "VSS"),
    "startup_injector_vcp": ("vcp", "vst", "VSS"),

    # distribution tree
    "NBIAS0_mirror": ("nbias0_mid", "vbp", "VDD"),
    "NBIAS0_cascode": ("NBIAS0", "vcp", "nbias0_mid"),
    "NBIAS1_mirror": ("nbias1_mid", "vbp", "VDD"),
    "NBIAS1_cascode": ("NBIAS1", "vcp", "nbias1_mid"),
    "PBIAS0_mirror": ("pbias0_mid", "vbn", "VSS"),
    "PBIAS0_cascode": ("PBIAS0", "vcn", "pbias0_mid"),
    "PBIAS1_mirror": ("pbias1_mid", "vbn", "VSS"),
    "PBIAS1_cascode": ("PBIAS1", "vcn", "pbias1_mid"),
}

# the resistor string runs from its first to its last segment
RESISTOR_ENDS = ("vr", "VSS")

PORTS = ("VDD", "VSS", "NBIAS0", "NBIAS1", "PBIAS0", "PBIAS1")
PROBES = ("vbn", "vbp", "vcn", "vcp", "vr", "vd1", "vst")

# floorplan: the groups of each row from left to right, each group in a tap ring of its own
UPPER = (
    ("pmos", ("NBIAS0_cascode", "NBIAS0_mirror", "pc1", "p1", "p2", "pc2", "NBIAS1_mirror", "NBIAS1_cascode",
              "vcn_source", "vcn_source_cascode", "vcp_diode", "startup_pullup")),
    ("nmos", ("vcn_diode", "vcp_sink", "vcp_sink_cascode", "startup_kill", "startup_kill_vcn",
              "startup_injector_vbp", "startup_injector_vcp")),
)
LOWER = (
    ("resistor", ()),
    ("nmos", ("n1", "n2", "nc2", "nc1", "PBIAS0_cascode", "PBIAS0_mirror", "PBIAS1_mirror", "PBIAS1_cascode")),
)


class Group:
    """A tap ring and what it holds, drawn facing up: its stubs leave through the top of the ring."""

    def __init__(self, cell):
        self.cell = cell
        self.terminals = []  # (net, box)
        self.devices = []  # (name, fingers, box)
        self.segments = []  # (name, box)
        self.ring = None


# checks on the design

def _check(design):
    name = design.get("top") or design.get("name") or "design"
    if not design.get("taps"):
        raise ValueError(f"design {name}: it has no taps, and the block needs every tap of its netlist")
    taps = {tap["name"] for tap in design["taps"]}
    unknown = taps - set(PORTS)
    if unknown:
        raise ValueError(f"design {name}: tap {sorted(unknown)[0]} has no port in the block")
    sizes = {device["name"]: device for device in design.get("devices", [])}
    for device in DEVICES:
        if device not in sizes:
            raise ValueError(f"design {name}: device {device} is missing")
    for device, size in sizes.items():
        if device not in DEVICES:
            raise ValueError(f"design {name}: device {device} has no connections in the block")
        kind = _kind(device)
        if size.get("kind") != kind:
            raise ValueError(f"design {name}: device {device} is {size.get('kind')}, the block draws it as {kind}")
    if not design.get("resistor") or design["resistor"].get("segments", 0) < 1:
        raise ValueError(f"design {name}: the resistor is missing")
    return sizes


def _kind(device):
    for kind, names in UPPER + LOWER:
        if device in names:
            return kind
    raise ValueError(f"device {device} has no place in the floorplan")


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

def _mos_group(layout, kit, top, kind, devices, sizes, name):
    group = Group(layout.create_cell(name))
    spacing = _nm(kit.ARRAY_SPACING)
    x, extents = 0, []
    for device in devices:
        size = sizes[device]
        array_cell, array = primitives.mos_array(
            layout, KINDS[kind], size["w_um"], size["l_um"], size["fingers"],
            dummies="both" if size["dummies"] else "none", strap="top", kit=kit, name=f"{top}_{device}")
        shift = db.Trans(x - array.extent.left, -array.extent.top)
        group.cell.insert(db.CellInstArray(array_cell.cell_index(), shift))
        x += array.extent.width() + spacing
        extents.append(array.extent.transformed(shift))

        drain, gate, source = DEVICES[device]
        nets = {"source": source, "drain": drain, "dummy": RAILS[kind]}
        for column in array.columns:
            group.terminals.append((nets[column.role], column.stripe.transformed(shift)))
        group.terminals.append((gate, array.gate.transformed(shift)))
        for box in array.dummy_gates:
            group.terminals.append((RAILS[kind], box.transformed(shift)))
        group.devices.append((device, array.fingers, array.diffusion.transformed(shift)))

    clearance = _nm(kit.RING_CLEARANCE)
    _ring(layout, kit, group, _bounds(extents).enlarged(clearance, clearance), kind, f"{name}_ring")
    return group


def _resistor_group(layout, kit, top, resistor, name):
    """The xhigh_po string with a shorted dummy segment at each end, joined by met1 at alternate heads."""
    group = Group(layout.create_cell(name))
    count = resistor["segments"]
    string_cell, string = primitives.xhigh_po_segments(layout, resistor["w_um"], resistor["l_um"], count + 2,
                                                       kit=kit, name=f"{top}_{resistor['name']}")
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
        group.segments.append((f"{resistor['name']}_{label}", segment.body))

    # the string: segment j shares its bottom head with j + 1 for even j and its top head for odd j
    active = string.segments[1:-1]
    for index, segment in enumerate(active):
        group.segments.append((f"{resistor['name']}_{index}", segment.body))
        for side, partner in (("bottom", index + 1 if index % 2 == 0 else index - 1),
                              ("top", index - 1 if index % 2 == 0 else index + 1)):
            head = getattr(segment, side)
            if 0 <= partner < count:
                if partner > index:
                    _draw(group.cell, kit.METAL1, head + getattr(active[partner], side))
                continue
            net = RESISTOR_ENDS[0] if index == 0 else RESISTOR_ENDS[1]
            if side == "top":
                group.terminals.append((net, slice_of(head)))
            elif net == rail:
                tie_down(head)
            else:
                raise ValueError(f"resistor {resistor['name']}: its end on {net} would face away from the channel")
    return group


# channel

def _track_width(kit):
    return max(_nm(kit.VIA1_SIZE) + 2 * _nm(kit.METAL2_VIA1_ENCLOSURE), _nm(kit.METAL2_WIDTH))


def _via(cell, kit, x, y):
    half = _nm(kit.VIA1_SIZE) // 2
    _draw(cell, kit.VIA1, db.Box(x - half, y - half, x + half, y + half))


def _channel(kit, upper_nets, lower_nets):
    """Track heights of each row's nets above y = 0, shared nets meeting at the middle, and the channel's top."""
    width = _track_width(kit)
    pitch = width + _nm(kit.METAL2_SPACING)
    shared = sorted(upper_nets & lower_nets)
    lower_order = sorted(lower_nets - set(shared)) + shared
    upper_order = shared + sorted(upper_nets - set(shared))
    bottom = _nm(kit.CHANNEL_SPACING) + width // 2
    lower_y = {net: bottom + index * pitch for index, net in enumerate(lower_order)}

    # one empty pitch between the rows' tracks keeps their via pads apart
    start = bottom + (len(lower_order) + 1) * pitch
    upper_y = {net: start + index * pitch for index, net in enumerate(upper_order)}
    top = start + (len(upper_order) - 1) * pitch + width // 2 + _nm(kit.CHANNEL_SPACING)
    return upper_y, lower_y, shared, top


def _route(top, kit, upper, lower, upper_y, lower_y, shared, ports):
    """Stubs, links and tracks of the channel between the rows; returns the tracks of each net."""
    width = _track_width(kit)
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

    # links beyond the last stub
    link_pitch = stub_width + _nm(kit.METAL1_SPACING)
    rightmost = max(box.center().x + max(box.width(), stub_width) // 2 for _, box in upper + lower)
    for index, net in enumerate(shared):
        x = rightmost + _nm(kit.METAL1_SPACING) + stub_width // 2 + index * link_pitch
        low, high = lower_y[net], upper_y[net]
        _draw(top, kit.METAL1, db.Box(x - stub_width // 2, low - via_end, x + stub_width // 2, high + via_end))
        for y in (low, high):
            _via(top, kit, x, y)
            vias[(net, y)].append(x)

    # tracks, the ports' first track reaching the block's left edge
    tracks = {}
    for (net, y), xs in vias.items():
        left = min(xs) - track_end
        if net in ports and net not in tracks:
            left = min(left, 0)
        box = db.Box(left, y - width // 2, max(xs) + track_end, y + width // 2)
        _draw(top, kit.METAL2, box)
        tracks.setdefault(net, []).append(box)
    return tracks


# assembly

def _row(layout, kit, top, row, sizes, resistor, name):
    groups = []
    for index, (kind, devices) in enumerate(row):
        cell_name = f"{top}_{name}_{index}"
        if kind == "resistor":
            groups.append(_resistor_group(layout, kit, top, resistor, cell_name))
        else:
            groups.append(_mos_group(layout, kit, top, kind, devices, sizes, cell_name))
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
    sizes = _check(design)
    kit = load_kit(design["kit"])
    top_name = design["top"]
    layout = db.Layout()
    layout.dbu = primitives.DATABASE_UNIT
    top = layout.create_cell(top_name)

    # rows: the lower row below y = 0, the channel above it and the upper row above the channel
    lower = _place(top, _row(layout, kit, top_name, LOWER, sizes, design["resistor"], "lower"), kit, 0, False)
    upper_groups = _row(layout, kit, top_name, UPPER, sizes, design["resistor"], "upper")
    upper_nets = {net for group in upper_groups for net, _ in group.terminals}
    lower_nets = {net for group, _ in lower for net, _ in group.terminals}
    upper_y, lower_y, shared, channel_top = _channel(kit, upper_nets, lower_nets)
    upper = _place(top, upper_groups, kit, channel_top, True)

    # channel
    upper_terminals = [(net, box.transformed(trans)) for group, trans in upper for net, box in group.terminals]
    lower_terminals = [(net, box.transformed(trans)) for group, trans in lower for net, box in group.terminals]
    tracks = _route(top, kit, upper_terminals, lower_terminals, upper_y, lower_y, shared, PORTS)

    # ports on the left edge and the probed nets on their tracks
    left = top.bbox().left
    for net in PORTS:
        if net not in tracks:
            raise ValueError(f"design {top_name}: port {net} has no track in the channel")
        track = tracks[net][0]
        primitives.draw_pin(top, "metal2", (_um(left), _um(track.bottom), _um(left) + kit.PIN_LENGTH,
                                            _um(track.top)), net, kit=kit)
    for net in PROBES:
        track = tracks[net][0]
        _draw(top, kit.LABEL["metal2"], db.Text(net, db.Trans(track.center())))

    # placement record
    record = {"top": top_name, "devices": [], "resistor": {"name": design["resistor"]["name"], "segments": []}}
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

# ---------------------------------------------------------------- #
# pcell.py  IHP PCell blocks and channel routing                   #
# ---------------------------------------------------------------- #

import klayout.db as db

import schematic


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- drawing rules
# Fingers narrower than NARROW_FINGER leave no room for the drain cuts, so such a device is
# drawn with fewer, wider fingers of the same total width; LVS compares only w and l.
GRID = 0.005
FINGER_GRID = 0.01
BLOCK_GAP = 1.6
CENTRE_GAP = 1.4
TRACK_SPACE = 0.6
TRACK_WIDTH = {"signal": 0.3, "supply": 1.6}
SPINE_WIDTH = {"signal": 0.5, "supply": 3.0}
SPINE_SPACE = 0.8
SUPPLY_SPACE = 1.2
SUPPLIES = ["vdd", "vss"]
# Tracks of quiet nets keep a wider space to their neighbours.
QUIET_SPACE = 1.2
STUB_WIDTH = {"gate": 0.3, "drain": 0.5, "source": 0.8, "tap": 0.4, "resistor": 0.5, "cap": 0.6}
VIA = 0.19
VIA_PITCH = 0.48
TOP_VIA = 0.42
WIDE_DEVICE = 36.0
NARROW_FINGER = 0.4
# Drain and source stubs of a device drawn wide, for a large current
WIDE_STUB = 2.0

# isolated p-well, in um from the ring's inner edge
RING_INSET = 0.4
RING_WIDTH = 2.0
RING_TAP = (0.7, 1.3)
RING_METAL = (0.75, 1.25)
RING_BURIED = 1.4
RING_CUT_PITCH = 0.8

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "nBuLay": (32, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "Metal3.text": (30, 25), "Metal3.pin": (30, 2)}
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def snap(value):
    return round(value / GRID) * GRID


def kind(net):
    return "supply" if net in SUPPLIES else "signal"


# ---------------------------------------------------------------- layout and shapes
# One layout a process: each drawing script imports this module and draws one top cell in it.
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer_index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def via_array(cell, via, x0, y0, x1, y1, size=VIA, pitch=VIA_PITCH, margin=0.06):
    """Fill a box with square cuts, centred, at least one."""
    x0, y0, x1, y1 = min(x0, x1) + margin, min(y0, y1) + margin, max(x0, x1) - margin, max(y0, y1) - margin
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, via, x, y, x + size, y + size)


def stack(cell, low, high, x0, y0, x1, y1):
    """Metal pads from low to high over one box, with cuts between each pair."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        via_array(cell, VIAS[metal], x0, y0, x1, y1)


def kit_device(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise LayoutError(f"PCell {name} not found; KLAYOUT_PATH must hold the kit's klayout folder")
    return cell


def shapes_of(cell, layer):
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in db.Region(cell.begin_shapes_rec(layer_index[layer])).each()),
                  key=lambda found: (found.left, found.bottom))


def micron(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- blocks
class Block:
    """A cell with its outline and its terminals: (net, x, width, side) at the top or bottom edge."""

    def __init__(self, name):
        self.cell = layout.create_cell(name.replace(".", "_"))
        self.outline = db.DBox()
        self.terminals = []

    def place(self, parent, trans):
        parent.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        placed = []
        for net, x, width, side in self.terminals:
            y = self.outline.top if side == "top" else self.outline.bottom
            point = trans * db.DPoint(x, y)
            placed.append((net, point.x, width, side, point.y))
        edge = trans * self.outline
        return edge, [(net, x, width, ("top" if abs(y - edge.top) < 1e-6 else "bottom"), y) for net, x, width, _, y in placed]


def mos_block(name, model, nets, finger, length, fingers, tie_source=False, source_stub=True, tap_stub=True, wide=False):
    """One MOS PCell with gate bar, source bar below, drain bar inside, and a body tap on the left."""
    block = Block(name)
    device = kit_device("pmos" if model.endswith("pmos") else "nmos", w=micron(finger * fingers), l=micron(length), ng=fingers)
    block.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    active = max(shapes_of(device, "Activ"), key=lambda found: found.area())
    height, width = active.height(), active.width()
    if abs(height - finger) > GRID + 1e-6:
        raise LayoutError(f"{name}: the PCell drew {height:.3f} um fingers for {finger:.4f} um")
    if height < NARROW_FINGER - GRID:
        raise LayoutError(f"{name}: finger width {height:.3f} um leaves no room for the drain cuts")
    strips = sorted({round(found.center().x, 4) for found in shapes_of(device, "Metal1") if found.height() >= height - 1e-6})
    gates = sorted({(found.left, found.right) for found in shapes_of(device, "GatPoly")})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"{name}: PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    sources, drains = strips[0::2], strips[1::2]
    cell = block.cell
    is_p = model.endswith("pmos")

    # body taps, a second one past the gate pad on wide devices
    tap = -1.0
    top_pad = height + 0.55

    def body_tap(x, reach_down):
        box(cell, "Activ", x - 0.25, 0, x + 0.25, max(height, 0.5))
        box(cell, "nSD" if is_p else "pSD", x - 0.35, -0.1, x + 0.35, max(height, 0.5) + 0.1)
        for index in range(max(1, int((max(height, 0.5) - 0.14 - 0.16) / 0.36) + 1)):
            box(cell, "Cont", x - 0.08, 0.07 + index * 0.36, x + 0.08, 0.23 + index * 0.36)
        box(cell, "Metal1", x - 0.15, -1.25 if reach_down else 0, x + 0.15, top_pad)
        via_array(cell, "Via1", x - 0.15, top_pad - 0.3, x + 0.15, top_pad, margin=0.0)
        box(cell, "Metal2", x - 0.2, top_pad - 0.35, x + 0.2, top_pad + 0.3)

    body_tap(tap, tie_source)

    # source bar
    left, right = sources[0] - 0.08, sources[-1] + 0.08
    if right - left < 0.8:
        left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
    if tie_source:
        left = tap - 0.15
    for x in sources:
        box(cell, "Metal1", x - 0.08, -0.45, x + 0.08, 0)
    box(cell, "Metal1", left, -1.25, right, -0.45)
    box(cell, "Metal2", left, -1.25, right, -0.45)
    via_array(cell, "Via1", left, -1.25, right, -0.45)
    source_x = (max(left, sources[0] - 0.08) + right) / 2

    # drain bar
    low, high = max(0.05, height - 0.55), height - 0.05
    for x in drains:
        box(cell, "Metal1", x - 0.105, low, x + 0.105, high)
        via_array(cell, "Via1", x - 0.105, low, x + 0.105, high, margin=0.0)
    drain_left, drain_right = drains[0] - 0.15, drains[-1] + 0.15
    if drain_right - drain_left < 0.8:
        drain_left, drain_right = (drain_left + drain_right) / 2 - 0.4, (drain_left + drain_right) / 2 + 0.4
    box(cell, "Metal2", drain_left, low, drain_right, high)
    drain_x = (drain_left + drain_right) / 2

    # gate bar, contacted over each finger
    gate_x = max(width, drain_right) + 0.6
    box(cell, "GatPoly", gates[0][0] - 0.12, height + 0.10, gates[-1][1] + 0.12, height + 0.65)
    for x0, x1 in gates:
        centre = (x0 + x1) / 2
        box(cell, "Cont", centre - 0.08, height + 0.295, centre + 0.08, height + 0.455)
    box(cell, "Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, height + 0.25, gate_x + 0.2, height + 0.5)
    box(cell, "Metal1", gate_x - 0.2, height + 0.2, gate_x + 0.2, height + 0.55)
    via_array(cell, "Via1", gate_x - 0.2, height + 0.2, gate_x + 0.2, height + 0.55, margin=0.0)
    box(cell, "Metal2", gate_x - 0.2, height + 0.2, gate_x + 0.2, height + 0.55)

    # outline and stubs
    if width > WIDE_DEVICE:
        raise LayoutError(f"{name}: {width:.1f} um of fingers is too wide for taps at its ends; split it")
    edge = gate_x + 0.6
    stubs = [("tap", nets["b"], tap, top_pad - 0.35, "top"), ("drain", nets["d"], drain_x, low, "top"),
             ("gate", nets["g"], gate_x, height + 0.2, "top")]
    if width > WIDE_DEVICE / 2:
        edge = gate_x + 0.8
        body_tap(edge, tie_source)
        if tie_source:
            box(cell, "Metal1", right, -1.25, edge + 0.15, -0.45)
        else:
            stubs.append(("tap", nets["b"], edge, top_pad - 0.35, "top"))
    if not tap_stub:
        stubs = [stub for stub in stubs if stub[0] != "tap"]
    top_edge, bottom_edge = height + 0.95, -1.75
    block.outline = db.DBox(tap - 0.6, bottom_edge, edge + 0.6, top_edge)
    if is_p:
        box(cell, "NWell", tap - 0.65, -0.31, edge + 0.65 if edge > gate_x + 0.6 else width + 0.31, height + 0.31)
    if source_stub:
        stubs.append(("source", nets["s"], source_x, -0.85, "bottom"))
    for role, net, x, y, side in stubs:
        stub_width = WIDE_STUB if wide and role in ("drain", "source") else STUB_WIDTH[role]
        box(cell, "Metal2", x - stub_width / 2, y, x + stub_width / 2, top_edge if side == "top" else bottom_edge)
        block.terminals.append((net, x, stub_width, side))
    block.source_bar = (left, right)
    return block


def resistor_block(device):
    block = Block(device.path)
    body = kit_device("rppd", w=micron(device.w), l=micron(device.l))
    block.cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans()))
    pads = [found for found in shapes_of(body, "Metal1")]
    if len(pads) != 2:
        raise LayoutError(f"{device.path}: rppd drew {len(pads)} terminals")
    outline = body.dbbox()
    block.outline = db.DBox(outline.left - 0.3, outline.bottom - 0.4, outline.right + 0.3, outline.top + 0.4)
    width = min(STUB_WIDTH["resistor"], device.w - 0.04)
    for pad, net, side in ((pads[1], device.nets["a"], "top"), (pads[0], device.nets["b"], "bottom")):
        box(block.cell, "Metal2", pad.left, pad.bottom, pad.right, pad.top)
        via_array(block.cell, "Via1", pad.left, pad.bottom, pad.right, pad.top, margin=0.0)
        x = pad.center().x
        edge = block.outline.top if side == "top" else block.outline.bottom
        box(block.cell, "Metal2", x - width / 2, pad.center().y, x + width / 2, edge)
        block.terminals.append((net, x, width, side))
    return block


def cap_block(device, one_sided=False):
    """A cmim with its top plate taken out on the upper edge, and its bottom plate on the lower edge or, one-sided, beside it."""
    block = Block(device.path)
    plate = kit_device("cmim", w=micron(device.w), l=micron(device.l))
    block.cell.insert(db.DCellInstArray(plate.cell_index(), db.DTrans()))
    mim = shapes_of(plate, "Metal5")[0]
    centre, cell = mim.center().x, block.cell
    low, high = mim.bottom - 1.2, mim.top + 2.1
    pad_bottom = high - 1.2
    top_x = centre - 1.0 if one_sided else centre
    bottom_x = centre + 1.0

    # bottom plate
    if one_sided:
        low = mim.bottom
        box(cell, "Metal5", bottom_x - 0.5, mim.top, bottom_x + 0.5, high)
        stack(cell, "Metal2", "Metal5", bottom_x - 0.5, pad_bottom, bottom_x + 0.5, high)
    else:
        box(cell, "Metal5", centre - 0.5, low, centre + 0.5, mim.bottom)
        stack(cell, "Metal2", "Metal5", centre - 0.5, low, centre + 0.5, mim.bottom - 0.2)

    # top plate, through TopMetal1 past the bottom plate
    box(cell, "TopMetal1", top_x - 0.85, mim.top - 1.6, top_x + 0.85, high)
    stack(cell, "Metal2", "Metal5", top_x - 0.5, pad_bottom, top_x + 0.5, high)
    box(cell, "TopVia1", top_x - TOP_VIA / 2, high - 0.65 - TOP_VIA / 2, top_x + TOP_VIA / 2, high - 0.65 + TOP_VIA / 2)

    block.outline = db.DBox(mim.left - 0.5, low, mim.right + 0.5, high)
    block.terminals = [(device.nets["top"], top_x, STUB_WIDTH["cap"], "top")]
    block.obstacles = [db.DBox(top_x - 0.5, pad_bottom, top_x + 0.5, high)]
    if one_sided:
        block.terminals.append((device.nets["bottom"], bottom_x, STUB_WIDTH["cap"], "top"))
        block.obstacles.append(db.DBox(bottom_x - 0.5, mim.top, bottom_x + 0.5, high))
    else:
        block.terminals.append((device.nets["bottom"], centre, STUB_WIDTH["cap"], "bottom"))
        block.obstacles.append(db.DBox(centre - 0.5, low, centre + 0.5, mim.bottom))
    return block


def fold(block):
    """Bring the bottom terminals round the right side to the top edge on Metal4."""
    cell, outline = block.cell, block.outline
    x, moved = outline.right + 0.55, []
    block.obstacles = getattr(block, "obstacles", [])
    for net, terminal_x, width, side in block.terminals:
        if side != "bottom":
            moved.append((net, terminal_x, width, side))
            continue
        floor = outline.bottom - 0.9
        box(cell, "Metal2", terminal_x - width / 2, floor, terminal_x + width / 2, outline.bottom)
        stack(cell, "Metal2", "Metal3", terminal_x - 0.25, floor, terminal_x + 0.25, floor + 0.5)
        box(cell, "Metal3", terminal_x - 0.25, floor, x + 0.25, floor + 0.5)
        stack(cell, "Metal3", "Metal4", x - 0.25, floor, x + 0.25, floor + 0.5)
        box(cell, "Metal4", x - 0.25, floor, x + 0.25, outline.top)
        stack(cell, "Metal2", "Metal4", x - 0.25, outline.top - 0.5, x + 0.25, outline.top)
        block.obstacles.append(db.DBox(x - 0.25, floor, x + 0.25, outline.top))
        moved.append((net, x, 0.5, "top"))
        x += 1.0
    block.terminals = moved
    block.outline = db.DBox(outline.left, outline.bottom - 1.2, x, outline.top)
    return block


def frame(cell, layer, outer, inner):
    """A ring between two nested boxes, as four boxes."""
    box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, layer, outer.left, inner.top, outer.right, outer.top)
    box(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, layer, inner.right, inner.bottom, outer.right, inner.top)


def isolate(block, ring_net="vdd"):
    """Put a MOS block in the kit's isolated p-well, with nBuLay under it and an NWell ring tied to ring_net.

    The ring's Metal1 is tied where it crosses the block's own top stub of ring_net, so the block needs one.
    """
    cell = block.cell
    core = db.DBox()
    for layer in ("Activ", "GatPoly", "pSD", "nSD", "Metal1"):
        for found in shapes_of(cell, layer):
            core += found
    inner = core.enlarged(RING_INSET, RING_INSET)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)

    # ring, ntap strip and buried layer
    frame(cell, "NWell", outer, inner)
    buried = inner.enlarged(RING_BURIED, RING_BURIED)
    box(cell, "nBuLay", buried.left, buried.bottom, buried.right, buried.top)
    tap_outer, tap_inner = inner.enlarged(RING_TAP[1], RING_TAP[1]), inner.enlarged(RING_TAP[0], RING_TAP[0])
    frame(cell, "Activ", tap_outer, tap_inner)
    frame(cell, "nSD", tap_outer.enlarged(0.1, 0.1), tap_inner.enlarged(-0.1, -0.1))
    metal_outer, metal_inner = inner.enlarged(RING_METAL[1], RING_METAL[1]), inner.enlarged(RING_METAL[0], RING_METAL[0])
    frame(cell, "Metal1", metal_outer, metal_inner)

    # contacts along the strip's centre line
    middle = inner.enlarged(sum(RING_TAP) / 2, sum(RING_TAP) / 2)
    for start, end, fixed, vertical in ((middle.left, middle.right, middle.bottom, False), (middle.left, middle.right, middle.top, False),
                                        (middle.bottom, middle.top, middle.left, True), (middle.bottom, middle.top, middle.right, True)):
        count = max(1, int((end - start) / RING_CUT_PITCH))
        for index in range(count + 1):
            along = start + (end - start) * index / count
            x, y = (fixed, along) if vertical else (along, fixed)
            box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # ring tie and stubs carried out to the new outline
    ties = [(x, width) for net, x, width, side in block.terminals if net == ring_net and side == "top"]
    if not ties:
        raise LayoutError(f"{block.cell.name}: an isolated well needs a top stub of {ring_net} for its ring")
    for x, width in ties:
        via_array(cell, "Via1", x - width / 2, metal_inner.top, x + width / 2, metal_outer.top, margin=0.0)
    outline = block.outline + outer.enlarged(0.3, 0.3)
    for net, x, width, side in block.terminals:
        if side == "top":
            box(cell, "Metal2", x - width / 2, block.outline.top, x + width / 2, outline.top)
        else:
            box(cell, "Metal2", x - width / 2, outline.bottom, x + width / 2, block.outline.bottom)
    block.outline = outline
    return block


def halves(device):
    """Two equal halves of a device: fingers each, finger width."""
    each = max(1, (device.ng + 1) // 2)
    if device.w / 2 / each < NARROW_FINGER:
        each = max(1, int(device.w / 2 / NARROW_FINGER))
    grid = FINGER_GRID if device.w / 2 / each < 0.3 else GRID
    finger = round(device.w / 2 / each / grid) * grid
    if abs(2 * each * finger - device.w) > 0.005 * device.w:
        raise LayoutError(f"{device.path}: halves of {each} x {finger:.3f} um miss w = {device.w:.3f} um by more than 0.5 %")
    return finger, each


class Group(Block):
    def add(self, block, trans):
        edge, terminals = block.place(self.cell, trans)
        self.outline += edge
        self.terminals += [(net, x, width, side) for net, x, width, side, _ in terminals]
        self.obstacles = getattr(self, "obstacles", []) + [trans * found for found in getattr(block, "obstacles", [])]
        return edge


def side_by_side(group, blocks, centre_after, y=0.0, flip=False):
    """Blocks in a line left to right, the gap after index centre_after on x = 0; odd halves mirrored."""
    widths = [block.outline.width() for block in blocks]
    left_width = sum(widths[:centre_after + 1]) + BLOCK_GAP * centre_after
    x = -CENTRE_GAP / 2 - left_width
    placed = []
    for index, block in enumerate(blocks):
        mirror = index > centre_after
        outline = block.outline
        if flip and mirror:
            trans = db.DTrans(db.DTrans.R180, x + outline.right, y + outline.bottom)
        elif flip:
            trans = db.DTrans(db.DTrans.M0, x - outline.left, y + outline.bottom)
        elif mirror:
            trans = db.DTrans(db.DTrans.M90, x + outline.right, y - outline.bottom)
        else:
            trans = db.DTrans(x - outline.left, y - outline.bottom)
        placed.append(group.add(block, trans))
        x += widths[index] + (CENTRE_GAP if index == centre_after else BLOCK_GAP)
    return placed


def interdigitated(name, first, second, tied=False, wide=False):
    """ABBA: each device in two halves, mirror-symmetric about the group's centre."""
    if (first.w, first.l, first.ng) != (second.w, second.l, second.ng):
        raise LayoutError(f"{first.path} and {second.path} differ in size and cannot be interdigitated")
    if tied and any(device.nets["s"] != device.nets["b"] for device in (first, second)):
        raise LayoutError(f"{first.path} and {second.path}: source and body differ and cannot be tied")
    finger, each = halves(first)
    group = Group(name)
    blocks = [mos_block(f"{name}_{tag}", device.model, device.nets, finger, device.l, each, tie_source=tied, tap_stub=not tied,
                        wide=wide)
              for tag, device in (("a1", first), ("b1", second), ("b2", second), ("a2", first))]
    side_by_side(group, blocks, 1)
    return group


# ---------------------------------------------------------------- floorplan
def block_for(device, how):
    how = how.split()
    if "isolated" in how and not (device.model.endswith("nmos") and "tied" in how):
        raise LayoutError(f"{device.path}: only an NMOS with source and body tied can sit in an isolated well")
    if device.model == "cap_cmim":
        return cap_block(device, one_sided="one_sided" in how)
    if device.model == "rppd":
        block = resistor_block(device)
    else:
        fingers = device.ng if device.w / device.ng >= NARROW_FINGER else max(1, int(device.w / NARROW_FINGER))
        tied = "tied" in how
        if tied and device.nets["s"] != device.nets["b"]:
            raise LayoutError(f"{device.path}: source and body differ and cannot be tied")
        block = mos_block(device.path, device.model, device.nets, device.w / fingers, device.l, fingers,
                          tie_source=tied, tap_stub=not tied, wide="wide" in how)
        if "isolated" in how:
            block = isolate(block)
    return fold(block) if "fold" in how else block


def facing(block, orientation):
    """The block's terminals as (net, x, width, side) with sides swapped for a flipped block."""
    swap = {"top": "bottom", "bottom": "top"}
    return [(net, x, width, swap[side] if orientation == "F" else side) for net, x, width, side in block.terminals]


class Floorplan:
    """Bands of blocks from the top down, with a routing channel above, between and below them.

    A band is a list of (parent, local, orientation, how): the device parent.local_p, or local_p
    at the top level, with its _n partner mirrored to the right. Orientation N is as drawn, with
    drain and gate up, and F flipped. How holds any of tied (source and body joined, one supply
    stub), fold (bottom terminals brought up beside it), one_sided (a MIM with both plates taken
    out on its upper edge), wide (drain and source stubs for a large current) and isolated (a tied
    NMOS in the kit's isolated p-well, its ring on vdd). An entry that groups names is drawn as
    one matched group on the axis: interdigitated, or a kind that drawings maps to its own
    function of (name, first, second).
    """

    def __init__(self, top, ports, sizes, bands, groups, drawings=None, quiet=(), widths=None, rails=False):
        self.top, self.ports, self.sizes, self.bands, self.groups = top, ports, sizes, bands, groups
        self.drawings = drawings or {}
        self.quiet = quiet
        self.widths = widths or {}
        self.rails = rails

    def plan_band(self, entries):
        """[(block, orientation, mirrored partner or None)] with the axis entries first."""
        planned, used = [], set()
        for parent, local, orientation, how in entries:
            name = f"{parent}.{local}" if parent else local
            first, second = self.sizes.get(f"{name}_p"), self.sizes.get(f"{name}_n")
            group = self.groups.get(local) or self.groups.get((parent, local))
            if first and second and group:
                if group == "interdigitated":
                    block = interdigitated(name, first, second, tied="tied" in how.split(), wide="wide" in how.split())
                elif group in self.drawings:
                    block = self.drawings[group](name, first, second)
                else:
                    raise LayoutError(f"{name}: no drawing for a group of kind {group}")
                planned.append((block, orientation, None))
                used |= {first.path, second.path}
            elif first and second:
                planned.append((block_for(first, how), orientation, block_for(second, how)))
                used |= {first.path, second.path}
            elif name in self.sizes:
                planned.append((block_for(self.sizes[name], how), orientation, None))
                used.add(name)
            else:
                raise LayoutError(f"the floorplan names {name}, which the schematic does not hold")
        return planned, used

    def place_band(self, planned, band_top, height):
        """Axis entries side by side on x = 0, pairs outward, each aligned to the channel its terminals face."""
        terminals, obstacles = [], []

        def put(block, orientation, x, mirrored):
            outline = block.outline
            if orientation == "N":
                dy = band_top - outline.top if any(side == "top" for *_, side in block.terminals) else band_top - height - outline.bottom
                rotation = db.DTrans.M90 if mirrored else db.DTrans.R0
            else:
                dy = band_top - height + outline.top if any(side == "top" for *_, side in block.terminals) else band_top + outline.bottom
                rotation = db.DTrans.R180 if mirrored else db.DTrans.M0
            dx = x + outline.right if mirrored else x - outline.left
            trans = db.DTrans(rotation, dx, dy)
            _, placed = block.place(self.top, trans)
            terminals.extend(placed)
            obstacles.extend(trans * found for found in getattr(block, "obstacles", []))

        axis = [entry for entry in planned if entry[2] is None]
        total = sum(block.outline.width() for block, *_ in axis) + BLOCK_GAP * max(0, len(axis) - 1)
        x = -total / 2
        for block, orientation, _ in axis:
            put(block, orientation, x, False)
            x += block.outline.width() + BLOCK_GAP
        x = max(total / 2, CENTRE_GAP / 2) + BLOCK_GAP
        for left, orientation, right in (entry for entry in planned if entry[2] is not None):
            put(left, orientation, -x - left.outline.width(), False)
            put(right, orientation, x, True)
            x += max(left.outline.width(), right.outline.width()) + BLOCK_GAP
        return terminals, obstacles

    # ------------------------------------------------------------ channels
    def tracks_for(self, from_above, from_below):
        """One track a net: supplies at the edge nearer their users, signals between, {net: (depth, width)}."""
        nets = {net for net, *_ in from_above} | {net for net, *_ in from_below}
        above = lambda net: sum(1 for found, *_ in from_above if found == net)
        below = lambda net: sum(1 for found, *_ in from_below if found == net)
        upper = sorted(net for net in nets if net in SUPPLIES and above(net) >= below(net))
        lower = sorted(net for net in nets if net in SUPPLIES and above(net) < below(net))
        signals = sorted(nets - set(upper) - set(lower), key=lambda net: (below(net) / (above(net) + below(net)), net))
        depth, found = 1.0, {}
        for group in (upper, signals, lower):
            for index, net in enumerate(group):
                quiet = net.split(".")[-1] in self.quiet or index + 1 < len(group) and group[index + 1].split(".")[-1] in self.quiet
                width = self.widths.get(net, TRACK_WIDTH[kind(net)])
                found[net] = (depth + width / 2, width)
                depth += width + (QUIET_SPACE if quiet else TRACK_SPACE)
            depth += SUPPLY_SPACE - TRACK_SPACE if group is not lower and group else 0.0
        return found, depth + 0.4

    def build(self):
        bands, placed = [], set()
        for entries in self.bands:
            planned, used = self.plan_band(entries)
            bands.append(planned)
            placed |= used
        missing = sorted(set(self.sizes) - placed)
        if missing:
            raise LayoutError(f"the floorplan leaves out {', '.join(missing)}")

        # terminal sides per band, to size the channels before anything is placed
        sides = []
        for planned in bands:
            found = []
            for block, orientation, partner in planned:
                found += facing(block, orientation)
                if partner:
                    found += facing(partner, orientation)
            sides.append(found)
        y, channels, obstacles, pending = 0.0, [], [], []
        for index in range(len(bands) + 1):
            from_above = [terminal for terminal in sides[index - 1] if terminal[3] == "bottom"] if index else []
            from_below = [terminal for terminal in sides[index] if terminal[3] == "top"] if index < len(bands) else []
            assigned, depth = self.tracks_for(from_above, from_below)
            channel = {"top": y, "tracks": assigned, "stubs": pending}
            channels.append(channel)
            y -= depth
            pending = []
            if index < len(bands):
                height = max(max(block.outline.height(), partner.outline.height() if partner else 0) for block, _, partner in bands[index])
                terminals, blocked = self.place_band(bands[index], y, height)
                obstacles += blocked
                channel["stubs"] = channel["stubs"] + [terminal for terminal in terminals if terminal[3] == "top"]
                pending = [terminal for terminal in terminals if terminal[3] == "bottom"]
                y -= height
        self.route(channels, obstacles)

    def route(self, channels, obstacles):
        top = self.top

        # stubs from below on Metal2, from above on Metal4 so that the two never meet; tracks on Metal3
        tracks = {}
        for channel in channels:
            spans = {}
            for net, x, width, side, y in channel["stubs"]:
                depth, track_width = channel["tracks"][net]
                track_y = channel["top"] - depth
                low, high = track_y - track_width / 2, track_y + track_width / 2
                if side == "top":
                    box(top, "Metal2", x - width / 2, y, x + width / 2, high)
                    via_array(top, "Via2", x - width / 2, low, x + width / 2, high)
                else:
                    stack(top, "Metal2", "Metal4", x - width / 2, y - 0.5, x + width / 2, y)
                    box(top, "Metal4", x - width / 2, low, x + width / 2, y)
                    via_array(top, "Via3", x - width / 2, low, x + width / 2, high)
                    obstacles.append(db.DBox(x - width / 2, low, x + width / 2, y))
                first, last = spans.get(net, (x - width / 2, x + width / 2))
                spans[net] = (min(first, x - width / 2), max(last, x + width / 2))
            for net, (first, last) in spans.items():
                depth, track_width = channel["tracks"][net]
                tracks.setdefault(net, []).append([channel["top"] - depth, track_width, first, last])

        # spines on Metal4 join a net's tracks in different channels, supplies at both outer edges
        # With rails, each supply gets its spines over the whole height, even from a single track.
        outline = top.dbbox()
        for found in tracks.values():
            for track_y, width, first, last in found:
                outline += db.DBox(first, track_y, last, track_y)
        spines, placed_x = [], {}
        order = sorted(tracks, key=lambda net: (net not in SUPPLIES, net.rstrip("pn"), net.endswith("_n")))
        for net in order:
            rail = self.rails and net in SUPPLIES
            if len(tracks[net]) < 2 and not rail:
                continue
            width = max(SPINE_WIDTH[kind(net)], self.widths.get(net, 0.0)) if net in SUPPLIES else SPINE_WIDTH[kind(net)]
            ys = [track[0] for track in tracks[net]]
            low, high = min(ys) - 1.0, max(ys) + 1.0
            if net in SUPPLIES:
                edge = outline.right + 1.0 + SUPPLIES.index(net) * (width + SPINE_SPACE) + width / 2
                choices = [-edge, edge]
            elif net.endswith("_n") and net[:-2] + "_p" in placed_x:
                choices = [-placed_x[net[:-2] + "_p"]]
            else:
                xs = [(track[2] + track[3]) / 2 for track in tracks[net]]
                twin = tracks.get(net[:-2] + "_n") if net.endswith("_p") else None
                mirror = (min(track[0] for track in twin) - 1.0, max(track[0] for track in twin) + 1.0) if twin else None
                choices = [free_x(sum(xs) / len(xs), width, low, high, spines, obstacles, mirror)]
            for x in choices:
                if net not in SUPPLIES and not clear(x, width, low, high, spines, obstacles):
                    raise LayoutError(f"{net}: the mirrored spine at x = {x:.2f} um is blocked")
                placed_x[net] = x
                spines.append((x, width, low, high))
                if rail:
                    box(top, "Metal4", x - width / 2, outline.bottom, x + width / 2, outline.top)
                else:
                    box(top, "Metal4", x - width / 2, min(ys) - 0.8, x + width / 2, max(ys) + 0.8)
                for track in tracks[net]:
                    track[2], track[3] = min(track[2], x - width / 2), max(track[3], x + width / 2)
                    via_array(top, "Via3", x - width / 2, track[0] - track[1] / 2, x + width / 2, track[0] + track[1] / 2)
        for net, found in tracks.items():
            for track_y, width, first, last in found:
                if last - first < 2.0:
                    first, last = (first + last) / 2 - 1.0, (first + last) / 2 + 1.0
                box(top, "Metal3", first - 0.3, track_y - width / 2, last + 0.3, track_y + width / 2)

        # port labels, on the first track of each port
        for port in self.ports:
            if port not in tracks:
                raise LayoutError(f"port {port} has no wire in the layout")
            track_y, width, first, last = tracks[port][0]
            top.shapes(layer_index["Metal3.text"]).insert(db.DText(port, db.DTrans(db.DVector((first + last) / 2, track_y))))
            box(top, "Metal3.pin", first, track_y - width / 2, last, track_y + width / 2)


def clear(x, width, low, high, spines, obstacles):
    for other_x, other_width, other_low, other_high in spines:
        if other_low < high and low < other_high and abs(other_x - x) < (width + other_width) / 2 + SPINE_SPACE:
            return False
    for found in obstacles:
        if found.bottom < high and low < found.top and found.left - SPINE_SPACE < x + width / 2 and x - width / 2 < found.right + SPINE_SPACE:
            return False
    return True


def free_x(wanted, width, low, high, spines, obstacles, mirror=None):
    """The x nearest to wanted where a spine, and its mirror image if asked, clears the other spines and the Metal4 in the blocks."""
    for step in range(4000):
        for x in (wanted + step * 0.2, wanted - step * 0.2):
            if clear(snap(x), width, low, high, spines, obstacles) and (not mirror or clear(-snap(x), width, *mirror, spines, obstacles)):
                return snap(x)
    raise LayoutError("no room for a spine")

# ---------------------------------------------------------------- #
# pcell.py  IHP PCell device and capacitor blocks                  #
# ---------------------------------------------------------------- #

import json
import os
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- drawing rules
# Rule values are read from the kit's technology parameters under the kit's own names.
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
try:
    RULES = json.loads(KIT.read_text())["techParams"]
except (OSError, ValueError, KeyError) as error:
    raise LayoutError(f"the kit's technology parameters cannot be read from {KIT}: {error}") from error

Vn_a = RULES["Vn_a"]                  # via size, Via1 to Via4
Vn_b1 = RULES["Vn_b1"]                # via space in an array
Mn_a = RULES["Mn_a"]                  # Metal2 to Metal5 width
Mn_b = RULES["Mn_b"]                  # Metal2 to Metal5 space
Mn_f = RULES["Mn_f"]                  # Metal2 to Metal5 space beside a line wider than Mn_f_w over a run of more than Mn_f_cr
TV1_a = RULES["TV1_a"]                # TopVia1 size
VIA_PITCH = Vn_a + Vn_b1

# Fingers narrower than NARROW_FINGER leave no room for the drain cuts, so such a device is
# drawn with fewer, wider fingers of the same total width; LVS compares only w and l.
GRID = 0.005
FINGER_GRID = 0.01
BLOCK_GAP = 1.6
CENTRE_GAP = 1.4
STUB_WIDTH = {"gate": 0.3, "drain": 0.5, "source": 0.8, "tap": 0.4, "resistor": 0.5, "cap": 0.6}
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
          "TopMetal1": (126, 0)}
LAYERS.update({f"{metal}.{purpose}": (LAYERS[metal][0], number) for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
               for purpose, number in (("text", 25), ("pin", 2))})
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------- layout and shapes
# One layout a process: each drawing script imports this module and draws one top cell in it.
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer_index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def via_array(cell, via, x0, y0, x1, y1, size=Vn_a, pitch=VIA_PITCH, margin=0.06):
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


def wire(cell, layer, points, width):
    """A Manhattan path through the points, each end squared off half a width past its point."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise LayoutError(f"{layer} wire from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) is not Manhattan")
        box(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def pin(cell, net, layer, x0, y0, x1, y1):
    """A port: its metal, pin shape and label over one box."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, f"{layer}.pin", x0, y0, x1, y1)
    cell.shapes(layer_index[f"{layer}.text"]).insert(db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))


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


def cap_block(device, one_sided=False, shift=0.0):
    """A cmim with its top plate taken out on the upper edge, and its bottom plate on the lower edge or, one-sided, beside it.

    Shift moves both take-outs along the plate from its centre, towards the devices that the plates serve.
    """
    block = Block(device.path)
    plate = kit_device("cmim", w=micron(device.w), l=micron(device.l))
    block.cell.insert(db.DCellInstArray(plate.cell_index(), db.DTrans()))
    mim = shapes_of(plate, "Metal5")[0]
    if abs(shift) > mim.width() / 2 - 1.6:
        raise LayoutError(f"{device.path}: a take-out {shift:.2f} um from the centre leaves the plate")
    centre, cell = snap(mim.center().x + shift), block.cell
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
    box(cell, "TopVia1", top_x - TV1_a / 2, high - 0.65 - TV1_a / 2, top_x + TV1_a / 2, high - 0.65 + TV1_a / 2)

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


def interdigitated(name, first, second, tied=False, wide=False, each=None):
    """ABBA: each device in two halves of each fingers (by default about half its own), mirror-symmetric about the group's centre."""
    if (first.w, first.l, first.ng) != (second.w, second.l, second.ng):
        raise LayoutError(f"{first.path} and {second.path} differ in size and cannot be interdigitated")
    if tied and any(device.nets["s"] != device.nets["b"] for device in (first, second)):
        raise LayoutError(f"{first.path} and {second.path}: source and body differ and cannot be tied")
    if each:
        finger = round(first.w / 2 / each / FINGER_GRID) * FINGER_GRID
        if abs(2 * each * finger - first.w) > 0.005 * first.w:
            raise LayoutError(f"{first.path}: halves of {each} x {finger:.3f} um miss w = {first.w:.3f} um by more than 0.5 %")
    else:
        finger, each = halves(first)
    group = Group(name)
    blocks = [mos_block(f"{name}_{tag}", device.model, device.nets, finger, device.l, each, tie_source=tied, tap_stub=not tied,
                        wide=wide)
              for tag, device in (("a1", first), ("b1", second), ("b2", second), ("a2", first))]
    side_by_side(group, blocks, 1)
    return group


# ---------------------------------------------------------------- narrow and bent devices
def narrow_mos_block(name, model, nets, width, length):
    """One finger under NARROW_FINGER, which the PCell draws as a dogbone: stubs as in mos_block, the gate taken up in its middle."""
    if width >= NARROW_FINGER:
        raise LayoutError(f"{name}: a {width:.3f} um finger has room for drain cuts; use mos_block")
    block = Block(name)
    device = kit_device("pmos" if model.endswith("pmos") else "nmos", w=micron(width), l=micron(length), ng=1)
    block.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    pads = sorted({(found.left, found.bottom, found.right, found.top) for found in shapes_of(device, "Metal1")})
    gate = shapes_of(device, "GatPoly")[0]
    if len(pads) != 2:
        raise LayoutError(f"{name}: the PCell drew {len(pads)} contact pads for one finger")
    (source_left, _, source_right, _), (drain_left, pad_bottom, drain_right, pad_top) = pads
    cell = block.cell
    is_p = model.endswith("pmos")
    tap, landing = -1.0, (0.55, 0.95)

    # body tap
    box(cell, "Activ", tap - 0.25, 0, tap + 0.25, 0.5)
    box(cell, "nSD" if is_p else "pSD", tap - 0.35, -0.1, tap + 0.35, 0.6)
    box(cell, "Cont", tap - 0.08, 0.17, tap + 0.08, 0.33)
    box(cell, "Metal1", tap - 0.15, 0, tap + 0.15, landing[1])
    via_array(cell, "Via1", tap - 0.15, landing[1] - 0.3, tap + 0.15, landing[1], margin=0.0)
    box(cell, "Metal2", tap - 0.2, landing[1] - 0.35, tap + 0.2, landing[1] + 0.3)

    # source bar
    source_x = (source_left + source_right) / 2
    box(cell, "Metal1", source_left, -0.45, source_right, pad_top)
    box(cell, "Metal1", source_x - 0.4, -1.25, source_x + 0.4, -0.45)
    box(cell, "Metal2", source_x - 0.4, -1.25, source_x + 0.4, -0.45)
    via_array(cell, "Via1", source_x - 0.4, -1.25, source_x + 0.4, -0.45)

    # drain, up past the gate to its landing
    drain_x = (drain_left + drain_right) / 2
    box(cell, "Metal1", drain_left, pad_bottom, drain_right, landing[0])
    box(cell, "Metal1", drain_x - 0.2, landing[0], drain_x + 0.2, landing[1])
    via_array(cell, "Via1", drain_x - 0.2, landing[0], drain_x + 0.2, landing[1], margin=0.0)
    box(cell, "Metal2", drain_x - 0.2, landing[0], drain_x + 0.2, landing[1])

    # gate tab in the middle of the channel, contacted clear of the active
    gate_x = snap(gate.center().x)
    box(cell, "GatPoly", gate_x - 0.15, gate.top - 0.05, gate_x + 0.15, landing[0] + 0.28)
    box(cell, "Cont", gate_x - 0.08, landing[0] + 0.05, gate_x + 0.08, landing[0] + 0.21)
    box(cell, "Metal1", gate_x - 0.2, landing[0], gate_x + 0.2, landing[1])
    via_array(cell, "Via1", gate_x - 0.2, landing[0], gate_x + 0.2, landing[1], margin=0.0)
    box(cell, "Metal2", gate_x - 0.2, landing[0], gate_x + 0.2, landing[1])

    # outline, well and stubs
    # The well ends 0.31 um past the drain, so the outline runs on by the NWell space to a neighbour's well.
    right = max(found.right for found in shapes_of(device, "Activ"))
    top_edge, bottom_edge = landing[1] + 0.6, -1.75
    block.outline = db.DBox(tap - 0.6, bottom_edge, right + 1.0, top_edge)
    if is_p:
        box(cell, "NWell", tap - 0.65, -0.31, right + 0.31, 0.81)
    stubs = [("tap", nets["b"], tap, landing[1] - 0.35, "top"), ("drain", nets["d"], drain_x, landing[0], "top"),
             ("gate", nets["g"], gate_x, landing[0], "top"), ("source", nets["s"], source_x, -0.85, "bottom")]
    for role, net, x, y, side in stubs:
        stub_width = STUB_WIDTH[role]
        box(cell, "Metal2", x - stub_width / 2, y, x + stub_width / 2, top_edge if side == "top" else bottom_edge)
        block.terminals.append((net, x, stub_width, side))
    block.source_bar = (source_x - 0.4, source_x + 0.4)
    return block


# Salicided poly resistor layers, drawn by hand where the PCell has no bends
RESISTOR_LAYERS = {"PolyRes": (128, 0), "RES": (24, 0), "HeatRes": (52, 0), "EXTBlock": (111, 0)}
RSIL_HEAD = 0.35                      # contact head, Rsil_b + Cnt_a + Cnt_d
RSIL_BLOCK = 0.18                     # EXTBlock past the poly, Rsil_e
RSIL_SPACE = 1.0                      # between legs


def bent_resistor_block(device, legs):
    """An rsil folded into legs of equal height, with both heads on the upper edge (legs even).

    Magic measures the centre line, corners included, so the legs are cut to give exactly the schematic's l.
    """
    if device.model != "rsil" or legs < 2 or legs % 2:
        raise LayoutError(f"{device.path}: only an rsil in an even number of legs is drawn bent")
    block = Block(device.path)
    cell, w = block.cell, device.w
    pitch = w + RSIL_SPACE
    # centre line: two end legs of height, legs - 2 inner ones shortened by w/2, legs - 1 turns of pitch
    height = snap((device.l + (legs - 2) * w / 2 - (legs - 1) * pitch) / legs)
    drawn = 2 * height + (legs - 2) * (height - w / 2) + (legs - 1) * pitch
    if height < 2 * w or abs(drawn - device.l) > 0.002 * device.l:
        raise LayoutError(f"{device.path}: {legs} legs give {drawn:.3f} um for l = {device.l:.3f} um")
    layers = {name: layout.layer(*number) for name, number in RESISTOR_LAYERS.items()}

    def body(x0, y0, x1, y1):
        for name in ("PolyRes", "RES", "HeatRes"):
            cell.shapes(layers[name]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    # legs and turns, bottom turns at y = -height, top turns level with the heads
    bottom = -height - w / 2
    for index in range(legs):
        x = index * pitch
        body(x, bottom, x + w, 0)
        if index < legs - 1:
            y = bottom if index % 2 == 0 else -w
            body(x, y, x + pitch + w, y + w)
    right = (legs - 1) * pitch + w
    cell.shapes(layers["EXTBlock"]).insert(db.DBox(-RSIL_BLOCK, snap(bottom - RSIL_BLOCK), snap(right + RSIL_BLOCK), RSIL_HEAD + RSIL_BLOCK))

    # heads, each taken up to a Via1 landing and a Metal2 stub on the upper edge
    top_edge = RSIL_HEAD + 0.9
    stub = min(STUB_WIDTH["resistor"], w - 0.04)
    for x, net in ((0.0, device.nets["a"]), ((legs - 1) * pitch, device.nets["b"])):
        box(cell, "GatPoly", x, 0, x + w, RSIL_HEAD)
        box(cell, "Cont", x + 0.07, 0.12, x + w - 0.07, 0.28)
        box(cell, "Metal1", x + 0.02, 0.07, x + w - 0.02, 0.6)
        via_array(cell, "Via1", x + 0.02, 0.3, x + w - 0.02, 0.6, margin=0.0)
        box(cell, "Metal2", x + 0.02, 0.3, x + w - 0.02, 0.6)
        centre = x + w / 2
        box(cell, "Metal2", centre - stub / 2, 0.3, centre + stub / 2, top_edge)
        block.terminals.append((net, centre, stub, "top"))
    block.outline = db.DBox(-0.3 - RSIL_BLOCK, bottom - 0.4, right + 0.3 + RSIL_BLOCK, top_edge)
    return block

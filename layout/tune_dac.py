# ---------------------------------------------------------------- #
# tune_dac.py  IHP PCell layout of the tune DAC                    #
# ---------------------------------------------------------------- #

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pcell
import schematic
from pcell import LayoutError, box, pin, stack, wire

# ---------------------------------------------------------------- device table
SCHEMATIC = ROOT / "spice" / "tune_dac.sp"
PORTS, SIZES = schematic.read([SCHEMATIC], "tune_dac")

OUTPUT = ROOT / "build" / "layout" / "tune_dac.gds"

# A failed run must leave no GDS behind for signoff to judge.
OUTPUT.unlink(missing_ok=True)
top = pcell.layout.create_cell("tune_dac")
drawn = set()

# ---------------------------------------------------------------- geometry, in um
# y = 0 is the origin of the top switch row and x = 0 the left edge of the switch rows. Rows
# and string segments share one pitch, so tap k of the string lies level with row k.
ROW_PITCH     = 4.0
PAIR_GAP      = 0.6                     # between a row's two pass pairs, NWell to p tap
FINGERS       = 4                       # 1 um fingers keep a switch row within one pitch
PAD_DEPTH     = 0.75                    # a switch's gate and body pads, down from its upper edge
GATE_PAD      = 0.4

# Metal3 tracks of a switch row, from the row's origin
OUT_Y         = -0.85                   # on the source bars
GATE_Y        = -0.1
LOW_Y         = 0.65                    # on the drain bars
HIGH_Y        = 1.45                    # on the drain stubs

TRACK         = 0.35
RISER         = 0.4
TAP_LINE      = 0.4
RAIL          = 0.5
PIN_DEPTH     = 0.6

STRING_X      = -2.6
JOG_X         = -0.6

# Metal4 risers from a mux output to the input one level up, by that level and input
LINK_X        = {(1, "low"): 9.3, (1, "high"): 10.1, (2, "low"): 10.9, (2, "high"): 11.7,
                 (3, "low"): 12.5, (3, "high"): 13.3}
SELECT_X      = 22.0                    # the tree's output up to the output resistor

# Metal4 gate spines over the rows, complements over the low pairs and bits over the high pairs
SPINE_X       = {"trim0_b": 2.5, "trim1_b": 3.3, "trim2_b": 4.1, "trim3_b": 4.9,
                 "trim0": 18.5, "trim1": 19.3, "trim2": 20.1, "trim3": 20.9}

# replica, pull-up and output resistor above the rows
TOP_PMOS_Y    = 4.0
TOP_NMOS_Y    = 11.65
TOP_LEFT      = 1.2
TOP_GAP       = 0.4
VDD_TOP_Y     = 3.15
VSS_TOP_Y     = 12.5
TOP_TRACKS    = {"tap0": 7.3, "vtune": 7.3, "mirror": 8.1, "drain": 8.9, "en": 8.9}
RESISTOR_Y    = 9.3                     # lower edge of the output resistor

# Both capacitors are placed over the upper rows and the replica, which are drawn no higher
# than Metal4, and both plates of each are taken out on its upper edge. The decoupling cap's
# take-outs are shifted clear of the output resistor. The two Metal5 plates, each 13.2 um wide
# and side by side over 15.3 um, stand the Mn.f space apart (beside a line wider than 10 um over
# a run of more than 10 um), so the replica-compensation plate is placed from the decoupling one.
CAP_HIGH      = 15.0
DECOUPLE_LEFT = 10.2                    # left edge of the decoupling cap's Metal5 plate
CAP_SHIFT     = {"xrep_comp": 0.0, "xdecouple": 2.7}

# bit inverters below the rows
BOTTOM_NMOS_Y = -59.8
BOTTOM_PMOS_Y = -66.45
VSS_BOTTOM_Y  = -58.95
VDD_BOTTOM_Y  = -67.3
BOTTOM_SLOTS  = (-61.6, -62.4, -63.2, -64.0)

M0, M90 = db.DTrans.M0, db.DTrans.M90


# ---------------------------------------------------------------- drawing
def cut(low, x, y, width=0.4, height=TRACK):
    """Cuts from low to the metal above it, with a pad of width by height on both."""
    high = pcell.METALS[pcell.METALS.index(low) + 1]
    stack(top, low, high, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def track(y, xs, width=TRACK):
    wire(top, "Metal3", [(min(xs), y), (max(xs), y)], width)


def riser(x, y0, y1, width=RISER):
    """A Metal4 run from one Metal3 track to another, cut to both."""
    wire(top, "Metal4", [(x, y0), (x, y1)], width)
    cut("Metal3", x, y0, width)
    cut("Metal3", x, y1, width)


def put(block, trans):
    """Place block; {net or role: [(x, y, width)]} at the ends of its stubs."""
    _, terminals = block.place(top, trans)
    ends = {}
    for net, x, width, _, y in terminals:
        ends.setdefault(net, []).append((pcell.snap(x), pcell.snap(y), width))
    return ends


def at_left(block, left, y, mirrored=False, flipped=False):
    """The transformation that puts block's outline left edge at left and its origin at height y."""
    outline = block.outline
    if mirrored:
        return db.DTrans(M90, left + outline.right, y)
    if flipped:
        return db.DTrans(M0, left - outline.left, y)
    return db.DTrans(left - outline.left, y)


def only(ends, net):
    if len(ends.get(net, [])) != 1:
        raise LayoutError(f"{len(ends.get(net, []))} stub ends of {net} where one is drawn")
    return ends[net][0]


# ---------------------------------------------------------------- switch tree
# Every switch has one size, and each mux is a row of four: the low pair NMOS and mirrored PMOS
# with their gates facing, then the high pair the same way.
SWITCH = re.compile(r"xsw(\d+)_(\d+)_(ln|lp|hn|hp)$")
muxes = {}
for path, device in SIZES.items():
    found = SWITCH.match(path)
    if found:
        muxes.setdefault((int(found[1]), int(found[2])), {})[found[3]] = device
switches = [device for mux in muxes.values() for device in mux.values()]
sizes = {(device.w, device.l) for device in switches}
if len(sizes) != 1 or any(len(mux) != 4 for mux in muxes.values()):
    raise LayoutError(f"the switch tree needs four switches of one size in every mux, not {sorted(sizes)}")
width, length = sizes.pop()
LEVELS = 1 + max(level for level, _ in muxes)
ROWS = 2 ** LEVELS - 1

ROLES = {"d": "drain", "g": "gate", "s": "source", "b": "body"}
template = {kind: pcell.mos_block(f"switch_{kind}", f"sg13_lv_{'nmos' if kind == 'n' else 'pmos'}", ROLES,
                                  width / FINGERS, length, FINGERS)
            for kind in "np"}
SWITCH_WIDTH = template["n"].outline.width()
ROW_LEFT = {"ln": 0.0, "hp": SWITCH_WIDTH, "hn": 2 * SWITCH_WIDTH + PAIR_GAP, "lp": 3 * SWITCH_WIDTH + PAIR_GAP}


def row_of(level, index):
    """In-order position in the column, so each mux sits between the two it selects from."""
    return (2 * index + 1) * 2 ** level - 1


rows = {}
for (level, index), mux in muxes.items():
    row = row_of(level, index)
    y = -row * ROW_PITCH
    ends = {kind: put(template[kind[1]], at_left(template[kind[1]], ROW_LEFT[kind], y, mirrored=kind[1] == "p"))
            for kind in mux}
    drawn.update(device.path for device in mux.values())
    nets = {"out": {mux[kind].nets["s"] for kind in mux}, "low": {mux["ln"].nets["d"], mux["lp"].nets["d"]},
            "high": {mux["hn"].nets["d"], mux["hp"].nets["d"]}, "bar": {mux["ln"].nets["g"], mux["hp"].nets["g"]},
            "bit": {mux["hn"].nets["g"], mux["lp"].nets["g"]}}
    if any(len(names) != 1 for names in nets.values()):
        raise LayoutError(f"mux {level}_{index} is not a pair of complementary pass gates")
    rows[row] = {"level": level, "y": y, "ends": ends, **{key: names.pop() for key, names in nets.items()}}
if sorted(rows) != list(range(ROWS)):
    raise LayoutError(f"the tree fills rows {sorted(rows)}, not 0 to {ROWS - 1}")


def x_of(row, kind, role):
    return only(rows[row]["ends"][kind], role)[0]


# ---------------------------------------------------------------- string
# Segments run down one column, all the same way up, from the tap that the replica holds to
# ib, and a dummy segment shorted to the end it stands beside closes each end of the column.
resistors = [device for device in SIZES.values() if device.model == "rppd"]
chain, net = [], "ib"
while True:
    feeding = [device for device in resistors if device.nets["b"] == net]
    if len(feeding) > 1:
        raise LayoutError(f"the string forks at {net}")
    if not feeding:
        break
    chain.insert(0, feeding[0])
    net = feeding[0].nets["a"]
if len(chain) != 2 ** LEVELS + 1 or len({(device.w, device.l) for device in chain}) != 1:
    raise LayoutError(f"the string is not {2 ** LEVELS + 1} equal segments down to ib")
taps = [device.nets["a"] for device in chain]
dummies = [schematic.Device(f"xdummy_{end}", "rppd", {"a": net, "b": net, "body": "vss"}, chain[0].w, chain[0].l)
           for end, net in (("top", taps[0]), ("bottom", "ib"))]

string = [dummies[0]] + chain + [dummies[1]]
segments = {slot: pcell.resistor_block(device) for slot, device in zip(range(-1, len(chain) + 1), string)}
SEGMENT_HEIGHT = segments[0].outline.height()
SEGMENT_TOP = LOW_Y - (ROW_PITCH - SEGMENT_HEIGHT) / 2       # each joint level with its row's low track


def slot_top(slot):
    return -slot * ROW_PITCH + SEGMENT_TOP


for slot, block in segments.items():
    put(block, db.DTrans(STRING_X - block.terminals[0][1], slot_top(slot) - block.outline.top))
drawn.update(device.path for device in chain)

# joints, and Metal2 through both dummies
half = pcell.STUB_WIDTH["resistor"] / 2
for slot in range(1, len(chain)):
    box(top, "Metal2", STRING_X - half, slot_top(slot), STRING_X + half, slot_top(slot - 1) - SEGMENT_HEIGHT)
string_bottom = slot_top(len(chain)) - SEGMENT_HEIGHT
box(top, "Metal2", STRING_X - half, slot_top(0), STRING_X + half, TOP_TRACKS["tap0"] + TRACK / 2)
box(top, "Metal2", STRING_X - half, string_bottom, STRING_X + half, slot_top(len(chain) - 1) - SEGMENT_HEIGHT)


# ---------------------------------------------------------------- switch rows
# Tracks are collected by height and drawn once every end is known.
tracks = {}


def reach(y, *xs):
    tracks.setdefault(pcell.snap(y), []).extend(xs)


def on_stub(row, kind, role, y):
    """A Via2 from a switch's drain or source stub to the row's track at y."""
    x = x_of(row, kind, role)
    cut("Metal2", x, y, 0.8 if role == "source" else 0.5, TRACK)
    reach(y, x)


for row, mux in rows.items():
    y = mux["y"]
    for kind in mux["ends"]:
        on_stub(row, kind, "source", y + OUT_Y)

    # gates of each pair bridged along the top edge, then down their seam to the gate track
    for pair, (left, right) in (("bar", ("ln", "hp")), ("bit", ("hn", "lp"))):
        (x0, edge, stub), (x1, _, _) = only(mux["ends"][left], "gate"), only(mux["ends"][right], "gate")
        seam = (x0 + x1) / 2
        box(top, "Metal2", x0 - GATE_PAD / 2, edge - PAD_DEPTH, x1 + GATE_PAD / 2, edge)
        box(top, "Metal2", seam - stub / 2, y + GATE_Y - TRACK / 2, seam + stub / 2, edge)
        cut("Metal2", seam, y + GATE_Y, stub, TRACK)
        wire(top, "Metal3", [(seam, y + GATE_Y), (SPINE_X[mux[pair]], y + GATE_Y)], TRACK)

    for kind in ("ln", "lp"):
        on_stub(row, kind, "drain", y + LOW_Y)
    for kind in ("hp", "hn"):
        on_stub(row, kind, "drain", y + HIGH_Y)

# each mux above the first level takes its inputs from the outputs of the two it sits between
source_row = {mux["out"]: row for row, mux in rows.items()}
for row, mux in rows.items():
    if mux["level"] == 0:
        continue
    for end, height in (("low", LOW_Y), ("high", HIGH_Y)):
        x, feeding = LINK_X[(mux["level"], end)], source_row[mux[end]]
        riser(x, rows[feeding]["y"] + OUT_Y, mux["y"] + height)
        reach(rows[feeding]["y"] + OUT_Y, x)
        reach(mux["y"] + height, x)

# string taps, the low input level with its joint and the high one jogged up a row
tap_row = {}
for row, mux in rows.items():
    if mux["level"] == 0:
        tap_row[mux["low"]], tap_row[mux["high"]] = (row, "low"), (row, "high")
for index, net in enumerate(taps[:-1]):
    row, end = tap_row[net]
    joint = slot_top(index) + (ROW_PITCH - SEGMENT_HEIGHT) / 2
    cut("Metal2", STRING_X, joint, 2 * half, TRACK)
    if end == "low":
        reach(joint, STRING_X)
        if abs(joint - (rows[row]["y"] + LOW_Y)) > 1e-6:
            raise LayoutError(f"{net} meets its row off the low track")
        continue
    track(joint, [STRING_X, JOG_X])
    riser(JOG_X, joint, rows[row]["y"] + HIGH_Y)
    reach(rows[row]["y"] + HIGH_Y, JOG_X)

# tree output to the output resistor above the rows
select_row = source_row[SIZES["xout"].nets["a"]]
reach(rows[select_row]["y"] + OUT_Y, SELECT_X)
cut("Metal3", SELECT_X, rows[select_row]["y"] + OUT_Y, RISER)

for y, xs in tracks.items():
    track(y, xs)

# ---------------------------------------------------------------- wells and body taps
# One Metal2 line runs down each column's body taps, and each PMOS column sits in one NWell.
LOWEST = rows[ROWS - 1]["y"]
well = db.DBox()
for found in pcell.shapes_of(template["p"].cell, "NWell"):
    well += found
body_x = {kind: x_of(0, kind, "body") for kind in ROW_LEFT}
pad_low, pad_high = LOWEST + template["n"].outline.top - PAD_DEPTH, template["n"].outline.top
for kind in ("hp", "lp"):
    trans = at_left(template["p"], ROW_LEFT[kind], 0.0, mirrored=True)
    column = (trans * well) + (db.DTrans(0, LOWEST) * trans * well)
    box(top, "NWell", column.left, column.bottom, column.right, column.top)
# The hn line ends on the source stub of the third bit inverter, whose own cut takes it to the rail.
line_span = {"ln": (VSS_BOTTOM_Y - RAIL / 2, VSS_TOP_Y + RAIL / 2, (VSS_BOTTOM_Y, VSS_TOP_Y)),
             "hn": (VSS_BOTTOM_Y - RAIL / 2, pad_high, ()),
             "hp": (pad_low, VDD_TOP_Y + RAIL / 2, (VDD_TOP_Y,)),
             "lp": (VDD_BOTTOM_Y - RAIL / 2, VDD_TOP_Y + RAIL / 2, (VDD_BOTTOM_Y, VDD_TOP_Y))}
for kind, (low, high, rails) in line_span.items():
    x = body_x[kind]
    box(top, "Metal2", x - TAP_LINE / 2, low, x + TAP_LINE / 2, high)
    for rail in rails:
        cut("Metal2", x, rail, TAP_LINE, RAIL)

# ---------------------------------------------------------------- replica, pull-up and output resistor
RIGHT = ROW_LEFT["lp"] + SWITCH_WIDTH
top_tracks = {}


def strip_block(path):
    device = SIZES[path]
    drawn.add(path)
    block = pcell.mos_block(path, device.model, device.nets, device.w / device.ng, device.l, device.ng,
                            tie_source=True, tap_stub=False)
    block.drain = device.nets["d"]
    return block


def local_x(block, net):
    """x of net's stub in the block; a drain that is also the gate is taken at the drain, left of the gate."""
    return min(x for name, x, _, _ in block.terminals if name == net)


def strip_place(block, y, left, flipped=False):
    return put(block, at_left(block, left, y, flipped=flipped))


def facing(block, partner, partner_left, y, flipped=False):
    """Place block with its drain stub in line with the drain stub of partner, whose left edge is at partner_left."""
    net = block.drain
    left = partner_left + local_x(partner, net) - partner.outline.left - local_x(block, net) + block.outline.left
    return strip_place(block, y, left, flipped)


# PMOS sources down on the vdd rail, NMOS turned over with theirs up on the vss rail, and the
# drains and gates of both facing across the channel between them
left, partners, vdd_top, vss_top = TOP_LEFT, {}, [body_x["hp"], body_x["lp"], RIGHT], []
for path in ("xreplica", "xrep_diode", "xrep_feed", "xpullup"):
    block = strip_block(path)
    placed = strip_place(block, TOP_PMOS_Y, left)
    partners[path] = (block, left)
    left += block.outline.width() + TOP_GAP
    for net, ends in placed.items():
        for x, y, stub in ends:
            if net == "vdd":
                cut("Metal2", x, VDD_TOP_Y, stub, RAIL)
                vdd_top.append(x)
            else:
                box(top, "Metal2", x - stub / 2, y, x + stub / 2, TOP_TRACKS[net] + TRACK / 2)
                cut("Metal2", x, TOP_TRACKS[net], stub, TRACK)
                top_tracks.setdefault(net, []).append(x)
for path, partner in (("xrep_load", "xreplica"), ("xrep_copy", "xrep_diode")):
    placed = facing(strip_block(path), *partners[partner], TOP_NMOS_Y, flipped=True)
    for net, ends in placed.items():
        for x, y, stub in ends:
            if net == "vss":
                cut("Metal2", x, VSS_TOP_Y, stub, RAIL)
                vss_top.append(x)
            else:
                box(top, "Metal2", x - stub / 2, TOP_TRACKS[net] - TRACK / 2, x + stub / 2, y)
                cut("Metal2", x, TOP_TRACKS[net], stub, TRACK)
                top_tracks.setdefault(net, []).append(x)
top_tracks["tap0"].append(STRING_X)
cut("Metal2", STRING_X, TOP_TRACKS["tap0"], 2 * half, TRACK)

# output resistor, its tree end fed from below on Metal4 and its vtune end down to the channel
output = pcell.resistor_block(SIZES["xout"])
ends = put(output, db.DTrans(SELECT_X - output.terminals[0][1], RESISTOR_Y - output.outline.bottom))
drawn.add("xout")
_, select_end, _ = only(ends, SIZES["xout"].nets["a"])
_, vtune_end, stub = only(ends, SIZES["xout"].nets["b"])
wire(top, "Metal4", [(SELECT_X, rows[select_row]["y"] + OUT_Y), (SELECT_X, select_end)], RISER)
stack(top, "Metal2", "Metal4", SELECT_X - RISER / 2, select_end - RISER, SELECT_X + RISER / 2, select_end)
box(top, "Metal2", SELECT_X - stub / 2, TOP_TRACKS["vtune"] - TRACK / 2, SELECT_X + stub / 2, vtune_end)
cut("Metal2", SELECT_X, TOP_TRACKS["vtune"], stub, TRACK)
top_tracks["vtune"].append(SELECT_X)

# capacitors, each take-out dropped on Metal4 to its rail or track
cap_pads = {}
blocks = {path: pcell.cap_block(SIZES[path], one_sided=True, shift=CAP_SHIFT[path]) for path in ("xrep_comp", "xdecouple")}
plates = {path: max(pcell.shapes_of(block.cell, "Metal5"), key=lambda found: found.area()) for path, block in blocks.items()}
plate_left = {"xrep_comp": DECOUPLE_LEFT - pcell.Mn_f - plates["xrep_comp"].width(), "xdecouple": DECOUPLE_LEFT}
for path, block in blocks.items():
    ends = put(block, db.DTrans(plate_left[path] - plates[path].left, CAP_HIGH - block.outline.top))
    drawn.add(path)
    for net, found in ends.items():
        for x, y, _ in found:
            target = VDD_TOP_Y if net == "vdd" else TOP_TRACKS[net]
            wire(top, "Metal4", [(x, y - 0.6), (x, target)], RISER)
            cut("Metal3", x, target, RISER, RAIL if net == "vdd" else TRACK)
            (vdd_top if net == "vdd" else top_tracks[net]).append(x)
            cap_pads[net] = (x, y)

top_tracks["en"].append(RIGHT)
for net, xs in top_tracks.items():
    track(TOP_TRACKS[net], xs)
CELL_LEFT = STRING_X - segments[0].outline.width() / 2
track(VDD_TOP_Y, vdd_top, RAIL)
track(VSS_TOP_Y, vss_top + [body_x["ln"], CELL_LEFT], RAIL)

# ---------------------------------------------------------------- bit inverters
# NMOS turned over with sources up on the vss rail, PMOS below with sources down on the vdd
# rail; drain and gate join straight across the channel, and each inverter has its own slot there.
# The third inverter's source stub is put on the hn body line.
lower_blocks = [strip_block(f"xinv{bit}_n") for bit in range(LEVELS)]
upper_blocks = [strip_block(f"xinv{bit}_p") for bit in range(LEVELS)]
pitch = max(block.outline.width() for block in lower_blocks + upper_blocks) + TOP_GAP
on_line = lower_blocks[2]
left = body_x["hn"] - local_x(on_line, "vss") + on_line.outline.left - 2 * pitch
vss_bottom, vdd_bottom, slot_of = [body_x["ln"], body_x["hn"]], [body_x["lp"]], {}
for bit, slot in zip(range(LEVELS), BOTTOM_SLOTS):
    lower = strip_place(lower_blocks[bit], BOTTOM_NMOS_Y, left + bit * pitch, flipped=True)
    upper = facing(upper_blocks[bit], lower_blocks[bit], left + bit * pitch, BOTTOM_PMOS_Y)
    device = SIZES[f"xinv{bit}_n"]
    for role in ("d", "g"):
        net = device.nets[role]
        (x, y0, stub), (_, y1, _) = only(lower, net), only(upper, net)
        box(top, "Metal2", x - stub / 2, y1, x + stub / 2, y0)
        cut("Metal2", x, slot, stub, TRACK)
        track(slot, [x, SPINE_X[net]])
        slot_of[net] = slot
    for x, _, stub in lower["vss"]:
        cut("Metal2", x, VSS_BOTTOM_Y, stub, RAIL)
        vss_bottom.append(x)
    for x, _, stub in upper["vdd"]:
        cut("Metal2", x, VDD_BOTTOM_Y, stub, RAIL)
        vdd_bottom.append(x)
track(VSS_BOTTOM_Y, vss_bottom, RAIL)
track(VDD_BOTTOM_Y, vdd_bottom, RAIL)

# ---------------------------------------------------------------- gate spines
# Each spine runs from the top row that it drives down to its inverter's slot, and a bit's own
# spine on down to its pin.
PIN_Y = VDD_BOTTOM_Y - RAIL / 2 - 1.0
gate_rows = {}
for row, mux in rows.items():
    for pair in ("bar", "bit"):
        gate_rows.setdefault(mux[pair], []).append(mux["y"] + GATE_Y)
for net, heights in gate_rows.items():
    bottom = slot_of[net] if net.endswith("_b") else PIN_Y
    wire(top, "Metal4", [(SPINE_X[net], max(heights)), (SPINE_X[net], bottom)], RISER)
    for y in heights + [slot_of[net]]:
        cut("Metal3", SPINE_X[net], y, RISER, TRACK)

missing = sorted(set(SIZES) - drawn)
if missing:
    raise LayoutError(f"the placement leaves out {', '.join(missing)}")

# ---------------------------------------------------------------- ports
pad = 0.5
ports = {"vdd":   ("Metal3", RIGHT - 2 * pad, VDD_TOP_Y - RAIL / 2, RIGHT, VDD_TOP_Y + RAIL / 2),
         "vss":   ("Metal3", CELL_LEFT, VSS_TOP_Y - RAIL / 2, CELL_LEFT + 2 * pad, VSS_TOP_Y + RAIL / 2),
         "en":    ("Metal3", RIGHT - 2 * pad, TOP_TRACKS["en"] - TRACK / 2, RIGHT, TOP_TRACKS["en"] + TRACK / 2),
         "vtune": ("Metal4", cap_pads["vtune"][0] - pad, CAP_HIGH - 1.2, cap_pads["vtune"][0] + pad, CAP_HIGH),
         "ib":    ("Metal2", STRING_X - half, string_bottom, STRING_X + half, string_bottom + PIN_DEPTH)}
for bit in range(LEVELS):
    x = SPINE_X[f"trim{bit}"]
    ports[f"trim{bit}"] = ("Metal4", x - RISER / 2, PIN_Y, x + RISER / 2, PIN_Y + PIN_DEPTH)
if set(ports) != set(PORTS):
    raise LayoutError(f"ports drawn {sorted(ports)} differ from the schematic's {sorted(PORTS)}")
for net, (layer, *corners) in ports.items():
    pin(top, net, layer, *corners)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
pcell.layout.write(str(OUTPUT))
print(f"tune_dac: {len(SIZES)} devices, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {OUTPUT}")

# ---------------------------------------------------------------- #
# lna_core.py  IHP PCell layout of the LNA core                    #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pcell
import schematic
from pcell import Group, LayoutError, box, halves, mos_block, side_by_side, stack, via_array

# ---------------------------------------------------------------- device table
# Every size comes from the schematic as it stands, keyed by instance path (xpeak2.xcross_p),
# so a resize in spice/ needs only a re-run of this script.
SCHEMATIC = [ROOT / "spice" / name for name in ("lna_core.sp", "lna_input_stage.sp", "lna_gain_stage.sp", "active_inductor.sp")]
PORTS, SIZES = schematic.read(SCHEMATIC, "lna_core")

OUTPUT = ROOT / "build" / "layout" / "lna_core.gds"
ROUTES = ROOT / "build" / "layout" / "lna_core.routes"

top = pcell.layout.create_cell("lna_core")
drawn = set()
PLACED = []
lengths = {}
longest = {}

R0, R90, R180, R270 = db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.R270
M0, M90 = db.DTrans.M0, db.DTrans.M90
MIRROR = db.DTrans(M90)


# ---------------------------------------------------------------- placing
def at(block, x, y, rotation=R0):
    """The transformation that puts block, turned by rotation, with its outline's lower-left corner at (x, y)."""
    turned = db.DTrans(rotation) * block.outline
    return db.DTrans(rotation, x - turned.left, y - turned.bottom)


def put(block, trans):
    """Place block; {net: [(x, y)]} at the ends of its stubs."""
    edge, terminals = block.place(top, trans)
    ends = {}
    for net, x, width, _, y in terminals:
        ends.setdefault(net, []).append((pcell.snap(x), pcell.snap(y)))
        PLACED.append((net, pcell.snap(x), pcell.snap(y), "top" if abs(y - edge.top) < 1e-3 else "bottom", width))
    return ends


def pair(local, make, x, y, rotation=R0):
    """The _n device of local at (x, y) on the right and its _p partner mirrored about the axis; (ends_p, ends_n)."""
    devices = [SIZES[f"{local}_{side}"] for side in "pn"]
    blocks = [make(device) for device in devices]
    drawn.update(device.path for device in devices)
    trans = at(blocks[1], x, y, rotation)
    return put(blocks[0], MIRROR * trans), put(blocks[1], trans)


def single(local, make, x, y, rotation=R0):
    device = SIZES[local]
    drawn.add(device.path)
    block = make(device)
    return put(block, at(block, x, y, rotation))


def group(block, paths, x, y, rotation=R0):
    drawn.update(paths)
    return put(block, at(block, x, y, rotation))


def mos(tied=False):
    """A MOS block; untied, its body tap stays on the substrate with no stub of its own."""
    def make(device):
        fingers = device.ng if device.w / device.ng >= pcell.NARROW_FINGER else max(1, int(device.w / pcell.NARROW_FINGER))
        return mos_block(device.path, device.model, device.nets, device.w / fingers, device.l, fingers,
                         tie_source=tied, tap_stub=False)
    return make


def cap(shift=0.0, one_sided=False):
    return lambda device: pcell.cap_block(device, one_sided=one_sided, shift=shift)


def resistor(device):
    return pcell.resistor_block(device)


# ---------------------------------------------------------------- cross-pair quad
def quad(name, first, second):
    """2 x 2 common centroid, A B over B A, with a dummy at each end of both rows; the sources meet in the middle.

    Each device's source is its body, so every block is tied and the supply leaves once, on the lower edge.
    """
    if (first.w, first.l, first.ng, first.nets["s"], first.nets["b"]) != (second.w, second.l, second.ng, second.nets["s"], second.nets["b"]):
        raise LayoutError(f"{first.path} and {second.path} differ and cannot share a quad")
    if first.nets["s"] != first.nets["b"]:
        raise LayoutError(f"{first.path}: source and body differ and cannot be tied")
    finger, each = halves(first)
    body = first.nets["b"]
    dummy_nets = {"d": body, "g": body, "s": body, "b": body}
    quad_group = Group(name)

    def make(tag, device):
        nets = device.nets if device else dummy_nets
        block = mos_block(f"{name}_{tag}", first.model, nets, finger, first.l, each if device else 1,
                          tie_source=True, source_stub=False, tap_stub=False)
        if device is None:
            # dummy drain and gate joined to the tap pad along the top edge
            edge = block.outline.top
            xs = [x for _, x, _, _ in block.terminals] + [-1.0]
            box(block.cell, "Metal2", min(xs) - 0.25, edge - 0.45, max(xs) + 0.25, edge)
            block.terminals = []
        return block

    upper = [make("du1", None), make("a1", first), make("b1", second), make("du2", None)]
    lower = [make("du3", None), make("b2", second), make("a2", first), make("du4", None)]
    # The source bars sit 0.85 um above the outline's bottom, so both rows share one bar line at y = 0.
    placed = side_by_side(quad_group, upper, 1, y=-0.9)
    side_by_side(quad_group, lower, 1, y=0.9, flip=True)

    # sources joined across the whole row and taken down between the inner gates
    strap_left = placed[0].left + upper[0].source_bar[0] - upper[0].outline.left
    strap_right = placed[3].right - (upper[3].source_bar[0] - upper[3].outline.left)
    box(quad_group.cell, "Metal2", strap_left, -0.4, strap_right, 0.4)
    half = pcell.STUB_WIDTH["source"] / 2
    box(quad_group.cell, "Metal2", -half, quad_group.outline.bottom, half, 0.4)
    quad_group.terminals.append((first.nets["s"], 0.0, pcell.STUB_WIDTH["source"], "bottom"))
    return quad_group


def matched(parent, local, drawing, **options):
    first, second = SIZES[f"{parent}.{local}_p"], SIZES[f"{parent}.{local}_n"]
    if drawing == "quad":
        return quad(f"{parent}.{local}", first, second), {first.path, second.path}
    return pcell.interdigitated(f"{parent}.{local}", first, second, **options), {first.path, second.path}


# ---------------------------------------------------------------- placement
# The halves mirror about x = 0, with p on the left, and matched groups sit on the axis. The
# coupling capacitors run down the outer column in signal order, and each stage's devices sit in
# the inner column beside its capacitor, facing the channel where that capacitor's plate comes out.
# Supply and bias spines run down the gutter between the columns.
OUTER = 43.0

load_group, load_paths = matched("xstage1", "xload", "interdigitated", tied=True, each=12)
cs1_group, cs1_paths = matched("xstage1", "xcs", "interdigitated", tied=True)
cs2_group, cs2_paths = matched("xstage2", "xcs", "interdigitated", tied=True)
quad1, quad1_paths = matched("xpeak1", "xcross", "quad")
quad2, quad2_paths = matched("xpeak2", "xcross", "quad")


def centred(block, paths, y, rotation=R0):
    return group(block, paths, -block.outline.width() / 2, y, rotation)


def folded(make):
    return lambda device: pcell.fold(make(device))


# outer column, with the channel gaps between the capacitors
Y_CIN1 = -44.5
Y_COUPLE1 = Y_CIN1 - 3.0 - 30.5
Y_CIN2 = Y_COUPLE1 - 3.0 - 34.5
Y_COUPLE2 = Y_CIN2 - 5.0 - 44.5
cin1 = pair("xstage1.xcin", cap(shift=17.5), OUTER, Y_CIN1, R180)
couple1 = pair("xpeak1.xcouple", cap(shift=-11.0), OUTER, Y_COUPLE1)
cin2 = pair("xstage2.xcin", cap(shift=-11.1), OUTER, Y_CIN2)
couple2 = pair("xpeak2.xcouple", cap(shift=-17.5), OUTER, Y_COUPLE2)

# replicas of both inductors above stage 1, facing channel R
rep_cap1 = single("xpeak1.xrep_cap", cap(), -21.7, -22.5, R180)
rep_cap2 = single("xpeak2.xrep_cap", cap(), 1.5, -22.5, R180)
rep_r1 = single("xpeak1.xrep_r", folded(resistor), -26.0, -22.5, R180)
rep_r2 = single("xpeak2.xrep_r", folded(resistor), 23.5, -22.5, R180)
rep_tune1 = single("xpeak1.xrep_tune", mos(tied=True), -19.0, -26.5 - 3.7)
rep_cs1 = single("xpeak1.xrep_cs", mos(tied=True), -12.0, -26.5 - 3.3)
rep_tune2 = single("xpeak2.xrep_tune", mos(tied=True), 5.0, -26.5 - 4.7)
rep_cs2 = single("xpeak2.xrep_cs", mos(tied=True), 12.0, -26.5 - 3.95)

# stage 1 about channel AB
cs1 = centred(cs1_group, cs1_paths, -43.5, R180)
fb1 = pair("xstage1.xfb", folded(resistor), 21.5, -43.5, R180)
load = centred(load_group, load_paths, -48.5 - load_group.outline.height())

# peak 1 above channel B, its cross pair and capacitors below it
Y_B = Y_COUPLE1 + 1.0
tune1 = pair("xpeak1.xtune", mos(tied=True), 0.8, Y_B, R180)
cg1 = pair("xpeak1.xcg", folded(mos()), 6.5, Y_B, R180)
cs_peak1 = pair("xpeak1.xcs", mos(tied=True), 15.0, Y_B, R180)
clamp1 = pair("xpeak1.xclamp", mos(tied=True), 22.0, Y_B, R180)
Y_QUAD1 = Y_B - 8.0
q1 = centred(quad1, quad1_paths, Y_QUAD1 - quad1.outline.height())
cc1 = pair("xpeak1.xcc", cap(one_sided=True), 12.5, Y_QUAD1 - 12.5)
cb1 = pair("xpeak1.xcb", resistor, 27.0, Y_QUAD1 - 32.0, R180)

# stage 2 about channel C
Y_C = Y_CIN2 + 1.0
cs2 = centred(cs2_group, cs2_paths, Y_C, R180)
bias2 = pair("xstage2.xbias", resistor, 21.5, Y_C)
Y_LOAD2 = Y_CIN2 - 6.0
load2 = pair("xstage2.xload", resistor, 1.0, Y_LOAD2 - 4.62, R180)

# peak 2 on the lower edge facing channel E, and its cross pair and capacitors above that
Y_PEAK2 = Y_COUPLE2 + 3.5
tune2 = pair("xpeak2.xtune", mos(tied=True), 0.8, Y_PEAK2)
cg2 = pair("xpeak2.xcg", folded(mos()), 7.6, Y_PEAK2)
cs_peak2 = pair("xpeak2.xcs", mos(tied=True), 17.5, Y_PEAK2)
clamp2 = pair("xpeak2.xclamp", mos(tied=True), 25.6, Y_PEAK2)
Y_E = Y_PEAK2 + 6.7 + 8.0
q2 = centred(quad2, quad2_paths, Y_E, R180)
cc2 = pair("xpeak2.xcc", cap(one_sided=True), 13.6, Y_E, R180)
cb2 = pair("xpeak2.xcb", resistor, 32.0, Y_E)

missing = sorted(set(SIZES) - drawn)
if missing:
    raise LayoutError(f"the placement leaves out {', '.join(missing)}")
# ---------------------------------------------------------------- wiring
# Stubs come off the blocks on Metal2 and reach their tracks with a Via2; tracks run across on
# Metal3, and risers and the gutter spines run up and down on Metal4. Each net's drawn length is
# kept for the wiring table.
TRACK = 0.35
RISER = 0.5
def ends_at(edge, facing):
    """(net, x) of every stub end on the line y = edge that faces up or down."""
    return [(net, x) for net, x, y, side, _ in PLACED if abs(y - edge) < 0.01 and (side == "bottom") == (facing == "down")]


def stub_width(x, edge):
    return max(width for _, end_x, y, _, width in PLACED if abs(end_x - x) < 1e-3 and abs(y - edge) < 0.01)


def drawn_length(net, length):
    lengths[net] = lengths.get(net, 0.0) + length
    longest[net] = max(longest.get(net, 0.0), length)


def metal(net, layer, points, width):
    pcell.wire(top, layer, points, width)
    drawn_length(net, sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:])))


def cut(low, x, y, width=0.4, height=0.4):
    """Cuts from low to the metal above it, with a pad of width by height on both."""
    high = pcell.METALS[pcell.METALS.index(low) + 1]
    stack(top, low, high, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def channel(edge, facing, tracks, only=None):
    """Bring every stub end on edge that faces the channel (down from blocks above, up from blocks below) to its track.

    tracks maps a net to the y of its track, or to the y left and right of the axis for a twisted
    pair; the caller draws the track itself once every end is known.
    """
    reached = {}
    for net, x in ends_at(edge, facing):
        if only and net not in only:
            continue
        if net not in tracks:
            raise LayoutError(f"{net} at ({x:.2f}, {edge:.2f}) has no track in its channel")
        y = side_y(tracks[net], x)
        if (y > edge) != (facing == "up"):
            raise LayoutError(f"the {net} track at {y:.2f} lies behind its stub end at ({x:.2f}, {edge:.2f})")
        width = stub_width(x, edge)
        metal(net, "Metal2", [(x, edge), (x, y)], width)
        # The pad keeps to the stub's width and the track's height, so it never narrows a space.
        cut("Metal2", x, y, width, TRACK)
        reached.setdefault(net, []).append(x)
    return reached


def side_y(rows, x):
    """The y of a track at x: one row, or a (left, right) pair of rows."""
    if isinstance(rows, tuple):
        return rows[0] if x < 0 else rows[1]
    return rows


def track(net, y, xs, width=TRACK):
    xs = sorted(xs)
    metal(net, "Metal3", [(xs[0], y), (xs[-1], y)], width)


def twisted(first, second, rows, xs_first, xs_second, gap=1.0):
    """A pair of tracks that swap rows at the axis, so the rows beside them couple alike to both.

    first runs at rows[0] left of the axis and rows[1] right of it, second the other way round.
    first crosses on Metal2 at x = 0 and second on Metal4 from -gap to gap.
    """
    near, far = rows
    for net, xs in ((first, xs_first), (second, xs_second)):
        if min(xs) > -gap or max(xs) < gap:
            raise LayoutError(f"the twisted {net} track has no end on one side of the axis")
    track(first, near, [min(xs_first), 0.0])
    track(first, far, [0.0, max(xs_first)])
    metal(first, "Metal2", [(0.0, near), (0.0, far)], 0.3)
    for y in (near, far):
        cut("Metal2", 0.0, y, 0.3, TRACK)
    track(second, far, [min(xs_second), -gap])
    track(second, near, [gap, max(xs_second)])
    cut("Metal3", -gap, far, TRACK, TRACK)
    cut("Metal3", gap, near, TRACK, TRACK)
    metal(second, "Metal4", [(-gap, far), (-gap, near), (gap, near)], TRACK)

    # The halves are one run for the wiring table, whatever the layers they take.
    for net, xs in ((first, xs_first), (second, xs_second)):
        longest[net] = max(longest[net], max(xs) - min(xs) + abs(far - near))


def riser(net, x, y0, y1, width=RISER, low="Metal3", high="Metal3"):
    """A Metal4 run from y0 to y1 at x, cut down to the given metals at its ends.

    Cut down to Metal2 at y0, it lands on a stub end, and its cuts sit inside the stub's own width.
    """
    metal(net, "Metal4", [(x, y0), (x, y1)], width)
    for y, metal_below in ((y0, low), (y1, high)):
        if metal_below == "Metal2":
            inward = 0.5 if y1 > y0 else -0.5
            stack(top, "Metal2", "Metal4", x - 0.15, y, x + 0.15, y + inward)
        elif metal_below:
            cut(metal_below, x, y, width, TRACK)


def mirrored(xs):
    return sorted(set(xs) | {-x for x in xs})


# ---------------------------------------------------------------- spines
# n side x of each spine; the p side mirrors it. Bias lines cross the RF channels at right angles only.
SPINE = {"vss": 34.6, "vdd": 36.2, "vtune": 37.6, "pd": 38.4, "xpeak1.vcg": 39.2, "xpeak2.vcg": 40.0, "vb": 40.8, "vbp": 41.6}
SUPPLY_WIDTH = 1.2
spine_rows = {net: [] for net in SPINE}


def to_spine(net, y, xs, width=TRACK):
    """A track that also reaches both spines of its net."""
    x = SPINE[net]
    track(net, y, list(xs) + [-x, x], width)
    spine_rows[net].append((y, width))


# top edge: stage-1 inputs and the replica capacitors' lower plates
Y_TOP = 0.9
reached = channel(0.0, "up", {"vss": Y_TOP, "inn": 1.6, "inp": 1.6})
to_spine("vss", Y_TOP, reached["vss"], 0.8)

# channel R: the replicas
R = {"xpeak1.vcg": -23.1, "xpeak2.vcg": -23.8, "xpeak1.rep_x": -24.5, "xpeak2.rep_x": -24.5, "vtune": -25.3}
reached = channel(-22.5, "down", R)
for net, xs in channel(-26.5, "up", R).items():
    reached.setdefault(net, []).extend(xs)
for net in ("xpeak1.rep_x", "xpeak2.rep_x"):
    track(net, R[net], reached[net])
for net in ("xpeak1.vcg", "xpeak2.vcg", "vtune"):
    to_spine(net, R[net], reached[net])

# supplies between the replicas and stage 1
S = {"vdd": -31.9, "vss": -33.1}
reached = channel(-34.0, "up", S)
for edge in (-30.45, -31.2, -30.2, -29.8):
    for net, xs in channel(edge, "down", S).items():
        reached.setdefault(net, []).extend(xs)
to_spine("vdd", S["vdd"], reached["vdd"], 0.6)
to_spine("vss", S["vss"], reached["vss"], 0.8)

# channel AB: stage-1 gates and outputs, and vbp
# The output pair swaps rows at the axis, so vbp lies beside mid_p and mid_n for the same length.
AB = {"xstage1.gate_p": -45.0, "xstage1.gate_n": -45.65, "mid_p": (-46.95, -46.3),
      "mid_n": (-46.3, -46.95), "vbp": -47.8}
reached = channel(-43.5, "down", AB)
for net, xs in channel(-44.5, "down", AB).items():
    reached.setdefault(net, []).extend(xs)
for net, xs in channel(-48.5, "up", AB).items():
    reached.setdefault(net, []).extend(xs)
for net, xs in channel(-47.5, "up", AB).items():
    reached.setdefault(net, []).extend(xs)
for net in ("xstage1.gate_p", "xstage1.gate_n"):
    track(net, AB[net], reached[net])
MID_RISER = 48.0
twisted("mid_p", "mid_n", AB["mid_p"], reached["mid_p"] + [-MID_RISER], reached["mid_n"] + [MID_RISER])
to_spine("vbp", AB["vbp"], reached["vbp"])

# stage-1 output down under the peak-1 coupling capacitor, to the stage-2 coupling capacitor's top plate
for side, sign in (("p", -1), ("n", 1)):
    riser(f"mid_{side}", sign * MID_RISER, side_y(AB[f"mid_{side}"], sign), Y_CIN2 + 34.5 - 0.6, high=None)

# supplies between the stage-1 loads and peak 1
P = {"vdd": -62.0, "vss": -68.5}
reached = channel(-60.2, "down", P)
for edge in (-72.3, -73.3):
    for net, xs in channel(edge, "up", P).items():
        reached.setdefault(net, []).extend(xs)
to_spine("vdd", P["vdd"], reached["vdd"], 1.0)
to_spine("vss", P["vss"], reached["vss"], 0.8)

# channel B: peak 1, its coupling capacitor's lower plate and its cross pair
B = {"vtune": -77.5, "xpeak1.vcg": -78.2, "pd": -78.9, "xpeak1.x_p": -79.6, "xpeak1.x_n": -79.6,
     "xpeak1.port_p": -80.35, "xpeak1.port_n": -81.1, "xpeak1.gate_p": -81.85, "xpeak1.gate_n": -82.6}
reached = {}
for edge, facing in ((-77.0, "down"), (-78.0, "down"), (-85.0, "up"), (-86.2, "up"), (-84.98, "up")):
    for net, xs in channel(edge, facing, B).items():
        reached.setdefault(net, []).extend(xs)
Y_QUAD1_BOTTOM = Y_QUAD1 - quad1.outline.height()
for net, x in ends_at(Y_QUAD1_BOTTOM, "down"):
    if net != "vdd":
        riser(net, x, Y_QUAD1_BOTTOM, B[net], low="Metal2")
        reached[net].append(x)
for net in ("xpeak1.x_p", "xpeak1.x_n", "xpeak1.port_p", "xpeak1.port_n", "xpeak1.gate_p", "xpeak1.gate_n"):
    track(net, B[net], reached[net])
for net in ("vtune", "xpeak1.vcg", "pd"):
    to_spine(net, B[net], reached[net])

# supplies under the peak-1 cross pair and over stage 2
reached = channel(Y_QUAD1_BOTTOM, "down", {"vdd": -91.4}, only={"vdd"})
to_spine("vdd", -91.4, reached["vdd"], 0.6)
reached = channel(-109.33, "up", {"vss": -108.5})
to_spine("vss", -108.5, reached["vss"], 0.8)

# channel C: stage-2 gates and outputs
C = {"xstage2.gate_p": -116.0, "xstage2.gate_n": -116.7, "outp": -117.4, "outn": -118.1}
reached = {}
for edge, facing in ((-114.5, "down"), (-115.5, "down"), (-120.5, "up"), (-121.5, "up")):
    for net, xs in channel(edge, facing, C).items():
        reached.setdefault(net, []).extend(xs)
for net in C:
    track(net, C[net], reached[net])

# vb reaches the top of each stage-2 bias resistor above channel C
Y_VB = Y_C + 11.02
for net, x in ends_at(Y_VB, "up"):
    metal(net, "Metal2", [(x, Y_VB), (x, Y_VB + 0.6)], stub_width(x, Y_VB))
    cut("Metal2", x, Y_VB + 0.6, stub_width(x, Y_VB), TRACK)
spine_rows["vb"].append((Y_VB + 0.6, TRACK))
track("vb", Y_VB + 0.6, mirrored([ends_at(Y_VB, "up")[-1][1], SPINE["vb"]]))

# vtune to the far ends of the cross-pair bias resistors, below channel C
Y_JOG = -119.5
for net, x in [(net, x) for net, x in ends_at(-117.0, "down") + ends_at(Y_E + 32.02, "up") if net == "vtune"]:
    edge = -117.0 if abs(abs(x) - 27.75) < 0.1 else Y_E + 32.02
    sign = 1 if x > 0 else -1
    metal(net, "Metal2", [(x, edge), (x, Y_JOG), (sign * SPINE["vtune"], Y_JOG)], 0.3)
    stack(top, "Metal2", "Metal4", sign * SPINE["vtune"] - 0.2, Y_JOG - 0.2, sign * SPINE["vtune"] + 0.2, Y_JOG + 0.2)
spine_rows["vtune"].append((Y_JOG, None))

# supply between the stage-2 loads and the peak-2 cross pair
F = {"vdd": -126.6}
reached = channel(-126.12, "down", F)
for net, xs in channel(-139.2, "up", F, only={"vdd"}).items():
    reached.setdefault(net, []).extend(xs)
to_spine("vdd", F["vdd"], reached["vdd"], 0.5)

# channel E: peak 2, its cross pair and capacitors, and its coupling capacitor's lower plate
E = {"xpeak2.gate_p": -147.3, "xpeak2.gate_n": -148.1, "xpeak2.port_p": -148.9, "xpeak2.port_n": -149.7,
     "xpeak2.x_p": -150.5, "xpeak2.x_n": -150.5, "pd": -151.3, "xpeak2.vcg": -152.1, "vtune": -152.9}
reached = {}
for edge, facing in ((-146.8, "down"), (-153.6, "up"), (-156.8, "up"), (-157.8, "up")):
    for net, xs in channel(edge, facing, E).items():
        reached.setdefault(net, []).extend(xs)
for net, x in ends_at(-139.2, "up"):
    if net != "vdd":
        riser(net, x, -139.2, E[net], low="Metal2")
        reached[net].append(x)
for side, ends in zip("pn", couple2):
    x = ends[f"xpeak2.port_{side}"][0][0]
    # The riser starts on the capacitor's own Metal4 pad under its lower plate.
    riser(f"xpeak2.port_{side}", x, Y_COUPLE2 + 0.5, E[f"xpeak2.port_{side}"], low=None)
    reached[f"xpeak2.port_{side}"].append(x)
for net in ("xpeak2.x_p", "xpeak2.x_n", "xpeak2.port_p", "xpeak2.port_n", "xpeak2.gate_p", "xpeak2.gate_n"):
    track(net, E[net], reached[net])
for net in ("vtune", "xpeak2.vcg", "pd"):
    to_spine(net, E[net], reached[net])

# supplies on the lower edge
G = {"vdd": -162.3, "vss": -163.6}
reached = channel(-161.5, "down", G)
to_spine("vdd", G["vdd"], reached["vdd"], 0.6)
to_spine("vss", G["vss"], reached["vss"], 0.8)

# spines, each from its highest row to its lowest, and port pins
PINS = {"vdd": "bottom", "vss": "bottom", "vtune": "top", "pd": "bottom", "vb": "bottom", "vbp": "top"}
outline = top.dbbox()
for net, x in SPINE.items():
    rows = spine_rows[net]
    if not rows:
        raise LayoutError(f"the {net} spine joins no track")
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else TRACK
    low, high = min(y for y, _ in rows), max(y for y, _ in rows)
    if net in PINS:
        low, high = (outline.bottom, high) if PINS[net] == "bottom" else (low, outline.top)
    for sign in (-1, 1):
        metal(net, "Metal4", [(sign * x, low), (sign * x, high)], width)
        for y, height in rows:
            if height:
                cut("Metal3", sign * x, y, width, height)
    if net in PINS:
        y = low if PINS[net] == "bottom" else high
        pcell.pin(top, net, "Metal4", -x - width / 2, y - 0.5 if PINS[net] == "top" else y, -x + width / 2, y if PINS[net] == "top" else y + 0.5)
for net in ("inp", "inn"):
    for end_net, x in ends_at(0.0, "up"):
        if end_net == net:
            pcell.pin(top, net, "Metal3", x - 0.3, 1.6 - 0.2, x + 0.3, 1.6 + 0.2)
for net in ("outp", "outn"):
    x = max(reached_x for reached_x in [abs(x) for end_net, x in ends_at(-120.5, "up") if end_net == net])
    x = -x if net == "outp" else x
    pcell.pin(top, net, "Metal3", x - 0.3, C[net] - 0.175, x + 0.3, C[net] + 0.175)

ROUTES.parent.mkdir(parents=True, exist_ok=True)
ROUTES.write_text("# net                    drawn um  longest run um\n"
                  + "".join(f"{net:24s} {length:8.1f} {longest[net]:8.1f}\n" for net, length in sorted(lengths.items())))

# A failed run must leave no GDS behind for signoff to judge.
OUTPUT.unlink(missing_ok=True)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
pcell.layout.write(str(OUTPUT))
print(f"lna_core: {len(SIZES)} devices, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {OUTPUT}")

# ---------------------------------------------------------------- #
# bias_gen.py  IHP PCell layout of the bias generator              #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pcell
import schematic
from pcell import Group, LayoutError, box

# ---------------------------------------------------------------- device table
SCHEMATIC = ROOT / "spice" / "bias_gen.sp"
PORTS, SIZES = schematic.read([SCHEMATIC], "bias_gen")

OUTPUT = ROOT / "build" / "layout" / "bias_gen.gds"

# A failed run must leave no GDS behind for signoff to judge.
OUTPUT.unlink(missing_ok=True)
top = pcell.layout.create_cell("bias_gen")
drawn = set()
PLACED = []

R0, R180, M0 = db.DTrans.R0, db.DTrans.R180, db.DTrans.M0


# ---------------------------------------------------------------- blocks
def mos(path, fingers=None, parts=1):
    """A MOS block, or parts equal blocks in parallel that LVS merges, of fingers each.

    A PMOS whose source is not its body gets a tap stub for vdd; an NMOS on vss leaves its tap on the substrate.
    """
    device = SIZES[path]
    drawn.add(path)
    fingers = fingers or device.ng // parts
    finger = device.w / parts / fingers
    tied = device.nets["s"] == device.nets["b"]
    tap = not tied and device.model.endswith("pmos")
    if finger < pcell.NARROW_FINGER:
        return [pcell.narrow_mos_block(path, device.model, device.nets, finger, device.l)]
    name = (lambda index: f"{path}_{index}") if parts > 1 else (lambda index: path)
    return [pcell.mos_block(name(index), device.model, device.nets, finger, device.l, fingers, tie_source=tied, tap_stub=tap)
            for index in range(parts)]


def resistor(path):
    drawn.add(path)
    device = SIZES[path]
    return [pcell.bent_resistor_block(device, 4) if device.model == "rsil" else pcell.resistor_block(device)]


def cap(path, shift=0.0):
    drawn.add(path)
    return [pcell.cap_block(SIZES[path], shift=shift)]


def isolated_diodes(paths):
    """Diode units side by side in one isolated p-well, its ring tied to vdd by a stub past the last gate."""
    group = Group("xvbg_diodes")
    x = 0.0
    for path in paths:
        block, = mos(path)
        group.add(block, db.DTrans(x - block.outline.left, -block.outline.bottom))
        x += block.outline.width()
    tie = group.outline.right - 0.35
    box(group.cell, "Metal2", tie - 0.25, group.outline.top - 0.1, tie + 0.25, group.outline.top)
    group.terminals.append(("vdd", tie, 0.5, "top"))
    return [pcell.isolate(group)]


# ---------------------------------------------------------------- placing
def put(block, x, y, facing, band):
    """Place block with its outline's lower-left corner at (x, y), mirrored top to bottom when it faces down."""
    rotation = R0 if facing == "up" else M0
    turned = db.DTrans(rotation) * block.outline
    trans = db.DTrans(rotation, x - turned.left, y - turned.bottom)
    edge, terminals = block.place(top, trans)
    for net, end_x, width, side, end_y in terminals:
        PLACED.append((net, pcell.snap(end_x), pcell.snap(end_y), side, width, band, block.cell.name))
    return edge


def row(band, blocks, x, y, facing="up"):
    """Blocks abutted left to right from x in a band whose lower edge is y; up blocks stand on it, down blocks hang from its top.

    A number in place of a block is a gap. Returns the band's upper edge.
    """
    height = max(block.outline.height() for block, _ in blocks if not isinstance(block, float))
    for block, block_facing in blocks:
        if isinstance(block, float):
            x += block
            continue
        block_facing = block_facing or facing
        put(block, x, y if block_facing == "up" else y + height - block.outline.height(), block_facing, band)
        x += block.outline.width()
    return y + height


def items(*groups, facing=None):
    return [(block, facing) for group in groups for block in group]


# ---------------------------------------------------------------- blocks by band
# The three line caps hang from the upper edge over the diode row (L), and the vbp cap, which
# is taller, stands beside both. The stage reference's PMOS copies fill two bands (P1, P2) with
# the reference pair at the left end of the lower one, under the cascode copy and the first vb
# copy. The tune reference's PMOS sit in the third band (P3) over their NMOS (N1), and the
# resistors and the tune cascode's wide diode stand at the right end of both NMOS bands (R).
# Every device keeps the schematic's finger count, because the finger width moves the
# threshold, and with it the references, by up to 2 %.

lines = {name: mos(f"x{name}_clamp") for name in ("vb", "vbn", "vbg")}
BANDS = {
    "L":  items(lines["vb"], *[mos(f"xvb_diode{index}") for index in range(1, 7)], resistor("xvb_level"),
                lines["vbn"], *[mos(f"xvbn_diode{index}") for index in range(1, 5)],
                lines["vbg"], isolated_diodes([f"xvbg_diode{index}" for index in range(1, 5)])),
    "P1": items(mos("xstage_cas_copy"), mos("xvb_copy", 16, parts=6)),
    "P2": items(mos("xstage_p_left"), mos("xstage_p_right"), mos("xvbn_copy", 12, parts=2), mos("xvbg_copy", 16, parts=2),
                mos("xvbp_feed")),
    "P3": items(*[mos(path) for path in ("xpd_p", "xcore_off_p", "xbias_off_p", "xheader", "xvb_switch", "xvbn_switch",
                                         "xvbg_switch", "xstage_clamp_p", "xstage_pull", "xib_feed", "xcore_p_left",
                                         "xcore_p_right", "xcore_cas_copy", "xclamp_pgate", "xstart_pull")]),
    "N1": items(*[mos(path) for path in ("xpd_n", "xcore_off_n", "xbias_off_n", "xheader_pull", "xstage_n_left1",
                                         "xstage_n_left2", "xstage_n_right", "xstage_cascode", "xstage_clamp_n",
                                         "xstage_detect", "xstage_inject", "xstage_sclamp",
                                         "xcore_cascode", "xcore_n_right", "xcore_n_left", "xstart_inject", "xclamp_ngate",
                                         "xstart_detect", "xstart_clamp")]),
    "N2": items(mos("xstage_cas_wide")) + items(mos("xstage_cas_unit"), facing="up")
          + items(*[mos(path) for path in ("xib_switch", "xib_copy", "xib_diode", "xvbp_mirror", "xvbp_copy", "xvbp_switch",
                                           "xvbp_diode", "xvbp_clamp", "xcore_cas_unit")]),
    "R":  items(mos("xcore_cas_wide")) + items(resistor("xvbp_level"), facing="down")
          + items(resistor("xcore_rsil"), facing="down") + items(resistor("xcore_r"), resistor("xvbg_r"), resistor("xstage_r")),
}

# The vbg cap's take-out is moved off its centre, which falls between two diode stubs.
caps = {name: cap(f"x{name}_cap", shift)[0] for name, shift in (("vb", 0.0), ("vbn", 0.0), ("vbg", -2.05), ("vbp", 0.0))}
missing = sorted(set(SIZES) - drawn)
if missing:
    raise LayoutError(f"the placement leaves out {', '.join(missing)}")


# ---------------------------------------------------------------- channels
# Stubs come off the blocks on Metal2 and reach their tracks with a Via2. Tracks run across
# on Metal3 in the channel between two bands, and risers run up and down on Metal4 over the
# bands. Each channel lists its tracks from the top down, one level a line, and nets that
# share a level lie apart along it. CS holds the tracks sunk below the diode row's top, over
# its short blocks and beside the isolated well.
TRACK  = 0.35
SPACE  = 0.3
MARGIN = 0.3
RISER  = 0.4
WIDE   = {"vdd": 0.8, "vss": 0.8, "core_supply": 0.8}
SPINE  = {"vss": 0.6, "vdd": 125.9}

LEVELS = {
    "CT": [["vss", "vdd"]],
    "CL": [["vb", "vbn", "vbg"]],
    "CS": [["core_off"], ["vb_drain", "vbg"]],
    "C1": [["vss", "vbg_source"], ["vdd"], ["stage_pgate"], ["vb_feed"]],
    "C2": [["core_supply"]],
    "C3": [["stage_pgate"], ["vdd"], ["vb_feed", "vbn_feed"], ["vbg_feed"], ["core_supply"]],
    "C4": [["pd", "core_en", "vdd"], ["core_off", "stage_start", "pmos_gate"], ["bias_en"], ["bias_off"],
           ["stage_ngate", "startup_gate"], ["stage_cascode_gate", "core_cascode_gate"], ["stage_pgate", "nmos_gate", "vbp"]],
    "C5": [["vss"], ["stage_degeneration"], ["stage_cascode_mid", "stage_right", "core_right", "vdd"], ["degeneration"]],
    "C6": [["vss"], ["core_en"], ["stage_cascode_gate", "ib_sink", "ib_mirror", "vbp", "mid_r"], ["vbp_mirror"],
           ["vbp_sink", "core_cascode_mid"], ["vbp_drain"]],
}

# The column's blocks stand through both NMOS bands, so their ends are sent to a channel by name.
COLUMN_ENDS = {"vbp": "C4", "core_cascode_gate": "C4", "stage_degeneration": "C5", "vbp_drain": "C6", "mid_r": "C6",
               "vss": "C6", "core_cascode_mid": "C6"}

# Metal4 risers: (net, x, lower end, upper end, channels joined on the way). An end is a
# channel, or a block's stub end as (block, side), and a riser that lands on a stub stands at
# the stub's x.
RISERS = [
    ("vss",                "spine", "C6", "CT"),
    ("vdd",                "spine", "C4", "CT"),
    ("vdd",                76.7,   "C5", "C4"),
    ("vdd",                None,   "C1", ("xvbg_diodes", "top")),
    ("vb_drain",           None,   ("xvb_level", "bottom"), "CS"),
    ("vb",                 None,   ("xvb_switch", "bottom"), "CL"),
    ("vbn",                None,   ("xvbn_switch", "bottom"), "CL"),
    ("vbg",                None,   ("xvbg_switch", "bottom"), "CS"),
    ("core_off",           2.4,    "C4", "CS"),
    ("core_en",            3.3,    "C6", "C4"),
    ("stage_cascode_gate", None,   "C6", ("xstage_cas_copy", "top"), "C4"),
    ("core_supply",        None,   ("xheader", "bottom"), "C2", "C3"),
    ("core_supply",        None,   ("xheader_pull", "top"), "C3"),
    ("stage_pgate",        50.0,   "C4", "C1", "C3"),
    ("stage_ngate",        None,   "C4", ("xstage_p_left", "bottom")),
    ("stage_ngate",        None,   ("xstage_inject", "bottom"), "C4"),
    ("stage_right",        None,   "C5", ("xstage_n_right", "top")),
    ("core_right",         None,   "C5", ("xcore_n_right", "top")),
    ("degeneration",       None,   "C5", ("xcore_r", "top")),
    ("nmos_gate",          None,   ("xstart_inject", "bottom"), "C4"),
    ("vbg_source",         None,   ("xvbg_r", "top"), "C1"),
    ("vbp",                None,   "C6", ("xvbp_cap", "bottom"), "C4"),
    ("vbp_sink",           None,   "C6", ("xvbp_switch", "top")),
    ("vbp_mirror",         None,   "C6", ("xvbp_feed", "bottom")),
    ("ib_mirror",          None,   "C6", ("xib_feed", "bottom")),
    ("ib_sink",            None,   "C6", ("xib_switch", "top")),
    ("vb_feed",            28.0,   "C3", "C1"),
    ("vss",                None,   "C5", ("xstage_pull", "bottom")),
    ("vss",                None,   "C5", ("xstart_pull", "bottom")),
]


def width_of(net):
    return WIDE.get(net, TRACK)


def height_of(levels):
    return sum(max(map(width_of, level)) for level in levels) + SPACE * (len(levels) - 1) + 2 * MARGIN


def levels_from(levels, high):
    """{net: y} of each level's centre, from the channel's upper edge down."""
    ys, y = {}, high - MARGIN
    for level in levels:
        width = max(map(width_of, level))
        ys.update({net: pcell.snap(y - width / 2) for net in level})
        y -= width + SPACE
    return ys


# ---------------------------------------------------------------- placement
# The column stands on the lower NMOS band's edge, so the channel above that band is opened
# until the column's tallest block clears the channel over the upper one.
WIDTH = 126.5
COLUMN_HEIGHT = max(block.outline.height() for block, _ in BANDS["R"])
NMOS_HEIGHT = max(block.outline.height() for block, _ in BANDS["N1"] if not isinstance(block, float))

bottom_n2 = height_of(LEVELS["C6"])
top_n2 = row("N2", BANDS["N2"], 0.0, bottom_n2, "down")
bottom_n1 = max(top_n2 + height_of(LEVELS["C5"]), bottom_n2 + COLUMN_HEIGHT - NMOS_HEIGHT)
top_n1 = row("N1", BANDS["N1"], 0.0, bottom_n1, "up")
row("R", BANDS["R"], WIDTH - sum(block.outline.width() for block, _ in BANDS["R"]), bottom_n2)
top_p3 = row("P3", BANDS["P3"], 0.0, top_n1 + height_of(LEVELS["C4"]), "down")
top_p2 = row("P2", BANDS["P2"], 0.0, top_p3 + height_of(LEVELS["C3"]), "down")
top_p1 = row("P1", BANDS["P1"], 0.0, top_p2 + height_of(LEVELS["C2"]), "up")
bottom_l = top_p1 + height_of(LEVELS["C1"])
top_l = row("L", BANDS["L"], 0.0, bottom_l, "up")

# The vbp cap stands on the diode row's lower edge, and the line caps hang level with its top.
cap_top = bottom_l + caps["vbp"].outline.height()
cap_bottom = cap_top - caps["vb"].outline.height()
x = 0.0
for name in ("vb", "vbn", "vbg"):
    block = caps[name]
    turned = db.DTrans(R180) * block.outline
    edge, terminals = block.place(top, db.DTrans(R180, x - turned.left, cap_bottom - turned.bottom))
    for net, end_x, end_width, side, end_y in terminals:
        PLACED.append((net, pcell.snap(end_x), pcell.snap(end_y), side, end_width, "caps", block.cell.name))
    x += block.outline.width()
put(caps["vbp"], x, bottom_l, "up", "caps")
if cap_bottom - top_l < height_of(LEVELS["CL"]) - 1e-6:
    raise LayoutError(f"the line caps at {cap_bottom:.2f} leave no room for their level above the diode row at {top_l:.2f}")

short_top = bottom_l + max(block.outline.height() for block, _ in BANDS["L"][:-1])
SPANS = {"CT": (cap_top, cap_top + height_of(LEVELS["CT"])), "CL": (top_l, cap_bottom), "CS": (short_top, top_l),
         "C1": (top_p1, bottom_l), "C2": (top_p2, top_p2 + height_of(LEVELS["C2"])),
         "C3": (top_p3, top_p3 + height_of(LEVELS["C3"])), "C4": (top_n1, top_n1 + height_of(LEVELS["C4"])),
         "C5": (top_n2, bottom_n1), "C6": (0.0, bottom_n2)}
TRACKS = {name: levels_from(levels, SPANS[name][1]) for name, levels in LEVELS.items()}
if height_of(LEVELS["CS"]) > SPANS["CS"][1] - SPANS["CS"][0]:
    raise LayoutError("the sunken levels do not fit over the diode row's short blocks")


# ---------------------------------------------------------------- wiring
WIRES = []


def metal(layer, net, x0, y0, x1, y1):
    shape = db.DBox(pcell.snap(min(x0, x1)), pcell.snap(min(y0, y1)), pcell.snap(max(x0, x1)), pcell.snap(max(y0, y1)))
    box(top, layer, shape.left, shape.bottom, shape.right, shape.top)
    WIRES.append((layer, net, shape))


CUTS = {}


def cut(low, high, net, x, y, width, height):
    """Pads on every metal from low to high over one box, with the cuts between them.

    Where two stubs of a net meet a track at the same place, the second adds no cuts, since
    cuts that overlap merge into a shape of no legal size.
    """
    levels = pcell.METALS[pcell.METALS.index(low):pcell.METALS.index(high) + 1]
    pad = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for layer in levels:
        metal(layer, net, pad.left, pad.bottom, pad.right, pad.top)
    for layer in levels[:-1]:
        placed = CUTS.setdefault(layer, [])
        if any(pad.overlaps(other) for other in placed):
            continue
        placed.append(pad)
        pcell.via_array(top, pcell.VIAS[layer], pad.left, pad.bottom, pad.right, pad.top)


def channel_of(net, y, side, band):
    """The channel that a stub end faces: the nearest above a top end, the nearest below a bottom end."""
    if band == "R":
        return COLUMN_ENDS.get(net)
    if band == "L" and side == "top" and net in TRACKS["CS"] and net not in TRACKS["CL"]:
        return "CS"
    if side == "top":
        return min((low, name) for name, (low, high) in SPANS.items() if low >= y - 1e-3 and name != "CS")[1]
    return max((high, name) for name, (low, high) in SPANS.items() if high <= y + 1e-3 and name != "CS")[1]


def stub_end(net, name, side):
    found = [end for end in PLACED if end[0] == net and end[6] == name and end[3] == side]
    if len(found) != 1:
        raise LayoutError(f"{len(found)} {side} stub ends of {net} on {name}")
    return found[0]


reached = {}


def reach(channel, net, x):
    if net not in TRACKS[channel]:
        raise LayoutError(f"{net} at x = {x:.2f} has no track in channel {channel}")
    reached.setdefault((channel, net), []).append(x)
    return TRACKS[channel][net]


# risers, first, so that the stub ends they land on are left alone
landed = set()
for net, x, low, high, *joined in RISERS:
    ends = [stub_end(net, *end) if isinstance(end, tuple) else end for end in (low, high)]
    x = SPINE[net] if x == "spine" else x if x is not None else next(end[1] for end in ends if isinstance(end, tuple))
    width = 1.0 if x == SPINE.get(net) else RISER
    for channel in joined:
        cut("Metal3", "Metal4", net, x, reach(channel, net, x), RISER, width_of(net))
    ys = []
    for end in ends:
        if isinstance(end, str):
            y = reach(end, net, x)
            cut("Metal3", "Metal4", net, x, y, width, width_of(net))
        elif end[5] == "caps":
            # The take-out's own stack already carries Metal4.
            landed.add(end)
            y = end[2] + (0.5 if end[3] == "bottom" else -0.5)
        else:
            landed.add(end)
            y = end[2] + (-0.25 if end[3] == "top" else 0.25)
            cut("Metal2", "Metal4", net, end[1], y, min(end[4], RISER), 0.5)
        ys.append(y)
    if width != RISER:
        for channel, tracks in TRACKS.items():
            if net in tracks and min(ys) < tracks[net] < max(ys):
                cut("Metal3", "Metal4", net, x, reach(channel, net, x), width, width_of(net))
    metal("Metal4", net, x - width / 2, min(ys) - width / 2, x + width / 2, max(ys) + width / 2)

# stubs onto their tracks
for end in PLACED:
    net, x, y, side, width, band, name = end
    if end in landed or net == "ib_dac":
        continue
    channel = channel_of(net, y, side, band)
    if channel is None:
        raise LayoutError(f"{net} at ({x:.2f}, {y:.2f}) in band {band} has no channel")
    track_y = reach(channel, net, x)
    if (track_y > y) != (side == "top"):
        raise LayoutError(f"the {net} track in {channel} at {track_y:.2f} lies behind its stub end at ({x:.2f}, {y:.2f})")
    half = width_of(net) / 2
    metal("Metal2", net, x - width / 2, y, x + width / 2, track_y + (half if side == "top" else -half))
    cut("Metal2", "Metal3", net, x, track_y, width, width_of(net))

# The vbg clamp's drain stub passes the sunken vbg track on its way up, and joins it there.
clamp_drain = stub_end("vbg", "xvbg_clamp", "top")
cut("Metal2", "Metal3", "vbg", clamp_drain[1], reach("CS", "vbg", clamp_drain[1]), clamp_drain[4], TRACK)

# ---------------------------------------------------------------- ports
# Inputs leave on the left edge and ib_dac on the lower edge. The lines and supplies are
# pinned on their own tracks.
PIN = 1.0
for channel, net in (("C4", "pd"), ("C4", "bias_en"), ("C6", "core_en"), ("CL", "vb")):
    reach(channel, net, 0.0)

for (channel, net), xs in reached.items():
    y, half = TRACKS[channel][net], width_of(net) / 2
    metal("Metal3", net, min(xs), y - half, max(xs), y + half)

ports = {net: ("Metal3", 0.0, TRACKS[channel][net] - TRACK / 2, PIN, TRACKS[channel][net] + TRACK / 2)
         for channel, net in (("C4", "pd"), ("C4", "bias_en"), ("C6", "core_en"), ("CL", "vb"))}
for net, channel in (("vbn", "CL"), ("vbg", "CL"), ("vbp", "C4")):
    x = max(reached[(channel, net)])
    ports[net] = ("Metal3", x - PIN, TRACKS[channel][net] - TRACK / 2, x, TRACKS[channel][net] + TRACK / 2)
dac = stub_end("ib_dac", "xib_switch", "bottom")
metal("Metal2", "ib_dac", dac[1] - dac[4] / 2, 0.0, dac[1] + dac[4] / 2, dac[2])
ports["ib_dac"] = ("Metal2", dac[1] - dac[4] / 2, 0.0, dac[1] + dac[4] / 2, PIN)
for net in ("vdd", "vss"):
    y = TRACKS["CT"][net]
    x = SPINE[net]
    ports[net] = ("Metal3", x - PIN / 2, y - WIDE[net] / 2, x + PIN / 2, y + WIDE[net] / 2)
if set(ports) != set(PORTS):
    raise LayoutError(f"ports drawn {sorted(ports)} differ from the schematic's {sorted(PORTS)}")
for net, (layer, *corners) in ports.items():
    pcell.pin(top, net, layer, *corners)


# ---------------------------------------------------------------- checks
# Every drawn wire, the stub ends inside the blocks and the caps' take-outs, by net and layer.
# Two nets closer than the metal space fail the run here, with their places named, and so do
# two pieces of one net that neither touch nor clear it.
METAL_SPACE = 0.21
shapes = {layer: [(net, shape) for shape_layer, net, shape in WIRES if shape_layer == layer] for layer in ("Metal2", "Metal3", "Metal4")}
for net, x, y, side, width, band, name in PLACED:
    inside = (y - 0.5, y) if side == "top" else (y, y + 0.5)
    shapes["Metal2"].append((net, db.DBox(x - width / 2, inside[0], x + width / 2, inside[1])))
    if band == "caps":
        inside = (y - 1.0, y) if side == "top" else (y, y + 1.0)
        for layer in ("Metal2", "Metal3", "Metal4"):
            shapes[layer].append((net, db.DBox(x - 0.5, inside[0], x + 0.5, inside[1])))

problems = []
for layer, found in shapes.items():
    found.sort(key=lambda item: item[1].left)
    for index, (net, shape) in enumerate(found):
        for other_net, other in found[index + 1:]:
            if other.left > shape.right + METAL_SPACE:
                break
            dx = max(0.0, max(shape.left, other.left) - min(shape.right, other.right))
            dy = max(0.0, max(shape.bottom, other.bottom) - min(shape.top, other.top))
            gap = dx * dx + dy * dy
            if gap < METAL_SPACE ** 2 - 1e-9 and (other_net != net or gap > 1e-9):
                problems.append(f"{layer} {net} at {shape} and {other_net} at {other}")
if problems:
    print("\n".join(problems[:40]))
    raise LayoutError(f"{len(problems)} pairs of wires lie closer than {METAL_SPACE} um")

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
pcell.layout.write(str(OUTPUT))
outline = top.dbbox()
print(f"bias_gen: {len(SIZES)} devices, {outline.width():.1f} x {outline.height():.1f} um, {OUTPUT}")

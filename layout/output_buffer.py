# ---------------------------------------------------------------- #
# output_buffer.py  IHP PCell layout of the output buffer          #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pcell
import schematic
from pcell import box, pin, via_array

# ---------------------------------------------------------------- device table
SCHEMATIC = ROOT / "spice" / "output_buffer.sp"
PORTS, SIZES = schematic.read([SCHEMATIC], "output_buffer")

OUTPUT = ROOT / "build" / "layout" / "output_buffer.gds"

# Each output carries its follower's current on to the sink (4.9 mA at typ, 7 mA at fast_hot),
# so the output tracks and the supplies are drawn 4 um wide.
WIDTHS     = {"outp": 4.0, "outn": 4.0, "vdd": 4.0, "vss": 4.0}
BIAS_WIDTH = 0.6
GATE_WIDTH = 0.3
PIN_LENGTH = 2.0

# ---------------------------------------------------------------- spacing, in um
TRACK_SPACE   = 0.8                     # between Metal3 tracks, and from a track to a block
OUTPUT_SPACE  = 1.2                     # either side of vbn, between the outputs
FOLLOWER_GAP  = 1.6                     # between the two isolated wells on the axis
CAP_GAP       = 4.0                     # least space between the two coupling caps
GATE_GAP      = 3.5                     # follower top to cap bottom, room for the vdd track
RESISTOR_LIFT = 1.0                     # bias resistor above the follower's top edge
OVERLAP       = 0.3                     # of a wire onto a block's own stub

# A failed run must leave no GDS behind for signoff to judge.
OUTPUT.unlink(missing_ok=True)
top = pcell.layout.create_cell("output_buffer")


def terminal(block, net, side="top"):
    """x of a block's own terminal, before placement."""
    found = [x for name, x, _, edge in block.terminals if name == net and edge == side]
    if len(found) != 1:
        raise pcell.LayoutError(f"{block.cell.name}: {len(found)} {side} terminals of {net}")
    return found[0]


# ---------------------------------------------------------------- blocks
def follower_block(device):
    if not device.model.endswith("nmos") or device.nets["s"] != device.nets["b"]:
        raise pcell.LayoutError(f"{device.path}: only an NMOS with source and body tied can sit in an isolated well")
    fingers = device.ng if device.w / device.ng >= pcell.NARROW_FINGER else max(1, int(device.w / pcell.NARROW_FINGER))
    block = pcell.mos_block(device.path, device.model, device.nets, device.w / fingers, device.l, fingers,
                            tie_source=True, tap_stub=False, wide=True)
    return pcell.isolate(block)


half_blocks = {side: {"cap":      pcell.cap_block(SIZES[f"xcin_{side}"]),
                      "follower": follower_block(SIZES[f"xfollow_{side}"]),
                      "resistor": pcell.resistor_block(SIZES[f"xbias_{side}"])}
               for side in "pn"}
sink = pcell.interdigitated("xsink", SIZES["xsink_p"], SIZES["xsink_n"], tied=True, wide=True)

cap, follower, resistor = (half_blocks["n"][name] for name in ("cap", "follower", "resistor"))
sink_top = {net: sorted(x for name, x, _, side in sink.terminals if name == net and side == "top") for net in ("outp", "outn", "vbn")}
sink_bottom = sorted(x for name, x, _, side in sink.terminals if name == "vss" and side == "bottom")


# ---------------------------------------------------------------- rows, bottom up
# y = 0 is the lower cell edge and x = 0 the axis. vbn runs between the two outputs, so that it
# lies beside each of them for the same length, and vbg runs under the sinks, away from both.
ROWS = [("vss", 0.0), ("vbg", TRACK_SPACE), ("sink", TRACK_SPACE), ("outn", TRACK_SPACE),
        ("vbn", OUTPUT_SPACE), ("outp", OUTPUT_SPACE), ("follower", TRACK_SPACE)]
heights = {"sink": sink.outline.height(), "follower": follower.outline.height()}

row_y, track_y, level = {}, {}, 0.0
for name, space in ROWS:
    height = heights.get(name) or WIDTHS.get(name, BIAS_WIDTH)
    row_y[name] = level + space
    track_y[name] = row_y[name] + height / 2
    level = row_y[name] + height

sink_y, follower_y = row_y["sink"], row_y["follower"]
follower_top = follower_y + heights["follower"]
cap_y = follower_top + GATE_GAP
vdd_track = (follower_top - 1.5, follower_top - 1.5 + WIDTHS["vdd"])
resistor_y = follower_top + RESISTOR_LIFT


# ---------------------------------------------------------------- columns, n half
# The n half is drawn right of the axis with the follower's gate outermost, under the centre of
# its cap's bottom-plate take-out, so the gate net is one short Metal2 drop. vdd then reaches
# the drain from the axis side and never comes near a gate.
gate_local = terminal(follower, "gate_n")
cap_centre = terminal(cap, "gate_n", "bottom") - cap.outline.left
gate_x = max(FOLLOWER_GAP / 2 + gate_local - follower.outline.left, CAP_GAP / 2 + cap_centre)
drain_x = gate_x - gate_local + terminal(follower, "vdd")
edge_x = gate_x - cap_centre + cap.outline.width()

# bias resistor turned on its side, gate end on the gate drop, vbg end outward
resistor_trans = db.DTrans(db.DTrans.R270, gate_x - resistor.outline.bottom, resistor_y + resistor.outline.right)
vbg_end = resistor_trans * db.DPoint(terminal(resistor, "vbg"), resistor.outline.top)
vbg_x = vbg_end.x - BIAS_WIDTH / 2
half_stub = pcell.WIDE_STUB / 2


def draw_half(side):
    """Cap, follower, bias resistor and their own wires, as the n half; the p half is its mirror."""
    cell = pcell.layout.create_cell(f"output_buffer_{side}")
    blocks = half_blocks[side]
    blocks["cap"].place(cell, db.DTrans(gate_x - cap_centre - cap.outline.left, cap_y - cap.outline.bottom))
    blocks["follower"].place(cell, db.DTrans(gate_x - gate_local, follower_y - follower.outline.bottom))
    blocks["resistor"].place(cell, resistor_trans)

    # gate: cap bottom plate, follower gate and resistor on one drop
    box(cell, "Metal2", gate_x - GATE_WIDTH / 2, follower_top - OVERLAP, gate_x + GATE_WIDTH / 2, cap_y + 0.5)

    # drain up into the vdd track
    box(cell, "Metal2", drain_x - half_stub, follower_top - OVERLAP, drain_x + half_stub, vdd_track[1])
    via_array(cell, "Via2", drain_x - half_stub, vdd_track[0], drain_x + half_stub, vdd_track[1])

    # vbg down the outer side to its track
    low, high = track_y["vbg"] - BIAS_WIDTH / 2, track_y["vbg"] + BIAS_WIDTH / 2
    box(cell, "Metal2", vbg_x - BIAS_WIDTH / 2, low, vbg_x + BIAS_WIDTH / 2, vbg_end.y + BIAS_WIDTH / 2)
    via_array(cell, "Via2", vbg_x - BIAS_WIDTH / 2, low, vbg_x + BIAS_WIDTH / 2, high)
    return cell


top.insert(db.DCellInstArray(draw_half("n").cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(draw_half("p").cell_index(), db.DTrans(db.DTrans.M90)))
sink.place(top, db.DTrans(0.0, sink_y - sink.outline.bottom))


# ---------------------------------------------------------------- tracks
def track(net, left, right):
    width = WIDTHS.get(net, BIAS_WIDTH)
    box(top, "Metal3", left, track_y[net] - width / 2, right, track_y[net] + width / 2)


def drop(net, x, width, start):
    """A Metal2 wire from start, at x, onto the net's track, with its vias."""
    low, high = track_y[net] - WIDTHS.get(net, BIAS_WIDTH) / 2, track_y[net] + WIDTHS.get(net, BIAS_WIDTH) / 2
    box(top, "Metal2", x - width / 2, min(start, low), x + width / 2, max(start, high))
    via_array(top, "Via2", x - width / 2, low, x + width / 2, high)


# The bias tracks run the full width, and each output leaves on its own side and reaches past
# the outer sink column on the other, so that the two halves see the same tracks.
outer = max(sink_top["outp"] + sink_top["outn"]) + half_stub
track("vbg", -edge_x, edge_x)
track("vbn", -edge_x, edge_x)
track("outp", -edge_x, outer)
track("outn", -outer, edge_x)

# sink stubs up to their tracks
sink_edge = sink_y + heights["sink"] - OVERLAP
for net, xs in sink_top.items():
    for x in xs:
        drop(net, x, pcell.WIDE_STUB if net != "vbn" else pcell.STUB_WIDTH["gate"], sink_edge)

# The vbn stubs cross outn on their way up, so each is carried on across outp as well, to give
# vbn the same coupling to both outputs.
outp_top = row_y["outp"] + WIDTHS["outp"] + TRACK_SPACE / 2
for x in sink_top["vbn"]:
    box(top, "Metal2", x - pcell.STUB_WIDTH["gate"] / 2, track_y["vbn"], x + pcell.STUB_WIDTH["gate"] / 2, outp_top)

# follower sources down to their outputs
for net, x in (("outp", -drain_x), ("outn", drain_x)):
    drop(net, x, pcell.WIDE_STUB, follower_y + OVERLAP)


# ---------------------------------------------------------------- supplies
# vdd crosses the axis above the followers and comes down it on Metal4 to the lower edge, where
# vss runs under the sinks.
half_vdd = WIDTHS["vdd"] / 2
box(top, "Metal3", -drain_x - half_stub, vdd_track[0], drain_x + half_stub, vdd_track[1])
box(top, "Metal4", -half_vdd, 0.0, half_vdd, vdd_track[1])
via_array(top, "Via3", -half_vdd, vdd_track[0], half_vdd, vdd_track[1])

track("vss", sink.outline.left, sink.outline.right)
for x in sink_bottom:
    drop("vss", x, pcell.WIDE_STUB, sink_y + OVERLAP)


# ---------------------------------------------------------------- ports
# inputs on the caps' top-plate pads, the rest where their wires meet the cell edge
cap_top = cap_y + cap.outline.height()
pad = 0.5
ports = {"inp":  ("Metal3", -gate_x - pad, cap_top - 2 * pad, -gate_x + pad, cap_top),
         "inn":  ("Metal3", gate_x - pad, cap_top - 2 * pad, gate_x + pad, cap_top),
         "outp": ("Metal3", -edge_x, row_y["outp"], -edge_x + PIN_LENGTH, row_y["outp"] + WIDTHS["outp"]),
         "outn": ("Metal3", edge_x - PIN_LENGTH, row_y["outn"], edge_x, row_y["outn"] + WIDTHS["outn"]),
         "vbg":  ("Metal3", -edge_x, row_y["vbg"], -edge_x + PIN_LENGTH, row_y["vbg"] + BIAS_WIDTH),
         "vbn":  ("Metal3", edge_x - PIN_LENGTH, row_y["vbn"], edge_x, row_y["vbn"] + BIAS_WIDTH),
         "vdd":  ("Metal4", -half_vdd, 0.0, half_vdd, WIDTHS["vss"]),
         "vss":  ("Metal3", sink.outline.left, 0.0, sink.outline.left + PIN_LENGTH, WIDTHS["vss"])}
if set(ports) != set(PORTS):
    raise pcell.LayoutError(f"ports drawn {sorted(ports)} differ from the schematic's {sorted(PORTS)}")
for net, (layer, *corners) in ports.items():
    pin(top, net, layer, *corners)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
pcell.layout.write(str(OUTPUT))
print(f"output_buffer: {len(SIZES)} devices, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {OUTPUT}")

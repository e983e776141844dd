# ---------------------------------------------------------------- #
# output_buffer.py  IHP PCell layout of the output buffer          #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pcell
import schematic

# ---------------------------------------------------------------- device table
SCHEMATIC = ROOT / "spice" / "output_buffer.sp"
PORTS, SIZES = schematic.read([SCHEMATIC], "output_buffer")

OUTPUT = ROOT / "build" / "layout" / "output_buffer.gds"

# Each output carries its follower's current on to the sink (4.9 mA at typ, 7 mA at fast_hot),
# so the output tracks and the supplies are drawn 4 um wide.
WIDTHS = {"outp": 4.0, "outn": 4.0, "vdd": 4.0, "vss": 4.0}

top = pcell.layout.create_cell("output_buffer")


# ---------------------------------------------------------------- floorplan
# Bands from the top down, with entries as pcell.Floorplan takes them. The gates meet vbg and vdd
# in the channel under the coupling caps, and the outputs have one channel between the followers
# and their sinks. Each follower has its body on its own output, so the two sit in separate
# isolated p-wells, mirrored about the axis, and are not interdigitated.
FLOORPLAN = [
    [("", "xbias", "F", "fold"), ("", "xcin", "N", "")],
    [("", "xfollow", "N", "tied wide isolated")],
    [("", "xsink", "N", "tied wide")],
]
GROUPS = {"xsink": "interdigitated"}


# A failed run must leave no GDS behind for signoff to judge.
OUTPUT.unlink(missing_ok=True)
pcell.Floorplan(top, PORTS, SIZES, FLOORPLAN, GROUPS, widths=WIDTHS, rails=True).build()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
pcell.layout.write(str(OUTPUT))
print(f"output_buffer: {len(SIZES)} devices, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {OUTPUT}")

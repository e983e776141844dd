# ---------------------------------------------------------------- #
# plot.py  PNGs of the drawn cells                                 #
# ---------------------------------------------------------------- #

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

# image width in pixels, for each cell
CELLS = {"lna_core": 800, "output_buffer": 480, "tune_dac": 160, "bias_gen": 480}

for cell, width in CELLS.items():
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make layout")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    outline = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(png), width, int(width * outline.height() / outline.width()))
    print(f"{png}: {png.stat().st_size // 1024} kB")

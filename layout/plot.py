# ---------------------------------------------------------------- #
# plot.py  PNG of the drawn LNA core                               #
# ---------------------------------------------------------------- #

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "lna_core.gds"
PNG = ROOT / "doc" / "lna_core_layout.png"
PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

if not GDS.exists():
    sys.exit(f"{GDS} is missing; run make layout")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
outline = view.active_cellview().layout().top_cell().dbbox()
view.save_image(str(PNG), 800, int(800 * outline.height() / outline.width()))
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")

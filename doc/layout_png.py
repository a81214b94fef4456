# ---------------------------------------------------------------------------
# layout_png.py : picture of a drawn block from its built GDS
# ---------------------------------------------------------------------------
"""Draws doc/layout_CELL.png from build/gds/CELL.gds with the kit's layer colours.

Usage: python3 doc/layout_png.py [CELL ...]   (default every drawn block), after make gds.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ["charge_integrator", "input_mirror"]


def draw(cell):
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(ROOT / "build/gds" / f"{cell}.gds"))
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / f"layout_{cell}.png"), 1200, 560)


def main(cells):
    for cell in cells or CELLS:
        draw(cell)


if __name__ == "__main__":
    main(sys.argv[1:])

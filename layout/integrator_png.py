"""Writes doc/integrator_layout.png from build/layout/integrator.gds.

Run with KLayout's Python from the project's root: $PYTHON_EXE layout/integrator_png.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "integrator.gds"
PNG = ROOT / "doc" / "integrator_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CAPTION = "integrator layout, drawn by layout/integrator.tcl; image from layout/integrator_png.py"


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    # caption under the cell, on a layer of its own so that the gds is left untouched
    caption = layout.layer(255, 0)
    box = top.dbbox()
    top.shapes(caption).insert(db.DText(CAPTION, db.DTrans(box.left, box.bottom - 6.0)))
    properties = lay.LayerPropertiesNode()
    properties.source = "255/0@1"
    properties.name = "caption"
    properties.fill_color = 0x000000
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_box(box.enlarged(4.0, 10.0))
    view.save_image(str(PNG), 1400, 700)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

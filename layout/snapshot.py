#!/usr/bin/env python3
"""Writes a PNG of a drawn cell with a 100 um scale bar. Run with KLayout's Python ($PYTHON_EXE)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width_px=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - 0.03 * box.height())
    bar.p2 = db.DPoint(box.left + 100.0, box.bottom - 0.03 * box.height())
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = "100 um"
    view.insert_annotation(bar)
    view.zoom_box(box.enlarged(0.04 * box.width(), 0.06 * box.height()))

    height_px = int(width_px * box.height() / box.width()) + 60
    view.save_image(png, width_px, height_px)
    print(f"{png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

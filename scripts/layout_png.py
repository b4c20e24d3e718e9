#!/usr/bin/env python3
"""Renders a GDS cell to a PNG in the kit's layer colours; the generator of doc/storc_stage_layout.png."""
import os
import sys

USAGE = "$PYTHON_EXE scripts/layout_png.py build/layout/storc_stage.gds storc_stage doc/storc_stage_layout.png"


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    gds, cell, png = argv[1:]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"layout_png: {path} is missing", file=sys.stderr)
            return 1
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        print(f"layout_png: no cell {cell} in {gds}", file=sys.stderr)
        return 1
    view = blank_view()
    idx = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(idx).layout().cell(cell)
    view.load_layer_props(lyp)
    save(view, top, png, "layout_png")
    return 0


def blank_view():
    """A LayoutView on white, with no grid and no text."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def save(view, top, png, tag, width=900):
    """The whole hierarchy, fitted, at the cell's aspect ratio."""
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-6)))
    view.save_image(png, width, height)
    print(f"{tag}: {png} ({width} x {height} px) from {top.name}, {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# Generator of doc/storc_logic_layout.png from the flow's 6_final.gds (KLayout's Python module):
#     $PYTHON_EXE scripts/flow_png.py build/flow/results/sky130hd/storc_logic/base/6_final.gds doc/storc_logic_layout.png
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_png  # noqa: E402

# metal and outline only, as (layer, datatype, colour); the cells' own layers hide the routing
LAYERS = [
    (235, 4, 0x000000),   # prBoundary
    (67, 20, 0xc0c0c0),   # li1
    (68, 20, 0x3060ff),   # met1
    (69, 20, 0xff4040),   # met2
    (70, 20, 0x20a020),   # met3
    (71, 20, 0xe0a000),   # met4
    (72, 20, 0x9040c0),   # met5
]


def main(argv):
    if len(argv) != 3:
        print("usage: flow_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1:]
    if not os.path.isfile(gds):
        print(f"flow_png: {gds} is missing", file=sys.stderr)
        return 1
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"flow_png: {gds} has {len(tops)} top cells", file=sys.stderr)
        return 1
    view = layout_png.blank_view()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer == 235 else 0
        view.insert_layer(view.end_layers(), node)
    layout_png.save(view, tops[0], png, "flow_png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

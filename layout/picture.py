#!/usr/bin/env python3
#============================================================================
# picture.py  PNG of a drawn layout
#============================================================================
"""Writes a PNG of a GDS with the kit's layer colours.

    $PYTHON_EXE layout/picture.py GDS PNG [WIDTH HEIGHT] [--window X1 Y1 X2 Y2]
"""

import os
import sys

import klayout.lay as lay
import klayout.db as db


def main(argv):
    window = None
    if "--window" in argv:
        at = argv.index("--window")
        window = [float(value) for value in argv[at + 1:at + 5]]
        argv = argv[:at] + argv[at + 5:]
    if len(argv) not in (3, 5):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (600, 900)
    if not os.path.isfile(gds):
        print(f"picture.py: no layout {gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture.py: generated {png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

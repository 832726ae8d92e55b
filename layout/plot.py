#!/usr/bin/env python3
# Picture of an ORTAF layout

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("error: klayout.lay is missing; run this script with $PYTHON_EXE")

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS layout.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not Path(args.gds).is_file():
        sys.exit("error: no layout at %s" % args.gds)
    if not properties.is_file():
        sys.exit("error: PDK_ROOT does not hold %s" % LAYER_PROPERTIES)

    # load with the kit's colours and show every level
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio equal to the layout's
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width()) + 1
    view.save_image(args.png, args.width, height)
    print("plot: wrote %s, %d x %d pixels" % (args.png, args.width, height))


if __name__ == "__main__":
    main()

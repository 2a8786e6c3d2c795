#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py   picture of a drawn cell for the datasheet
# ---------------------------------------------------------------------------
"""Draw a GDS cell to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            print(f"layout_png.py: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Draws the sbp_core layout (build/layout/sbp_core.gds) as a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/sbp_core.gds"
    png = argv[2] if len(argv) > 2 else "doc/sbp_core_layout.png"
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        print(f"plot_layout: {gds}: no such file (make layout)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 380)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

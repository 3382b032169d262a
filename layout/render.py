"""Render a drawn cell's GDS to a small PNG with the kit's layer colours.

    python3 layout/render.py build/layout/tq_core.gds doc/layout.png

It draws what the GDS holds and nothing else; it checks nothing.
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 900


def main(argv):
    if len(argv) != 3:
        print("usage: render.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"error: render: {gds} is missing", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        print(f"error: render: {layers} is missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print(f"error: render: no image written to {png}", file=sys.stderr)
        return 1
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

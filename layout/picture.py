"""Renders a GDS to a PNG with the PDK's layer colours: picture.py GDS PNG."""

import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: picture.py GDS PNG")
    gds, png = arguments
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, 1200)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])

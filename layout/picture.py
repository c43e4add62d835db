"""Draws a PNG of a GDS with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 900, 600


def main(argv):
    if len(argv) != 2:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 1
    layout, picture = map(Path, argv)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

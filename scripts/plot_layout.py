#!/usr/bin/env python3
"""Layout picture of the comparator core."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    layout, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not layout.is_file():
        sys.exit(f"plot_layout: no layout at {layout}")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"plot_layout: no layer properties at {properties}")

    # Load layout and layer colours
    print(f"plot_layout: reading {layout}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Write picture
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"plot_layout: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()

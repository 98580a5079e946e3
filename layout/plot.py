"""Draws a GDS to a small PNG with the kit's layer colours, for the datasheet."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()
    if not Path(options.gds).is_file():
        sys.exit(f"plot: no layout at {options.gds}")

    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(options.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(options.png, options.width, height)


if __name__ == "__main__":
    main()

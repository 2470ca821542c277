"""Picture of the drawn ring"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="GDS that signoff extract wrote")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--width", type=int, default=640, help="width in pixels")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"plot: {arguments.gds} is missing, run make layout extract first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape that of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"plot: {box.width():.1f} x {box.height():.1f} um drawn into {arguments.png}")


if __name__ == "__main__":
    main()

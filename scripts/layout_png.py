#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def report(message):
    print(f"layout_png: {message}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Find the kit's layer properties
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    layers = pdk / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (args.gds, layers):
        if not path.is_file():
            report(f"{path}: no such file")
            return 1

    # Draw every level of the hierarchy, scaled to the cell's aspect ratio
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        report(f"{args.gds}: the top cell is empty")
        return 1
    height = max(200, int(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, db.DBox(), False)
    report(f"wrote {args.png} ({args.width} x {height}, {box.width():.2f} x {box.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

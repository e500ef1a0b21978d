#!/usr/bin/env python3
"""Small PNG pictures of the drawn blocks, with the kit's layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def picture(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="drawn blocks, build/layout/CELL.gds")
    parser.add_argument("--out", default="doc/img", help="folder for CELL.png")
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    for gds in map(pathlib.Path, args.gds):
        if not gds.is_file():
            print(f"error: {gds} is missing, run make layout first", file=sys.stderr)
            return 1
        picture(gds, pathlib.Path(args.out) / f"{gds.stem}.png", args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())

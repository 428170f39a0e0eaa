import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description="a picture of a drawn block from its left edge: the array's first tap and the start of the next, or all of a smaller block")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=float, default=36.0, help="um shown from the left edge")
    ap.add_argument("--size", default="1080x800", help="pixels")
    args = ap.parse_args(argv)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, box.left + args.width, box.top + 0.5))
    view.save_image(args.png, *map(int, args.size.split("x")))
    return 0


if __name__ == "__main__":
    sys.exit(main())

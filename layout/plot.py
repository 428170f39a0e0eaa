import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description="a picture of a drawn block, or of its left part")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=float, default=0.0, help="um from the left edge (default: the whole block)")
    ap.add_argument("--pixels", type=int, default=800, help="the picture's height")
    args = ap.parse_args(argv)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    right = box.left + args.width if args.width else box.right
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, right + 0.5, box.top + 0.5))
    width = round(args.pixels * (right - box.left + 1.0) / (box.height() + 1.0))
    view.save_image(args.png, width, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())

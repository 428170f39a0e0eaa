import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description="a picture of the first tap and the start of the next")
    ap.add_argument("gds")
    ap.add_argument("png")
    args = ap.parse_args(argv)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, box.left + 36.0, box.top + 0.5))
    view.save_image(args.png, 1080, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main())

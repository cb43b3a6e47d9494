"""Draw a GDS as a PNG in the kit's KLayout colours."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# implants hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype in (5, 16):
            node.visible = False

    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()

# Cell snapshots for the datasheet

import os
import sys

import klayout.lay as klay

CELLS = ["iq_mirror", "iq_pair"]
PIXELS_PER_UM = 14


def snapshot(gds, png):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # colours from the PDK's layer properties, where the kit has them
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = int(box.width() * PIXELS_PER_UM) + 40
    height = int(box.height() * PIXELS_PER_UM) + 40
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")


def main():
    gds_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    image_dir = sys.argv[2] if len(sys.argv) > 2 else "doc/img"
    os.makedirs(image_dir, exist_ok=True)
    for name in CELLS:
        snapshot(os.path.join(gds_dir, name + ".gds"), os.path.join(image_dir, name + ".png"))


if __name__ == "__main__":
    main()

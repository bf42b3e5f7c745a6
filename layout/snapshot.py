# Cell snapshots for the datasheet

import os
import sys

import klayout.lay as klay

CELLS = ["iq_core", "iq_mirror", "iq_pair"]
PIXELS_PER_UM = 14
MAX_WIDTH = 1600
FRAME = 40
MAX_BYTES = 100_000

# the kit PNP's notes and pin names
HIDDEN = {(83, 44), (67, 5)}


def snapshot(gds, png):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # take colours from the kit's layer properties, where it has them
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    # hide the layers that only clutter the picture
    layout = view.cellview(0).layout()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.layer_index() >= 0:
            info = layout.get_info(node.layer_index())
            if (info.layer, info.datatype) in HIDDEN:
                node.visible = False
                view.set_layer_properties(layer, node)
        layer.next()
    view.max_hier()
    view.zoom_fit()

    # size the frame from the cell, wide cells capped
    box = view.active_cellview().cell.dbbox()
    scale = min(PIXELS_PER_UM, (MAX_WIDTH - FRAME) / box.width())
    width = int(box.width() * scale) + FRAME
    height = int(box.height() * scale) + FRAME
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"{png}: {width} x {height} px, {size // 1024} kB")
    return size


def main():
    gds_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    image_dir = sys.argv[2] if len(sys.argv) > 2 else "doc/img"
    os.makedirs(image_dir, exist_ok=True)

    # write one picture per cell and refuse any that grows too large
    large = []
    for name in CELLS:
        gds = os.path.join(gds_dir, name + ".gds")
        if not os.path.isfile(gds):
            sys.exit(f"snapshot: missing {gds}")
        if snapshot(gds, os.path.join(image_dir, name + ".png")) > MAX_BYTES:
            large.append(name)
    if large:
        sys.exit("snapshot: over 100 kB: " + " ".join(large))


if __name__ == "__main__":
    main()

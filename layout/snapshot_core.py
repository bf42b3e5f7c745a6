"""iq_core snapshot"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"
)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/iq_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/iq_core.png"
    print("snapshot: reading %s" % gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    # hide the kit cell's notes and pin names
    hidden = {(83, 44), (67, 5)}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if source is not None and (source.layer, source.datatype) in hidden:
            node.visible = False
            view.set_layer_properties(layer, node)
        layer.next()

    view.max_hier()
    view.zoom_fit()

    # write a wide frame
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 1600, 420)
    print("snapshot: wrote %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()

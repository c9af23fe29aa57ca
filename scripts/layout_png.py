"""Main array layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype, from the bottom up
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds}")

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # Hide every layer but the wells, wiring and capacitors
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and f"{info.layer}/{info.datatype}" in SHOWN
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    print(f"writing {png}")
    view.save_image(png, 900, 1100)


if __name__ == "__main__":
    main()

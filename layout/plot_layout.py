import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900, height=760):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # wells, implants and markers hide the devices at this scale
    hidden = {(64, 20), (64, 5), (93, 44), (94, 20), (95, 20), (86, 20), (81, 4), (78, 44), (75, 20)}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    main(sys.argv[1], sys.argv[2])

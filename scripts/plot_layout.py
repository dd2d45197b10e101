import os
import sys

import klayout.lay as lay

GDS = "build/layout/core.gds"
OUT = "doc/plots/core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Drawn layers only; implants and markers would hide the devices.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds=GDS, out=OUT):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, 1200, 600)


if __name__ == "__main__":
    main(*sys.argv[1:])

# generates doc/gm_integrator_layout.png from the built gds, in the kit's layer colours

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1100)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds/gm_integrator.gds", "doc/gm_integrator_layout.png"]))

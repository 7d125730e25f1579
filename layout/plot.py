import os
import sys

import klayout.lay

GDS = "build/gds/ldo_core.gds"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(output):
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 900)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/ldo_core.png")

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""Writes doc/layout_<leaf>.png from build/gds/<leaf>.gds with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LEAVES = ["ulutia_bias", "ulutia_input_stage", "ulutia_output_stage", "ulutia_feedback", "ulutia_clamp"]


def main(names):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for name in names or LEAVES:
        view = lay.LayoutView()
        view.load_layout(f"build/gds/{name}.gds")
        view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()
        view.save_image(f"doc/layout_{name}.png", 900, 700)
        print(f"wrote doc/layout_{name}.png")


if __name__ == "__main__":
    main(sys.argv[1:])

# Draws doc/diff_core_layout.png from build/diff_core.gds with the kit's layer colours.
# Run: $PYTHON_EXE layout/plot.py build/diff_core.gds doc/diff_core_layout.png
import os
import sys

import klayout.lay as lay

LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers only: devices, metals, cap plates
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (31, 0), (36, 0), (128, 0)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 780)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""A PNG of a drawn cell for the docs, with the kit's KLayout layer colours.

    $PYTHON_EXE layout/plot.py build/gds/core.gds docs/plots/core_layout.png

Runs under the Python that has the klayout module ($PYTHON_EXE on this machine).
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=700, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot.py: {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])

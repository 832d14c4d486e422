# ------------------------------------------------------------------------------
# png.py  Pictures of the drawn blocks for the docs
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"
LONGEST = 640


def picture(gds, png):
    # plain fills keep the files small and the devices readable at this size
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    scale = LONGEST / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name in sys.argv[2:] or ["trim_bank", "cmfb", "ota", "gm_cell"]:
        gds = f"{folder}/{name}.gds"
        if os.path.exists(gds):
            picture(gds, f"doc/layout_{name}.png")
            print(f"doc/layout_{name}.png")

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    # `klayout -b -rd gds=FILE -rd png=FILE -r layout/render.py`, or python3 with two arguments
    render(globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/trigen.gds"),
           globals().get("png") or (sys.argv[2] if len(sys.argv) > 2 else "build/trigen.png"))

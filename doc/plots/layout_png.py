"""PNG of a drawn block from its GDS: python3 doc/plots/layout_png.py GDS PNG."""

import os
import sys

os.environ.setdefault("QT_QPA_PLATFORM", "offscreen")

import klayout.db
import klayout.lay

PIXELS = 640


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"{source}: no such file", file=sys.stderr)
        return 1

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    ratio = box.height() / box.width() if box.width() > 0 else 1.0
    view.save_image(target, PIXELS, max(120, int(PIXELS * ratio)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

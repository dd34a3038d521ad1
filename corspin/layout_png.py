"""Picture of a GDS for the docs: $PYTHON_EXE -m corspin.layout_png GDSFILE PNGFILE [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# the kit's layer colours, when the PDK is installed
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"
)


def draw(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    draw(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

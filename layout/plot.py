import os
import sys

import klayout.lay as lay

WIDTH = 1200


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"error: {gds} not found")
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"error: {colours} not found")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"error: {png} was not written")


if __name__ == "__main__":
    main()

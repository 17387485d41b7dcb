# writes doc/img/CELL.png from build/gds/CELL.gds; the images are generated, not drawn
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800


def plot(cell, gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, WIDTH, height)


def main(cells):
    if not cells:
        sys.exit("plot_layout: no cell given")
    os.makedirs("doc/img", exist_ok=True)
    for cell in cells:
        gds = f"build/gds/{cell}.gds"
        if not os.path.isfile(gds):
            sys.exit(f"plot_layout: {gds} is missing; run make layout")
        plot(cell, gds, f"doc/img/{cell}.png")
        print(f"doc/img/{cell}.png")


if __name__ == "__main__":
    main(sys.argv[1:])

# Plot the core layout

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LIMIT_BYTES = 300_000


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"plot: {properties} is missing, using default colours")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's own shape
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"plot: wrote {png} ({size // 1000} kB)")
    if size > LIMIT_BYTES:
        sys.exit(f"plot: {png} is over {LIMIT_BYTES // 1000} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    plot(*sys.argv[1:])

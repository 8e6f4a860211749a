# Plot drawn cells

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LIMIT_BYTES = 300_000
GAP_UM = 20.0


def stack_cells(sources):
    """Place the top cell of each GDS in one column, first at the top, with a gap between them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    y = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        y -= box.height()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y -= GAP_UM
        print(f"plot: placed {cell.name} ({box.width():.1f} x {box.height():.1f} um)")
    return layout


def plot(png, sources, width=1200):
    view = lay.LayoutView()
    if len(sources) == 1:
        view.load_layout(sources[0], True)
    else:
        view.show_layout(stack_cells(sources), True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"plot: {properties} is missing, using default colours")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the drawing's own shape
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"plot: wrote {png} ({size // 1000} kB)")
    if size > LIMIT_BYTES:
        sys.exit(f"plot: {png} is over {LIMIT_BYTES // 1000} kB")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py PNG GDS [GDS ...]")
    plot(sys.argv[1], sys.argv[2:])

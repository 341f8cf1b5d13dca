"""Renders a GDS cell to a PNG with KLayout's layer colours: render_png.py GDS CELL PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    "nwell": (64, 20, "#80a0ff"),
    "diff": (65, 20, "#40c040"),
    "tap": (65, 44, "#40a040"),
    "poly": (66, 20, "#e04040"),
    "li1": (67, 20, "#c080ff"),
    "met1": (68, 20, "#4060ff"),
    "met2": (69, 20, "#ff60a0"),
    "met3": (70, 20, "#40e0e0"),
    "capm": (89, 44, "#ffc040"),
    "met4": (71, 20, "#a0a0a0"),
}


def main(gds, cell, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"render_png: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for name, (layer, datatype, colour) in LAYERS.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot = {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: render_png.py GDS CELL PNG")
    main(*sys.argv[1:])

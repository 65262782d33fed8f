"""Draw a PNG of a GDS cell with the kit's layer colours; doc/layout.png is made by
   $PYTHON_EXE layout/plot.py build/layout/whaslice_core.gds whaslice_core doc/layout.png 600 (make layout-plot)
"""

import sys

import klayout.lay as lay

LAYERS = {
    "nwell": ("64/20", "#c8c8ff"),
    "diff": ("65/20", "#50c050"),
    "tap": ("65/44", "#209020"),
    "poly": ("66/20", "#e04040"),
    "li1": ("67/20", "#a060c0"),
    "met1": ("68/20", "#4080ff"),
    "met2": ("69/20", "#e0a000"),
    "met3": ("70/20", "#00b0b0"),
    "capm": ("89/44", "#ff60ff"),
    "met4": ("71/20", "#808080"),
    "met5": ("72/20", "#a05020"),
}


def main(gds, cell, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, (source, colour) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.zoom_fit()
    bbox = layout.cell(cell).dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 800)

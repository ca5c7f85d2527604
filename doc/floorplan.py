import sys

import klayout.lay as lay

from motlay import kit as kits

# LAYERS SHOWN, BOTTOM UP
SHOWN = [
    ("nwell", "#9e9e9e", 0),
    ("tap", "#d88a2a", 1),
    ("diff", "#3aa655", 1),
    ("poly", "#d9342b", 1),
    ("polyres", "#ff70c0", 1),
    ("met1", "#3b6fd6", 2),
    ("met2", "#c04ce0", 2),
    ("met3", "#2dbfbf", 2),
    ("capm", "#f2d43d", 1),
    ("met4", "#8a6a32", 3),
]


def draw(gds: str, png: str, kit_name: str = "sky130", size: int = 900):
    kit = kits.load(kit_name)
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for name, colour, pattern in SHOWN:
        number, datatype = kit.layer(name)
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cells()[0].dbbox()
    height = round(size * box.height() / box.width())
    view.save_image(png, size, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python doc/floorplan.py GDS PNG")
    draw(sys.argv[1], sys.argv[2])

import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = [
    ("64/20", "nwell", 0xc0c0ff), ("65/20", "diff", 0x40c040), ("66/20", "poly", 0xe04040),
    ("67/20", "li", 0x9060c0), ("68/20", "met1", 0x4080ff), ("69/20", "met2", 0xff40ff),
    ("70/20", "met3", 0x40c0c0), ("89/44", "capm", 0xc08000), ("71/20", "met4", 0xa0a000),
    ("72/20", "met5", 0x808080),
]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for source, name, color in layers:
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 700, 700)

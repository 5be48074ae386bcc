# ============================================================================
# plot.py -- PNG of a drawn cell from its GDS, for the README
# ============================================================================
# Run by make layout-plot, which writes doc/ra_caps.png and doc/ra_core.png.

import pya

# IHP SG13G2 GDS layers, bottom first: name, layer, colour
styles = [
    ("Activ",     1, 0x30b030),
    ("GatPoly",   5, 0xd02020),
    ("Metal1",    8, 0x4060ff),
    ("Metal2",   10, 0xc0a000),
    ("Metal3",   30, 0x00a0a0),
    ("Metal4",   50, 0xa000a0),
    ("Metal5",   67, 0x808080),
    ("MIM",      36, 0xff8000),
    ("TopMetal1", 126, 0x202020),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
for name, layer, colour in styles:
    props = pya.LayerPropertiesNode()
    props.source = "%d/0@1" % layer
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer == 126 else 2
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, 900, 640, 0, 0, 0, pya.DBox(), True)

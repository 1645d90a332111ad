import sys

import klayout.lay as lay

# layer, datatype, colour
LAYERS = [
    (31, 0, 0x80c080),   # NWell
    (1, 0, 0x40a040),    # Activ
    (5, 0, 0xd04040),    # GatPoly
    (128, 0, 0xa020a0),  # PolyRes
    (8, 0, 0x4060e0),    # Metal1
    (10, 0, 0xe0a020),   # Metal2
    (30, 0, 0x20b0b0),   # Metal3
    (50, 0, 0x806040),   # Metal4
    (36, 0, 0x909090),   # MIM
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 700, 700, 0, 0, 0, view.box(), False)

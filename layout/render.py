import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer and datatype, fill colour, and whether the layer is filled or outlined.
LAYERS = [
    ((64, 20), 0xc0c0c0, False),  # nwell
    ((65, 20), 0x40a040, True),   # diffusion
    ((66, 20), 0xd04040, True),   # poly
    ((67, 20), 0x8060c0, True),   # li
    ((68, 20), 0x4060ff, True),   # metal1
    ((69, 20), 0xe0a000, True),   # metal2
    ((70, 20), 0x20c0c0, True),   # metal3
    ((71, 20), 0xe040e0, True),   # metal4
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, filled in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if filled else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 800)
print(f"wrote {png}")

import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lifsha_amp.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/lifsha_amp_layout.png"

# GDS layer, colour and dither pattern; implants and markers are left out, so that
# the devices and the wiring show at this scale.
styles = [
    ((64, 20), 0xd8e8d0, 1),   # nwell
    ((65, 20), 0x20a040, 0),   # diffusion
    ((66, 20), 0xd03030, 0),   # poly
    ((68, 20), 0x3060d0, 1),   # metal 1
    ((69, 20), 0xc040c0, 1),   # metal 2
    ((70, 20), 0x20b0b0, 1),   # metal 3
    ((89, 44), 0x906020, 0),   # MIM top plate
    ((71, 20), 0xe09020, 1),   # metal 4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(source, False)
view.clear_layers()
for (number, datatype), colour, pattern in styles:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = 1000
width = round(height * box.width() / box.height())
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)

"""Layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Draw the main layers in flat colours
COLOURS = {
    (64, 20): 0xc0c0ff, (65, 20): 0x40c040, (65, 44): 0x80e080, (66, 20): 0xe04040,
    (67, 20): 0xb080ff, (68, 20): 0x4060ff, (69, 20): 0xff60c0, (70, 20): 0x40c0c0,
    (71, 20): 0xe0a000, (89, 44): 0x806020,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
for (number, datatype), colour in COLOURS.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 700, 850)

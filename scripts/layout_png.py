import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# drawing layers of interest, bottom to top
layers = [
    ((64, 20), "nwell", 0xb0c4de),
    ((65, 20), "diff", 0x2e8b57),
    ((66, 20), "poly", 0xcd2626),
    ((67, 20), "li", 0x9370db),
    ((68, 20), "met1", 0x1e90ff),
    ((69, 20), "met2", 0xff8c00),
    ((70, 20), "met3", 0x8b8b00),
    ((89, 44), "capm", 0x8b4513),
    ((71, 20), "met4", 0x008b8b),
]

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), name, color in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

cell = view.active_cellview().cell
box = cell.dbbox()
width = 1000
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")

# Picture of the drawn orapa60_core with its pins
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build/gds/orapa60_core.gds")
PICTURE = os.path.join(ROOT, "doc/orapa60_core.png")

# main layers, drawn bottom to top; the pin layers carry the port names
LAYERS = [
    ("Activ", 1, 0, 0x2e8b57),
    ("GatPoly", 5, 0, 0xc0392b),
    ("Metal1", 8, 0, 0x3366cc),
    ("Metal2", 10, 0, 0x8e44ad),
    ("Metal5", 67, 0, 0x95a5a6),
    ("MIM", 36, 0, 0xd4ac0d),
    ("TopMetal1", 126, 0, 0xe67e22),
    ("TopMetal2", 134, 0, 0x16a085),
]
PINS = [8, 10, 30, 67, 126, 134]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.5")
view.set_config("text-font", "1")
view.set_config("grid-visible", "false")
view.load_layout(SOURCE, False)
view.max_hier()
view.clear_layers()

for name, layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

for layer in PINS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/2@1"
    properties.frame_color = 0x000000
    properties.fill_color = 0x000000
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)

box = view.active_cellview().cell.dbbox().enlarged(14.0, 4.0)
view.zoom_box(box)
width = 1600
height = int(width * box.height() / box.width())
view.save_image(PICTURE, width, height)
print(f"{PICTURE}: {os.path.getsize(PICTURE) // 1024} kB")

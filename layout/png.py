import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()

# drawing layers only, one colour each
palette = {1: "#2e7d32", 5: "#c62828", 8: "#1565c0", 10: "#ad1457", 30: "#00838f", 50: "#6a1b9a",
           67: "#ef6c00", 36: "#37474f", 126: "#fbc02d", 134: "#8d6e63"}
layout = view.cellview(0).layout()
view.clear_layers()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 0:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    colour = int(palette.get(info.layer, "#9e9e9e")[1:], 16)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.transparent = False
    view.insert_layer(view.end_layers(), node)

box = view.cellview(0).cell.dbbox()
width = 800
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)

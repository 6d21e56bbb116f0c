import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/rxfe_core.gds")
png = os.environ.get("PNG", "doc/rxfe_core_layout.png")
size = int(os.environ.get("PNG_SIZE", "800"))

if not os.path.isfile(gds):
    sys.exit(f"png.py: {gds} is missing, run make layout first")

# LAYERS DRAWN, BOTTOM TO TOP
layers = [
    ("dnwell", 64, 18, "#c0c0c0", 2),
    ("nwell", 64, 20, "#8080ff", 2),
    ("diff", 65, 20, "#00c000", 1),
    ("tap", 65, 44, "#00a0a0", 1),
    ("poly", 66, 20, "#ff0000", 1),
    ("li", 67, 20, "#d0a0ff", 1),
    ("met1", 68, 20, "#4060ff", 1),
    ("met2", 69, 20, "#ff60ff", 1),
    ("met3", 70, 20, "#00e0e0", 5),
    ("capm", 89, 44, "#e0c000", 1),
    ("met4", 71, 20, "#ffa000", 9),
    ("met5", 72, 20, "#606060", 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, color, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, size, size)
print(f"wrote {png}")

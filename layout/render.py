# ==============================================================================
# render.py   PNG of the drawn core from its GDS
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "probe_core.gds")
png = os.path.join(root, "doc", "probe_core_layout.png")
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawn layers shown, as GDS layer and datatype
shown = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
]

if not os.path.exists(gds):
    sys.exit(f"render: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()

# hide every layer that is not listed
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(iterator, node)
    iterator.next()

view.zoom_fit()
view.save_image(png, 1400, 720)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")

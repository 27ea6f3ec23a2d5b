# Layout plot
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py IN.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the TEXT layer and the marker layers (HeatTrans, HeatRes, Substrate), which
# carry the PCells' annotation texts and device names.
hidden = {(63, 0), (51, 0), (52, 0), (40, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.save_image(png, 900, 900)
print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")

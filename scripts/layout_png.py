"""Draws doc/plots/core_layout.png from build/layout/core.gds, in klayout -zz."""

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

print("layout_png: reading build/layout/core.gds")
view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()

# Hide the thick-oxide cover, which would tint the whole cell
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer == 44:
        properties = layers.current().dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

view.save_image("doc/plots/core_layout.png", 1000, 780)
print(f"layout_png: wrote doc/plots/core_layout.png, {os.path.getsize('doc/plots/core_layout.png')} bytes")

# Generates doc/core-layout.png from the GDS that sign-off writes for the core.
# klayout -zz -r layout/plot.py [-rd gds=build/extracted/core.gds] [-rd png=doc/core-layout.png]
import os

import pya

gds = globals().get("gds", "build/extracted/core.gds")
png = globals().get("png", "doc/core-layout.png")
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, implants and markers hide the devices at this scale
hidden = {"nwell.pin", "nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "pwell", "dnwell"}
for layer in view.each_layer():
    name = layer.source_name.lower() if layer.source_name else layer.name.lower()
    if any(word in name for word in hidden):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 900)

# Generates doc/plots/vco_core_layout.png, the plan view of the drawn vco_core, from the GDS
# that layout/vco_core.py writes (make layout-plot).
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# only the pin names of the top cell, not the kit cells' own markers
top.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 25:
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(shape)

view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# cuts and markers only blur a plan view at this scale
hidden = {6, 19, 29, 49, 66, 125, 129, 14, 51, 63, 40, 32}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in hidden or properties.source_datatype not in (0, 2, 25):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_box(top.dbbox().enlarged(30, 15))
view.save_image(png, 1100, 800)

# Picture of the drawn array for the notes, with the kit's layer colours.
# Run as: klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE
import os

import pya

SHOWN = {(30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (126, 0), (125, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 520)
print(f"wrote {png}")

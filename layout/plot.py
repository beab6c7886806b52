import os

import pya

# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (86, 20), (125, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.active_cellview().layout()

# Keep the drawing layers that show the devices and the wiring; implants and cuts only clutter a small picture.
for layer in view.each_layer():
    if layer.source_layer_index >= 0:
        info = layout.get_info(layer.source_layer_index)
    else:
        info = pya.LayerInfo(layer.source_layer, layer.source_datatype)
    layer.visible = (info.layer, info.datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 1000)

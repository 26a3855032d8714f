# Picture of a GDS for the docs: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Wells, implants and markers hide the devices at this scale.
hidden = {(64, 20), (92, 44), (93, 44), (94, 20), (125, 44), (235, 4), (81, 4), (95, 20), (64, 18)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1000, 1000)

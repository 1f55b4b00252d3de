# Layout picture from a GDS file
# klayout -zz -r tools/gdsimage.py -rd gds=build/gds/ota.gds -rd png=doc/img/ota_layout.png -rd lyp=LAYERS.lyp

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Hide the implant, marker and boundary layers, so the picture shows wells, devices and wiring
shown = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (89, 44), (66, 13), (67, 5), (68, 5),
         (69, 5), (70, 5), (71, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1600, 1000)
print(f"gdsimage: wrote {png}")

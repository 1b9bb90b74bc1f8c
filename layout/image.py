import sys

import klayout.lay as lay

gds, properties, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# layers that hide the devices under them
hidden = {"Metal4", "Metal5", "TopMetal1", "TopMetal2", "pSD", "nSD", "Cont", "Via1", "Via2", "Via3", "NWell"}
for layer in view.each_layer():
    if layer.source_layer == 50 or layer.name.split(".")[0] in hidden:
        layer.visible = False

view.save_image(png, 500, 1500)

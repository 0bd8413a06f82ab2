# PNG of a drawn cell from its GDS
# klayout -zz -r layout/plot.py -rd gds=build/layout/shuteye_core.gds -rd png=doc/plots/core_layout.png

import os

import pya

WIDTH = 1200

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Implants, blocks and most markers are hidden, since they would cover the devices.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0),
         (128, 0), (8, 25), (10, 25)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
print(f"wrote {png} ({box.width():.0f} x {box.height():.0f} um)")

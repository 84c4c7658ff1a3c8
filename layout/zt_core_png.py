# PNG of a GDS in the kit's layer colours (klayout -zz -r layout/zt_core_png.py -rd gds=GDS -rd out=PNG)
import os
import pya

width = int(globals().get("width", "1600"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")

# Only drawn layers, with the kit's marker and text layers left out.
for layer in view.each_layer():
    if layer.source_datatype not in (0, 2) or layer.source_layer in (63, 51, 52, 40):
        layer.visible = False

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(out, width, height, 0, 0, 0, box, False)

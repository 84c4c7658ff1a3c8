# PNG of a GDS with the kit's layer colours (klayout -zz -r layout/zt_core_png.py -rd gds=GDS -rd out=PNG)
import os
import pya

technology = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
width = int(globals().get("width", "1600"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(technology)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width()) + 1
view.save_image(out, width, height)

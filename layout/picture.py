import os

import pya

# klayout -zz -rd gds=PATH -rd png=PATH -rd size=WIDTHxHEIGHT -r layout/picture.py
width, height = (int(pixels) for pixels in size.split("x"))  # noqa: F821
view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)  # noqa: F821

import os

import pya

# klayout -zz -rd gds=PATH -rd png=PATH -r flow/routed/picture.py
view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 500, 500)  # noqa: F821

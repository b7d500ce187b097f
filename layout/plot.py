import os

import pya

WIDTH = int(globals().get("width", 760))      # pixels, or as given by -rd
HEIGHT = int(globals().get("height", 460))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, WIDTH, HEIGHT)

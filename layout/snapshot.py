# klayout -zz -r layout/snapshot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png [-rd size=900x960]
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
width, height = (int(side) for side in globals().get("size", "900x960").split("x"))
view.save_image(png, width, height)

# klayout -zz -r flow/snapshot.py -rd gds=build/flow/results/ihp-sg13g2/ctrl_core/base/6_final.gds -rd png=doc/ctrl_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 560, 560)

"""Draws a PNG of a GDS cell with the kit's layer colours, run as klayout -zz -r."""

import os

import pya

source = os.environ["SNAPSHOT_GDS"]
target = os.environ["SNAPSHOT_PNG"]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 1300)

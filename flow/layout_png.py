# Picture of the routed logic for the docs:
#   klayout -zz -r flow/layout_png.py -rd gds=RUN/results/asap7/sadring_logic/base/6_final.gds -rd png=doc/flow_layout.png
# doc/flow_layout.png comes from `signoff sim signoff/sadring.toml flow` at 47037e6 (routed layout).

import os

import pya

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LAYERS = os.path.join(FLOW_HOME, "platforms/asap7/KLayout/asap7.lyp")

# cell outlines and the upper metals only, so the picture stays small and readable
SHOWN = {(100, 0), (235, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 640)

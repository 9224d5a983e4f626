# Writes doc/maize_lfsr_layout.png from the drawn GDS; run after layout/maize_lfsr.py.
import os

import klayout.lay as lay

SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (64, 20), (68, 20), (69, 20), (70, 20), (71, 20)}

view = lay.LayoutView()
view.load_layout("build/gds/maize_lfsr.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image("doc/maize_lfsr_layout.png", 1500, 640)

import os
import sys
from pathlib import Path

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}

source, target = sys.argv[1], sys.argv[2]
pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
height = round(pixels * box.height() / box.width())
view.resize(pixels, height)
view.zoom_box(box)
Path(target).parent.mkdir(parents=True, exist_ok=True)
view.save_image(target, pixels, height)

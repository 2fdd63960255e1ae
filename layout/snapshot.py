import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "milan_ota.gds"
PNG = ROOT / "doc" / "milan_ota_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# The capacitor plates cover the whole cell, so they are left out with Metal4 and the marker layers.
HIDDEN = {(36, 0), (49, 0), (50, 0), (51, 0), (63, 0), (66, 0), (67, 0), (125, 0), (126, 0),
          (129, 0)}

if not GDS.exists():
    sys.exit(f"{GDS} is missing; run make gds first")
view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LYP))
view.max_hier()
for props in view.each_layer():
    key = (props.source_layer, props.source_datatype)
    props.visible = key not in HIDDEN and props.source_datatype == 0
view.zoom_fit()
view.save_image(str(PNG), 400, 1400)
print(f"wrote {PNG.relative_to(ROOT)}")

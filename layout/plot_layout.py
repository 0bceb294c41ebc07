"""Generates docs/nyaqc_core_layout.png, a picture of the drawn core, from its GDS.

    python3 layout/plot_layout.py [GDS] [PNG]     (make layout-png; klayout and pillow of requirements.txt)

Defaults: build/layout/nyaqc_core_fixed.gds -> docs/nyaqc_core_layout.png, drawn with the
kit's layer properties (sg13g2.lyp), all levels flattened in the view, and stored with 128
colours (the hatching compresses poorly in full colour: 104 kB against ~50 kB).
"""
import os
import sys

import klayout.lay as lay
from PIL import Image

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/nyaqc_core_fixed.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/nyaqc_core_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 760)
with Image.open(png) as image:
    image.convert("RGB").quantize(colors=128).save(png, optimize=True)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")

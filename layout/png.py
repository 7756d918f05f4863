import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
gds, png = sys.argv[1], sys.argv[2]
longest = int(sys.argv[3]) if len(sys.argv) > 3 else 760   # pixels on the longer side

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
scale = longest / max(bbox.width(), bbox.height())
width, height = int(bbox.width() * scale), int(bbox.height() * scale)
view.save_image_with_options(png, width, height, 0, 0, 0, bbox.enlarged(2.0, 2.0), False)
print(f"wrote {png}: {width} x {height}")

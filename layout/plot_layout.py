import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(ROOT, "build/gds/ota_core.gds")
png = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc/ota_core_layout.png")
width = int(sys.argv[2]) if len(sys.argv) > 2 else 700

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
print(f"generated {png} from {gds}")

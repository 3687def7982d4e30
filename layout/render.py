import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    lay = db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/opatrak_core.gds")
PNG = os.path.join(ROOT, "build/layout/opatrak_core.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"render: {GDS} is missing, run make layout first")
width = int(sys.argv[1]) if len(sys.argv) > 1 else 1200

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Fit the picture to the core with a small margin
extent = view.active_cellview().cell.dbbox()
extent = extent.enlarged(db.DPoint(extent.width() * 0.04, extent.width() * 0.04))
height = round(width * extent.height() / extent.width())
view.zoom_box(extent)
view.save_image(PNG, width, height)
print(f"{PNG}: {width} x {height} pixels")

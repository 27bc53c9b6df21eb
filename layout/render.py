# Layout picture
import os
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
window = [float(v) for v in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

# Show the drawn layers in their kit colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
height = int(width * 0.6)
view.save_image(png, width, height)
print(f"render: wrote {png}")

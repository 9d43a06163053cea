# Layout picture: klayout -b -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=900]
# Draws the GDS's top cell with the kit's layer colours (sky130A.lyp), all levels.
import os
import klayout.lay as lay

gds = globals().get("gds") or os.environ.get("gds")
png = globals().get("png") or os.environ.get("png")
width = int(globals().get("width") or 900)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
bb = view.active_cellview().layout().top_cell().dbbox()
height = int(width * bb.height() / bb.width())
view.save_image(png, width, height)
print(f"layout_png: {png} ({width} x {height} px) from {gds}")

# doc/core.png from the built core GDS:
#   klayout -zz -r tools/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core.png
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 420)

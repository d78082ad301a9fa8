# Writes a PNG of a GDS: klayout -zz -r layout/snapshot.py -rd gds=... -rd lyp=... -rd png=...
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 800, 800, 0, 0, 0, pya.DBox(), False)

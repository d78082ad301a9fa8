# Writes one PNG of every drawn leaf side by side:
# klayout -zz -r layout/leaves_image.py -rd gds="a.gds b.gds ..." -rd lyp=... -rd png=...
import pya

GAP = 40.0

board = pya.Layout()
board.dbu = 0.001
top = board.create_cell("leaves")
x = 0.0
for path in gds.split():
    source = pya.Layout()
    source.read(path)
    leaf = board.create_cell(source.top_cell().name)
    leaf.copy_tree(source.top_cell())
    box = leaf.dbbox()
    top.insert(pya.DCellInstArray(leaf.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
cell_view = view.create_layout(True)
view.cellview(cell_view).layout().assign(board)
view.cellview(cell_view).cell = view.cellview(cell_view).layout().top_cell()
view.load_layer_props(lyp)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1600, 500, 0, 0, 0, pya.DBox(), False)

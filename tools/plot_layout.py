# Picture of the drawn trim core cells, side by side, from their GDS.
# Run inside KLayout:
#   klayout -zz -r tools/plot_layout.py -rd gds=build/layout -rd out=doc/plots/trimcore_layout.png
import os

import pya

CELLS = ["dtbg", "dtsec_pair", "nonoverlap"]
GAP_UM = 8.0
PIXELS = (1400, 760)

folder = globals().get("gds", "build/layout")
out = globals().get("out", "doc/plots/trimcore_layout.png")

# one layout holding a copy of each cell, placed west to east with bottoms aligned
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("trimcore")
x = 0.0
for name in CELLS:
    path = os.path.join(folder, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"plot_layout: no {path}; run make layout first")
    source = pya.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        raise SystemExit(f"plot_layout: {path} has no cell {name}")
    copy = sheet.create_cell(name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    place = pya.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(copy.cell_index(), place))
    x += box.width() + GAP_UM

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(sheet)
view.cellview(index).cell_name = "trimcore"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
else:
    view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, *PIXELS)
print(f"plot_layout: wrote {out}")

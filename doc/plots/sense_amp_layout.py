# The four drawn leaves side by side: klayout -zz -r doc/plots/sense_amp_layout.py -rd out=PNG
import os

import pya

merged = os.path.join("build", "layout", "leaves.gds")
layout = pya.Layout()
top = layout.create_cell("sense_amp_leaves")
x = 0.0
for name in ["cdu", "trim_dac", "sa_latch", "colmux"]:
    part = pya.Layout()
    part.read(os.path.join("build", "layout", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
layout.write(merged)

view = pya.LayoutView()
view.load_layout(merged)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(out, 760, 520)

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["auccfd_cfd", "auccfd_postamp", "auccfd_zcd"]
GAP_UM = 20.0

build, output = sys.argv[1], sys.argv[2]

# One layout with the three cells in a row, each with its name underneath
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("auccfd_core")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(os.path.join(build, f"{name}.gds"))
    source = part.cell(name)
    target = combined.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
path = os.path.join(build, "auccfd_core.gds")
combined.write(path)
view.load_layout(path, True)
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1400, 520)

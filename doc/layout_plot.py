import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["sample_hold", "buffer_pair", "trim_dac"]

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/gds")
parser.add_argument("--output", default="doc/layout.png")
parser.add_argument("--width", type=int, default=1200)
args = parser.parse_args()

# the three cells side by side under one top, 10 um apart
layout = db.Layout()
top = layout.create_cell("core")
x = 0.0
for name in CELLS:
    layout.read(os.path.join(args.gds, name + ".gds"))
    cell = layout.cell(name)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
merged = os.path.join(args.gds, "core.gds")
layout.write(merged)

view = lay.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
height = int(args.width * top.dbbox().height() / top.dbbox().width()) + 40
view.save_image(args.output, args.width, height)

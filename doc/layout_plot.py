import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/gds")
parser.add_argument("--output", default="doc/layout.png")
parser.add_argument("--width", type=int, default=520)
args = parser.parse_args()

# the column macro, its lower edge (outputs and trim code) at the bottom
path = os.path.join(args.gds, "locds.gds")
layout = db.Layout()
layout.read(path)
box = layout.top_cell().dbbox()

view = lay.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
height = int(args.width * box.height() / box.width())
view.save_image(args.output, args.width, height)

# generates doc/residue_layout.png: the drawn residue stage from build/layout/residue.gds in the kit's layer colours
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# keep the block's aspect ratio at 700 pixels across
box = view.active_cellview().cell.dbbox()
view.save_image(png, 700, round(700 * box.height() / box.width()))

# renders a GDS as a PNG in the kit's colours, for doc/stork_core_layout.png and
# doc/stork_ctrl_layout.png; python, because magic's plot pnm draws almost none of the
# kit's layers in a session without a display
# $PYTHON_EXE layout/picture.py build/layout/stork_core.gds doc/stork_core_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 900
view.save_image(png, width, int(round(width * box.height() / box.width())) + 20)

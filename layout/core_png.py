# Renders build/layout/core.gds to doc/core.png with the kit's layer colours.
# Run from the project's root: klayout -zz -r layout/core_png.py
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/core.png", 260, 1400, 0, 0, 0, db.DBox(), False)

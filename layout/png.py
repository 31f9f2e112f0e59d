# ----------------------------------------------------------------------------
# png.py  picture of the drawn CCRO core
# ----------------------------------------------------------------------------

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by klayout -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 780)  # noqa: F821, set by klayout -rd

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 3 else (1600, 800)
view.save_image(sys.argv[2], width, height)

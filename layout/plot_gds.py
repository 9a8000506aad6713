# Picture of a drawn cell in the kit's layer colours: $PYTHON_EXE layout/plot_gds.py CELL.gds CELL.png [width height]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) > 4 else (900, 900)
view.save_image(png, width, height)

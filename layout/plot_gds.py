# Picture of a drawn cell in the kit's layer colours: $PYTHON_EXE layout/plot_gds.py CELL.gds CELL.png [x1,y1,x2,y2]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# optional window in um
if len(sys.argv) > 3:
    x1, y1, x2, y2 = (float(v) for v in sys.argv[3].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))

view.save_image(png, 2400, 1400)

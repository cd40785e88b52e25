# Picture of the rectifier core for doc/: klayout -zz -r layout/picture.py, after make layout

import os
import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/rectifier.gds"
PICTURE = "doc/rectifier_layout.png"

if not os.path.exists(GDS):
    raise SystemExit("%s is missing; run make layout first" % GDS)
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 900, 500)
print("wrote " + PICTURE)

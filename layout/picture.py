# PNG of a GDS in the kit's layer colours:
#   klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS]
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
pixels = int(globals().get("width", 500))
view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.03))
view.save_image(png, pixels, int(pixels * box.height() / box.width()) + 1)

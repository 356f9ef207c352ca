# ============================================================================
# picture.py   PNG of a layout for the documents
# ============================================================================
# Run by KLayout: klayout -zz -rd gds=GDS -rd png=PNG -rd width=PIXELS -r layout/picture.py

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
pixels = int(width)
view.zoom_box(box)
view.save_image(png, pixels, max(1, int(pixels * box.height() / box.width())))

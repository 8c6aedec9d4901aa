# Magic plots PNM and PostScript but no PNG, so the picture of the layout
# is drawn with KLayout's layout view.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# The kit's stipples alias into noise at this scale, so every layer is drawn
# as an outline with a light solid fill.
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.dither_pattern = 1
    properties.transparent = True
    view.set_layer_properties(layers, properties)
    layers.next()

# labels are drawn to the right of their points, so the margin is wider there
box = view.cellview(0).layout().top_cell().dbbox()
extent = db.DBox(box.left - 5, box.bottom - 14, box.right + 12, box.top + 5)

# scale bar
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, box.bottom - 8)
bar.p2 = db.DPoint(box.left + 20, box.bottom - 8)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = "20 um"
view.set_config("ruler-color", "#000000")
view.insert_annotation(bar)

view.zoom_box(extent)
view.save_image(png, width, round(width * extent.height() / extent.width()))

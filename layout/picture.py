# Generates the pictures of the drawn cells for the datasheet
import os
import pya

LONG_SIDE = 600
MARGIN = 0.05

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(input, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# frame the top cell with a small margin
layout = view.cellview(0).layout()
top = layout.top_cell()
view.select_cell(top.cell_index(), 0)
box = top.dbbox()
margin = MARGIN * max(box.width(), box.height())
box = box.enlarged(margin, margin)
view.zoom_box(box)

# keep the aspect ratio of the cell on the long side
if box.width() >= box.height():
    width, height = LONG_SIDE, round(LONG_SIDE * box.height() / box.width())
else:
    width, height = round(LONG_SIDE * box.width() / box.height()), LONG_SIDE
view.save_image_with_options(output, width, height, 0, 0, 0, box, False)

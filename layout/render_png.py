# KLayout script: klayout -zz -r layout/render_png.py -rd gds=GDS -rd png=PNG
import os

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(True)

# lay the strip on its side, bottom to the left
top.transform(pya.Trans(pya.Trans.R270))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 2400, 260)

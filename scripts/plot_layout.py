import sys

import klayout.lay as lay

# usage: plot_layout.py CELL.gds OUT.png [width_px]
source, target = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 700

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox()
height = max(100, int(width * box.height() / box.width()))
view.save_image(target, width, height)

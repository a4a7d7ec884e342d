# Pictures of the primitives' test cells for their datasheets, drawn from build/gds/ with the
# kit's KLayout colours. Run from the project's root after `make build`:
#   klayout -zz -r doc/draw_cells.py
import os

import klayout.lay as lay

# cell, pixels per um
CELLS = [("lacon_pair_cc", 40), ("lacon_pair_ic", 40), ("lacon_pair_cc_small", 40), ("lacon_pair_pmos", 40),
         ("lacon_mirror_bias", 30), ("lacon_mirror_load", 30),
         ("lacon_array_m6", 40), ("lacon_array_unit", 40), ("lacon_array_two_rows", 40),
         ("lacon_res_rz", 30), ("lacon_res_segments", 30),
         ("lacon_cap_cc", 16)]
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
BORDER = 20

for cell, pixels in CELLS:
    view = lay.LayoutView()
    view.load_layout(os.path.join("build", "gds", f"{cell}.gds"), True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(box.width() * pixels) + 2 * BORDER
    height = int(box.height() * pixels) + 2 * BORDER
    view.save_image(os.path.join("doc", f"{cell}.png"), width, height)
    print(f"doc/{cell}.png {box.width():.2f} x {box.height():.2f} um")

# Pictures of the guard ring of lacon_pair_cc for doc/guard_ring.rst, the whole ring and its
# lower left corner, drawn from build/gds/ with the kit's KLayout colours. Run from the
# project's root after `make build`:
#   .venv/bin/python doc/draw_guard_ring.py
import fnmatch
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.path.join("build", "gds", "lacon_pair_cc.gds")
PATTERN = "*_ring"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CORNER = 3.0                # um shown of the corner

view = lay.LayoutView()
view.load_layout(GDS, True)
layout = view.active_cellview().layout()
rings = [cell for cell in layout.each_cell() if fnmatch.fnmatchcase(cell.name, PATTERN)]
if len(rings) != 1:
    sys.exit(f"{GDS}: {len(rings)} cells match {PATTERN}, expected one")
ring = rings[0]
view.select_cell(ring.cell_index(), 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

box = ring.dbbox()
corner = db.DBox(box.left, box.bottom, box.left + CORNER, box.bottom + CORNER)
for name, area, pixels_per_um in [("guard_ring.png", box, 30), ("guard_ring_corner.png", corner, 150)]:
    view.zoom_box(area)
    out = os.path.join("doc", name)
    view.save_image(out, int(area.width() * pixels_per_um) + 20, int(area.height() * pixels_per_um) + 20)
    print(f"{out}: {ring.name}, {area.width():.2f} x {area.height():.2f} um")

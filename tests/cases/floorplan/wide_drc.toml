# DRC of the op-amp laid out from tests/cases/floorplan/wide.toml, which tests/test_floorplan.py builds
name = "floorplan_wide"
kind = "analog"
kit = "sky130"

[library]
cells = ["miller_ota"]
layout = "build/floorplan_wide/gds/{cell}.gds"
schematic = "build/floorplan_wide/spice/{cell}.spice"

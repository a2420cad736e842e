# Test input of tests/make_targets.tcl: one schematic leaf and one drawn cell
[library]
cells = ["ashen_case_leaf"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "ashen_case"
layout = "build/layout/ashen_case.gds"
schematic = "build/lvs/ashen_case.spice"

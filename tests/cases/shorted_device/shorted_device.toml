kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.6
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.0
temp = 125

[library]
cells = ["shorted_device"]
schematic = "tests/cases/shorted_device/{cell}.spice"
layout = "build/cases/shorted_device/{cell}.gds"

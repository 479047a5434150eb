# Routes and switch of the extraction's test cell extraction_switch, in the cell's own coordinates (um): a
# switch_w25 with its lower left corner at (20, 20), Metal3 stubs from A and B out to TopMetal2 landings on via
# stacks, and a 2 um route from each landing to a pin
[[route]]
name = "in"
layer = "TopMetal2"
width_um = 2.0
points = [[-48.0, 31.29], [12.0, 31.29]]

[[route]]
name = "out"
layer = "TopMetal2"
width_um = 2.0
points = [[53.765, 22.83], [113.765, 22.83]]

[[cell]]
name = "XS1"
cell = "switch_w25"
box = [20.0, 20.0, 45.765, 33.02]
pins = {A = {layer = "Metal3", at = [19.5, 31.29]}, B = {layer = "Metal3", at = [46.265, 22.83]}, CTRL = {layer = "Metal2", at = [44.705, 19.5]}, VSS = "VSS"}

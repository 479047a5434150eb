# Routes of the extraction's test cell extraction_pair, in the cell's own coordinates (um): two spiral cells
# side by side at 30 um between their traces, joined by a route from the first's LB pad to the second's LA pad
[[route]]
name = "in_lead"
width_um = 8.0
points = [[58.0, 107.0], [58.0, 92.0]]

[[route]]
name = "link"
layer = "TopMetal2"
width_um = 8.0
points = [[38.0, 107.0], [38.0, 60.0], [156.0, 60.0], [156.0, 107.0]]

[[route]]
name = "out_lead"
width_um = 8.0
points = [[136.0, 107.0], [136.0, 80.0]]

# A route file whose route takes a diagonal step, for the extraction tests
[[route]]
name = "link"
width_um = 8.0
points = [[38.0, 107.0], [60.0, 60.0]]

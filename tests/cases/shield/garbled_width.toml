# Shield declaration case: garbled_width

[[shield]]
name = "route"
net = "VSS"
wire = "SIG"
layer = "m3"
below = "m2"
above = "m4"
width = "wide"
spacing = 0.5
shield_width = 0.5
path = [[0.0, 0.0], [40.0, 0.0], [40.0, 20.0], [80.0, 20.0]]

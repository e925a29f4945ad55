# Shielded stretch with two bends

[[shield]]
name = "route"
net = "VSS"
wire = "SIG"
layer = "m9"
below = "m2"
above = "m4"
width = 0.5
spacing = 0.5
shield_width = 0.5
path = [[0.0, 0.0], [20.0, 0.0], [20.0, 10.0], [30.0, 10.0]]

# Shield declaration case: same_net

[[shield]]
name = "route"
net = "SIG"
wire = "SIG"
layer = "m3"
below = "m2"
above = "m4"
width = 0.5
spacing = 0.5
shield_width = 0.5
path = [[0.0, 0.0], [40.0, 0.0], [40.0, 20.0], [80.0, 20.0]]

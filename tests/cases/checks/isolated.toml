# One n-MOS in an isolated ring

[[ring]]
name = "guard"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MN"]

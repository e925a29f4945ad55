# One n-MOS in an isolated ring

[[ring]]
name = "guard"
kind = "isolated"
net = "VSS"
encloses = ["MN"]

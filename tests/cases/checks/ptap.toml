# One n-MOS in a substrate ring

[[ring]]
name = "guard"
kind = "ptap"
net = "VSS"
encloses = ["MN"]

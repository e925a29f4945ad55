# One n-MOS in a substrate ring

[[ring]]
name = "guard"
kind = "deep_nwell"
net = "VSS"
encloses = ["MN"]

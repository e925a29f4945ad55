[[ring]]
name = "core"
kind = "isolated"
net = "VSS"
encloses = ["M1"]

[[ring]]
name = "core"
kind = "guard"
net = "VSS"
encloses = ["M1"]

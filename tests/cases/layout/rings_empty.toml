[[ring]]
name = "core"
kind = "ptap"
net = "VSS"
encloses = []

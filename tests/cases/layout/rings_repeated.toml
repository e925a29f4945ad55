[[ring]]
name = "core"
kind = "ptap"
net = "VSS"
encloses = ["M1"]

[[ring]]
name = "core"
kind = "ntap"
net = "VDD"
encloses = ["M2"]

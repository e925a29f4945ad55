# Two substrate rings that hold equal devices

[[ring]]
name = "left"
kind = "ptap"
net = "VSS"
encloses = ["MA"]

[[ring]]
name = "right"
kind = "ptap"
net = "VSS"
encloses = ["MB"]

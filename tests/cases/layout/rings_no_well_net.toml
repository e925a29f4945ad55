[[ring]]
name = "core"
kind = "deep_nwell"
net = "VSS"
encloses = ["M1"]

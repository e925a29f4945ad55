# Mirror rings with a dummy count on the NMOS ring that is no number
[[ring]]
name = "nmos_mirror"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MNREF", "MNOUT", "MNCASREF", "MNCASOUT"]
dummies = "four"

[[ring]]
name = "pmos_mirror"
kind = "ntap"
net = "VDD"
encloses = ["MPREF", "MPOUT", "MPCASREF", "MPCASOUT"]
dummies = 4

[[ring]]
name = "substrate"
kind = "ptap"
net = "VSS"
encloses = ["nmos_mirror", "pmos_mirror"]

# Mirror rings with one dummy too many on the NMOS ring
[[ring]]
name = "nmos_mirror"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MNREF", "MNOUT", "MNCASREF", "MNCASOUT"]
dummies = 5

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

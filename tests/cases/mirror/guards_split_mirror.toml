# Mirror rings with the NMOS output cascodes left out of their mirror's ring
[[ring]]
name = "nmos_mirror"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MNREF", "MNOUT", "MNCASREF"]
dummies = 4

[[ring]]
name = "pmos_mirror"
kind = "ntap"
net = "VDD"
encloses = ["MPREF", "MPOUT", "MPCASREF", "MPCASOUT", "MNCASOUT"]
dummies = 4

[[ring]]
name = "substrate"
kind = "ptap"
net = "VSS"
encloses = ["nmos_mirror", "pmos_mirror"]

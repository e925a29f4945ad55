# Mirror rings with the NMOS mirror declared twice and the PMOS mirror in no ring
[[ring]]
name = "nmos_mirror"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MNREF", "MNOUT", "MNCASREF", "MNCASOUT"]
dummies = 4

[[ring]]
name = "nmos_again"
kind = "ptap"
net = "VSS"
encloses = ["MNREF", "MNOUT", "MNCASREF", "MNCASOUT"]
dummies = 4

[[ring]]
name = "substrate"
kind = "ptap"
net = "VSS"
encloses = ["nmos_mirror", "nmos_again"]

# Comparator rings that hold the tail twice

[[ring]]
name = "pmos_set_side"
kind = "ntap"
net = "VDD"
encloses = ["MHBP2", "MHBP1", "MISP", "MRXP", "MRLP", "MLPP"]

[[ring]]
name = "nmos_isolation"
kind = "isolated"
net = "VSS"
well_net = "VDD"
encloses = ["MHBN2", "MHBN1", "MISN", "MLNP", "MINP", "MTAIL", "MINN", "MLNN", "MIRN", "MHQN1", "MHQN2"]

[[ring]]
name = "pmos_reset_side"
kind = "ntap"
net = "VDD"
encloses = ["MTAIL", "MLPN", "MRLN", "MRXN", "MIRP", "MHQP1", "MHQP2"]

[[ring]]
name = "substrate"
kind = "ptap"
net = "VSS"
encloses = ["pmos_set_side", "nmos_isolation", "pmos_reset_side"]

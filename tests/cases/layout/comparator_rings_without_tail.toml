# Comparator rings that leave the tail out

[[ring]]
name = "nmos_isolation"
kind = "deep_nwell"
net = "VSS"
well_net = "VDD"
encloses = ["MINP", "MINN", "MLNP", "MLNN", "MISN", "MIRN", "MHQN1", "MHQN2", "MHBN1", "MHBN2"]

[[ring]]
name = "pmos_well"
kind = "ntap"
net = "VDD"
encloses = ["MLPP", "MLPN", "MRLP", "MRLN", "MRXP", "MRXN", "MISP", "MIRP", "MHQP1", "MHQP2", "MHBP1", "MHBP2"]

[[ring]]
name = "substrate"
kind = "ptap"
net = "VSS"
encloses = ["nmos_isolation", "pmos_well"]

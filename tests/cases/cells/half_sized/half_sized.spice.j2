* half_sized, {{ kit.name }}
.subckt half_sized A Y VDD VSS
{{ mos("MN", "nmos", "Y", "A", "VSS", "VSS", size.n) }}
{{ mos("MP", "pmos", "Y", "A", "VDD", "VDD", size.p) }}
.ends half_sized

* one_kit, {{ kit.name }}
.subckt one_kit A Y VDD VSS
{{ mos("MN", "nmos", "Y", "A", "VSS", "VSS", size.n) }}
{{ mos("MP", "pmos", "Y", "A", "VDD", "VDD", size.p) }}
.ends one_kit

* strongarm_comparator, {{ kit.name }}
.subckt strongarm_comparator CLK INP INN CMP VDD VSS
* input pair and tail
{{ mos("MTAIL", "nmos", "tail", "CLK", "VSS", "VSS", size.tail) }}
{{ mos("MINP", "nmos", "xp", "INP", "tail", "VSS", size.pair) }}
{{ mos("MINN", "nmos", "xn", "INN", "tail", "VSS", size.pair) }}

* cross-coupled latch
{{ mos("MLNP", "nmos", "latp", "latn", "xp", "VSS", size.latch_n) }}
{{ mos("MLNN", "nmos", "latn", "latp", "xn", "VSS", size.latch_n) }}
{{ mos("MLPP", "pmos", "latp", "latn", "VDD", "VDD", size.latch_p) }}
{{ mos("MLPN", "pmos", "latn", "latp", "VDD", "VDD", size.latch_p) }}

* reset while CLK is low
{{ mos("MRLP", "pmos", "latp", "CLK", "VDD", "VDD", size.reset) }}
{{ mos("MRLN", "pmos", "latn", "CLK", "VDD", "VDD", size.reset) }}
{{ mos("MRXP", "pmos", "xp", "CLK", "VDD", "VDD", size.reset) }}
{{ mos("MRXN", "pmos", "xn", "CLK", "VDD", "VDD", size.reset) }}

* output inverters, both low in reset
{{ mos("MISN", "nmos", "set", "latp", "VSS", "VSS", size.inverter_n) }}
{{ mos("MISP", "pmos", "set", "latp", "VDD", "VDD", size.inverter_p) }}
{{ mos("MIRN", "nmos", "rst", "latn", "VSS", "VSS", size.inverter_n) }}
{{ mos("MIRP", "pmos", "rst", "latn", "VDD", "VDD", size.inverter_p) }}

* NOR latch that holds CMP until the next decision
{{ mos("MHQN1", "nmos", "CMP", "rst", "VSS", "VSS", size.hold_n) }}
{{ mos("MHQN2", "nmos", "CMP", "cmpb", "VSS", "VSS", size.hold_n) }}
{{ mos("MHQP1", "pmos", "norq", "rst", "VDD", "VDD", size.hold_p) }}
{{ mos("MHQP2", "pmos", "CMP", "cmpb", "norq", "VDD", size.hold_p) }}
{{ mos("MHBN1", "nmos", "cmpb", "set", "VSS", "VSS", size.hold_n) }}
{{ mos("MHBN2", "nmos", "cmpb", "CMP", "VSS", "VSS", size.hold_n) }}
{{ mos("MHBP1", "pmos", "norb", "set", "VDD", "VDD", size.hold_p) }}
{{ mos("MHBP2", "pmos", "cmpb", "CMP", "norb", "VDD", size.hold_p) }}
.ends strongarm_comparator

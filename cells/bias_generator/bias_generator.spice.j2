* bias_generator, {{ kit.name }}
{% macro stack(name, kind, drain, gate, source, body, size, count) %}
{% for index in range(1, count + 1) %}
{{ mos(name ~ "_" ~ index, kind, drain if index == count else name|lower ~ "_" ~ index, gate, source if index == 1 else name|lower ~ "_" ~ (index - 1), body, size) }}
{% endfor %}
{% endmacro %}
.subckt bias_generator VREF IOTA ICMP VCMI VCMO VDD VSS
* divider of VREF: the fraction that the bias resistor carries, and the input common mode
{{ res("RDTOP", "VREF", "vcr", "VSS", size.divider_top, "divider") }}
{{ res("RDMID", "vcr", "vfr", "VSS", size.divider_middle, "divider") }}
{{ res("RDBOT", "vfr", "VSS", "VSS", size.divider_bottom, "divider") }}

* amplifier that holds the bias resistor's top at the fraction, its pair in a well of its own
{{ mos("MAP", "pmos", "da", "vfr", "ta", "ta", size.amplifier_pair) }}
{{ mos("MAN", "pmos", "vg", "vr", "ta", "ta", size.amplifier_pair) }}
{{ mos("MALA", "nmos", "da", "da", "VSS", "VSS", size.amplifier_load) }}
{{ mos("MALB", "nmos", "vg", "da", "VSS", "VSS", size.amplifier_load) }}
{{ stack("MATAIL", "pmos", "ta", "vbp", "VDD", "VDD", size.mirror, size.quarter_stack) }}

* follower onto the bias resistor, whose current the master diode carries, the amplifier's dominant
* pole on the follower's gate, and the master line's decoupling to VDD
{{ mos("MFOLLOW", "nmos", "vbp", "vg", "vr", "VSS", size.follower) }}
{{ mos("MCG", "nmos", "VSS", "vg", "VSS", "VSS", size.compensation) }}
{{ res("RBIAS", "vr", "VSS", "VSS", size.bias) }}
{{ mos("MMASTER", "pmos", "vbp", "vbp", "VDD", "VDD", size.master) }}
{{ mos("MCBP", "pmos", "VDD", "vbp", "VDD", "VDD", size.decoupling) }}

* outputs
{{ mos("MOTA", "pmos", "IOTA", "vbp", "VDD", "VDD", size.master) }}
{{ stack("MCMP", "pmos", "ICMP", "vbp", "VDD", "VDD", size.mirror, size.quarter_stack) }}

* start-up: without a copy of the master's current the kick line rises with VDD and a weak leg from VREF,
* in a well of its own, holds it up, so the start device pulls the master line down; the copy's diode
* then pulls the kick line low. The leg runs from VREF with its gate on VSS, because a leg from VDD would
* carry femtoamperes at the slow corner and let a few nanoamperes of copy stop the start, and a gate on
* the divider's tap would leak a nanoampere into it.
{{ mos("MSTART", "nmos", "vbp", "kick", "VSS", "VSS", size.start) }}
{{ stack("MSENSE", "pmos", "sn", "vbp", "VDD", "VDD", size.mirror, size.sense_stack) }}
{{ mos("MSENSED", "nmos", "sn", "sn", "VSS", "VSS", size.amplifier_load) }}
{{ mos("MKILL", "nmos", "kick", "sn", "VSS", "VSS", size.kill) }}
{{ stack("MPULL", "pmos", "kick", "VSS", "VREF", "VREF", size.pull, size.pull_stack) }}
{{ mim("CKICK", "kick", "VDD", size.kick) }}

* input common mode: follower of the divider's tap
{{ mos("MCIP", "pmos", "dci", "vcr", "tci", "tci", size.follower_pmos) }}
{{ mos("MCIN", "pmos", "VCMI", "VCMI", "tci", "tci", size.follower_pmos) }}
{{ mos("MCILA", "nmos", "dci", "dci", "VSS", "VSS", size.amplifier_load) }}
{{ mos("MCILB", "nmos", "VCMI", "dci", "VSS", "VSS", size.amplifier_load) }}
{{ stack("MCITAIL", "pmos", "tci", "vbp", "VDD", "VDD", size.mirror, size.quarter_stack) }}

* output common mode: half of VDD between two equal diodes, each in a well of its own, filtered and followed
{{ mos("MHALFHI", "pmos", "vmid", "vmid", "VDD", "VDD", size.half) }}
{{ mos("MHALFLO", "pmos", "VSS", "VSS", "vmid", "vmid", size.half) }}
{{ mos("MCMID", "nmos", "VSS", "vmid", "VSS", "VSS", size.filter) }}
{{ mos("MCOP", "nmos", "dco", "vmid", "tco", "VSS", size.follower_nmos) }}
{{ mos("MCON", "nmos", "VCMO", "VCMO", "tco", "VSS", size.follower_nmos) }}
{{ mos("MCOLA", "pmos", "dco", "dco", "VDD", "VDD", size.follower_load) }}
{{ mos("MCOLB", "pmos", "VCMO", "dco", "VDD", "VDD", size.follower_load) }}
{{ mos("MCOTAIL", "nmos", "tco", "da", "VSS", "VSS", size.follower_tail) }}
{{ mos("MCVCMO", "nmos", "VSS", "VCMO", "VSS", "VSS", size.filter) }}
.ends bias_generator

# An inverter sized for sky130 alone

[sky130]
n = { w = 0.42, l = 0.15 }
p = { w = 0.84, l = 0.15, nf = 2 }

# An inverter whose pmos has no size

[sky130]
n = { w = 0.42, l = 0.15 }

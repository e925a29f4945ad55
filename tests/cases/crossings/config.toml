# Two corners and the project's two comparator rows, for the crossings table's tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold_low_supply"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "comparator_hold"
figure = "comparator.hold_errors"
max = 0

[[spec]]
name = "comparator_offset_systematic"
figure = "comparator.offset_mv"
min = -1
max = 1

* a MIM card with a multiplier, which the array doesn't draw
.subckt multiplied A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
.ends multiplied

* a MIM card with no length
.subckt short_card A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=11.03
.ends short_card

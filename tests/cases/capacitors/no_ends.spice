* mim_array_4x4, cut short before its .ends
.subckt mim_array_4x4 A_TOP A_BOTTOM B_TOP B_BOTTOM VSS
X0 A_TOP A_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03

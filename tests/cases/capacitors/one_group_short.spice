* mim_array_4x4 with one unit of group A missing
.subckt mim_array_4x4 A_TOP A_BOTTOM B_TOP B_BOTTOM VSS
X0 A_TOP A_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 A_TOP A_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 A_TOP A_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X3 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X5 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X6 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X7 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X8 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X9 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X10 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X11 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X12 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X13 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X14 B_TOP B_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 A_BOTTOM A_TOP 5e-14
.ends mim_array_4x4

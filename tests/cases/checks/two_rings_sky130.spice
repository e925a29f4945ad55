* Two equal n-MOS, each in a ring of its own, sky130
.subckt two_rings D G VSS
XMA D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2
XMB D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2
.ends two_rings

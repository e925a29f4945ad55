* Synthetic ring cell, sky130. MOUT is drawn outside the ring.
.subckt synthetic D G VSS
XMN D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2
XMOUT D G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2
.ends synthetic

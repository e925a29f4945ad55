* Synthetic ring cell, sg13g2. MOUT is drawn outside the ring.
.subckt synthetic D G VSS
XMN D G VSS VSS sg13_lv_nmos w=1u l=0.2u
XMOUT D G VSS VSS sg13_lv_nmos w=0.5u l=0.2u
.ends synthetic

* a subcircuit that is never closed
.subckt unclosed d g s VSS
XM1 d g s VSS sg13_lv_nmos w=2u l=0.5u

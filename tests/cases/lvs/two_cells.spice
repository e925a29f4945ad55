* two subcircuits, where the writer takes one
.subckt first d g s VSS
XM1 d g s VSS sg13_lv_nmos w=2u l=0.5u
.ends first
.subckt second d g s VSS
XM1 d g s VSS sg13_lv_nmos w=2u l=0.5u
.ends second

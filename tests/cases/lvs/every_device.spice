* every device kind that the SG13G2 deck's cards take, for the LVS netlist writer
.subckt every_device d g s sig top bot VDD VSS
XM1 d g s VSS sg13_lv_nmos w=2u l=0.5u
XM2 d g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1 top bot cap_cmim w=10u l=10u
XD1 VSS sig dantenna w=0.45u l=0.45u
.ends every_device

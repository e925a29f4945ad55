* a device that the deck's cards give no letter
.subckt unknown_model d g s VSS
XM1 d g s VSS sg13_hv_nmos w=2u l=0.5u
.ends unknown_model

* a diode card without its width
.subckt diode_without_w a b
XD1 a b dantenna l=0.45u
.ends diode_without_w

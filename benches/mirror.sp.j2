* Cascoded 1:4 mirror output currents, {{ kit.name }}

* supply, 1 uA into each reference, outputs held at mid-supply
VDD vdd 0 {vdd}
IREFN vdd irefn dc 1u
IREFP irefp 0 dc 1u
VOUTN ioutn 0 {vdd/2}
VOUTP ioutp 0 {vdd/2}

* hold each cascode gate a sixth of the supply beyond its mirror gate
BVCN vcn 0 v=v(irefn)+{vdd/6}
BVCP vcp 0 v=v(irefp)-{vdd/6}

XDUT irefn ioutn vcn irefp ioutp vcp vdd 0 cascoded_mirror_1to4

.control
op
let iout_n = -i(voutn) * 1e6
let iout_p = i(voutp) * 1e6
let error_n = (iout_n / 4 - 1) * 100
let error_p = (iout_p / 4 - 1) * 100
echo "iout_n_ua = $&iout_n"
echo "iout_p_ua = $&iout_p"
echo "ratio_error_n_pct = $&error_n"
echo "ratio_error_p_pct = $&error_p"
.endc
.end

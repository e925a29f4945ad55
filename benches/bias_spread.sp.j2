* Bias generator operating point, one mismatch sample a run, {{ kit.name }}
{% set vref = {"sky130": 1.2, "sg13g2": 1.0}[kit.name] %}
{% set size = sizes_of("bias_generator") %}
{% set fraction = size.divider_bottom.m / (size.divider_top.m + size.divider_middle.m + size.divider_bottom.m) %}

* supply, the node's reference and the generator with the OTA's reference diode on IOTA
VDD vdd 0 {vdd}
VREF vref 0 {{ vref }}
XDUT vref iota icmp vcmi vcmo vdd 0 bias_generator
VIOTA iota diode 0
{{ mos("MDIODE", "nmos", "diode", "diode", "0", "0", {"w": 5.0, "l": 4.0, "m": 2}) }}
VICMP icmp half 0
EHALF half 0 vdd 0 0.5

* replica of the bias resistor, which draws its own mismatch
VRES rtop 0 {{ '%.6g' % (fraction * vref) }}
{{ res("RREPLICA", "rtop", "0", "0", size.bias) }}

.control
op
let iota_ua = 1e6 * i(viota)
let hand_ua = -1e6 * i(vres)
let iota_error_pct = 100 * (iota_ua / hand_ua - 1)
let vcmi_error_mv = 1000 * (v(vcmi) - 0.3)
let vcmo_error_mv = 1000 * (v(vcmo) - v(vdd) / 2)
print iota_ua hand_ua iota_error_pct vcmi_error_mv vcmo_error_mv
.endc

.end

* Bias generator current, start-up, common-mode references and ripple, {{ kit.name }}
{% set vref = {"sky130": 1.2, "sg13g2": 1.0}[kit.name] %}
{% set size = sizes_of("bias_generator") %}
{% set fraction = size.divider_bottom.m / (size.divider_top.m + size.divider_middle.m + size.divider_bottom.m) %}

* supply with its ramp and ripple, both set by alter, and the node's reference
VDD vdd vrip pwl(0 {vdd} 1 {vdd})
VRIP vrip 0 dc 0 sin(0 0 1meg)
VREF vref 0 {{ vref }}

* generator; the OTA's reference diode on IOTA and mid-supply on ICMP, each through an ammeter
XDUT vref iota icmp vcmi vcmo vdd 0 bias_generator
VIOTA iota diode 0
{{ mos("MDIODE", "nmos", "diode", "diode", "0", "0", {"w": 5.0, "l": 4.0, "m": 2}) }}
VICMP icmp half 0
EHALF half 0 vdd 0 0.5

* replica of the bias resistor, for the hand value of the current at this corner
VRES rtop 0 {{ '%.6g' % (fraction * vref) }}
{{ res("RREPLICA", "rtop", "0", "0", size.bias) }}

* reset switches of the front end, closing at 5 us: the summing nodes onto VCMI, each starting 20 mV
* above it, and the CDS nodes onto VCMO, each starting 50 mV above it
.model sw sw(vt=0.5 vh=0 ron=1k roff=1e15)
VRESET reset 0 pwl(0 0 4.99u 0 5u 1)
CSUMP sump 0 31.75p
CSUMN sumn 0 26.75p
CCDSP cdsp 0 5.5p
CCDSN cdsn 0 5.5p
SSUMP sump vcmi reset 0 sw
SSUMN sumn vcmi reset 0 sw
SCDSP cdsp vcmo reset 0 sw
SCDSN cdsn vcmo reset 0 sw
.ic v(sump)=0.32 v(sumn)=0.32 v(cdsp)={vdd/2+0.05} v(cdsn)={vdd/2+0.05}

.control
* Gear integration, because the trapezoidal rule rings in the current through the output's drain
* capacitance and puts a few percent of false wander on i(viota) at the run's last points
option method=gear

* Figures made before the first analysis live in the constant plot and outlast destroy
let supply = 0
let iota_ua = 0
let icmp_ua = 0
let hand_ua = 0
let iota_error_pct = 0
let idd_total_ua = 0
let idd_ua = 0
let vcmi_error_mv = 0
let vcmo_error_mv = 0
let startup_failures = 0
let startup_fast_ns = 0
let startup_slow_ns = 0
let vcmi_recovery_ns = 0
let vcmo_recovery_ns = 0
let ripple_pct = 0
let wander_pct = 0
let level = 0
let final = 0

* operating point: currents, the hand value and the common-mode references
op
let supply = v(vdd)
let iota_ua = 1e6 * i(viota)
let icmp_ua = 1e6 * i(vicmp)
let hand_ua = -1e6 * i(vres)
let iota_error_pct = 100 * (iota_ua / hand_ua - 1)
let idd_total_ua = -1e6 * (i(vdd) + i(vref))
let idd_ua = idd_total_ua - iota_ua - icmp_ua
let vcmi_error_mv = 1000 * (v(vcmi) - 0.3)
let vcmo_error_mv = 1000 * (v(vcmo) - supply / 2)
let final = iota_ua
print iota_ua icmp_ua hand_ua iota_error_pct idd_total_ua idd_ua vcmi_error_mv vcmo_error_mv
destroy all

* start-up on VDD ramps of 1 us and 1 ms: a failure is a current that does not end within 1 % of its
* operating point, and the time is the last one below 99 % after the ramp's end, or 0 before it
alter @vdd[pwl] = [ 0 0 1u $&supply ]
tran 50n 101u
let share = 1e6 * i(viota) / final
let startup_failures = startup_failures + (abs(share[length(share) - 1] - 1) gt 0.01)
let startup_fast_ns = 1e9 * vecmax((time - 1u) * (share lt 0.99))
destroy all
alter @vdd[pwl] = [ 0 0 1m $&supply ]
tran 2u 1.05m
let share = 1e6 * i(viota) / final
let startup_failures = startup_failures + (abs(share[length(share) - 1] - 1) gt 0.01)
let startup_slow_ns = 1e9 * vecmax((time - 1m) * (share lt 0.99))
print startup_failures startup_fast_ns startup_slow_ns
destroy all
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]

* recovery of VCMI and VCMO after the reset switches connect the top level's capacitances at 5 us: the
* last time that each is more than 1 mV from its level before, which reads 95000 ns where it has not
* come back by the end of the run
tran 50n 100u
let before = (time ge 4u) * (time le 4.9u)
let cmi = mean(v(vcmi) * before) / mean(before)
let cmo = mean(v(vcmo) * before) / mean(before)
let after = time ge 5u
let vcmi_recovery_ns = 1e9 * vecmax((time - 5u) * after * (abs(v(vcmi) - cmi) gt 1m))
let vcmo_recovery_ns = 1e9 * vecmax((time - 5u) * after * (abs(v(vcmo) - cmo) gt 1m))

* the output current's peak-to-peak over the run's second half, in percent, which a core loop that
* rings or oscillates would raise
let late = time ge 50u
let level = 1e6 * i(viota)
let wander_pct = 100 * (vecmax(level * late + (1 - late) * final) - vecmin(level * late + (1 - late) * final)) / final
print vcmi_recovery_ns vcmo_recovery_ns wander_pct
destroy all

* ripple of the output current with 20 mV of 1 MHz on VDD, as the amplitude of a 1 MHz sine fitted
* over the last four periods, in percent of the operating point's current
alter @vrip[sin] = [ 0 20m 1meg ]
tran 10n 20u
linearize i(viota)
let part = i(viota)[1600,1999]
let moment = time[1600,1999]
let level = part - mean(part)
let phase = 2 * pi * 1e6 * moment
let ripple_pct = 100 * 2e6 * sqrt(mean(level * sin(phase)) ^ 2 + mean(level * cos(phase)) ^ 2) / final
print ripple_pct
.endc

.end

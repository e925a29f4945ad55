* Behavioural stand-in for the bias generator
* Needs .param planted_scale (IOTA over the hand value), planted_on (1 starts, 0 never does), planted_tau
* (seconds to rise after t = 0), planted_wander and planted_ripple (shares of a 50 kHz and a 1 MHz sine
* on IOTA), planted_vcmi and planted_vcmo (volts off their references) and planted_ohm (ohm behind each
* reference)
.subckt bias_generator VREF IOTA ICMP VCMI VCMO VDD VSS

* the hand value's current: VREF times the divider's fraction across the cell's own bias resistor
Efraction top VSS VREF VSS {{ '%.6g' % fraction }}
Vsense top chain 0
{{ res("RSTAND", "chain", "VSS", "VSS", size.bias) }}

* outputs: a planted share of it, which rises after t = 0 and wanders as planted
Bota VDD IOTA I = {planted_scale} * i(Vsense) * (time < 1e-9 ? 1 : {planted_on} * (1 - exp(-time / {planted_tau}))) * (1 + {planted_wander} * sin(2 * 3.14159265 * 50e3 * time) + {planted_ripple} * sin(2 * 3.14159265 * 1e6 * time))
Bcmp VDD ICMP I = 0.25 * i(Vsense)

* references behind planted resistances
Vcmi cmis VSS {0.3 + planted_vcmi}
Rcmi cmis VCMI {planted_ohm}
Ecmo cmo VSS VDD VSS 0.5
Vcmo cmos cmo {planted_vcmo}
Rcmo cmos VCMO {planted_ohm}
.ends bias_generator

* Charge transfer onto a finite-gain amplifier with both summing nodes, {{ kit.name }}
{# side in um of a 250 fF unit #}
{% set side = {"sky130": 11.03, "sg13g2": 12.86}[kit.name] %}
{% set mim = kit.device("mim").model %}
{% set switch = {"w": 1.0, "l": kit.device("nmos").lmin} %}
{% set x = kit.netlist.prefix %}
{% macro units(name, count, top, bottom) %}
{% for index in range(1, count + 1) %}
{{ x }}{{ name }}_{{ index }} {{ top }} {{ bottom }} {{ mim }} w={{ side }}{{ kit.netlist.unit }} l={{ side }}{{ kit.netlist.unit }}
{% endfor %}
{% endmacro %}

.temp 27

* supply, common modes and the reset phase, which opens at 5 us
VDD vdd 0 {{ kit.vdd }}
VCMI cmi 0 {{ vcmi }}
VCMO cmo 0 {{ kit.vdd / 2 }}
VRESET reset 0 pwl(0 {{ kit.vdd }} 5u {{ kit.vdd }} 5.01u 0)

* excitation and reference drive, inverse steps at 10.1 us
VEXC exc 0 pwl(0 0 10.1u 0 10.11u {{ vexc }})
VREF ref 0 pwl(0 {{ vexc }} 10.1u {{ vexc }} 10.11u 0)

* sensor and sense-pin parasitic on P
CX exc p {{ cx }}
CSENSE p 0 2p

* reference bank: the selected units on the reference drive, the rest held at ground
{{ units("bank_on", selected, "p", "ref") | trim }}
{{ units("bank_off", 63 - selected, "p", "0") | trim }}

* dummy on N, 99 units for the bank, 7 pF and the pad
{{ units("dummy", 99, "n", "0") | trim }}

* feedback capacitors, 8 units each side
{{ units("feedback_p", 8, "p", "outn") | trim }}
{{ units("feedback_n", 8, "n", "outp") | trim }}

* amplifier: differential gain 1000, output common mode at VCMO, no input current
EOUTP outp cmo p n 500
EOUTN outn cmo n p 500

* reset switches: summing nodes to VCMI, outputs to VCMO
{{ mos("reset_p", "nmos", "p", "reset", "cmi", "0", switch) }}
{{ mos("reset_n", "nmos", "n", "reset", "cmi", "0", switch) }}
{{ mos("reset_outp", "nmos", "outp", "reset", "cmo", "0", switch) }}
{{ mos("reset_outn", "nmos", "outn", "reset", "cmo", "0", switch) }}

* replicas for the capacitances, each on its own AC source
VUNIT unit_top 0 dc 0 ac 1
{{ units("replica_unit", 1, "unit_top", "0") | trim }}
VFEEDBACK feedback_top 0 dc 0 ac 1
{{ units("replica_feedback", 8, "feedback_top", "0") | trim }}
VDUMMY dummy_top 0 dc 0 ac 1
{{ units("replica_dummy", 99, "dummy_top", "0") | trim }}
VOPEN open_drain 0 dc {{ vcmi }} ac 1
{{ mos("replica_open", "nmos", "open_drain", "0", "cmi", "0", switch) }}

.control
* capacitances by AC at 1 MHz
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vunit))) / (2 * pi * 1meg)
let c_feedback = abs(imag(i(vfeedback))) / (2 * pi * 1meg)
let c_dummy = abs(imag(i(vdummy))) / (2 * pi * 1meg)
let c_switch = abs(imag(i(vopen))) / (2 * pi * 1meg)
print c_unit
print c_feedback
print c_dummy
print c_switch

* transfer, read at 15 us against just before the edge
tran 10n 15u 0 10n
let differential = v(outp) - v(outn)
let common = (v(p) + v(n)) / 2
meas tran differential_before find differential at=10.09u
meas tran differential_after find differential at=15u
meas tran common_before find common at=10.09u
meas tran common_after find common at=15u
let vout = differential_after - differential_before
let common_mode = common_after - common_before
print vout
print common_mode
.endc

.end

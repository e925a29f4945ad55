* kT/C of a switch onto a MIM capacitor, {{ kit.name }}
{# side in um of a 1 pF plate, within both kits' legal sizes #}
{% set side = {"sky130": 22.2, "sg13g2": 25.8}[kit.name] %}
{% set unit = kit.netlist.unit %}

.temp {{ celsius }}

* supply, half-supply source and the switch, fully on
VDD vdd 0 {{ kit.vdd }}
VMID mid 0 {{ kit.vdd / 2 }}
{{ mos("switch", "nmos", "mid", "vdd", "top", "0", {"w": 1.0, "l": kit.device("nmos").lmin}) }}

* sampling capacitor, about 1 pF
{{ kit.netlist.prefix }}sample top 0 {{ kit.device("mim").model }} w={{ side }}{{ unit }} l={{ side }}{{ unit }}

* current probe for the node's capacitance
IPROBE 0 top dc 0 ac 1

.control
* node capacitance and the switch's resistance from the admittance at 1 MHz
ac lin 1 1meg 1meg
let admittance = 1 / v(top)
let capacitance = imag(admittance) / (2 * pi * 1meg)
let resistance = 1 / real(admittance)
let pole = 1 / (2 * pi * resistance * capacitance)
print capacitance
print resistance
print pole

* noise of the node over a band from far below to far above the pole
noise v(top) iprobe dec 50 {{ band[0] }} {{ band[1] }}
setplot noise1
let density = onoise_spectrum * onoise_spectrum
let integral = integ(density)
let noise_variance = integral[length(integral) - 1]
print noise_variance
setplot noise2
print onoise_total
.endc

.end

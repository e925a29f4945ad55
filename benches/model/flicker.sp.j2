* Drain current noise of {{ kit.device(device).model }} through a single pole, {{ kit.name }}
{% set polarity = 1 if device == "nmos" else -1 %}

.temp {{ celsius }}

* source and body on their rail, drain at half supply through the ammeter
VSOURCE s 0 {{ 0 if polarity > 0 else kit.vdd }}
{% if polarity > 0 %}
VGATE g s {{ vgs }} ac 1
{% else %}
VGATE s g {{ vgs }} ac 1
{% endif %}
VDRAIN top 0 {{ kit.vdd / 2 }}
VM top d 0
{{ mos("device", device, "d", "g", "s", "s", size) }}

* drain current copied into a pole of ideal elements, the resistance a noiseless VCCS
FCOPY 0 out VM 1
GLOAD out 0 out 0 {{ 1 / resistance }}
CLOAD out 0 {{ capacitance }}

.control
* set the drain current by Newton steps on ln ID, with the table's gm/ID as the slope
set gate = {{ vgs }}
repeat {{ steps }}
  alter vgate dc=$gate
  op
  let drain_current = {{ polarity }} * i(vm)
  let gate_next = $gate + ln({{ current }} / drain_current) / {{ gm_id }}
  set gate = $&gate_next
  destroy all
end

* bias point as run
alter vgate dc=$gate
op
let drain_current = {{ polarity }} * i(vm)
let gate_source = {{ polarity }} * (v(g) - v(s))
print drain_current
print gate_source
destroy all

* output spectrum from far below the CDS band to far above the pole
noise v(out) vgate dec {{ per_decade }} {{ band[0] }} {{ band[1] }}
setplot previous
let count = length(onoise_spectrum)
let index = 0
while index < count
  let point_frequency = frequency[index]
  let point_density = onoise_spectrum[index]
  echo spectrum $&point_frequency $&point_density
  let index = index + 1
end
.endc

.end
